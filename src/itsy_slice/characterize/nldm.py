"""NLDM characterisation (Liberty tables) of a combinational cell with ngspice.

Standard Liberty practice, not the paper's inverter-driven bench: every input is
driven by an ideal linear ramp and every output carries an ideal capacitor.

One ngspice run per cell and corner measures everything. The deck holds one copy
of the cell per table point (slew x load); each copy has its own supply source,
its own input ramps (of its slew) and its own load capacitor. All copies follow
the same input walk: an Eulerian circuit of the directed n-cube, so every
single-input change (input i, other inputs s, direction) happens exactly once,
n*2^n steps. A step whose input change flips an output is one case of the timing
arc input -> output. A .control block first runs one DC point per input vector
(leakage), then the transient.

Conventions (the Liberty header states them too):
- slew = 20 %-80 % time, slew_derate_from_library 1.0; the ideal input ramp runs
  0-100 % in slew/0.6. Delay 50 % input to 50 % output.
- Several cases of one arc and output edge (other sensitising input values, or
  both input edges of a non-unate arc) are merged as the worst case: largest
  delay and largest transition per table point; internal energy is their mean.
- Internal energy of an output edge (Liberty rise_power/fall_power, pJ):
  integral of Vdd*Idd over the energy window, less the static power times the
  window length, less C_load*Vdd^2/2 (the load's switching energy, counted by the
  tool). The window starts with the input ramp and ends when every output of the
  copy is within ENERGY_SETTLE (0.1 %) of Vdd of its final level (the DC output
  of the end vector) and stays there to the end of the step, or when the input
  ramp ends if that is later. The static power is the DC supply current of the
  end vector (copy 0's operating point; every copy is the same cell), never the
  current at the end of the window: a load still charging there is not leakage.
- Every output of every copy must be within ENERGY_SETTLE of its final level at
  the end of every step (and within SETTLE = 1 % of the rail: the function
  check); otherwise the run is repeated with the hold doubled, at most
  NldmSetup.doublings times, then NotSettled names cell, corner, slew, load,
  step and voltage.
- Energy through a source-connected input (an SDPL gate's B or C: the pin reaches a
  transistor source, so the load is charged from that input's driver, not from
  VPWR, and a VPWR-only figure misses it). Added to the internal energy of a step,
  for every source-connected input s that is high at the end of the step (it rose
  in the step or is held high): Vdd * (Q_s - I_s,dc * T_win - C_s,rise * Vdd if s
  is the input that rose), where Q_s is the charge s's source delivers into the pin
  over the same energy window T_win, I_s,dc the pin's DC current in the end state
  (its static part, in leakage_power already) and C_s,rise the pin's rise
  capacitance (its own charge, which a power tool counts as the switching energy of
  the net that drives it). A source-connected input that falls or is held low adds
  nothing: its charge returns to the driver's ground. That is the energy a real
  driver's supply delivers through the pass device on the step. The added part of
  each table is stored beside it ("<edge>_power_source"), so the VPWR-only part is
  rise_power - rise_power_source. Inputs that are not source-connected add nothing.
- Input capacitance: charge the pin draws over its own ramps (all steps where
  only it changes), divided by Vdd, at the middle slew and the smallest load;
  rise and fall separately.
- Leakage per input vector: Vdd*Idd + sum Vin*Iin at the DC point of copy 0.

Units stored in the JSON results are the Liberty ones: ns, pF, pJ, nW.
"""
from __future__ import annotations

import json
import os
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass

import numpy as np

from . import bench
from .measures import integrate
from .spec import CellSpec, CharacterizationError, all_vectors, vector_key

FORMAT = "itsy_slice.nldm/1"
SLEW_LOW, SLEW_HIGH = 0.2, 0.8          # slew thresholds (fraction of Vdd)
RAMP_PER_SLEW = 1.0 / (SLEW_HIGH - SLEW_LOW)  # 0-100 % ramp time per 20-80 % slew
SETTLE = 0.01                           # outputs must be within 1 % of the rail at the end of a step (function)
ENERGY_SETTLE = 0.001                   # ... and within 0.1 % of Vdd of their DC level: ends the energy window
# A hang guard, not a measure: a 3-input cell's 49-copy deck (24 steps of 20 ns) runs 8-10 min on a busy
# 8-core machine, so ngspice's default 600 s stopped sound runs.
NGSPICE_TIMEOUT_S = 3600


