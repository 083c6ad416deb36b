"""The paper's measures, computed with numpy from one ngspice run per cell and corner.

Definitions (units: W, J, s, V):
- P_cell(t) = Vdd*Idd + sum_i Vin_i*Iin_i - sum_o Vout_o*Iout_o at the cell's own pins
  (signs in bench.py). P_all(t) = power delivered by every source of the bench.
- Leakage: P_cell at the DC operating point of each of the 2^n vectors; average with
  equal weights.
- Switching energy of u -> v: integral of P over [t_start, t_end]. t_start is the start
  of the PWL source edge (before the driver moves the cell pin). t_end is the last time
  any cell pin (inputs and outputs) is more than ENERGY_SETTLE_FRACTION (0.1 %) of Vdd
  away from the level it holds at the end of the hold; so it is the end of the output
  transition, or of the input transition if that ends later. t_end must fall in the first
  3/4 of the hold; if it does not for some transition, the run is repeated with the hold
  doubled, at most HOLD_DOUBLINGS times, then CharacterizationError names the transition.
  Transitions are 2^n(2^n-1); multi-input ones switch all
  changing inputs at once. The same window is used for the all-supplies energy.
- Delay of input i (to output o): the largest 50 %-50 % delay, from the last crossing
  of V(pin_i) to the last crossing of V(pin_o), over the transitions in which i is the
  only input that changes and o switches. Cell delay: the largest of them.
  Multi-input transitions that switch an output are reported apart (delay_multi:
  from the latest input crossing).
- Output levels: V(output) at the DC point of each vector; must be within swing*Vdd of
  the expected rail. The same is checked at the end of every hold of the transient.
"""
from __future__ import annotations

import glob
import os
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import asdict, dataclass, field, replace

import numpy as np

from . import bench
from .sequence import euler_walk, transitions
from .spec import (CellSpec, CharacterizationError, FunctionMismatch, all_vectors,
                   vector_key)

ENERGY_SETTLE_FRACTION = 0.001  # the energy window ends when every pin is within 0.1 % of Vdd of its end level
HOLD_DOUBLINGS = 2              # bounded retries of a run whose hold is too short for that window


class HoldTooShort(CharacterizationError):
    pass


@dataclass
class CellMeasures:
    cell: str
    corner: str
    vdd: float
    temp: float
    load: str
    inputs: list[str]
    outputs: list[str]
    leakage_per_vector: dict[str, float]            # vector key -> W
    leakage_avg: float
    energy_per_transition: dict[str, float]         # "u->v" -> J, cell only
    energy_all_per_transition: dict[str, float]     # "u->v" -> J, all bench supplies
    energy_avg: float
    energy_all_avg: float
    energy_cycle_avg: float                         # whole-run cell energy / transitions (leakage included)
    energy_all_cycle_avg: float                     # whole-run energy of all supplies / transitions
    delay_per_arc: dict[str, float]                 # "A->Y" -> s
    delay_per_input: dict[str, float]               # largest over outputs
    delay: float
    delay_multi: float                              # largest multi-input delay (nan if none)
    output_levels: dict[str, dict[str, float]]      # vector key -> {output: V}, DC
    transitions_count: int
    window_max: float                               # longest t_end - t_start seen
    timing: dict = field(default_factory=dict)
    runtime_s: float = 0.0

    def to_dict(self) -> dict:
        return asdict(self)


def cell_power(w: dict[str, np.ndarray], spec: CellSpec) -> np.ndarray:
    p = w["v(vddc)"] * -w["i(vdd_cell)"]
    for q in (x.lower() for x in spec.inputs):
        p = p + w[f"v(pin_{q})"] * w[f"i(vin_{q})"]
    for q in (x.lower() for x in spec.outputs):
        p = p - w[f"v(pin_{q})"] * w[f"i(vout_{q})"]
    return p


def all_power(w: dict[str, np.ndarray], spec: CellSpec) -> np.ndarray:
    p = -w["v(vddc)"] * w["i(vdd_cell)"] - w["v(vddb)"] * w["i(vdd_bench)"]
    for q in (x.lower() for x in spec.inputs):
        p = p - w[f"v(src_{q})"] * w[f"i(vs_{q})"]
    return p


def integrate(t: np.ndarray, y: np.ndarray, a: float, b: float) -> float:
    """Trapezoid integral of samples y(t) over [a, b], end points interpolated."""
    inside = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inside], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[inside], [np.interp(b, t, y)]))
    return float(np.trapezoid(yy, tt))


