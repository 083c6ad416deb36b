"""ngspice bench of the extracted macro against its Verilog model.

Two transients per corner on the Magic extraction with parasitics (R and
C, flat): the delay run (sequences 1 and 2 below) and the function run
(3 and 4).  Every input pin (a[k], b[k], ci, SLEEP) is driven by a kit
sky130_fd_sc_hd__inv_1 from an ideal PWL source (20 ps edges), every output
(s[k], co) loads one inv_1 input; the bench inverters have their own supply,
the macro's VPWR its own.  The vector sequence:

1. full carry ripple, both polarities: for a/b patterns with every bit
   propagating (b = ~a, a = 0...0 and a = 0101...), ci 0 -> 1 -> 0, so co
   and every s change through all N bits, rising
   and falling;
2. the a0 -> s[N-1] path: b0 = 1, bits 1..N-1 propagating, ci = 0, a0 0 -> 1 -> 0
   (the carry out of bit 0 follows a0 and ripples to the top);
3. RANDOM_COUNT random vectors (a, b, ci) from random.Random(SEED);
4. two vectors with SLEEP = 1 (every output at the clamp level).

Each vector is held `hold` seconds; the outputs are read just before the
next one and must lie within 10 % of Vdd of the Verilog model's value
(evaluated by iverilog).  Delays are 50 % to 50 % between the macro's pins
(after the driver inverters), measured in the segments of 1 and 2; the
input slew (10-90 %) at the pins is reported beside them.

The same segments give the per-path delays of the Verilog model's specify
block (`measure_paths`: ci -> co and every s[j] from the ripple, a[0] -> co and
every s[j] from the a0 segments); `python -m itsy_slice.macro.bench --record`
runs the bench once at tt and writes them, with the load, driver and slews,
to lib/itsy_macro/<name>.delays.json (views.macro_verilog reads that record).
"""
from __future__ import annotations

import argparse
import json
import os
import re
import random
import sys
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from ..characterize import bench as cb
from .. import simsetup as sim
from ..characterize.spec import read_subckt_ports
from ..slices.model import SliceDesc
from .views import RECORD_FORMAT, evaluate, record_path
from ..verify.parasitics import RECIPE

SEED = 20261216
RANDOM_COUNT = 200
SWING = 0.10
EDGE = 20e-12
# Integration (both runs: KLU solver, 1 ns largest step, so the steps crowd
# at the edges and stretch while a vector is held); the options and why are
# stated in simsetup.py:
# - the delay run (ripple and a0 segments): purpose macro_delay, reltol 1e-4 and
#   trtol 1, tighter than ngspice's defaults (checked by signoff.step_check);
# - the function run (random and sleep vectors, read when settled): purpose klu,
#   ngspice's default tolerances.
TMAX = 1e-9
TSTEP = 10e-12
OPTIONS = {"delay": sim.options_line("macro_delay"), "function": sim.options_line("klu")}


@dataclass(frozen=True)
class Vec:
    a: int
    b: int
    ci: int
    sleep: int
    tag: str


def delay_vectors(n: int) -> list[Vec]:
    """Full carry ripple (ci 0 -> 1 -> 0 with every bit propagating, for a = 0
    and a = 0101...) and the a0 -> s[N-1] path (a0 0 -> 1 -> 0)."""
    full = (1 << n) - 1
    alt = int("01" * n, 2) & full
    out = []
    for a in (0, alt):
        b = full ^ a
        out += [Vec(a, b, 0, 0, "ripple start"), Vec(a, b, 1, 0, "ripple ci rise"),
                Vec(a, b, 0, 0, "ripple ci fall")]
    b = full                                     # b0 = 1; bits 1.. propagate (a = 0 there)
    out += [Vec(0, b, 0, 0, "a0 start"), Vec(1, b, 0, 0, "a0 rise"), Vec(0, b, 0, 0, "a0 fall")]
    return out


def function_vectors(n: int, count: int = RANDOM_COUNT, seed: int = SEED) -> list[Vec]:
    """`count` random (a, b, ci) from random.Random(seed), then two with SLEEP = 1."""
    rng = random.Random(seed)
    out = [Vec(rng.getrandbits(n), rng.getrandbits(n), rng.getrandbits(1), 0, "random")
           for _ in range(count)]
    return out + [Vec(rng.getrandbits(n), rng.getrandbits(n), 1, 1, "sleep") for _ in range(2)]


