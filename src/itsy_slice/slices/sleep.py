"""Sleep cells of the slice: the header, the output clamp and the strap tap.

After ../shared/references/002_*.txt (power gating with an extra nmos sleep
transistor at the output), adapted to a single pfet header:

- ``header``: pfet_01v8_hvt between the always-on supply and the row's
  met1 VPWR rail, gate SLEEP.  In the slice that rail is the virtual supply
  VVPWR of all the slice's logic.  The same cell holds an nfet_01v8 that
  discharges the switched rail while SLEEP = 1 (it stands on the n strip the
  header leaves empty, so it costs no area).  Without it the rail floats at
  about 0.4 V in sleep, and the SDPL gates' source-connected inputs, driven
  from the always-on side, leak through lvt nfets whose gates sit at that
  level: 36 nA from ci alone in one vector at tt (schematic), more than the
  slice leaks awake.  With the rail at 0 V every lvt gate is fully off.  Pin names follow the kit's lpflow cells:
  KAPWR is the always-on (keep-alive) supply, VPWR the rail the cell drives.
  Its body is the nwell, which stays on the always-on supply: a header whose
  body followed the switched rail would forward-bias its own source junction
  in sleep.
- ``clamp``: nfet_01v8 from an output to VGND, gate SLEEP.  While SLEEP = 1
  the header is off, the switched rail collapses and the clamp holds the
  output at 0 V (the stated clamp level), so the next slice's source-connected
  carry input sees a defined 0.
- ``tapsleep``: the slice's own well taps and its three met3 straps, which
  run the full bit pitch so stacked slices join by abutment:
  VGND (dropped onto the VGND rail), KAPWR (the true supply, dropped onto the
  n-tap: the nwell is biased from the always-on supply, never from the
  switched rail) and SLEEP (a met2 landing pad for the slice router).
  The p-tap joins the VGND rail as in the row's tap cell; the n-tap does not
  touch the switched rail.

Sizes are set by the sweep in ``slices/sweep.py`` (reports/slice.md).
"""
from __future__ import annotations

from dataclasses import dataclass

from ..cells.description import CellDesc, Fet, Pin
from ..cells.rowcell import RowLayout, draw_row_cell
from ..primitives.canvas import Canvas, Rect
from ..primitives.contacts import via_stack
from ..tech import Tech, default_tech

LIB = "itsy_sc"
HEADER_DEVICE, CLAMP_DEVICE = "pfet_01v8_hvt", "nfet_01v8"
ROW_RAILS = (Pin("VGND", "ground"), Pin("VNB", "pwell"), Pin("VPB", "nwell"), Pin("VPWR", "power"))

# tapsleep: 4 unithd sites; met3 straps (x of their centre line, nm from the
# cell's left edge).  met3 width: via2 + m3.4 on both sides; pitch keeps m3.2.
TAP_SITES = 4
WELLTAP_SITES = 1          # the second well tap of a slice too wide for one (no straps)
STRAP_W = 330
STRAPS = {"VGND": 290, "KAPWR": 920, "SLEEP": 1550}
KAPWR_DROP_Y = 2000        # on the n-tap's li1 column, met1 pad 140 nm clear of the rail
VGND_DROP_Y = 300          # met1 tab on the VGND rail; met2 pad keeps 70 nm from the edge
SLEEP_DROP_Y = 2000        # met2 landing pad of SLEEP, beside the KAPWR drop: the middle stays free


@dataclass(frozen=True)
class SleepDesc(CellDesc):
    """A cell description with an explicit port order (KAPWR is a supply pin
    the row-cell order does not know)."""
    order: tuple = ()

    def port_order(self) -> list[str]:
        return list(self.order) if self.order else super().port_order()


def header(w: float = 1.0, fingers: int = 2, l: float = 0.15, wd: float = 0.42) -> SleepDesc:
    """pfet_01v8_hvt header, `fingers` x `w` um, drain = the row's VPWR rail;
    and, in the same first column on the empty n strip, an nfet_01v8 (`wd`)
    that discharges that rail while SLEEP = 1 (see the module text)."""
    fets = (Fet("MH", HEADER_DEVICE, w, l, d="VPWR", g="SLEEP", s="KAPWR", fingers=fingers,
                role="header"),
            Fet("MD", CLAMP_DEVICE, wd, 0.15, d="VPWR", g="SLEEP", s="VGND", role="clamp"))
    pins = (Pin("SLEEP", "input"), Pin("KAPWR", "power")) + ROW_RAILS
    wt = f"{w * fingers:.2f}".rstrip("0").rstrip(".").replace(".", "p")
    return SleepDesc(f"{LIB}__sleephdr_{wt}", "sleep", pins, fets, {},
                     columns=(("MD", "MH"),) + ((None, "MH"),) * (fingers - 1),
                     notes=("KAPWR: always-on supply (kit lpflow naming); VPWR: the switched rail "
                            "this header drives; VPB must sit on KAPWR",),
                     order=("SLEEP", "KAPWR", "VGND", "VNB", "VPB", "VPWR"))