def last_crossing(t: np.ndarray, v: np.ndarray, level: float) -> float:
    """Time of the last crossing of `level` (linear interpolation), nan if none."""
    s = np.sign(v - level)
    idx = np.nonzero(s[:-1] * s[1:] < 0)[0]
    if idx.size == 0:
        return float("nan")
    k = idx[-1]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def check_levels(spec: CellSpec, vdd: float, levels: dict[str, dict[str, float]], where: str) -> None:
    """Raise FunctionMismatch listing every vector/output off its expected rail by more than swing*Vdd."""
    bad = []
    for vec in all_vectors(len(spec.inputs)):
        key = vector_key(vec)
        for o, want in zip(spec.outputs, spec.table[vec]):
            got = levels[key][o]
            target = vdd if want else 0.0
            if abs(got - target) > spec.swing * vdd:
                kind = "wrong logic value" if (got > vdd / 2) != bool(want) else "swing too small"
                bad.append(f"{'/'.join(spec.inputs)}={key}: {o}={got:.3f} V, expected {want} "
                           f"(within {spec.swing * vdd:.3f} V of {target:.2f} V) -> {kind}")
    if bad:
        raise FunctionMismatch(f"{spec.name} ({where}) does not match its logic function:\n  " + "\n  ".join(bad))


def check_function(spec: CellSpec, measures: CellMeasures) -> None:
    """Compare the DC output levels of `measures` with `spec`'s function; raise FunctionMismatch."""
    check_levels(spec, measures.vdd, measures.output_levels, f"DC, corner {measures.corner}")


def measure_cell(spec: CellSpec, corner="tt", load: str = "inv", workdir: str = "build/characterize",
                 timing: bench.Timing | None = None, check: bool = True,
                 doublings: int = HOLD_DOUBLINGS) -> CellMeasures:
    """Simulate `spec` once (all DC points and all transitions) and compute the measures.

    If a transition's energy window does not end within 3/4 of the hold, the run is repeated with
    the hold doubled, at most `doublings` times (the Timing used is in the result).
    Raises FunctionMismatch if check and an output is off its expected rail (DC or transient),
    CharacterizationError on bad input, a failed run, or a transition that does not settle.
    """
    t_begin = time.time()
    tm = timing or bench.Timing()
    res = bench.with_hold_doubled(lambda hold: _measure_once(spec, corner, load, workdir, replace(tm, hold=hold), check),
                                  tm.hold, doublings, HoldTooShort, "doublings")
    res.runtime_s = time.time() - t_begin
    return res


