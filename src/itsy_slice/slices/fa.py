"""The full-adder bit slice, as the user writes it.

Logic (a, b, ci -> s, co):

    p  = a ^ b                 xor2, static CMOS
    pb = !p                    inv_2, static CMOS (drives the long net)
    v  = pb & a                SDPL AND (Fig. 1g): B = a is source-connected    (= !p & a)
    u  = !pb & ci              SDPL inhibit, TG form: B = ci is source-connected (= p & ci)
    n  = !(u | v)              nor2, static CMOS
    co = !n                    inv, static CMOS   (co = p ? ci : a)
    sn = pb ^ ci               xor2, static CMOS  (= !s)
    s  = !sn                   inv, static CMOS

SDPL wherever the source-input invariant allows it: the carry mux is the
only part the SDPL family can build (the family has no XOR).  Its two
source-connected inputs are ci, driven by the previous slice's CMOS co
inverter (or, in the bottom slice, by the CMOS logic outside the macro),
and a, a primary input declared CMOS-driven outside the macro.  The OR of
the two SDPL outputs cannot itself be SDPL: each of u, v would then reach a
source input; and co must be static CMOS because the next slice's SDPL inhibit
takes it on its source.  So the OR is nor2 + inv.

Why p is buffered (reports/slice.md): the xor2's output pull-up is two hvt
pfets in series.  When p itself ran to the two SDPL gates (whose lvt inputs
are 0.35 um long) and across the slice to the sum xor2, its rise took about
400 ps in the extraction, more than half of the slice's worst delay.  Now the
xor2 drives only the inv_2 beside it; pb (one hvt pfet per finger pulls it
up) runs the slice.  The gates that read pb take the inverted polarity: the
AND for v, the inhibit for u, and the sum xor2 gives !s, which the inv at
the right edge turns into s (that inverter also drives the output pin).

Sleep: one pfet_01v8_hvt header per slice (SLEEP = 1 cuts the virtual supply
VVPWR from VPWR, and the header cell's discharge nfet takes VVPWR to 0 V) and
an nfet clamp on each output, which holds s and co at 0 V while SLEEP = 1.
A third clamp holds pb at 0 V: a and ci stay driven from the always-on side
during sleep and reach the SDPL gates' sources, whose lvt devices have pb on
their gates; a floating pb (the powered-down inv_2 pulls it nowhere) would
let them conduct (about 20 nW from a to VGND in the extraction at tt with
the first design, whose clamp held p for the same reason).
Taps: the slice is wider than the 15 um reach (LU.2, LU.3) of one tap column
on each side, so besides the tap/strap cell (right) a one-site well tap sits
at the left, its n-tap routed to the VPWR strap.

Port positions (um, in the even slice; the odd slice is the same
description with the carry ends exchanged, then placed mirrored (FS)):
a, b enter on the left edge and s leaves on the right edge on met2;
ci enters on the bottom edge at X_CI, co leaves on the top edge at X_CO, on
met2; the odd slice takes ci on its (pre-mirror) top edge at X_CO and gives
co on its (pre-mirror) bottom edge at X_CI, so co(i) meets ci(i+1) by
abutment.  SLEEP, VPWR and VGND run the full pitch on met3 straps.
"""
from __future__ import annotations

from ..cells import cmos, sdpl
from . import sleep
from .model import Gate, Port, SliceDesc

NAME = "itsy_fa_slice"

# sleep-cell sizes, chosen by the sweep (slices/sweep.py, reports/slice.md)
HEADER_W, HEADER_FINGERS = 1.0, 5
CLAMP_W = 0.42

# positions (um)
TAP_X = 26.22                        # left edge of the tap/strap cell
X_CI, X_CO = 18.63, 19.55            # carry crossing points (bottom / top edge, even slice)
Y_A, Y_B, Y_S = 1.02, 1.70, 1.36     # side pins (met2)


def library_cell(name: str):
    """A row cell of the library, at the size the library's sweep chose."""
    cells = {d.name: d for d in cmos.cells() + sdpl.cells()}
    if name not in cells:
        raise KeyError(f"no row cell {name!r} in the library; cells: {sorted(cells)}")
    return cells[name]


def description() -> SliceDesc:
    xor2, inv = library_cell("itsy_sc__xor2_1"), library_cell("itsy_sc__inv_1")
    gates = (
        Gate("xp", xor2, {"A": "a", "B": "b", "Y": "p"}),
        Gate("ib", library_cell("itsy_sc__inv_2"), {"A": "p", "Y": "pb"}),
        Gate("cpb", sleep.clamp(CLAMP_W), {"SLEEP": "SLEEP", "Y": "pb"}),
        Gate("wt", sleep.welltap_desc(), {}),
        Gate("vi", library_cell("itsy_sc__sdpl_and2_1"), {"A": "pb", "B": "a", "Y": "v"}),
        Gate("nr", library_cell("itsy_sc__nor2_1"), {"A": "u", "B": "v", "Y": "n"}),
        Gate("ic", inv, {"A": "n", "Y": "co"}),
        Gate("cco", sleep.clamp(CLAMP_W), {"SLEEP": "SLEEP", "Y": "co"}),
        Gate("ua", library_cell("itsy_sc__sdpl_inhibit_tg_1"), {"A": "pb", "B": "ci", "Y": "u"}),
        Gate("xs", xor2, {"A": "pb", "B": "ci", "Y": "sn"}),
        Gate("is", inv, {"A": "sn", "Y": "s"}),
        Gate("tap", sleep.tapsleep_desc(), {"SLEEP": "SLEEP"}),
        Gate("hdr", sleep.header(HEADER_W, HEADER_FINGERS), {"SLEEP": "SLEEP"}),
        Gate("cs", sleep.clamp(CLAMP_W), {"SLEEP": "SLEEP", "Y": "s"}),
    )
    straps = {n: round(TAP_X + x / 1000, 3) for n, x in sleep.STRAPS.items()}
    ports = (
        Port("a", "input", "met2", "left", Y_A),
        Port("b", "input", "met2", "left", Y_B),
        Port("ci", "input", "met2", "bottom", X_CI),
        Port("SLEEP", "input", "met3", "strap", straps["SLEEP"]),
        Port("VGND", "ground", "met3", "strap", straps["VGND"]),
        Port("VPWR", "power", "met3", "strap", straps["KAPWR"]),
        Port("VVPWR", "power", "met1", "rail", 2.72),
        Port("s", "output", "met2", "right", Y_S),
        Port("co", "output", "met2", "top", X_CO),
    )
    return SliceDesc(
        NAME, gates, ports,
        function={"s": "a ^ b ^ ci", "co": "(a & b) | (ci & (a ^ b))"},
        odd_carry={"ci": ("top", X_CO), "co": ("bottom", X_CI)},
        cmos_driven_inputs=("a", "b"),
        notes=("SLEEP = 1: s = co = 0 V (nfet clamps); the header cuts VVPWR from VPWR",
               "bit pitch 2.72 um = 8 x 0.34 um (one unithd row)"))
