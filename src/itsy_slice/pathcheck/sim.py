"""ngspice of the path-check circuits: each cell's Magic rc extraction (the netlist its Liberty was
measured on), joined by the routed wires of the SPEF (chain) or directly (energy benches).

Stimulus: ideal ramps on the switching inputs at the Liberty slew (0-100 % in slew/0.6, as the
NLDM bench), ideal DC sources on the side inputs, a vector sequence (sequence()): the first
three vectors rise and fall every switching input once (the timing steps), then seeded random
vectors. Each vector is held `hold_ns`; at the end of every step each net must sit within 10 % of
Vdd of the level the cells' truth tables give (else SimError). Energy: every supply and every
side-input source over the whole run (the switching inputs' ideal sources are not counted:
they drive top-level ports, whose nets a power tool gives no driver).
"""
from __future__ import annotations

import random
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import simsetup
from ..characterize import bench
from ..characterize.measures import integrate
from ..characterize.nldm import RAMP_PER_SLEW, SLEW_HIGH, SLEW_LOW, last_crossing, walk_pwl

SEED = 20261225
N_RANDOM = 16
HOLD_NS = {"tt": 4.0, "ss": 8.0, "ff": 4.0}
FIRST_NS = 1.0
TMAX_PS = {"timing": 5.0, "energy": 20.0}   # largest step: the chain (timing and energy), the energy benches
LOGIC_TOL = 0.10      # end-of-step levels within 10 % of Vdd of the truth table's


class SimError(RuntimeError):
    pass


def sequence(n_inputs: int, n_random: int = N_RANDOM, seed: int = SEED) -> list[tuple[int, ...]]:
    """All low, all high, all low, then `n_random` seeded random vectors."""
    rng = random.Random(seed)
    vecs = [(0,) * n_inputs, (1,) * n_inputs, (0,) * n_inputs]
    vecs += [tuple(rng.getrandbits(1) for _ in range(n_inputs)) for _ in range(n_random)]
    return vecs


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    for line in Path(netlist).read_text().splitlines():
        tok = line.split()
        if len(tok) > 2 and tok[0].lower() == ".subckt" and tok[1] == cell:
            return tok[2:]
    raise SimError(f"{netlist}: no .subckt {cell}")


def extract_cells(cells: list[str], work: Path) -> dict[str, Path]:
    """{cell: rc netlist} (ourlib.extract: Magic rc of build/cells/<cell>/<cell>.gds)."""
    from ..characterize.ourlib import extract, logic_cell
    return {c: Path(extract(logic_cell(c), work)) for c in sorted(set(cells))}


@dataclass(frozen=True)
class Circuit:
    """What a deck instantiates: instances (name, cell, {pin: node}), supply nodes, the switching
    inputs (node per sequence column), side inputs {node: bit}, extra element lines (wires), the
    nets to watch {net: (node, [(instance, cell, inputs, {pin: net})] or None for a port)}."""
    instances: list
    supplies: list
    switching: list
    side: dict
    extra: list
    watch: dict