def _measure_once(spec: CellSpec, corner, load: str, workdir: str, tm: bench.Timing, check: bool) -> CellMeasures:
    t_begin = time.time()
    corner = bench.get_corner(corner)
    if load not in bench.LOADS:
        raise CharacterizationError(f"unknown load {load!r}; choose from {sorted(bench.LOADS)}")
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    for old in glob.glob(os.path.join(workdir, "*.raw")):
        os.remove(old)
    n = len(spec.inputs)
    walk = euler_walk(n)
    includes = bench.write_netlists(spec, workdir)
    deck = os.path.join(workdir, "bench.spice")
    bench.write_atomic(deck, bench.deck_text(spec, corner, load, walk, tm, includes))
    bench.run_ngspice(deck, workdir)

    vdd = corner.vdd
    vecs = all_vectors(n)
    leak, levels = {}, {}
    for k, vec in enumerate(vecs):
        w = bench.read_raw(os.path.join(workdir, f"op_{k}.raw"))
        key = vector_key(vec)
        leak[key] = float(cell_power(w, spec)[0])
        levels[key] = {o: float(w[f"v(pin_{o.lower()})"][0]) for o in spec.outputs}
    # Each DC point must also put the wanted levels on the cell's input pins.
    if check:
        check_levels(spec, vdd, levels, f"DC, corner {corner.name}")

    w = bench.read_raw(os.path.join(workdir, "tran.raw"))
    t = w["time"]
    p_cell, p_all = cell_power(w, spec), all_power(w, spec)
    pins = [f"v(pin_{p.lower()})" for p in spec.inputs + spec.outputs]
    e_cell, e_all, window_max = {}, {}, 0.0
    arcs = {f"{i}->{o}": float("nan") for i in spec.inputs for o in spec.outputs}
    delay_multi = float("nan")
    tran_levels_bad = []
    for k in range(1, len(walk)):
        u, v = walk[k - 1], walk[k]
        t0 = tm.first + (k - 1) * tm.hold
        t1 = t0 + tm.hold
        sel = (t >= t0) & (t <= t1)
        ts = t[sel]
        dev = np.zeros(ts.size, dtype=bool)
        for name in pins:
            vs = w[name][sel]
            dev |= np.abs(vs - vs[-1]) > ENERGY_SETTLE_FRACTION * vdd
        idx = np.nonzero(dev)[0]
        t_end = ts[min(idx[-1] + 1, ts.size - 1)] if idx.size else t0 + tm.edge
        tag = f"{vector_key(u)}->{vector_key(v)}"
        if t_end > t0 + 0.75 * tm.hold:
            raise HoldTooShort(
                f"{spec.name} {corner.name} load {load}: transition {tag} not settled within "
                f"{ENERGY_SETTLE_FRACTION:.1%} of Vdd by {(t_end - t0) * 1e9:.2f} ns of a {tm.hold * 1e9:.2f} ns "
                f"hold (must settle in the first 3/4); use a longer Timing.hold")
        window_max = max(window_max, t_end - t0)
        e_cell[tag] = integrate(t, p_cell, t0, t_end)
        e_all[tag] = integrate(t, p_all, t0, t_end)
        end_levels = {o: float(w[f"v(pin_{o.lower()})"][sel][-1]) for o in spec.outputs}
        for o, want in zip(spec.outputs, spec.table[v]):
            if abs(end_levels[o] - (vdd if want else 0.0)) > spec.swing * vdd:
                tran_levels_bad.append(f"after {tag}: {o}={end_levels[o]:.3f} V, expected {want}")
        changed = [i for i in range(n) if u[i] != v[i]]
        in_cross = {i: last_crossing(ts, w[f"v(pin_{spec.inputs[i].lower()})"][sel], vdd / 2) for i in changed}
        for j, o in enumerate(spec.outputs):
            if spec.table[u][j] == spec.table[v][j]:
                continue
            t_out = last_crossing(ts, w[f"v(pin_{o.lower()})"][sel], vdd / 2)
            if np.isnan(t_out) or any(np.isnan(x) for x in in_cross.values()):
                raise CharacterizationError(f"{spec.name} {corner.name}: no 50 % crossing in transition {tag}")
            if len(changed) == 1:
                arc = f"{spec.inputs[changed[0]]}->{o}"
                d = t_out - in_cross[changed[0]]
                arcs[arc] = d if np.isnan(arcs[arc]) else max(arcs[arc], d)
            else:
                d = t_out - max(in_cross.values())
                delay_multi = d if np.isnan(delay_multi) else max(delay_multi, d)
    if check and tran_levels_bad:
        raise FunctionMismatch(f"{spec.name} (transient, corner {corner.name}) does not match its logic function:\n  "
                               + "\n  ".join(tran_levels_bad))
    per_input = {}
    for i in spec.inputs:
        vals = [arcs[f"{i}->{o}"] for o in spec.outputs if not np.isnan(arcs[f"{i}->{o}"])]
        per_input[i] = max(vals) if vals else float("nan")
    finite = [d for d in per_input.values() if not np.isnan(d)]
    t_stop = tm.first + (len(walk) - 1) * tm.hold
    return CellMeasures(
        cell=spec.name, corner=corner.name, vdd=vdd, temp=corner.temp, load=load,
        inputs=list(spec.inputs), outputs=list(spec.outputs),
        leakage_per_vector=leak, leakage_avg=float(np.mean(list(leak.values()))),
        energy_per_transition=e_cell, energy_all_per_transition=e_all,
        energy_avg=float(np.mean(list(e_cell.values()))), energy_all_avg=float(np.mean(list(e_all.values()))),
        energy_cycle_avg=integrate(t, p_cell, tm.first, t_stop) / (len(walk) - 1),
        energy_all_cycle_avg=integrate(t, p_all, tm.first, t_stop) / (len(walk) - 1),
        delay_per_arc=arcs, delay_per_input=per_input, delay=max(finite) if finite else float("nan"),
        delay_multi=delay_multi, output_levels=levels, transitions_count=len(e_cell),
        window_max=float(window_max), timing=asdict(tm), runtime_s=time.time() - t_begin)


def _job(args):
    spec, corner, load, workdir, timing = args
    return measure_cell(spec, corner, load, workdir, timing)


def measure_many(specs: list[CellSpec], corners: list[str], jobs: int = 2, load: str = "inv",
                 workdir: str = "build/characterize", timing: bench.Timing | None = None,
                 progress=print) -> dict[tuple[str, str], CellMeasures]:
    """measure_cell for every spec x corner on a process pool; one progress line per finished job.

    Every job runs to the end; if any failed, raises CharacterizationError naming each failure.
    """
    tasks = [(s, c, load, os.path.join(workdir, f"{s.name}_{c}_{load}"), timing) for s in specs for c in corners]
    results, errors = {}, []
    t0 = time.time()
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        futs = {pool.submit(_job, task): task for task in tasks}
        for k, fut in enumerate(as_completed(futs), 1):
            spec, corner = futs[fut][0], futs[fut][1]
            try:
                results[(spec.name, corner)] = fut.result()
                status = f"ok in {results[(spec.name, corner)].runtime_s:.1f} s"
            except Exception as exc:  # keep the others running; report all at the end
                errors.append(f"{spec.name} {corner}: {exc}")
                status = f"FAILED: {str(exc).splitlines()[0]}"
            if progress:
                progress(f"[{k}/{len(tasks)}] {spec.name} {corner} {load}: {status} ({time.time() - t0:.1f} s elapsed)")
    if errors:
        err = CharacterizationError("characterisation failed:\n" + "\n".join(errors))
        err.results = results  # the jobs that did finish
        raise err
    return results
