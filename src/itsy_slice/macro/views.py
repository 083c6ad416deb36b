"""Views of the macro: Verilog model with specify, LEF, PNG.

- Verilog: written from the slice description's functions (s and co as
  expressions of a, b, ci), chained N times: bit k's carry in is bit k-1's
  carry out.  SLEEP = 1 puts every output at the slice's clamp level (the
  clamps hold s and co of every slice).  The specify block holds one
  zero-delay full-connection path (*>, single bits: iverilog -gspecify takes no
  bit-select in a parallel path) per input bit -> output bit that really exists (found from
  the slice's own arcs, chained through the carry).  evaluate() runs it in
  iverilog; it is the reference the extracted macro is compared with.
- LEF: CLASS BLOCK, pins where the plan put them (met3 side pins a, b, s on
  the kit's met3 grid, met2 ci / co, full-height met3 straps SLEEP, VPWR,
  VGND), OBS: li1 and met1 over the whole macro, met2 and met3 as drawn
  minus the pin shapes; a header comment states pitch, straps and positions.
"""
from __future__ import annotations

import re
import tempfile
from pathlib import Path

import klayout.db as kdb

from ..primitives.canvas import Canvas, Rect
from ..slices.model import SliceDesc
from ..slices.views import slice_arcs
from ..views.lef import lef_library, macro_lef, um
from ..views.verilog import parse_expr
from .netlist import SUPPLIES, macro_ports
from .plan import MacroPlan


# -- Verilog -------------------------------------------------------------------------
def _bit_expr(desc: SliceDesc, out: str, k: int, carry: str) -> str:
    parse_expr(desc.function[out], desc.logic_inputs, f"{desc.name}/{out}")     # validates
    names = {p: (f"{carry}[{k}]" if p == desc.carry_in else f"{p}[{k}]") for p in desc.logic_inputs}
    return re.sub(r"\b[A-Za-z_]\w*\b", lambda m: names.get(m.group(0), m.group(0)),
                  desc.function[out])


def macro_arcs(desc: SliceDesc, n: int) -> list[tuple[str, str]]:
    """(input bit, output bit) pairs the chained slices really connect."""
    arcs = slice_arcs(desc)
    ci, co, sl = desc.carry_in, desc.carry_out, desc.sleep_pin
    reach: dict[str, set[str]] = {}              # net -> macro inputs it depends on
    for k in range(n):
        src = {p: ({f"{p}[{k}]"} if p not in (ci, sl) else set()) for p in desc.inputs}
        src[ci] = {ci} if k == 0 else reach[f"c{k}"]
        src[sl] = {sl}
        for o in desc.outputs:
            deps = set().union(*(src[i] for i, oo in arcs if oo == o))
            reach[(f"c{k + 1}" if o == co else f"{o}[{k}]")] = deps
    reach[co] = reach[f"c{n}"]
    outs = [p for p in macro_ports(desc, n) if p in reach]
    ins = [p for p in macro_ports(desc, n) if p not in reach and p not in SUPPLIES]
    return [(i, o) for o in outs for i in ins if i in reach[o]]


def macro_verilog(desc: SliceDesc, n: int, name: str) -> str:
    ci, co, sl = desc.carry_in, desc.carry_out, desc.sleep_pin
    order = macro_ports(desc, n)
    base = list(dict.fromkeys(p.partition("[")[0] for p in order))
    signal = [p for p in base if p not in SUPPLIES]
    outs = set(desc.outputs)
    lvl = f"1'b{desc.clamp_level}"
    guard = f"ITSY_{name.upper()}_V"
    L = [f"// {name}: {n}-bit ripple-carry macro, functional model written by itsy-slice",
         f"// from the slice description {desc.name} chained {n} times (carry bit k -> bit k+1)",
         f"// SLEEP = 1: every output is held at {desc.clamp_level} (the slices' nfet clamps)",
         f"`ifndef {guard}", f"`define {guard}", "", "`timescale 1ns / 1ps", "", "`celldefine",
         "`ifdef USE_POWER_PINS", f"module {name} ({', '.join(base)});", "`else",
         f"module {name} ({', '.join(signal)});", "`endif"]
    for p in signal:
        d = "output" if p in outs else "input "
        bus = p not in (ci, co, sl)
        L.append(f"    {d} {f'[{n - 1}:0] ' if bus else ''}{p};")
    L += ["`ifdef USE_POWER_PINS"] + [f"    inout  {p};" for p in SUPPLIES] + ["`endif", ""]
    L += ["`ifdef USE_POWER_PINS",
          "    wire on = (VPWR === 1'b1 && VGND === 1'b0);", "`else", "    wire on = 1'b1;", "`endif",
          f"    wire [{n}:0] carry;", f"    assign carry[0] = {ci};"]
    for k in range(n):
        for o in desc.outputs:
            lhs = f"carry[{k + 1}]" if o == co else f"{o}[{k}]"
            L.append(f"    assign {lhs} = on ? (({sl} === 1'b1) ? {lvl} : "
                     f"({_bit_expr(desc, o, k, 'carry')})) : 1'bx;")
    L += [f"    assign {co} = carry[{n}];", "", "    specify"]
    L += [f"        ({i} *> {o}) = (0:0:0, 0:0:0);" for i, o in macro_arcs(desc, n)]
    L += ["    endspecify", "endmodule", "`endcelldefine", "", f"`endif // {guard}"]
    return "\n".join(L) + "\n"


