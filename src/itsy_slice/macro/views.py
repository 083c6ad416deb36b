"""Views of the macro: Verilog model with specify, LEF, PNG.

- Verilog: written from the slice description's functions (s and co as
  expressions of a, b, ci), chained N times: bit k's carry in is bit k-1's
  carry out.  SLEEP = 1 puts every output at the slice's clamp level (the
  clamps hold s and co of every slice).  The specify block holds one
  full-connection path (*>, single bits: iverilog -gspecify takes no
  bit-select in a parallel path) per input bit -> output bit that really exists (found from
  the slice's own arcs, chained through the carry), with (rise, fall) delays
  of the output at tt:
  * measured: the paths in the committed record lib/itsy_macro/<name>.delays.json,
    written by the macro bench on the extracted macro (bench.py, --record);
  * derived: every other path, composed only from the slice's measured tt NLDM
    record along the carry chain (`derived_delay`), at the bench's load and
    input slews (widths without a record of their own: the default width's
    bench conditions, the same driver and load); each such line says so;
  * SLEEP -> outputs: measured nowhere as a delay: 0, and the comment says so.
  evaluate() runs the model in iverilog (with specify, reading the outputs
  after the longest path); it is the reference the extracted macro is compared with.
- LEF: CLASS BLOCK, pins where the plan put them (met3 side pins a, b, s on
  the kit's met3 grid, met2 ci / co, full-height met3 straps SLEEP, VPWR,
  VGND), OBS: li1 and met1 over the whole macro, met2 and met3 as drawn
  minus the pin shapes; a header comment states pitch, straps and positions.
"""
from __future__ import annotations

import json
import re
import tempfile
from pathlib import Path

import klayout.db as kdb

from ..library import REPO
from ..primitives.canvas import Canvas, Rect
from ..slices.model import SliceDesc
from ..slices.views import nldm, slice_arcs, slice_record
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


# -- delays -------------------------------------------------------------------------
RECORD_FORMAT = "itsy_macro.delays/1"
RECORD_DEFAULT = "itsy_rca8"          # its bench conditions serve widths without a record
RAMP_20_80_PER_10_90 = 0.6 / 0.8      # a linear ramp's 20-80 % time over its 10-90 % time


def record_path(name: str) -> Path:
    return REPO / "lib" / "itsy_macro" / f"{name}.delays.json"


def macro_record(name: str) -> dict | None:
    p = record_path(name)
    if not p.is_file():
        return None
    rec = json.loads(p.read_text())
    if rec.get("format") != RECORD_FORMAT or rec.get("cell") != name:
        raise ValueError(f"{p}: format {rec.get('format')!r}, cell {rec.get('cell')!r}; "
                         f"expected {RECORD_FORMAT!r}, {name!r}")
    return rec


def derived_delay(desc: SliceDesc, srec: dict, src: str, dst: str, n: int, slew_ns: dict,
                  load_pf: float) -> tuple[float, float]:
    """(rise, fall) of dst after src, composed from the slice's NLDM record along
    the carry chain: the arc src -> co of its bit, ci -> co of every bit between,
    ci -> s of the last bit (or src -> s of its own bit); each stage at the slew
    the stage before gives (its transition table) and its load: the next slice's
    ci capacitance inside the chain, `load_pf` at a macro output.  The input
    edge of a non-unate arc is the worse one.  slew_ns: {rise, fall} 10-90 % at
    src, taken as a linear ramp's (20-80 % = 0.75 x 10-90 %)."""
    ci, co = desc.carry_in, desc.carry_out
    pin, _, k = src.partition("[")
    bit = int(k.rstrip("]")) if k else 0
    obase, _, j = dst.partition("[")
    last = int(j.rstrip("]")) if j else n - 1
    ci_cap = max(srec["input_cap_pf"][ci].values())
    sense = {(a["input"], a["output"]): a["timing_sense"] for a in srec["arcs"]}
    arr = {e: (0.0, slew_ns[e] * RAMP_20_80_PER_10_90) for e in ("rise", "fall")}
    flip = {"rise": "fall", "fall": "rise"}
    for b in range(bit, last + 1):
        i = pin if b == bit else ci
        o = obase if b == last else co
        load = load_pf if b == last else ci_cap
        s = sense[(i, o)]
        new = {}
        for e in ("rise", "fall"):
            ins = {"positive_unate": [e], "negative_unate": [flip[e]]}.get(s, ["rise", "fall"])
            new[e] = max((arr[x][0] + nldm(srec, i, o, f"cell_{e}", arr[x][1], load),
                          nldm(srec, i, o, f"{e}_transition", arr[x][1], load)) for x in ins)
        arr = new
    return arr["rise"][0], arr["fall"][0]


