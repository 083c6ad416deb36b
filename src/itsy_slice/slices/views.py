"""Views of the slice written from its description (and, for the LEF, its drawing).

- CDL: SliceDesc.cdl() (flat, from the description, never from layout).
- Verilog: the functional model with SLEEP; while SLEEP = 1 every output is
  the clamp level; a specify block with one path per input -> output arc
  that really exists, SLEEP -> every output included.  The delays (rise /
  fall of the output) are the committed tt NLDM record of the extracted slice
  (lib/itsy_slice/liberty/json/<slice>__tt.json, python -m itsy_slice.slices.liberty)
  at one of its measured table points (SPECIFY_POINT), stated in a comment; the
  record has no SLEEP arc, so SLEEP -> outputs stays 0 and the comment says so.
- LEF: CLASS BLOCK macro; pins where the drawing put them (met2 side pins and
  carry stubs, met3 straps, met1 rails); a header comment states the bit
  pitch and the fixed positions of carry, SLEEP and the supply straps.
"""
from __future__ import annotations

import itertools
import json
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from ..views.lef import lef_library, macro_lef
from ..views.verilog import arcs as cell_arcs, parse_expr, eval_tree
from ..verify.tools import require_tool
from .model import SliceDesc

POWER = ("VGND", "VPWR", "VVPWR")
SPECIFY_CORNER = "tt"
SPECIFY_POINT = (1, 1)     # (slew, load) index of the record's table: 0.15 ns, 0.008 pF


# -- measured delays (the slice's NLDM record) --------------------------------------
def slice_record(corner: str = SPECIFY_CORNER, cell: str | None = None) -> dict:
    """The committed NLDM record of the extracted slice `cell` (default the even one) at `corner`."""
    from . import fa
    from .liberty import json_path
    p = json_path(corner, cell or fa.NAME)
    if not p.is_file():
        raise FileNotFoundError(f"{p} missing: python -m itsy_slice.slices.liberty --corners {corner}")
    return json.loads(p.read_text())


def _arc(rec: dict, i: str, o: str) -> dict:
    for a in rec["arcs"]:
        if a["input"] == i and a["output"] == o:
            return a
    raise KeyError(f"{rec['cell']} {rec['corner']}: no timing arc {i} -> {o} in the record")


def nldm(rec: dict, i: str, o: str, table: str, slew_ns: float, load_pf: float) -> float:
    """Table `table` (cell_rise, fall_transition, ...) of arc i -> o at (slew, load):
    bilinear between the measured points, linear beyond the outermost ones."""
    v = _arc(rec, i, o)[table]

    def frac(axis, x):
        k = min(max(int(sum(x >= a for a in axis[1:-1])), 0), len(axis) - 2)
        return k, (x - axis[k]) / (axis[k + 1] - axis[k])

    (si, sf), (li, lf) = frac(rec["slews_ns"], slew_ns), frac(rec["loads_pf"], load_pf)
    lo = v[si][li] + lf * (v[si][li + 1] - v[si][li])
    hi = v[si + 1][li] + lf * (v[si + 1][li + 1] - v[si + 1][li])
    return lo + sf * (hi - lo)


def read_specify(model: Path, top: str) -> dict:
    """{(source bit, destination bit): (rise ns, fall ns)} of the module paths of
    `top` in a Verilog file, read by Yosys (read_verilog -specify, write_json);
    bits are named as ports ('ci') or bus bits ('a[3]')."""
    yosys = require_tool("yosys")
    with tempfile.TemporaryDirectory(prefix="itsy_specify_") as tmp:
        js = Path(tmp) / "m.json"
        r = subprocess.run([yosys, "-q", "-p", f"read_verilog -specify {Path(model).resolve()}; "
                            f"write_json {js}"], capture_output=True, text=True, timeout=120)
        if r.returncode or not js.is_file():
            raise RuntimeError(f"yosys could not read {model}:\n{r.stdout}{r.stderr}")
        mod = json.loads(js.read_text())["modules"].get(top)
    if mod is None:
        raise ValueError(f"{model}: no module {top}")
    name = {}
    for port, d in mod["ports"].items():
        for k, b in enumerate(d["bits"]):
            name[b] = f"{port}[{k}]" if len(d["bits"]) > 1 else port
    out = {}
    for c in mod["cells"].values():
        if c["type"] != "$specify2":
            continue
        key = tuple(name[c["connections"][x][0]] for x in ("SRC", "DST"))
        if len(c["connections"]["SRC"]) != 1 or len(c["connections"]["DST"]) != 1 or key in out:
            raise ValueError(f"{model}: path {key} is not one bit to one bit, or given twice")
        out[key] = tuple(float(c["parameters"][f"T_{e}_TYP"]) for e in ("RISE", "FALL"))
    return out