def evaluate(desc: SliceDesc, n: int, name: str, vectors: list[dict], text: str | None = None
             ) -> list[dict]:
    """Outputs of the written model (iverilog/vvp, reference.evaluate_verilog)
    for vectors {a: int, b: int, ci: 0/1, SLEEP: 0/1} (bus values as integers)."""
    from ..reference import evaluate_verilog
    text = text or macro_verilog(desc, n, name)
    ci, co, sl = desc.carry_in, desc.carry_out, desc.sleep_pin
    ports = {p: ("input", n) for p in desc.logic_inputs if p != ci}
    ports.update({ci: ("input", 1), sl: ("input", 1)})
    ports.update({o: ("output", n) for o in desc.outputs if o != co})
    ports[co] = ("output", 1)
    with tempfile.TemporaryDirectory(prefix="itsy_macro_iv_") as tmp:
        model = Path(tmp) / f"{name}.v"
        model.write_text(text)
        return evaluate_verilog([model], name, vectors, ports=ports, settle_ns=1.0)


# -- LEF -----------------------------------------------------------------------------
class _Pin:
    def __init__(self, direction):
        self.direction = direction


class _LefDesc:
    """What views.lef needs: name, port order, pin directions."""

    def __init__(self, desc: SliceDesc, n: int, name: str):
        self.name, self._d, self._n = name, desc, n

    def port_order(self):
        return macro_ports(self._d, self._n)

    def pin(self, name):
        return _Pin(self._d.port(name.partition("[")[0]).direction)


def flat_metal(gds: Path, cell: str, layers=("met2", "met3")) -> dict[str, list[Rect]]:
    """Every drawn shape of the given layers in the flattened macro, as rectangles."""
    from ..tech import default_tech
    t = default_tech()
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise ValueError(f"{gds}: no cell {cell}")
    out = {}
    for lay in layers:
        reg = kdb.Region(top.begin_shapes_rec(ly.layer(*t.layer(lay)))).merged()
        out[lay] = [Rect(lay, b.left, b.bottom, b.right, b.top) for b in
                    (p.bbox() for p in reg.decompose_trapezoids_to_region().each())]
    return out


def macro_lef_text(desc: SliceDesc, mp: MacroPlan, canvas: Canvas, gds: Path) -> str:
    c = Canvas(canvas.tech, ports=canvas.ports)
    c.rects = [Rect(lay, 0, 0, mp.width, mp.height) for lay in ("li1", "met1")]
    for rs in flat_metal(gds, mp.name).values():
        c.rects += rs
    body = macro_lef(_LefDesc(desc, mp.n, mp.name), c, mp.width, mp.height)
    x0 = mp.left_w
    straps = ", ".join(f"{p} x = {um(mp.pins[p].x0)}..{um(mp.pins[p].x1)}"
                       for p in ("VGND", "VPWR", "SLEEP"))
    head = [f"# {mp.name}: {mp.n}-bit ripple-carry macro written by itsy-slice",
            f"# {mp.n} x {desc.name} stacked N / FS / N ... at the bit pitch "
            f"{um(desc.pitch_nm)} um = {desc.pitch_tracks} x {desc.track:.2f} um; bit k at "
            f"y = {um(mp.bottom_h)} + k x {um(desc.pitch_nm)} um, x = {um(x0)} um",
            f"# power straps (met3, full height, {um(mp.pins['VPWR'].x1 - mp.pins['VPWR'].x0)} um wide): "
            + straps,
            "# a[k], b[k] left and s[k] right on met3, on the hd met3 track grid (y = 0.34 + j 0.68 um);",
            "# ci bottom and co top on met2 at the same x (macros cascade by abutment), on the hd met2 grid;",
            "# the switched rails VVPWR are internal (one per pair of slices); VGND also runs on the met1 rails"]
    return "\n".join(head) + "\n" + lef_library([body])
