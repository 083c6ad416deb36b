"""SDPL gates: single-rail dual-threshold pass-transistor logic.

After ../shared/references/000_*.txt, Figures 1 and 2.  Logic devices are
nfet_01v8_lvt / pfet_01v8_lvt (L >= 0.35 um); restoration pull-ups are
pfet_01v8_hvt; SKY130 has no high-threshold nfet, so restoration pull-downs
(and the nfets of the restoring inverters) are nfet_01v8.  Inputs marked
source-connected reach a transistor source/drain: they must be driven by
static CMOS (the invariant checker enforces it).

Sizes are the starting point of the characterisation sweep.
"""
from __future__ import annotations

from .description import CellDesc, Fet, Pin

LIB = "itsy_sc"
NL, PL = "nfet_01v8_lvt", "pfet_01v8_lvt"     # logic
NR, PR = "nfet_01v8", "pfet_01v8_hvt"         # restoration (no hvt nfet in SKY130)
RAILS = (Pin("VGND", "ground"), Pin("VNB", "pwell"), Pin("VPB", "nwell"), Pin("VPWR", "power"))
NOTE_NFET = ("restoration pull-down is sky130_fd_pr__nfet_01v8 (standard Vt): SKY130 has no "
             "high-threshold nfet, so this departs from the paper's Vt,H restoration nmos")

# sizes (um): the minimum power-delay-product points of the sizing sweep (reports/sweeps/)
WNL, WPL, LL = 0.42, 0.55, 0.35
WNR, WPR, LR = 0.42, 0.42, 0.15
# logic widths (WNL, WPL) of the gates whose minimum-PDP point differs from the shared ones
# (an lvt nfet wider than 0.515 um or an lvt pfet wider than 0.675 um brings lvtn within reach
# of the flipped rows above/below, so the sweep stays within those: sweep.ROW_FIT)
LOGIC_W = {"inhibit_pull": (0.5, 0.67), "and2": (0.42, 0.42), "or2": (0.42, 0.42),
           "orn3": (0.42, 0.42), "orp3": (0.5, 0.67)}


def _pins(inputs, sc):
    return tuple(Pin(i, "input", source_connected=(i == sc)) for i in inputs) + RAILS + \
        (Pin("Y", "output"),)


def _inv(tag, a, out):
    """A restoring inverter (hvt pull-up, standard-Vt pull-down)."""
    return (Fet(f"MN{tag}", NR, WNR, LR, d=out, g=a, s="VGND", role="restore"),
            Fet(f"MP{tag}", PR, WPR, LR, d=out, g=a, s="VPWR", role="restore"))


def inhibit(form: str) -> CellDesc:
    """Y = !A & B: high only for A=0, B=1 (Fig. 1a TG, 1b Pull)."""
    wn, wp = LOGIC_W.get(f"inhibit_{form}", (WNL, WPL))
    logic = (Fet("MPL", PL, wp, LL, d="Y", g="A", s="B", role="logic"),
             Fet("MNL", NL, wn, LL, d="Y", g="A", s="VGND", role="logic"))
    if form == "tg":      # nmos completes a transmission gate with the logic pmos
        rest = (Fet("MNR", NR, WNR, LR, d="Y", g="Ab", s="B", role="restore"),) + _inv("I", "A", "Ab")
        cols = (("MNI", "MPI"), ("MNR", None), ("MNL", "MPL"))
    else:                 # nmos pulls Y down while B = 0
        rest = (Fet("MNR", NR, WNR, LR, d="Y", g="Bb", s="VGND", role="restore"),) + _inv("I", "B", "Bb")
        cols = (("MNR", None), ("MNI", "MPI"), ("MNL", "MPL"))
    return CellDesc(f"{LIB}__sdpl_inhibit_{form}_1", "sdpl", _pins(("A", "B"), "B"), logic + rest,
                    {"Y": "!A & B"}, cols, notes=(NOTE_NFET,))