def record_delays(rec: dict, point: tuple[int, int] = SPECIFY_POINT) -> dict:
    """{(input, output): (rise ns, fall ns)} at one measured table point."""
    s, l = point
    return {(a["input"], a["output"]): (a["cell_rise"][s][l], a["cell_fall"][s][l]) for a in rec["arcs"]}


def record_note(rec: dict, point: tuple[int, int] = SPECIFY_POINT) -> list[str]:
    s, l = point
    th = rec["thresholds"]
    return [f"specify: measured delays, corner {rec['corner']} {rec['vdd']:.2f} V {rec['temp']:g} C, "
            f"from lib/itsy_slice/liberty/json/{rec['cell']}__{rec['corner']}.json",
            f"  (ngspice on the Magic rc extraction of the slice, SLEEP low) at its table point",
            f"  input slew {rec['slews_ns'][s]:g} ns ({th['slew'][0]:.0%}-{th['slew'][1]:.0%} of an ideal ramp), "
            f"load {rec['loads_pf'][l]:g} pF (a capacitor);",
            "  delay 50 % in to 50 % out, worst over the sensitising vectors; (rise, fall) = edge of the output.",
            "  SLEEP -> outputs: no delay measured in the record (the sign-off bounds the clamp and",
            "  wake settle times instead): 0 here, not a delay."]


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


def slice_verilog(desc: SliceDesc, name: str | None = None, delays: dict | None = None,
                  note: list[str] | None = None) -> str:
    """Functional model, kit style.  `delays` {(input, output): (rise ns, fall ns)}
    fills the specify block, `note` the comment stating their conditions; by
    default both come from the committed tt record (record_delays, record_note).
    A path missing from `delays` is written 0."""
    name = name or desc.name
    if delays is None:
        rec = slice_record(cell=name)
        delays, note = record_delays(rec), record_note(rec)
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
    lines += ["", "    specify"] + [f"        // {x}" for x in note or []]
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


def simulate_timed(models: list[Path], testbench: str) -> list[str]:
    """Run a testbench against models with their specify blocks in effect
    (iverilog -gspecify); the lines vvp prints."""
    iverilog, vvp = require_tool("iverilog"), require_tool("vvp")
    with tempfile.TemporaryDirectory(prefix="itsy_timed_") as tmp:
        tmp = Path(tmp)
        (tmp / "tb.v").write_text(testbench)
        c = subprocess.run([iverilog, "-g2005", "-gspecify", "-o", str(tmp / "s.vvp"),
                            *[str(Path(m).resolve()) for m in models], str(tmp / "tb.v")],
                           capture_output=True, text=True, timeout=120)
        if c.returncode:
            raise RuntimeError(f"iverilog -gspecify failed:\n{c.stdout}{c.stderr}")
        r = subprocess.run([vvp, "-n", str(tmp / "s.vvp")], capture_output=True, text=True, timeout=120)
    if r.returncode:
        raise RuntimeError(f"vvp failed:\n{r.stdout}{r.stderr}")
    return r.stdout.splitlines()


def probe_timed(models: list[Path], top: str, ports: dict, steps: list, probes: list) -> list[str]:
    """Drive `top` (ports {name: ("input" | "output", width)}) with steps
    [(t ns, {input: value})], read probes [(t ns, expression)] with the specify
    delays in effect; returns each probe's value as %b prints it."""
    decl = [f"    {'reg ' if d == 'input' else 'wire'} [{w - 1}:0] {n};" for n, (d, w) in ports.items()]
    tb = ["`timescale 1ns / 1ps", "module itsy_timed_tb;"] + decl
    tb.append(f"    {top} dut ({', '.join(f'.{n}({n})' for n in ports)});")
    for t_ns, vals in steps:
        tb.append(f"    initial #{t_ns:.3f} begin " + " ".join(f"{n} = {v};" for n, v in vals.items()) + " end")
    for k, (t_ns, expr) in enumerate(probes):
        tb.append(f'    initial #{t_ns:.3f} $display("PROBE {k} %b", {expr});')
    last = max([t for t, _ in steps] + [t for t, _ in probes]) + 1
    tb += [f"    initial #{last:.3f} $finish;", "endmodule"]
    got = {}
    for line in simulate_timed(models, "\n".join(tb) + "\n"):
        f = line.split()
        if len(f) == 3 and f[0] == "PROBE":
            got[int(f[1])] = f[2]
    if len(got) != len(probes):
        raise RuntimeError(f"{top}: {len(got)} of {len(probes)} probes printed")
    return [got[k] for k in range(len(probes))]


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