def hold_time(n: int) -> float:
    """How long each vector is held: 0.6 ns per bit plus 1.5 ns (the extracted
    8-bit macro's ci->co ripple took about 0.55 ns per bit at ss, 1.6 V, 100 C;
    an output still moving when it is read fails the comparison)."""
    return 1.5e-9 + 0.6e-9 * n


@dataclass
class MacroSim:
    cell: str
    corner: str
    vdd: float
    temp: float
    n: int
    vectors: dict                                        # run -> number of vectors
    hold_ns: float
    mismatches: list[str] = field(default_factory=list)
    delays_ns: dict = field(default_factory=dict)        # path -> {rise, fall}
    paths_ns: dict = field(default_factory=dict)         # every measured path -> {rise, fall}
    slew_ns: dict = field(default_factory=dict)          # input pin -> {rise, fall} 10-90 %
    load: str = "one sky130_fd_sc_hd__inv_1 input per output"
    driver: str = "one sky130_fd_sc_hd__inv_1 per input, from 20 ps ideal edges"
    options: dict = field(default_factory=lambda: dict(OPTIONS))
    tmax_ns: float = TMAX * 1e9
    cpu_seconds: dict = field(default_factory=dict)      # run -> ngspice user+sys time
    netlist: str = ""

    def to_dict(self) -> dict:
        return asdict(self)


def _node(port: str) -> str:
    return "pin_" + port.lower().replace("[", "_").replace("]", "")


def bit_values(desc: SliceDesc, v: Vec, n: int) -> dict[str, int]:
    """Macro port -> 0/1 for one vector."""
    ci, sl = desc.carry_in, desc.sleep_pin
    vals = {ci: v.ci, sl: v.sleep}
    for k in range(n):
        vals[f"a[{k}]"] = v.a >> k & 1
        vals[f"b[{k}]"] = v.b >> k & 1
    return vals


def deck(desc: SliceDesc, netlist: Path, cell: str, n: int, corner, vecs: list[Vec], hold: float,
         kit_subckts: Path, options: str) -> tuple[str, list[str], list[str]]:
    c = cb.get_corner(corner)
    vdd = c.vdd
    ports = read_subckt_ports([str(netlist)], cell)
    outs = [p for p in ports if p.partition("[")[0] in desc.outputs]
    ins = [p for p in ports if p not in outs and p not in ("VGND", "VPWR")]
    if len(ports) - len(ins) - len(outs) != 2:
        raise ValueError(f"{netlist}: ports {ports} lack VGND / VPWR")
    L = [f"* macro bench: {cell}, corner {c.name}, {len(vecs)} vectors, hold {hold * 1e9:g} ns",
         sim.lib_line(c), f'.include "{kit_subckts}"',
         f'.include "{Path(netlist).resolve()}"', options, sim.temp_line(c),
         f"Vdd_cell vddc 0 {vdd:g}", f"Vdd_bench vddb 0 {vdd:g}"]
    vals = [bit_values(desc, v, n) for v in vecs]
    for p in ins:
        q = _node(p)
        pts = [(0.0, cb.source_level(vals[0][p], vdd))]
        for k in range(1, len(vecs)):
            a, b = cb.source_level(vals[k - 1][p], vdd), cb.source_level(vals[k][p], vdd)
            if a != b:
                pts += [(k * hold, a), (k * hold + EDGE, b)]
        L += [f"Vs_{q} src_{q} 0 dc 0 pwl(" + " ".join(f"{t:.6e} {x:g}" for t, x in pts) + ")",
              f"Xdrv_{q} src_{q} 0 0 vddb vddb {q} {cb.BENCH_INV}"]
    for o in outs:
        q = _node(o)
        L.append(f"Xload_{q} {q} 0 0 vddb vddb lout_{q} {cb.BENCH_INV}")
    conn = {"VGND": "0", "VPWR": "vddc"}
    L.append(f"Xdut {' '.join(conn.get(p, _node(p)) for p in ports)} {cell}")
    ctrl = [".control", "set noaskquit", "set filetype=binary",
            "save " + " ".join(f"v({_node(p)})" for p in ins + outs),
            f"tran {TSTEP:.3e} {len(vecs) * hold:.6e} 0 {TMAX:.3e}", "write tran.raw",
            "rusage all", "quit", ".endc", ".end"]
    return "\n".join(L + ctrl) + "\n", ins, outs