def deck(circ: Circuit, netlists: dict[str, Path], corner: str, vecs, hold_ns: float, slew_ns: float,
         tmax_ps: float) -> str:
    c = simsetup.get_corner(corner)
    vdd = c.vdd
    lines = [f"* path check deck, corner {c.name}", simsetup.lib_line(c)]
    lines += [f'.include "{p}"' for p in sorted(set(map(str, netlists.values())))]
    lines += simsetup.setup_lines(c, "nldm")
    ramp = slew_ns * 1e-9 * RAMP_PER_SLEW
    first, hold = FIRST_NS * 1e-9, hold_ns * 1e-9
    for s in circ.supplies:
        lines.append(f"V{s} {s} 0 {vdd:g}")
    for j, n in enumerate(circ.switching):
        lines.append(f"Vsw_{n} {n} 0 dc 0 pwl({walk_pwl([v[j] for v in vecs], vdd, first, hold, ramp)})")
    for n, bit in sorted(circ.side.items()):
        lines.append(f"Vside_{n} {n} 0 {bit * vdd:g}")
    for name, cell, nodes in circ.instances:
        ports = subckt_ports(netlists[cell], cell)
        missing = [p for p in ports if p not in nodes]
        if missing:
            raise SimError(f"instance {name} ({cell}): no node for {missing}")
        lines.append(f"X{name} {' '.join(nodes[p] for p in ports)} {cell}")
    lines += circ.extra
    saves = [f"v({node})" for node, _ in circ.watch.values()]
    saves += [f"i(v{s})" for s in circ.supplies] + [f"i(vside_{n})" for n in sorted(circ.side)]
    t_stop = first + (len(vecs) - 1) * hold
    lines += [".control", "set noaskquit", "set filetype=binary", "save " + " ".join(saves),
              f"tran 1p {t_stop:.6e} 0 {tmax_ps * 1e-12:.3e}", "write tran.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(circ: Circuit, netlists: dict[str, Path], corner: str, vecs, work: Path, slew_ns: float,
        purpose: str = "timing", hold_ns: float | None = None) -> dict:
    """Simulate; {"t", "v" {net: samples}, "energy" {supply or side node: J}, "steps" [t0...], "vdd"}."""
    hold_ns = hold_ns or HOLD_NS[corner]
    work = bench.fresh_run_folder(work)
    text = deck(circ, netlists, corner, vecs, hold_ns, slew_ns, TMAX_PS[purpose])
    path = work / "pathcheck.spice"
    bench.write_atomic(str(path), text)
    bench.run_ngspice(str(path), str(work), timeout=3600)
    w = bench.read_raw(str(work / "tran.raw"))
    t = w["time"]
    vdd = simsetup.get_corner(corner).vdd
    t_end = float(t[-1])
    energy = {s: integrate(t, vdd * -w[f"i(v{s})".lower()], 0.0, t_end) for s in circ.supplies}
    energy.update({n: integrate(t, bit * vdd * -w[f"i(vside_{n})".lower()], 0.0, t_end)
                   for n, bit in circ.side.items()})
    first, hold = FIRST_NS * 1e-9, hold_ns * 1e-9
    steps = [first + k * hold for k in range(len(vecs) - 1)]
    res = {"t": t, "v": {net: w[f"v({node})".lower()] for net, (node, _) in circ.watch.items()}, "energy": energy,
           "steps": steps, "t_end": t_end, "vdd": vdd, "hold_ns": hold_ns, "ramp_s": slew_ns * 1e-9 * RAMP_PER_SLEW}
    check_levels(circ, vecs, res)
    return res


def logic_levels(circ: Circuit, vec) -> dict[str, int]:
    """{net: bit} of every watched net for input vector `vec` (the cells' truth tables, in order)."""
    from .chain import records
    tables = {name: r["truth_table"] for name, r in records().items()}
    val = {n: b for n, b in zip(circ.switching, vec)}
    val.update(circ.side)
    pending = {net: drv for net, (_, drv) in circ.watch.items() if drv}
    for _ in range(len(pending) + 1):
        for net, (inst, cell, inputs, conns) in list(pending.items()):
            if all(conns[p] in val for p in inputs):
                key = "".join(str(val[conns[p]]) for p in inputs)
                val[net] = int(tables[cell][key][0])
                del pending[net]
    if pending:
        raise SimError(f"nets without a value (a loop or an undriven input): {sorted(pending)}")
    return {net: val[net] for net in circ.watch}


def check_levels(circ: Circuit, vecs, res: dict) -> None:
    t, vdd = res["t"], res["vdd"]
    ends = res["steps"][1:] + [res["t_end"]]
    bad = []
    for k, t1 in enumerate(ends, 1):
        want = logic_levels(circ, vecs[k])
        for net, v in res["v"].items():
            got = float(np.interp(t1, t, v))
            if abs(got - want[net] * vdd) > LOGIC_TOL * vdd:
                bad.append(f"step {k} {net}: {got:.3f} V, expected {want[net]}")
    if bad:
        raise SimError(f"{len(bad)} net level(s) off their logic value at the end of a step: {bad[:8]}")