def dual(form: str) -> CellDesc:
    """Y = !A | B: low only for A=1, B=0 (Fig. 1d TG, 1e Pull)."""
    wn, wp = LOGIC_W.get(f"dual_{form}", (WNL, WPL))
    logic = (Fet("MNL", NL, wn, LL, d="Y", g="A", s="B", role="logic"),
             Fet("MPL", PL, wp, LL, d="Y", g="A", s="VPWR", role="logic"))
    if form == "tg":      # pmos completes a transmission gate with the logic nmos
        rest = (Fet("MPR", PR, WPR, LR, d="Y", g="Ab", s="B", role="restore"),) + _inv("I", "A", "Ab")
        cols = (("MNL", "MPL"), ("MNI", "MPI"), (None, "MPR"))
    else:                 # pmos pulls Y up while B = 1
        rest = (Fet("MPR", PR, WPR, LR, d="Y", g="Bb", s="VPWR", role="restore"),) + _inv("I", "B", "Bb")
        cols = (("MNL", "MPL"), ("MNI", "MPI"), (None, "MPR"))
    return CellDesc(f"{LIB}__sdpl_dual_{form}_1", "sdpl", _pins(("A", "B"), "B"), logic + rest,
                    {"Y": "!A | B"}, cols, notes=(NOTE_NFET,))


def and2() -> CellDesc:
    """Y = A & B, five transistors (Fig. 1g): the inverter drives the logic."""
    wn, wp = LOGIC_W.get("and2", (WNL, WPL))
    fets = (Fet("MNI", NL, wn, LL, d="Ab", g="A", s="VGND", role="logic"),
            Fet("MPI", PL, wp, LL, d="Ab", g="A", s="VPWR", role="logic"),
            Fet("MPL", PL, wp, LL, d="Y", g="Ab", s="B", role="logic"),
            Fet("MNL", NL, wn, LL, d="Y", g="Ab", s="VGND", role="logic"),
            Fet("MNR", NR, WNR, LR, d="Y", g="A", s="B", role="restore"))
    cols = (("MNI", "MPI"), ("MNL", "MPL"), ("MNR", None))
    return CellDesc(f"{LIB}__sdpl_and2_1", "sdpl", _pins(("A", "B"), "B"), fets, {"Y": "A & B"},
                    cols, notes=(NOTE_NFET,))


def or2() -> CellDesc:
    """Y = A | B, five transistors (Fig. 1i)."""
    wn, wp = LOGIC_W.get("or2", (WNL, WPL))
    fets = (Fet("MNI", NL, wn, LL, d="Ab", g="A", s="VGND", role="logic"),
            Fet("MPI", PL, wp, LL, d="Ab", g="A", s="VPWR", role="logic"),
            Fet("MNL", NL, wn, LL, d="Y", g="Ab", s="B", role="logic"),
            Fet("MPL", PL, wp, LL, d="Y", g="Ab", s="VPWR", role="logic"),
            Fet("MPR", PR, WPR, LR, d="Y", g="A", s="B", role="restore"))
    cols = (("MNI", "MPI"), ("MNL", "MPL"), (None, "MPR"))
    return CellDesc(f"{LIB}__sdpl_or2_1", "sdpl", _pins(("A", "B"), "B"), fets, {"Y": "A | B"},
                    cols, notes=(NOTE_NFET,))


def nor_stack3() -> CellDesc:
    """Y = !A & !B & C (Fig. 2a): pmos stack passes C, parallel nmos to ground;
    the weak 000 state is restored by a pull-down gated by !C."""
    wn, wp = LOGIC_W.get("andn3", (WNL, WPL))
    fets = (Fet("MPA", PL, wp, LL, d="x", g="A", s="C", role="logic"),
            Fet("MPB", PL, wp, LL, d="Y", g="B", s="x", role="logic"),
            Fet("MNA", NL, wn, LL, d="Y", g="A", s="VGND", role="logic"),
            Fet("MNB", NL, wn, LL, d="Y", g="B", s="VGND", role="logic"),
            Fet("MNR", NR, WNR, LR, d="Y", g="Cb", s="VGND", role="restore")) + _inv("I", "C", "Cb")
    cols = (("MNA", "MPA"), ("MNB", "MPB"), ("MNR", None), ("MNI", "MPI"))
    return CellDesc(f"{LIB}__sdpl_andn3_1", "sdpl", _pins(("A", "B", "C"), "C"), fets,
                    {"Y": "!A & !B & C"}, cols, notes=(NOTE_NFET,))