def _cross(t, v, level, t0, t1, rising) -> float | None:
    sel = np.nonzero((t >= t0) & (t <= t1))[0]
    for i in sel[:-1]:
        a, b = v[i], v[i + 1]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return float(t[i] + (level - a) * (t[i + 1] - t[i]) / (b - a))
    return None


def _expected(desc: SliceDesc, n: int, m: dict) -> dict[str, int]:
    co = desc.carry_out
    want = {co: m[co]}
    for o in (o for o in desc.outputs if o != co):
        want.update({f"{o}[{j}]": m[o] >> j & 1 for j in range(n)})
    return want


def run(desc: SliceDesc, netlist: Path, cell: str, n: int, corner: str, vecs: list[Vec],
        options: str, workdir: Path, model_name: str) -> tuple[dict, list[dict], list[str], float]:
    """One transient: (waveforms, model outputs per vector, mismatches, ngspice CPU s)."""
    c = cb.get_corner(corner)
    vdd = c.vdd
    workdir = cb.fresh_run_folder(workdir)
    hold = hold_time(n)
    kit = cb.extract_subckt(os.path.realpath(cb.kit_spice_path()), cb.BENCH_INV)
    kfile = workdir / "kit_subckts.spice"
    cb.write_atomic(str(kfile), "* copied at run time from the kit's sky130_fd_sc_hd.spice\n" + kit)
    text, _, _ = deck(desc, netlist, cell, n, c, vecs, hold, kfile, options)
    d = workdir / "macro.spice"
    cb.write_atomic(str(d), text)
    log = cb.run_ngspice(str(d), str(workdir), timeout=3600)
    cpu = sum(float(x) for x in re.findall(r"^Total elapsed time \(seconds\) = ([\d.]+)",
                                            log, re.M)[-1:])
    w = cb.read_raw(str(workdir / "tran.raw"))
    t = w["time"]
    model = evaluate(desc, n, model_name, [
        {"a": v.a, "b": v.b, desc.carry_in: v.ci, desc.sleep_pin: v.sleep} for v in vecs], timed=False)
    bad = []
    for k, (v, m) in enumerate(zip(vecs, model)):
        ts = (k + 1) * hold - 0.05e-9
        for p, bit in _expected(desc, n, m).items():
            got = float(np.interp(ts, t, w[f"v({_node(p)})"]))
            if abs(got - bit * vdd) > SWING * vdd:
                bad.append(f"{c.name} vector {k} ({v.tag}: a={v.a:#x} b={v.b:#x} ci={v.ci} "
                           f"SLEEP={v.sleep}): {p} = {got:.3f} V, model {bit}")
    return w, model, bad, cpu


def _segment_delays(desc: SliceDesc, n: int, vecs: list[Vec], w: dict, model: list[dict], vdd: float,
                    res: "MacroSim", src: str, dst: str, tags: tuple, out: dict) -> None:
    """Worst 50 %-50 % src -> dst delay per output edge over the segments tagged
    `tags` into out[edge]; the 10-90 % slew at src into res.slew_ns."""
    t, hold, half = w["time"], hold_time(n), vdd / 2
    vs, vd = w[f"v({_node(src)})"], w[f"v({_node(dst)})"]
    for k, v in enumerate(vecs):
        if not v.tag.startswith(tags):
            continue
        t_a, t_b = k * hold, (k + 1) * hold
        rin = bit_values(desc, v, n)[src] == 1
        rout = _expected(desc, n, model[k])[dst] == 1
        if k and _expected(desc, n, model[k - 1])[dst] == int(rout):
            continue                                 # dst does not move in this segment
        ti, to = _cross(t, vs, half, t_a, t_b, rin), _cross(t, vd, half, t_a, t_b, rout)
        if ti is None or to is None:
            res.mismatches.append(f"{res.corner} vector {k} ({v.tag}): no 50 % crossing of "
                                  f"{src} or {dst}")
            continue
        key = "rise" if rout else "fall"
        out[key] = round(max(out.get(key, 0.0), (to - ti) * 1e9), 4)
        lo, hi = (0.1 * vdd, 0.9 * vdd) if rin else (0.9 * vdd, 0.1 * vdd)
        a_, b_ = _cross(t, vs, lo, t_a, t_b, rin), _cross(t, vs, hi, t_a, t_b, rin)
        if a_ is not None and b_ is not None:
            res.slew_ns.setdefault(src, {})["rise" if rin else "fall"] = round((b_ - a_) * 1e9, 4)