def clamp(w: float = 0.42, l: float = 0.15) -> SleepDesc:
    """nfet_01v8 output clamp: Y to VGND while SLEEP = 1."""
    fets = (Fet("MC", CLAMP_DEVICE, w, l, d="Y", g="SLEEP", s="VGND", role="clamp"),)
    pins = (Pin("SLEEP", "input"), Pin("Y", "output")) + ROW_RAILS
    wt = f"{w:.2f}".rstrip("0").rstrip(".").replace(".", "p")
    # "function" is only what validate() asks of an output: the clamp drives
    # Y = 0 while SLEEP = 1 and nothing otherwise (its model says so, sleep_verilog)
    return SleepDesc(f"{LIB}__sleepclamp_{wt}", "sleep", pins, fets, {"Y": "1'b0"},
                     columns=(("MC", None),),
                     order=("SLEEP", "VGND", "VNB", "VPB", "VPWR", "Y"))


def tapsleep_desc() -> SleepDesc:
    pins = (Pin("SLEEP", "input"), Pin("KAPWR", "power"), Pin("VGND", "ground"),
            Pin("VPWR", "power"))
    return SleepDesc(f"{LIB}__tapsleep_{TAP_SITES}", "tap", pins, (), {},
                     notes=("well taps: nwell to KAPWR (met3 strap), substrate to VGND; "
                            "met3 straps VGND / KAPWR / SLEEP run the full bit pitch",),
                     order=("SLEEP", "KAPWR", "VGND", "VPWR"))


def has_straps(desc) -> bool:
    """The slice's tap/strap cell (a tap cell with the SLEEP strap), not a plain well tap."""
    return getattr(desc, "family", "") == "tap" and any(p.name == "SLEEP" for p in desc.pins)


def welltap_desc() -> SleepDesc:
    pins = (Pin("KAPWR", "power"), Pin("VGND", "ground"), Pin("VPWR", "power"))
    return SleepDesc(f"{LIB}__welltap_{WELLTAP_SITES}", "tap", pins, (), {},
                     notes=("well taps only: nwell to KAPWR (routed to the slice's VPWR strap), "
                            "substrate to VGND; for diffusion beyond the 15 um reach of the strap "
                            "cell's taps (LU.2, LU.3)",),
                     order=("KAPWR", "VGND", "VPWR"))


# -- drawing ----------------------------------------------------------------------
def _label_on_li1(c: Canvas, lay: RowLayout, net: str, name: str) -> None:
    t = c.tech
    li = [x for x in lay.net_shapes[net] if x.layer == "li1"]
    best = max(li, key=lambda x: (x.w * x.h, -x.x0, -x.y0))
    c.rect("li1_pin", best.x0, best.y0, best.x1, best.y1)
    c.label("li1_label", name, best.cx - best.cx % t.grid, best.cy - best.cy % t.grid)
    c.add_port(name, best)


def draw_sleep_cell(desc: SleepDesc, tech: Tech | None = None) -> RowLayout:
    """Header and clamp: drawn by the row-cell builder; the header's KAPWR
    (a supply pin the builder does not label) gets its li1 pin here."""
    if desc.family == "tap":
        return draw_tapsleep(tech) if has_straps(desc) else draw_welltap(tech)
    lay = draw_row_cell(desc, tech)
    if "KAPWR" in desc.order:
        _label_on_li1(lay.canvas, lay, "KAPWR", "KAPWR")
    return lay


def _stack(c: Canvas, bottom: str, top: str, x: int, y: int) -> dict[str, Rect]:
    """A via stack centred at (x, y); a met3 top pad is left out (the strap,
    which runs along y, encloses via2 by m3.4 across and by far more along)."""
    s = via_stack(bottom, top, c.tech)
    out = {}
    for name, rs in s.ports.items():
        out[name] = rs[0].moved(x, y)
    for rr in s.rects:
        if top == "met3" and rr.layer == "met3":
            continue
        m = rr.moved(x, y)
        c.rect(m.layer, m.x0, m.y0, m.x1, m.y1)
    return out