def edge_times(res: dict, net: str, step: int) -> dict:
    """Arrival (50 %, from the input ramp's 50 % point) and 20-80 % slew of `net` in `step`
    (0: the rising step, 1: the falling one); edge "rise"/"fall"; None if the net does not switch."""
    t, v, vdd = res["t"], res["v"][net], res["vdd"]
    t0 = res["steps"][step]
    t1 = res["steps"][step + 1] if step + 1 < len(res["steps"]) else res["t_end"]
    sel = (t >= t0) & (t <= t1)
    ts, vs = t[sel], v[sel]
    if abs(vs[-1] - vs[0]) < 0.5 * vdd:
        return None
    rise = vs[-1] > vs[0]
    half = last_crossing(ts, vs, 0.5 * vdd)
    lo, hi = last_crossing(ts, vs, SLEW_LOW * vdd), last_crossing(ts, vs, SLEW_HIGH * vdd)
    return {"edge": "rise" if rise else "fall", "arrival_ns": (half - t0 - res["ramp_s"] / 2) * 1e9,
            "slew_ns": abs(hi - lo) * 1e9}


def crossings(t: np.ndarray, v: np.ndarray, level: float) -> list[tuple[float, int]]:
    """Every crossing of `level`: (time, new logic value)."""
    s = v > level
    idx = np.nonzero(s[1:] != s[:-1])[0]
    out = []
    for k in idx:
        tc = t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
        out.append((float(tc), int(s[k + 1])))
    return out


def write_vcd(res: dict, top: str, path: Path, constants: dict[str, int], pins: dict[str, dict]) -> Path:
    """A VCD of every watched net (its 50 % crossings) and the constant ports, 1 ps resolution,
    from time 0 to the end of the run: the activity OpenSTA reads for report_power. Each net is
    also dumped as every instance pin on it (`pins`: {instance: {pin: net}}, one scope per
    instance, the same identifier as the net), as a gate-level simulation dumps them: OpenSTA
    annotates pins."""
    t, vdd = res["t"], res["vdd"]
    names = sorted(res["v"]) + sorted(constants)
    ident = {n: _vcd_id(k) for k, n in enumerate(names)}
    L = ["$timescale 1ps $end", f"$scope module {top} $end"]
    L += [f"$var wire 1 {ident[n]} {n} $end" for n in names]
    for inst, conns in sorted(pins.items()):
        L += [f"$scope module {inst} $end"] + [f"$var wire 1 {ident[n]} {p} $end" for p, n in sorted(conns.items())]
        L.append("$upscope $end")
    L += ["$upscope $end", "$enddefinitions $end", "#0", "$dumpvars"]
    events: dict[int, list[str]] = {}
    for n in sorted(res["v"]):
        v = res["v"][n]
        L.append(f"{int(v[0] > 0.5 * vdd)}{ident[n]}")
        for tc, bit in crossings(t, v, 0.5 * vdd):
            events.setdefault(round(tc * 1e12), []).append(f"{bit}{ident[n]}")
    L += [f"{b}{ident[n]}" for n, b in sorted(constants.items())]
    L.append("$end")
    for ps in sorted(events):
        L.append(f"#{ps}")
        L += events[ps]
    L.append(f"#{round(res['t_end'] * 1e12)}")
    path.write_text("\n".join(L) + "\n")
    return path


def _vcd_id(k: int) -> str:
    chars = [chr(c) for c in range(33, 127)]
    s = ""
    while True:
        s = chars[k % len(chars)] + s
        k //= len(chars)
        if k == 0:
            return s


def toggles(res: dict) -> dict[str, int]:
    return {n: len(crossings(res["t"], v, 0.5 * res["vdd"])) for n, v in res["v"].items()}