def macro_specify(desc: SliceDesc, n: int, name: str) -> list[str]:
    """The specify block's lines (comments stating the conditions, then the paths)."""
    ci, sl = desc.carry_in, desc.sleep_pin
    own = macro_record(name)
    rec = own or macro_record(RECORD_DEFAULT)
    if rec is None:
        raise FileNotFoundError(f"{record_path(RECORD_DEFAULT)} missing: "
                                "python -m itsy_slice.macro.bench --width 8 --record")
    measured = own["paths_ns"] if own and own["n"] == n else {}
    srec = slice_record(rec["corner"])
    slew = rec["slew_ns"]

    def derive(i, o):
        src_slew = slew[ci] if i == ci else slew["a[0]"]
        return derived_delay(desc, srec, i, o, n, src_slew, rec["load_pf"])

    src = f"lib/itsy_macro/{name}.delays.json" if own else f"lib/itsy_macro/{RECORD_DEFAULT}.delays.json"
    L = [f"// delays (rise, fall) of the output, ns: corner {rec['corner']} {rec['vdd']:.2f} V {rec['temp']:g} C;",
         f"// load {rec['load']} ({rec['load_pf']:g} pF, {rec['load_pf_from']});",
         f"// driver {rec['driver']}: input slew (10-90 %) at ci {slew[ci]['rise']:g} / {slew[ci]['fall']:g} ns, "
         f"at a[0] {slew['a[0]']['rise']:g} / {slew['a[0]']['fall']:g} ns (rise / fall);",
         f"// {rec['delay']}."]
    if measured:
        L += [f"// measured: the paths in {src} (the macro bench on the Magic R+C extraction of {name});"]
    else:
        L += [f"// measured: none at this width ({src} holds the {rec['n']}-bit macro; its bench conditions serve here);"]
    L += [f"// derived (marked): composed from the slice's measured {srec['corner']} NLDM record "
          f"(lib/itsy_slice/liberty/json/{srec['cell']}__{srec['corner']}.json) along the carry chain,",
          "//   slew passed stage to stage, next slice's ci capacitance inside the chain, the load above at the pins,",
          "//   a[k] and b[k] at a[0]'s measured slew; the channels' wires are not in it;"]
    checks = [p for p in sorted(measured) if not p.startswith(sl)]
    if checks:
        worst = max(checks, key=lambda p: max(measured[p].values()))
        for p in dict.fromkeys([f"{ci}->{desc.carry_out}", worst]):
            if p in measured:
                r, f = derive(*p.split("->"))
                m = measured[p]
                L.append(f"//   check on a measured path: {p} derived {r:.3f} / {f:.3f} ns, "
                         f"measured {m['rise']:.3f} / {m['fall']:.3f} ns;")
    L += [f"// {sl} -> outputs: no delay measured (macro or slice): 0, not a delay."]
    for i, o in macro_arcs(desc, n):
        if i == sl:
            L.append(f"({i} *> {o}) = (0:0:0, 0:0:0);")
        elif f"{i}->{o}" in measured:
            m = measured[f"{i}->{o}"]
            L.append(f"({i} *> {o}) = ({m['rise']:.3f}, {m['fall']:.3f});")
        else:
            r, f = derive(i, o)
            L.append(f"({i} *> {o}) = ({r:.3f}, {f:.3f});  // derived")
    return L


def macro_verilog(desc: SliceDesc, n: int, name: str, timed: bool = True) -> str:
    """The model; timed=False writes every specify path 0 (what the bench that
    measures the delays compares settled values with, before a record exists)."""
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
    paths = (macro_specify(desc, n, name) if timed else
             ["// untimed model: every path 0"] + [f"({i} *> {o}) = (0:0:0, 0:0:0);" for i, o in macro_arcs(desc, n)])
    L += [f"        {x}" for x in paths]
    L += ["    endspecify", "endmodule", "`endcelldefine", "", f"`endif // {guard}"]
    return "\n".join(L) + "\n"


def evaluate(desc: SliceDesc, n: int, name: str, vectors: list[dict], text: str | None = None,
             timed: bool = True) -> list[dict]:
    """Outputs of the written model (iverilog/vvp with specify, reference.evaluate_verilog)
    for vectors {a: int, b: int, ci: 0/1, SLEEP: 0/1} (bus values as integers),
    read 1 ns after the model's longest path."""
    from ..reference import evaluate_verilog
    text = text or macro_verilog(desc, n, name, timed)
    ci, co, sl = desc.carry_in, desc.carry_out, desc.sleep_pin
    ports = {p: ("input", n) for p in desc.logic_inputs if p != ci}
    ports.update({ci: ("input", 1), sl: ("input", 1)})
    ports.update({o: ("output", n) for o in desc.outputs if o != co})
    ports[co] = ("output", 1)
    with tempfile.TemporaryDirectory(prefix="itsy_macro_iv_") as tmp:
        model = Path(tmp) / f"{name}.v"
        model.write_text(text)
        return evaluate_verilog([model], name, vectors, ports=ports, settle_ns=1.0 + longest_path_ns(text))


def longest_path_ns(text: str) -> float:
    """The largest delay in the model's specify block (0 if it has none)."""
    return max((float(x) for m in re.finditer(r"\*>\s*\w+(?:\[\d+\])?\)\s*=\s*\(([^)]*)\)", text)
                for x in re.findall(r"[\d.]+", m.group(1))), default=0.0)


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