def _well_taps(c: Canvas, W: int, xc: int) -> dict[str, list[Rect]]:
    """Well taps of a tap cell `W` wide: nwell, tap implants, the substrate tap
    (li1 column down into the VGND rail) and the n-tap (li1 column, net KAPWR,
    kept li.3 below the switched rail's li1), one licon column centred at `xc`;
    then the rails as the row cells draw them.  Returns the shapes by net."""
    t = c.tech
    r = t.rule
    row = t.row
    H = t.row_height
    by_net: dict[str, list[Rect]] = {}
    nx = row["nwell_x_ext"]
    c.rect("nwell", -nx, row["nwell_y"][0], W + nx, row["nwell_y"][1])
    c.rect("psdm", 0, row["tap_psdm_y"][0], W, row["tap_psdm_y"][1])
    c.rect("nsdm", 0, row["tap_nsdm_y"][0], W, row["tap_nsdm_y"][1])
    lc = r("licon.1")
    x0, x1 = row["tap_edge"], W - row["tap_edge"]
    lx = xc - lc // 2
    lx -= lx % t.grid
    li_rail = row["li_rail_width"]
    pitch = lc + r("licon.2")
    for net, (y0, y1) in (("VGND", row["ptap_y"]), ("KAPWR", row["ntap_y"])):
        c.rect("tap", x0, y0, x1, y1)
        enc = r("licon.7")
        if net == "VGND":       # li1 column runs down into the VGND li1 rail
            lo, hi = y0 + enc, y1 - enc
        else:                   # li1 column stays li.3 below the switched rail's li1
            lo = y0 + enc
            hi = min(y1 - enc, H - li_rail // 2 - r("li.3") - r("li.5"))
        n = max(1, (hi - lo + r("licon.2")) // pitch)
        span = n * lc + (n - 1) * r("licon.2")
        ly = lo + (hi - lo - span) // 2
        ly -= ly % t.grid
        for k in range(n):
            c.rect("licon", lx, ly + k * pitch, lx + lc, ly + k * pitch + lc)
        a, b = ly - r("li.5"), ly + span + r("li.5")
        if net == "VGND":
            a = 0
        by_net.setdefault(net, []).append(c.rect("li1", lx, a, lx + lc, b))
    # rails (met1 + li1 strip + one mcon per site), as the row cells draw them
    rw, lw, mc = row["rail_width"], li_rail, r("ct.1")
    for net, y in (("VGND", 0), ("VPWR", H)):
        by_net.setdefault(net, []).append(c.rect("met1", 0, y - rw // 2, W, y + rw // 2))
        by_net[net].append(c.rect("li1", 0, y - lw // 2, W, y + lw // 2))
        for k in range(W // t.site_width):
            x = k * t.site_width + (t.site_width - mc) // 2
            x -= x % t.grid
            c.rect("mcon", x, y - mc // 2, x + mc, y + mc // 2 + mc % 2)
    return by_net


def _rail_pins(c: Canvas, W: int) -> None:
    t = c.tech
    rw, H = t.row["rail_width"], t.row_height
    for net, y in (("VGND", 0), ("VPWR", H)):
        c.rect("met1_pin", 0, y - rw // 2, W, y + rw // 2)
        c.label("met1_label", net, W // 2 - (W // 2) % t.grid, y)
        c.add_port(net, Rect("met1", 0, y - rw // 2, W, y + rw // 2))


def draw_tapsleep(tech: Tech | None = None) -> RowLayout:
    """The slice's tap and strap cell (4 sites), see the module text."""
    t = tech or default_tech()
    H, W = t.row_height, TAP_SITES * t.site_width
    c = Canvas(t)
    xc = STRAPS["KAPWR"]
    by_net = _well_taps(c, W, xc)
    # KAPWR: n-tap li1 -> mcon -> met1 -> via -> met2 -> via2 -> met3 strap
    ky = KAPWR_DROP_Y
    st = _stack(c, "li1", "met3", xc, ky)
    for m in ("li1", "met1", "met2"):
        by_net["KAPWR"].append(st[m])
    # VGND: met1 tab up from the rail -> via -> met2 -> via2 -> met3 strap
    xg, gy = STRAPS["VGND"], VGND_DROP_Y
    st = _stack(c, "met1", "met3", xg, gy)
    c.rect("met1", st["met1"].x0, 0, st["met1"].x1, st["met1"].y1)
    by_net["VGND"] += [st["met1"], st["met2"]]
    # SLEEP: met3 strap -> via2 -> met2 landing pad (the slice router's terminal)
    xs, sy = STRAPS["SLEEP"], SLEEP_DROP_Y
    st = _stack(c, "met2", "met3", xs, sy)
    by_net.setdefault("SLEEP", []).append(st["met2"])
    for net, x in STRAPS.items():
        s = c.rect("met3", x - STRAP_W // 2, 0, x + STRAP_W // 2, H)
        c.rect("met3_pin", s.x0, s.y0, s.x1, s.y1)
        c.label("met3_label", net, x, H // 2)
        c.add_port(net, s)
        by_net.setdefault(net, []).append(s)
    _rail_pins(c, W)
    c.rect("prboundary", 0, 0, W, H)
    return RowLayout(c, W, H, by_net)


def draw_welltap(tech: Tech | None = None) -> RowLayout:
    """A well tap without straps (WELLTAP_SITES): substrate tap on the VGND
    rail, n-tap on KAPWR (an li1 column with an mcon and a met1 pad at
    KAPWR_DROP_Y, the slice router's terminal for the true supply)."""
    t = tech or default_tech()
    H, W = t.row_height, WELLTAP_SITES * t.site_width
    c = Canvas(t)
    by_net = _well_taps(c, W, W // 2)
    st = _stack(c, "li1", "met1", W // 2, KAPWR_DROP_Y)
    by_net["KAPWR"] += [st["li1"], st["met1"]]
    pad = st["met1"]
    c.rect("met1_pin", pad.x0, pad.y0, pad.x1, pad.y1)
    c.label("met1_label", "KAPWR", pad.cx - pad.cx % t.grid, pad.cy - pad.cy % t.grid)
    c.add_port("KAPWR", pad)
    _rail_pins(c, W)
    c.rect("prboundary", 0, 0, W, H)
    return RowLayout(c, W, H, by_net)


# -- views ------------------------------------------------------------------------
def sleep_verilog(desc: SleepDesc) -> str:
    """Functional model of a sleep cell (kit style, power pins under USE_POWER_PINS)."""
    guard = f"ITSY_{desc.name.upper()}_V"
    order = desc.port_order()
    power = [p for p in order if desc.pin(p).direction not in ("input", "output")]
    signal = [p for p in order if p not in power]
    lines = [f"// {desc.name}: functional model written by itsy-slice from the cell description",
             f"`ifndef {guard}", f"`define {guard}", "", "`timescale 1ns / 1ps", "", "`celldefine",
             "`ifdef USE_POWER_PINS", f"module {desc.name} ({', '.join(order)});", "`else",
             f"module {desc.name} ({', '.join(signal)});", "`endif"]
    lines += [f"    input  {p};" for p in desc.inputs]
    if has_straps(desc):
        lines.append("    // no logic: taps and straps (SLEEP passes through on met3)")
    elif desc.family == "tap":
        lines.append("    // no logic: well taps only")
    if "Y" in desc.outputs:
        lines += ["    output Y;", "    // drives 0 while SLEEP = 1, nothing otherwise",
                  "    assign Y = (SLEEP === 1'b1) ? 1'b0 : 1'bz;",
                  "", "    specify", "        (SLEEP => Y) = (0:0:0, 0:0:0);", "    endspecify"]
    if power:
        lines.append("`ifdef USE_POWER_PINS")
        lines += [f"    inout  {p};" for p in power]
        if desc.name.startswith(f"{LIB}__sleephdr"):
            lines.append("    // the switched rail follows KAPWR while SLEEP = 0, floats while SLEEP = 1")
            lines.append("    assign VPWR = (SLEEP === 1'b0) ? KAPWR : 1'bz;")
        lines.append("`endif")
    lines += ["endmodule", "`endcelldefine", "", f"`endif // {guard}"]
    return "\n".join(lines) + "\n"


def cells() -> list[SleepDesc]:
    """The sleep cells the slice uses, at the sizes the sweep chose."""
    from .fa import HEADER_FINGERS, HEADER_W, CLAMP_W
    return [header(HEADER_W, HEADER_FINGERS), clamp(CLAMP_W), tapsleep_desc(), welltap_desc()]