def or_stack3() -> CellDesc:
    """Y = !A | !B | C (Fig. 2c): nmos stack passes C, parallel pmos to VPWR;
    the weak 111 state is restored by a pull-up gated by !C."""
    wn, wp = LOGIC_W.get("orn3", (WNL, WPL))
    fets = (Fet("MNA", NL, wn, LL, d="x", g="A", s="C", role="logic"),
            Fet("MNB", NL, wn, LL, d="Y", g="B", s="x", role="logic"),
            Fet("MPA", PL, wp, LL, d="Y", g="A", s="VPWR", role="logic"),
            Fet("MPB", PL, wp, LL, d="Y", g="B", s="VPWR", role="logic"),
            Fet("MPR", PR, WPR, LR, d="Y", g="Cb", s="VPWR", role="restore")) + _inv("I", "C", "Cb")
    cols = (("MNA", "MPA"), ("MNB", "MPB"), ("MNI", "MPI"), (None, "MPR"))
    return CellDesc(f"{LIB}__sdpl_orn3_1", "sdpl", _pins(("A", "B", "C"), "C"), fets,
                    {"Y": "!A | !B | C"}, cols, notes=(NOTE_NFET,))


def and_par3() -> CellDesc:
    """Y = C & !(A & B) (Fig. 2e): parallel pmos pass C, nmos stack to ground."""
    wn, wp = LOGIC_W.get("andp3", (WNL, WPL))
    fets = (Fet("MPA", PL, wp, LL, d="Y", g="A", s="C", role="logic"),
            Fet("MPB", PL, wp, LL, d="Y", g="B", s="C", role="logic"),
            Fet("MNA", NL, wn, LL, d="Y", g="A", s="x", role="logic"),
            Fet("MNB", NL, wn, LL, d="x", g="B", s="VGND", role="logic"),
            Fet("MNR", NR, WNR, LR, d="Y", g="Cb", s="VGND", role="restore")) + _inv("I", "C", "Cb")
    cols = (("MNA", "MPA"), ("MNB", "MPB"), ("MNR", None), ("MNI", "MPI"))
    return CellDesc(f"{LIB}__sdpl_andp3_1", "sdpl", _pins(("A", "B", "C"), "C"), fets,
                    {"Y": "C & !(A & B)"}, cols, notes=(NOTE_NFET,))


def or_par3() -> CellDesc:
    """Y = C | (!A & !B) (Fig. 2g): parallel nmos pass C, pmos stack to VPWR."""
    wn, wp = LOGIC_W.get("orp3", (WNL, WPL))
    fets = (Fet("MNA", NL, wn, LL, d="Y", g="A", s="C", role="logic"),
            Fet("MNB", NL, wn, LL, d="Y", g="B", s="C", role="logic"),
            Fet("MPA", PL, wp, LL, d="x", g="A", s="VPWR", role="logic"),
            Fet("MPB", PL, wp, LL, d="Y", g="B", s="x", role="logic"),
            Fet("MPR", PR, WPR, LR, d="Y", g="Cb", s="VPWR", role="restore")) + _inv("I", "C", "Cb")
    cols = (("MNA", "MPA"), ("MNB", "MPB"), ("MNI", "MPI"), (None, "MPR"))
    return CellDesc(f"{LIB}__sdpl_orp3_1", "sdpl", _pins(("A", "B", "C"), "C"), fets,
                    {"Y": "C | (!A & !B)"}, cols, notes=(NOTE_NFET,))


def cells() -> list[CellDesc]:
    return [inhibit("tg"), inhibit("pull"), dual("tg"), dual("pull"), and2(), or2(),
            nor_stack3(), or_stack3(), and_par3(), or_par3()]