def _sig(x: float, digits: int = 6) -> float:
    return float(f"{x:.{digits}g}")


# 7 geometric points each; the end points cover a 1x cell driving fast and slow nets. They fall on
# the same index points as the kit's own tables, so the two can be compared without interpolation.
DEFAULT_SLEWS_NS = [_sig(x) for x in np.geomspace(0.01, 1.5, 7)]
DEFAULT_LOADS_PF = [_sig(x) for x in np.geomspace(0.0005, 0.166636, 7)]


@dataclass(frozen=True)
class NldmSetup:
    slews_ns: tuple = tuple(DEFAULT_SLEWS_NS)
    loads_pf: tuple = tuple(DEFAULT_LOADS_PF)
    hold_ns: float = 10.0       # length of one input step; doubled if an output has not settled ...
    doublings: int = 3          # ... at most this many times (then NotSettled)
    first_ns: float = 1.0       # settling of the start vector
    # Time steps. Checked on nand2_1 against 2 ps steps: delays within 1 % (4 % where |delay| < 15 ps),
    # transitions within 5 %, in 11 s; a plain 10 ps limit gave 7 % in 15 s.
    tmax_ps: float = 25.0       # largest transient time step
    # Finer steps where the fast edges are: ((until this time after a step starts, ns), step ps), ...
    # Forced with the breakpoints of a dummy PWL source; after the last window tmax_ps applies.
    grid: tuple = ((0.3, 10.0),)
    leakage: bool = True


@dataclass
class Case:
    """One step of the walk that flips output `output` by changing input `input`."""
    step: int
    input: str
    output: str
    in_rise: bool
    out_rise: bool
    start: tuple


def cube_walk(n: int) -> list[tuple[int, ...]]:
    """Eulerian circuit of the directed n-cube (Hierholzer, deterministic).

    Consecutive vectors differ in one bit; every (vector, bit) pair appears once:
    n*2^n steps, returning to all-zero.
    """
    vecs = all_vectors(n)
    unused = {u: [tuple(b ^ (k == j) for k, b in enumerate(u)) for j in reversed(range(n))] for u in vecs}
    stack, walk = [vecs[0]], []
    while stack:
        u = stack[-1]
        if unused[u]:
            stack.append(unused[u].pop())
        else:
            walk.append(stack.pop())
    walk.reverse()
    steps = list(zip(walk, walk[1:]))
    assert len(steps) == len(set(steps)) == n * len(vecs), "cube walk incomplete"
    return walk


def arc_cases(spec: CellSpec, walk) -> list[Case]:
    cases = []
    for k in range(1, len(walk)):
        u, v = walk[k - 1], walk[k]
        i = next(j for j in range(len(u)) if u[j] != v[j])
        for j, o in enumerate(spec.outputs):
            if spec.table[u][j] != spec.table[v][j]:
                cases.append(Case(k - 1, spec.inputs[i], o, bool(v[i]), bool(spec.table[v][j]), u))
    return cases


def timing_sense(spec: CellSpec, inp: str, out: str) -> str | None:
    """positive_unate / negative_unate / non_unate from the truth table; None if out does not depend on inp."""
    i, j = spec.inputs.index(inp), spec.outputs.index(out)
    pos = neg = False
    for vec in all_vectors(len(spec.inputs)):
        if vec[i]:
            continue
        hi = vec[:i] + (1,) + vec[i + 1:]
        a, b = spec.table[vec][j], spec.table[hi][j]
        pos |= b > a
        neg |= b < a
    if pos and neg:
        return "non_unate"
    return "positive_unate" if pos else "negative_unate" if neg else None


