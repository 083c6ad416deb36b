"""Views of the slice written from its description (and, for the LEF, its drawing).

- CDL: SliceDesc.cdl() (flat, from the description, never from layout).
- Verilog: the functional model with SLEEP; while SLEEP = 1 every output is
  the clamp level; a specify block with one path per input -> output arc
  that really exists, SLEEP -> every output included.
- LEF: CLASS BLOCK macro; pins where the drawing put them (met2 side pins and
  carry stubs, met3 straps, met1 rails); a header comment states the bit
  pitch and the fixed positions of carry, SLEEP and the supply straps.
"""
from __future__ import annotations

import itertools
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from ..views.lef import lef_library, macro_lef
from ..views.verilog import arcs as cell_arcs, parse_expr, eval_tree
from ..verify.tools import require_tool
from .model import SliceDesc

POWER = ("VGND", "VPWR", "VVPWR")


# -- Verilog -------------------------------------------------------------------------
def model_value(desc: SliceDesc, vec: dict) -> dict:
    """Outputs of the description for {input: bit} (SLEEP included)."""
    if vec.get(desc.sleep_pin, 0):
        return {o: desc.clamp_level for o in desc.outputs}
    out = {}
    for o in desc.outputs:
        out[o] = eval_tree(parse_expr(desc.function[o], desc.logic_inputs, f"{desc.name}/{o}"), vec)
    return out


def slice_arcs(desc: SliceDesc) -> list[tuple[str, str]]:
    ins = desc.inputs
    res = []
    for o in desc.outputs:
        for i in ins:
            for bits in itertools.product((0, 1), repeat=len(ins)):
                v = dict(zip(ins, bits))
                if model_value(desc, v)[o] != model_value(desc, {**v, i: 1 - v[i]})[o]:
                    res.append((i, o))
                    break
    return res


def slice_verilog(desc: SliceDesc, name: str | None = None, delays: dict | None = None) -> str:
    """Functional model, kit style.  `delays` {(input, output): (rise ns, fall ns)}
    fills the specify block (typical corner); without it the paths are 0."""
    name = name or desc.name
    guard = f"ITSY_{name.upper()}_V"
    order = desc.port_order()
    signal = [p for p in order if p not in POWER]
    lvl = f"1'b{desc.clamp_level}"
    lines = [f"// {name}: functional model written by itsy-slice from the slice description",
             f"// SLEEP = 1: every output is held at {desc.clamp_level} (nfet clamps; header off)",
             f"`ifndef {guard}", f"`define {guard}", "", "`timescale 1ns / 1ps", "", "`celldefine",
             "`ifdef USE_POWER_PINS", f"module {name} ({', '.join(order)});", "`else",
             f"module {name} ({', '.join(signal)});", "`endif"]
    lines += [f"    input  {p};" for p in desc.inputs]
    lines += [f"    output {p};" for p in desc.outputs]
    lines += ["`ifdef USE_POWER_PINS"] + [f"    inout  {p};" for p in POWER if p in order] + ["`endif", ""]
    for o in desc.outputs:
        f = desc.function[o]
        parse_expr(f, desc.logic_inputs, f"{desc.name}/{o}")
        lines += ["`ifdef USE_POWER_PINS",
                  f"    assign {o} = (VPWR === 1'b1 && VGND === 1'b0) ? "
                  f"(({desc.sleep_pin} === 1'b1) ? {lvl} : ({f})) : 1'bx;",
                  "`else", f"    assign {o} = ({desc.sleep_pin} === 1'b1) ? {lvl} : ({f});", "`endif"]
    lines += ["", "    specify"]
    for i, o in slice_arcs(desc):
        if delays and (i, o) in delays:
            r, fl = delays[(i, o)]
            lines.append(f"        ({i} => {o}) = ({r:.3f}, {fl:.3f});")
        else:
            lines.append(f"        ({i} => {o}) = (0:0:0, 0:0:0);")
    lines += ["    endspecify", "endmodule", "`endcelldefine", "", f"`endif // {guard}"]
    return "\n".join(lines) + "\n"


def evaluate_model(desc: SliceDesc, vectors: list[dict], text: str | None = None) -> list[dict]:
    """Run the written model in iverilog/vvp for each vector (inputs incl. SLEEP)."""
    iverilog, vvp = require_tool("iverilog"), require_tool("vvp")
    text = text or slice_verilog(desc)
    ins, outs = desc.inputs, desc.outputs
    tb = ["`timescale 1ns / 1ps", "module itsy_tb;"] + [f"    reg {i};" for i in ins]
    tb += [f"    wire {o};" for o in outs]
    tb.append(f"    {desc.name} dut ({', '.join(f'.{p}({p})' for p in ins + outs)});")
    tb.append("    initial begin")
    for k, v in enumerate(vectors):
        tb += [f"        {i} = 1'b{v[i]};" for i in ins]
        tb.append(f"        #1 $display(\"ITSY {k} {' '.join('%b' for _ in outs)}\", {', '.join(outs)});")
    tb += ["        $finish;", "    end", "endmodule"]
    with tempfile.TemporaryDirectory(prefix="itsy_slice_iv_") as tmp:
        tmp = Path(tmp)
        (tmp / "m.v").write_text(text)
        (tmp / "tb.v").write_text("\n".join(tb) + "\n")
        c = subprocess.run([iverilog, "-g2005", "-o", str(tmp / "s.vvp"), str(tmp / "m.v"),
                            str(tmp / "tb.v")], capture_output=True, text=True, timeout=120)
        if c.returncode:
            raise RuntimeError(f"{desc.name}: iverilog failed:\n{c.stdout}{c.stderr}")
        r = subprocess.run([vvp, "-n", str(tmp / "s.vvp")], capture_output=True, text=True,
                           timeout=120)
    res = {}
    for line in r.stdout.splitlines():
        f = line.split()
        if len(f) == 2 + len(outs) and f[0] == "ITSY":
            res[int(f[1])] = {o: (int(b) if b in "01" else b) for o, b in zip(outs, f[2:])}
    if len(res) != len(vectors):
        raise RuntimeError(f"{desc.name}: vvp printed {len(res)} of {len(vectors)} results")
    return [res[k] for k in range(len(vectors))]


# -- LEF -----------------------------------------------------------------------------
@dataclass(frozen=True)
class _PinView:
    name: str
    direction: str


class _LefDesc:
    """What views.lef needs of a description: name, port order, pin directions."""

    def __init__(self, desc: SliceDesc, name: str):
        self.name = name
        self._d = desc

    def port_order(self):
        return self._d.port_order()

    def pin(self, name):
        return _PinView(name, self._d.port(name).direction)


def slice_lef(desc: SliceDesc, lay) -> str:
    """LEF of one slice (even or odd), with the bit pitch and fixed positions stated."""
    body = macro_lef(_LefDesc(desc, lay.name), lay.canvas, lay.width, lay.height)
    pos = []
    for p in desc.ports:
        edge, at = p.edge, p.at
        if lay.variant == "odd" and p.name in desc.odd_carry:
            edge, at = desc.odd_carry[p.name]
        pos.append(f"#   {p.name:6s} {p.layer} {edge:6s} at {at:.3f} um")
    head = [f"# {lay.name}: bit slice written by itsy-slice",
            f"# bit pitch {desc.pitch_nm / 1000:.3f} um = {desc.pitch_tracks} x {desc.track:.2f} um "
            f"(one unithd row); slices stack N / FS / N ...",
            "# fixed port positions (left/right: y; bottom/top/strap: x):"] + pos
    text = lef_library([body])
    return "\n".join(head) + "\n" + text