def measure_delays(desc: SliceDesc, n: int, vecs: list[Vec], w: dict, model: list[dict], vdd: float,
                   res: "MacroSim") -> None:
    """Worst 50 %-50 % ci->co and a[0]->s[N-1] (rise and fall of the output) and
    the 10-90 % slew at the input pin."""
    co = desc.carry_out
    s_top = f"{[o for o in desc.outputs if o != co][0]}[{n - 1}]"
    for path, src, dst, tags in (("ci->co", desc.carry_in, co, ("ripple ci",)),
                                 (f"a[0]->{s_top}", "a[0]", s_top, ("a0 r", "a0 f"))):
        _segment_delays(desc, n, vecs, w, model, vdd, res, src, dst, tags,
                        res.delays_ns.setdefault(path, {}))


def measured_outputs(desc: SliceDesc, n: int) -> list[str]:
    co = desc.carry_out
    return [f"{o}[{j}]" for o in desc.outputs if o != co for j in range(n)] + [co]


def measure_paths(desc: SliceDesc, n: int, vecs: list[Vec], w: dict, model: list[dict], vdd: float,
                  res: "MacroSim") -> None:
    """Every path the delay run exercises, rise and fall of the output: ci to
    every output (ripple segments: every bit propagates, so each s[j] and co
    move) and a[0] to every output (a0 segments)."""
    for src, tags in ((desc.carry_in, ("ripple ci",)), ("a[0]", ("a0 r", "a0 f"))):
        for dst in measured_outputs(desc, n):
            _segment_delays(desc, n, vecs, w, model, vdd, res, src, dst, tags,
                            res.paths_ns.setdefault(f"{src}->{dst}", {}))


def simulate(desc: SliceDesc, netlist: Path, cell: str, n: int, corner: str, workdir: Path,
             name: str | None = None, count: int = RANDOM_COUNT, log=print) -> MacroSim:
    """Both runs at one corner: delays, and every vector against the model."""
    c = cb.get_corner(corner)
    dv, fv = delay_vectors(n), function_vectors(n, count)
    res = MacroSim(cell, c.name, c.vdd, c.temp, n, {"delay": len(dv), "function": len(fv)},
                   hold_time(n) * 1e9, netlist=str(netlist))
    for kind, vecs in (("delay", dv), ("function", fv)):
        t0 = time.time()
        log(f"{cell} {c.name}: {kind} run, {len(vecs)} vectors x {res.hold_ns:g} ns on "
            f"{Path(netlist).name} ...")
        w, model, bad, cpu = run(desc, netlist, cell, n, corner, vecs, OPTIONS[kind],
                                 Path(workdir) / kind, name or cell)
        res.mismatches += bad
        res.cpu_seconds[kind] = round(cpu, 1)
        if kind == "delay":
            measure_delays(desc, n, vecs, w, model, c.vdd, res)
            measure_paths(desc, n, vecs, w, model, c.vdd, res)
        log(f"{cell} {c.name}: {kind} run done in {time.time() - t0:.0f} s, {len(bad)} mismatches")
    log(f"{cell} {c.name}: delays {res.delays_ns}, input slew {res.slew_ns}")
    return res