def last_crossing(t: np.ndarray, v: np.ndarray, level: float) -> float:
    """Time of the last crossing of `level`, nan if none.

    A cubic through the 4 samples around the crossing, not a straight line: with
    ngspice's 10 ps steps a linear interpolation misses a 12 ps edge's 20/80 %
    points by up to 2 ps, the cubic by about 1 ps (checked against 2 ps steps).
    """
    s = np.sign(v - level)
    idx = np.nonzero(s[:-1] * s[1:] < 0)[0]
    if idx.size == 0:
        return float("nan")
    k = int(idx[-1])
    t0, dt = t[k], t[k + 1] - t[k]
    linear = float(t0 + (level - v[k]) * dt / (v[k + 1] - v[k]))
    a, b = max(0, k - 1), min(len(t), k + 3)
    if b - a < 3:
        return linear
    x = (t[a:b] - t0) / dt
    roots = np.roots(np.polyfit(x, v[a:b] - level, b - a - 1))
    inside = [z.real for z in roots if abs(z.imag) < 1e-9 and -1e-9 <= z.real <= 1 + 1e-9]
    if len(inside) != 1:
        return linear
    return float(t0 + dt * inside[0])


SOURCE_ENERGY_RULE = (
    "on a step, every source-connected input s high at its end (rose, or held high) adds "
    "Vdd*(Q_s - I_s,dc*T_win - [s rose]*C_s,rise*Vdd): Q_s the charge s's source delivers over the energy "
    "window, I_s,dc the pin's DC current in the end state, C_s,rise its rise capacitance; "
    "a falling or low source-connected input adds nothing")


def source_connected_inputs(spec: CellSpec) -> tuple[str, ...]:
    """The inputs of `spec` that reach a transistor source/drain: the source_connected pins of the
    library's description of the subckt (an SDPL gate's B or C); none for a cell the library does
    not describe (a kit stand-in, the slice)."""
    from ..library import descriptions
    desc = next((d for d in descriptions() if d.name == spec.subckt), None)
    if desc is None:
        return ()
    return tuple(p.name for p in desc.pins if p.source_connected and p.name in spec.inputs)


def _copies(setup: NldmSetup):
    return [(si, li) for si in range(len(setup.slews_ns)) for li in range(len(setup.loads_pf))]


def _mid_copy(setup: NldmSetup) -> int:
    return (len(setup.slews_ns) // 2) * len(setup.loads_pf)


def walk_pwl(bits, vdd: float, first_s: float, hold_s: float, ramp_s: float) -> str:
    """The PWL points of one input over a walk of vectors (`bits`: its value in each): the first
    value from time 0, then a linear ramp of ramp_s at the start of each step that changes it (step k
    starts at first_s + (k - 1) * hold_s)."""
    pts = [(0.0, bits[0] * vdd)]
    for k in range(1, len(bits)):
        if bits[k - 1] != bits[k]:
            t0 = first_s + (k - 1) * hold_s
            pts += [(t0, bits[k - 1] * vdd), (t0 + ramp_s, bits[k] * vdd)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in pts)


def deck_text(spec: CellSpec, corner: bench.Corner, setup: NldmSetup, walk, includes: list[str],
              hold_ns: float) -> str:
    vdd = corner.vdd
    through = source_connected_inputs(spec)
    lines = [f"* NLDM bench: {spec.name}, corner {corner.name}; one cell copy per (slew, load)",
             bench.sim.lib_line(corner)]
    lines += [f'.include "{f}"' for f in includes]
    lines += bench.sim.setup_lines(corner, "nldm")
    saves = []
    t_first, hold = setup.first_ns * 1e-9, hold_ns * 1e-9
    mid = _mid_copy(setup)
    for c, (si, li) in enumerate(_copies(setup)):
        ramp = setup.slews_ns[si] * 1e-9 * RAMP_PER_SLEW
        lines.append(f"Vdd_{c} vdd_{c} 0 {vdd:g}")
        conn = {spec.vpwr: f"vdd_{c}", spec.vgnd: "0"}
        if spec.vpb:
            conn[spec.vpb] = f"vdd_{c}"
        if spec.vnb:
            conn[spec.vnb] = "0"
        for idx, p in enumerate(spec.inputs):
            node = f"i{c}_{p.lower()}"
            conn[p] = node
            pwl = walk_pwl([v[idx] for v in walk], vdd, t_first, hold, ramp)
            lines.append(f"Vin_{c}_{p.lower()} {node} 0 dc 0 pwl({pwl})")
            if c in (0, mid) or p in through:
                saves.append(f"i(vin_{c}_{p.lower()})")
        for o in spec.outputs:
            node = f"o{c}_{o.lower()}"
            conn[o] = node
            lines.append(f"Cl_{c}_{o.lower()} {node} 0 {setup.loads_pf[li] * 1e-12:.6e}")
            saves.append(f"v({node})")
        saves.append(f"i(vdd_{c})")
        lines.append(f"X{c} {' '.join(conn[p] for p in spec.ports)} {spec.subckt}")
    ctrl = [".control", "set noaskquit", "set filetype=binary", "save " + " ".join(saves)]
    # DC points always: leakage (if asked), and the static current and final output levels of the energy window
    for k, vec in enumerate(all_vectors(len(spec.inputs))):
        for p, bit in zip(spec.inputs, vec):
            ctrl.append(f"alter vin_0_{p.lower()} dc={bit * vdd:g}")
        ctrl += ["op", f"write op_{k}.raw"]
    t_stop = t_first + (len(walk) - 1) * hold
    if setup.grid:
        pts, start = [], 0.0
        for k in range(len(walk) - 1):
            t0 = t_first + k * hold
            tau = 0.0
            for until_ns, step_ps in setup.grid:
                while tau < until_ns * 1e-9 - 1e-15:
                    pts.append(t0 + tau)
                    tau += step_ps * 1e-12
        pwl = " ".join(f"{t:.6e} {1e-3 * (n % 2):g}" for n, t in enumerate(pts))
        lines += [f"Vgrid grid 0 pwl(0 0 {pwl})", "Rgrid grid 0 1e6"]
    ctrl += [f"tran 1p {t_stop:.6e} 0 {setup.tmax_ps * 1e-12:.3e}", "write tran.raw", "quit", ".endc", ".end"]
    return "\n".join(lines + ctrl) + "\n"


class NotSettled(CharacterizationError):
    pass


def energy_window_end(t: np.ndarray, outputs: list[np.ndarray], final: list[float], tol: float,
                      not_before: float) -> float:
    """End of the energy window of one step (samples t of that step): the first time after which every
    output stays within tol of its final level, but not before `not_before` (the input ramp's end).

    The end is the sample after the last one outside the band (at most t[-1]).
    """
    out = np.zeros(t.size, dtype=bool)
    for v, f in zip(outputs, final):
        out |= np.abs(v - f) > tol
    idx = np.nonzero(out)[0]
    t_end = float(t[min(int(idx[-1]) + 1, t.size - 1)]) if idx.size else float(t[0])
    return min(max(t_end, not_before), float(t[-1]))


def simulate(spec: CellSpec, corner, setup: NldmSetup, workdir: str, hold_ns: float | None = None) -> dict:
    """Run the deck once and reduce the waveforms to tables (see module doc). Returns the JSON-able result."""
    corner = bench.get_corner(corner)
    hold_ns = hold_ns or setup.hold_ns
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    for old in os.listdir(workdir):
        if old.endswith(".raw"):
            os.remove(os.path.join(workdir, old))
    walk = cube_walk(len(spec.inputs))
    includes = bench.write_netlists(spec, workdir)
    deck = os.path.join(workdir, "nldm.spice")
    bench.write_atomic(deck, deck_text(spec, corner, setup, walk, includes, hold_ns))
    bench.run_ngspice(deck, workdir, timeout=NGSPICE_TIMEOUT_S)
    vdd = corner.vdd
    t_first, hold = setup.first_ns * 1e-9, hold_ns * 1e-9

    through = source_connected_inputs(spec)
    leakage, i_static, v_final, i_through_dc = {}, {}, {}, {}
    for k, vec in enumerate(all_vectors(len(spec.inputs))):
        w = bench.read_raw(os.path.join(workdir, f"op_{k}.raw"))
        i_static[vec] = float(-w["i(vdd_0)"][0])  # A, from Vdd: the static current of every copy in vec
        i_through_dc[vec] = {p: float(-w[f"i(vin_0_{p.lower()})"][0]) for p in through}  # into the pin
        v_final[vec] = [float(w[f"v(o0_{o.lower()})"][0]) for o in spec.outputs]
        if setup.leakage:
            p = vdd * i_static[vec]
            for p_name, bit in zip(spec.inputs, vec):
                p += bit * vdd * -w[f"i(vin_0_{p_name.lower()})"][0]
            leakage[vector_key(vec)] = float(p) * 1e9  # nW

    w = bench.read_raw(os.path.join(workdir, "tran.raw"))
    t = w["time"]
    copies = _copies(setup)
    ns, nl = len(setup.slews_ns), len(setup.loads_pf)
    cases = arc_cases(spec, walk)

    # Settling: every output of every copy near its expected rail (1 %, the function check) and near its
    # DC level (0.1 %, the end of the energy window) at the end of every step.
    ends = t_first + np.arange(1, len(walk)) * hold
    for c in range(len(copies)):
        for j, o in enumerate(spec.outputs):
            v_end = np.interp(ends, t, w[f"v(o{c}_{o.lower()})"])
            want = np.array([spec.table[walk[k]][j] * vdd for k in range(1, len(walk))])
            final = np.array([v_final[walk[k]][j] for k in range(1, len(walk))])
            bad = np.nonzero((np.abs(v_end - want) > SETTLE * vdd)
                             | (np.abs(v_end - final) > ENERGY_SETTLE * vdd))[0]
            if bad.size:
                k = int(bad[0]) + 1
                si, li = copies[c]
                raise NotSettled(
                    f"{spec.name} {corner.name}: output {o} at slew {setup.slews_ns[si]} ns, load "
                    f"{setup.loads_pf[li]} pF is {v_end[k - 1]:.5f} V at the end of step {k - 1} "
                    f"({vector_key(walk[k - 1])}->{vector_key(walk[k])}, hold {hold_ns:g} ns); it must be within "
                    f"{ENERGY_SETTLE * vdd * 1e3:.2f} mV of its DC level {final[k - 1]:.5f} V and within "
                    f"{SETTLE * vdd * 1e3:.0f} mV of {want[k - 1]:.2f} V (hold too short, or the cell does not "
                    f"match its function)")

    # The static current is copy 0's DC point; at the end of every step the transient current of copy 0
    # (fastest slew, smallest load: settled longest) shows whether that holds in the transient.
    idd0_end = np.interp(ends, t, -w["i(vdd_0)"])
    static_dev = max(abs(float(i_end) - i_static[walk[k]]) for k, i_end in enumerate(idd0_end, 1))

    # Input capacitance from the middle-slew, smallest-load copy (saved input currents).
    mid = _mid_copy(setup)
    cap = {}
    for idx, p in enumerate(spec.inputs):
        i_in = -w[f"i(vin_{mid}_{p.lower()})"]
        q = {"rise": [], "fall": []}
        for k in range(1, len(walk)):
            if walk[k - 1][idx] != walk[k][idx]:
                t0 = t_first + (k - 1) * hold
                charge = integrate(t, i_in, t0, t0 + hold)
                q["rise" if walk[k][idx] else "fall"].append(abs(charge))
        cap[p] = {e: float(np.mean(q[e])) / vdd * 1e12 for e in q}

    per_case = {}  # (case idx) -> arrays (ns, nl) of delay, transition, energy, energy window, through part
    for n_case, cs in enumerate(cases):
        t0 = t_first + cs.step * hold
        t1 = t0 + hold
        sel = (t >= t0) & (t <= t1)
        ts = t[sel]
        end_vec = walk[cs.step + 1]
        d = np.empty((ns, nl))
        tr = np.empty((ns, nl))
        en = np.empty((ns, nl))
        win = np.empty((ns, nl))
        src = np.zeros((ns, nl))
        high = [p for p in through if end_vec[spec.inputs.index(p)]]   # source-connected, high at the end
        for c, (si, li) in enumerate(copies):
            ramp = setup.slews_ns[si] * 1e-9 * RAMP_PER_SLEW
            v = w[f"v(o{c}_{cs.output.lower()})"][sel]
            t50 = last_crossing(ts, v, 0.5 * vdd)
            lo, hi = last_crossing(ts, v, SLEW_LOW * vdd), last_crossing(ts, v, SLEW_HIGH * vdd)
            if np.isnan(t50) or np.isnan(lo) or np.isnan(hi):
                raise CharacterizationError(f"{spec.name} {corner.name}: no output crossing for "
                                            f"{cs.input}->{cs.output} step {cs.step}, copy {c}")
            d[si, li] = (t50 - (t0 + ramp / 2)) * 1e9
            tr[si, li] = abs(hi - lo) * 1e9
            t_end = energy_window_end(ts, [w[f"v(o{c}_{o.lower()})"][sel] for o in spec.outputs],
                                      v_final[end_vec], ENERGY_SETTLE * vdd, t0 + ramp)
            e = integrate(t, vdd * -w[f"i(vdd_{c})"], t0, t_end)
            e -= vdd * i_static[end_vec] * (t_end - t0)  # static part: DC current of the end state
            e -= 0.5 * setup.loads_pf[li] * 1e-12 * vdd ** 2
            e_src = 0.0
            for p in high:   # the energy the driver of a source-connected input delivers (module doc)
                q = integrate(t, -w[f"i(vin_{c}_{p.lower()})"], t0, t_end) - i_through_dc[end_vec][p] * (t_end - t0)
                if p == cs.input:   # it rose in this step: its own pin charge is the driving net's
                    q -= cap[p]["rise"] * 1e-12 * vdd
                e_src += vdd * q
            en[si, li] = (e + e_src) * 1e12  # pJ
            src[si, li] = e_src * 1e12
            win[si, li] = (t_end - t0) * 1e9
        per_case[n_case] = (d, tr, en, win, src)

    arcs = []
    for inp in spec.inputs:
        for out in spec.outputs:
            sense = timing_sense(spec, inp, out)
            if sense is None:
                continue
            arc = {"input": inp, "output": out, "timing_sense": sense, "cases": {}}
            for edge in ("rise", "fall"):
                sel_cases = [k for k, cs in enumerate(cases)
                             if cs.input == inp and cs.output == out and cs.out_rise == (edge == "rise")]
                if not sel_cases:
                    raise CharacterizationError(f"{spec.name}: arc {inp}->{out} has no {edge} case in the walk")
                arc[f"cell_{edge}"] = np.max([per_case[k][0] for k in sel_cases], axis=0).tolist()
                arc[f"{edge}_transition"] = np.max([per_case[k][1] for k in sel_cases], axis=0).tolist()
                arc[f"{edge}_power"] = np.mean([per_case[k][2] for k in sel_cases], axis=0).tolist()
                arc[f"{edge}_power_window_ns"] = np.max([per_case[k][3] for k in sel_cases], axis=0).round(4).tolist()
                if through:
                    arc[f"{edge}_power_source"] = np.mean([per_case[k][4] for k in sel_cases], axis=0).tolist()
                arc["cases"][edge] = [f"{vector_key(cases[k].start)}:{inp}{'r' if cases[k].in_rise else 'f'}"
                                      for k in sel_cases]
            arcs.append(arc)

    windows = [per_case[k][3] for k in per_case]
    energy_window = {
        "settle": ENERGY_SETTLE, "settle_of": "every output of the copy, to its DC level at the end vector",
        "static_current": "DC supply current of the end vector (copy 0)",
        "max_window_ns": round(float(np.max(windows)), 4) if windows else None,
        "static_current_check_na": _sig(static_dev * 1e9, 3)}
    extra = {"source_energy": {"inputs": list(through), "rule": SOURCE_ENERGY_RULE}} if through else {}
    return {"input_cap_pf": cap, "leakage_nw": leakage, "arcs": arcs, "hold_ns": hold_ns,
            "energy_window": energy_window, **extra,
            "cap_from": {"slew_ns": setup.slews_ns[len(setup.slews_ns) // 2], "load_pf": setup.loads_pf[0]}}


def characterize_cell(spec: CellSpec, corner="tt", workdir: str = "build/nldm", setup: NldmSetup | None = None,
                      area: float | None = None) -> dict:
    """NLDM tables, input caps and leakage of `spec` at `corner`: the JSON-able measurement record."""
    t_begin = time.time()
    setup = setup or NldmSetup()
    corner = bench.get_corner(corner)
    res = bench.with_hold_doubled(lambda hold: simulate(spec, corner, setup, workdir, hold_ns=hold),
                                  setup.hold_ns, setup.doublings, NotSettled, "NldmSetup.doublings")
    return {
        "format": FORMAT, "cell": spec.name, "subckt": spec.subckt, "corner": corner.name,
        "model": corner.model, "vdd": corner.vdd, "temp": corner.temp, "area": area,
        "inputs": list(spec.inputs), "outputs": list(spec.outputs),
        "truth_table": {vector_key(v): vector_key(o) for v, o in sorted(spec.table.items())},
        "pg_pins": {"power": spec.vpwr, "ground": spec.vgnd, "nwell": spec.vpb, "pwell": spec.vnb},
        "slews_ns": list(setup.slews_ns), "loads_pf": list(setup.loads_pf),
        "thresholds": {"delay": [0.5, 0.5], "slew": [SLEW_LOW, SLEW_HIGH], "slew_derate": 1.0,
                       "ramp_0_100_per_slew": RAMP_PER_SLEW},
        **res, "runtime_s": round(time.time() - t_begin, 2),
    }


def result_path(workdir: str, cell: str, corner: str) -> str:
    return os.path.join(workdir, f"{cell}__{corner}.json")


def save_result(result: dict, path: str) -> None:
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    bench.write_atomic(path, json.dumps(result, indent=1, sort_keys=True) + "\n")


def load_result(path: str) -> dict:
    with open(path) as f:
        res = json.load(f)
    if res.get("format") != FORMAT:
        raise CharacterizationError(f"{path}: not an NLDM measurement record (format {res.get('format')!r})")
    return res


def _job(args):
    # In a pool worker (own process): ngspice's OpenMP threads gain nothing on these decks and
    # oversubscribe the cores when several jobs run at once.
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    spec, corner, workdir, setup, area = args
    res = characterize_cell(spec, corner, os.path.join(workdir, f"{spec.name}__{corner}"), setup, area)
    save_result(res, result_path(workdir, spec.name, corner))
    return res


def characterize_many(specs: list[CellSpec], corners: list[str], jobs: int = 2, workdir: str = "build/nldm",
                      setup: NldmSetup | None = None, areas: dict | None = None,
                      progress=print) -> dict[tuple[str, str], dict]:
    """characterize_cell for every spec x corner on a process pool; JSON per job in workdir.

    One progress line per finished job; all jobs run, then failures are raised together.
    """
    areas = areas or {}
    tasks = [(s, c, workdir, setup, areas.get(s.name)) for s in specs for c in corners]
    results, errors = {}, []
    t0 = time.time()
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(tasks)))) as pool:
        futs = {pool.submit(_job, task): task for task in tasks}
        for k, fut in enumerate(as_completed(futs), 1):
            spec, corner = futs[fut][0], futs[fut][1]
            try:
                results[(spec.name, corner)] = res = fut.result()
                status = f"ok in {res['runtime_s']:.1f} s"
            except Exception as exc:  # keep the others running; report all at the end
                errors.append(f"{spec.name} {corner}: {exc}")
                status = f"FAILED: {str(exc).splitlines()[0]}"
            if progress:
                progress(f"[{k}/{len(tasks)}] nldm {spec.name} {corner}: {status} ({time.time() - t0:.1f} s elapsed)")
    if errors:
        raise CharacterizationError("NLDM characterisation failed:\n" + "\n".join(errors))
    return results