# -- the committed record of measured delays (read by views.macro_verilog) ---------------------------
def kit_input_cap_pf(corner: str = "tt", cell: str = cb.BENCH_INV, pin: str = "A") -> float:
    """The bench load's input capacitance (pF, the larger of rise and fall) from the
    kit's own Liberty, read with liberty-parser on that cell's group only."""
    from liberty.parser import parse_liberty
    from liberty.types import select_cell, select_pin
    from ..block import kit_lib
    text = kit_lib(corner).read_text()
    if not re.search(r'capacitive_load_unit\s*\(\s*1(\.0*)?\s*,\s*"pf"\s*\)', text):
        raise ValueError(f"{kit_lib(corner)}: capacitive_load_unit is not 1 pf")
    start = text.find(f'cell ("{cell}")')
    if start < 0:
        raise ValueError(f"{kit_lib(corner)}: no cell {cell}")
    depth, j = 0, text.index("{", start)
    for j in range(j, len(text)):
        depth += {"{": 1, "}": -1}.get(text[j], 0)
        if depth == 0:
            break
    lib = parse_liberty("library (kit) {\n" + text[start:j + 1] + "\n}")
    p = select_pin(select_cell(lib, cell), pin)
    return max(float(p["rise_capacitance"]), float(p["fall_capacitance"]))


def delay_record(res: MacroSim, load_pf: float) -> dict:
    """What the specify block needs: every measured path (both output edges),
    the conditions of the run (corner, supply, temperature, load, driver, input
    slews) and how it was measured.  Raises if a path lacks an edge or the run
    had mismatches (a record is only written from a clean run)."""
    if res.mismatches:
        raise ValueError(f"{res.cell} {res.corner}: {len(res.mismatches)} mismatches, no record written: "
                         + "; ".join(res.mismatches[:3]))
    bad = {p: d for p, d in res.paths_ns.items() if set(d) != {"rise", "fall"}}
    if not res.paths_ns or bad:
        raise ValueError(f"{res.cell} {res.corner}: paths without both output edges: {bad or 'none measured'}")
    return {"format": RECORD_FORMAT, "cell": res.cell, "n": res.n, "corner": res.corner,
            "vdd": res.vdd, "temp": res.temp,
            "netlist": f"{RECIPE}, of a flat copy",
            "driver": res.driver, "load": res.load, "load_pf": load_pf,
            "load_pf_from": f"kit Liberty {res.corner}, {cb.BENCH_INV} pin A, larger of rise / fall capacitance",
            "delay": "50 % of the input pin to 50 % of the output pin, worst over the segments; "
                     "rise / fall = edge of the output",
            "slew_ns": res.slew_ns, "slew": "10-90 % at the macro's input pin (after the driver)",
            "options": res.options["delay"], "tmax_ns": res.tmax_ns,
            "paths_ns": dict(sorted(res.paths_ns.items()))}


def write_record(res: MacroSim, path: Path | None = None) -> Path:
    from ..library import write_atomic
    path = Path(path or record_path(res.cell))
    rec = delay_record(res, kit_input_cap_pf(res.corner))
    write_atomic(path, json.dumps(rec, indent=1, sort_keys=True) + "\n")
    return path


def main(argv=None) -> int:
    """python -m itsy_slice.macro.bench [--width 8] [--corner tt] [--record]: the
    bench on the built macro's R+C extraction (both runs), the result to
    build/macro/<name>/signoff/sim_<corner>.json, and with --record the measured
    delays to lib/itsy_macro/<name>.delays.json."""
    from ..slices import fa
    from . import signoff as so
    from .build import MACRO_BUILD, make_plan
    ap = argparse.ArgumentParser(prog="python -m itsy_slice.macro.bench", description=main.__doc__)
    ap.add_argument("--width", type=int, default=8)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--record", action="store_true", help="write lib/itsy_macro/<name>.delays.json")
    a = ap.parse_args(argv)
    name = make_plan(a.width).name
    flat = MACRO_BUILD / name / "flat" / f"{name}.gds"
    if not flat.is_file():
        print(f"error: {flat} missing: run python -m itsy_slice.macro --widths {a.width}", file=sys.stderr)
        return 1
    net = so.extract_rc(flat, name, so.workdir(name, f"rc_{a.corner}"))
    res = simulate(fa.description(), net, name, a.width, a.corner, so.workdir(name, f"sim_{a.corner}"))
    so.save(name, f"sim_{a.corner}", res.to_dict())
    if res.mismatches:
        print("\n".join(res.mismatches), file=sys.stderr)
        return 1
    if a.record:
        print(f"record written: {write_record(res)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
