"""The one ngspice bench every N-bit adder of the comparison runs on.

Circuit (node names in brackets), the same for every design:

  Vs_<x> [src_x] --PWL/DC-- kit inv_1 driver (on Vdd_bench) --[drv_x]-- Vin_x (0 V) --[pin_x] DUT
  DUT [pin_y] -- Vout_y (0 V) --[load_y]-- one kit inv_1 input (on Vdd_bench)
  Vdd_cell [vddc] feeds the DUT's VPWR (bodies included), Vgnd_cell [gndc] its VGND,
  Vsleep [pin_sleep] its SLEEP (ideal source; 0 = awake), when it has one.

Cell power (the paper's measure, at the DUT's own pins):
  P = Vdd*Idd + sum_in V(pin)*Iin - sum_out V(pin)*Iout + V(sleep)*Isleep
Bench power: everything Vdd_cell and Vdd_bench deliver (DUT, drivers and loads;
the ideal PWL sources that drive the driver inverters' gates are left out).

transient(): a PWL vector sequence, one vector per `period`.  Every output
is sampled T_SAMPLE before the next vector and must be within 10 % of Vdd of
the Verilog model's value.  Delays are measured 50 % to 50 % at the DUT pins
on the single-input-change vectors (ci->co, a0->s[N-1]).  Energy per
addition is the integral of the power over a window of input changes
divided by their number (each change followed by a full period, so the
leakage during the period is inside).

leakage(): one DC operating point per input vector (awake, and asleep when
the design has SLEEP), the same drivers and loads, P as above, on the same
extraction without its R network: at DC the wires carry pA, and an operating
point cannot resolve pA supply currents through the R network's milliohm
resistors (seen: the fa_1 block's supply current came out -0.76 nA with KLU
and -0.53 nA with Sparse 1.3 on the R+C netlist; 24.7 pA with both on C only).
"""
from __future__ import annotations

import os
import shutil
import time
from pathlib import Path

import numpy as np

from ..characterize import bench as cb
from .. import simsetup as sim
from .design import Design, node

# vector period per corner (s): long enough for the slowest design's ripple
PERIOD = {"tt": 5e-9, "ss": 9e-9, "ff": 4e-9}
T_EDGE = 50e-12        # PWL edge at the driver inputs
T_SAMPLE = 0.1e-9      # outputs are sampled this long before the next vector
# ngspice TSTEP, which also caps the internal time step: delays differ by
# 0.1 % from a 10 ps run at 20 ps, 0.5 % at 50 ps, 3 % at 100 ps (fa_1 block, tt)
T_STEP = 50e-12
SWING = 0.10
# net charge into the design over the energy window / charge from VPWR: the fa
# block at tt gave 2e-5 (-0.012 fC of 554 fC); more means the solver broke KCL
CHARGE_BALANCE = 1e-3
DRIVER = "one sky130_fd_sc_hd__inv_1 per input (on the bench supply, at the corner's Vdd), PWL 50 ps edges at its input"
LOAD = "one sky130_fd_sc_hd__inv_1 input per output"


class BenchError(RuntimeError):
    pass


def corner_info(corner: str) -> dict:
    c = cb.get_corner(corner)
    if corner not in PERIOD:
        raise BenchError(f"no vector period for corner {corner!r}; known: {sorted(PERIOD)}")
    return {"corner": c.name, "model": c.model, "vdd": c.vdd, "temp_c": c.temp, "period_ns": PERIOD[corner] * 1e9}


def bit(vec: dict, role: str) -> int:
    if "[" in role:
        name, i = role[:-1].split("[")
        return (vec[name] >> int(i)) & 1
    return vec[role] & 1


def _circuit(d: Design, corner: str, sources: dict[str, str], sleep_source: str, work: Path,
             netlist: Path, solver: str) -> list[str]:
    """Netlist lines of the bench; sources: input role -> source value text;
    solver: "klu" or "sparse" (ngspice's own)."""
    c = cb.get_corner(corner)
    kit = cb.extract_subckt(os.path.realpath(cb.kit_spice_path()), cb.BENCH_INV)
    kfile = work / "kit_subckts.spice"
    cb.write_atomic(str(kfile), "* copied at run time from the kit's sky130_fd_sc_hd.spice\n" + kit)
    lines = [f"* {d.name}: comparison bench, corner {c.name} ({c.vdd:g} V, {c.temp:g} C)",
             sim.lib_line(c), f'.include "{kfile}"',
             f'.include "{Path(netlist).resolve()}"',
             *sim.setup_lines(c, "klu" if solver == "klu" else "default"),
             f"Vdd_cell vddc 0 {c.vdd:g}", f"Vdd_bench vddb 0 {c.vdd:g}", "Vgnd_cell gndc 0 0"]
    for r in d.inputs():
        q = node(r)
        lines += [f"Vs_{q} src_{q} 0 {sources[r]}",
                  f"Xdrv_{q} src_{q} 0 0 vddb vddb drv_{q} {cb.BENCH_INV}", f"Vin_{q} drv_{q} pin_{q} 0"]
    for r in d.outputs():
        q = node(r)
        lines += [f"Vout_{q} pin_{q} load_{q} 0", f"Xload_{q} load_{q} 0 0 vddb vddb lout_{q} {cb.BENCH_INV}"]
    if d.has_sleep:
        lines.append(f"Vsleep pin_sleep 0 {sleep_source}")
    conn = {"VPWR": "vddc", "VGND": "gndc", "SLEEP": "pin_sleep"}
    nets = []
    for p, r in d.ports.items():
        nets.append(conn.get(r) or (f"float_{p.lower()}" if r == "float" else f"pin_{node(r)}"))
    lines.append(f"Xdut {' '.join(nets)} {d.subckt}")
    return lines


def _saves(d: Design) -> list[str]:
    s = ["v(vddc)", "i(vdd_cell)", "i(vdd_bench)", "i(vgnd_cell)"]
    s += [f"v(pin_{node(r)})" for r in d.inputs() + d.outputs()]
    s += [f"i(vin_{node(r)})" for r in d.inputs()] + [f"i(vout_{node(r)})" for r in d.outputs()]
    if d.has_sleep:
        s += ["v(pin_sleep)", "i(vsleep)"]
    return s


def cell_power(w: dict, d: Design) -> np.ndarray:
    """P = Vdd*Idd + sum V(in)*Iin - sum V(out)*Iout + V(sleep)*Isleep (W).
    ngspice's i(V) is the current into the source's + node."""
    p = w["v(vddc)"] * -w["i(vdd_cell)"]
    for r in d.inputs():
        p = p + w[f"v(pin_{node(r)})"] * w[f"i(vin_{node(r)})"]
    for r in d.outputs():
        p = p - w[f"v(pin_{node(r)})"] * w[f"i(vout_{node(r)})"]
    if d.has_sleep:
        p = p - w["v(pin_sleep)"] * w["i(vsleep)"]
    return p


def pin_currents(w: dict, d: Design) -> dict:
    """Current INTO the design at each pin (A), from the 0 V sense sources."""
    terms = {"VPWR": -w["i(vdd_cell)"], "VGND": -w["i(vgnd_cell)"]}
    terms.update({r: w[f"i(vin_{node(r)})"] for r in d.inputs()})
    terms.update({r: -w[f"i(vout_{node(r)})"] for r in d.outputs()})
    if d.has_sleep:
        terms["SLEEP"] = -w["i(vsleep)"]
    return terms


def kcl_check(op: dict, d: Design, what: str, rel: float = 1e-3, floor: float = 1e-12) -> None:
    """Current into the design at all its pins must sum to zero: an operating
    point that breaks this is not a solution.  (Seen: KLU returned one on the
    no-fa block at ss, vector a=28 b=206 ci=1: 0.66 uA from VPWR, 0.26 nA out
    of VGND, nowhere else; ngspice's Sparse solver gives 0.26 nA at both.)"""
    terms = {k: float(v[0]) for k, v in pin_currents(op, d).items()}
    total = sum(terms.values())
    if abs(total) > rel * max(abs(x) for x in terms.values()) + floor:
        big = sorted(terms.items(), key=lambda kv: -abs(kv[1]))[:4]
        raise BenchError(f"{what}: operating point breaks KCL at the pins: net {total:.3e} A into the "
                         f"design (largest {', '.join(f'{k} {v:.3e} A' for k, v in big)})")


def _ngspice(deck: Path, work: Path, want: str, progress, log=print, label: str = "", every: float = 60.0) -> dict:
    """ngspice -b deck in work, output streamed to work/ngspice.log; every
    `every` s, log(progress(log text)) shows how far it is.  Fails on an
    error line, a non-zero exit or a missing `want` file."""
    import subprocess
    t0 = last = time.monotonic()
    logf = work / "ngspice.log"
    with open(logf, "w") as out:
        try:
            # one OpenMP thread (simsetup's .spiceinit): more cost CPU but save no time
            p = subprocess.Popen(sim.batch_command(deck.name, work), cwd=work, stdout=out,
                                 stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise BenchError("ngspice is not installed or not on PATH") from None
        while True:      # wait4: this child's own CPU time, even with other benches running
            pid, status, ru = os.wait4(p.pid, os.WNOHANG)
            if pid:
                p.returncode = os.waitstatus_to_exitcode(status)
                break
            time.sleep(0.2)
            if time.monotonic() - last > every:
                last = time.monotonic()
                log(f"{label or deck.name}: {progress(logf.read_text(errors='replace'))}, {last - t0:.0f} s")
    text = logf.read_text(errors="replace")
    bad = [ln for ln in text.splitlines() if any(k in ln.lower() for k in
           ("error", "singular", "timestep too small", "no convergence")) and "warning" not in ln.lower()]
    if p.returncode or bad or not (work / want).is_file():
        raise BenchError(f"ngspice failed on {deck} (exit {p.returncode}), see {logf}:\n"
                         + "\n".join((bad or text.splitlines())[-10:]))
    return {"wall_s": round(time.monotonic() - t0, 2), "cpu_s": round(ru.ru_utime + ru.ru_stime, 2)}


def _tran_progress(stop: float):
    def f(text: str) -> str:
        import re
        t = re.findall(r"Reference value :\s*(\S+)", text)
        return f"{float(t[-1]) / stop:.0%} of {stop * 1e9:g} ns simulated" if t else "loading the netlist"
    return f


def expected_outputs(d: Design, vectors: list[dict]) -> list[dict]:
    from ..reference import evaluate_verilog
    files, top, params, fixed = d.model
    return evaluate_verilog(files, top, [{**v, **fixed} for v in vectors], params=params)


def _fresh(work: Path) -> Path:
    work = Path(work).resolve()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    return work


# ------------------------------------------------------------------ transient
def crossing(t, y, level, start, stop) -> float | None:
    """First time in [start, stop] where y crosses level (linear interpolation)."""
    k = max(int(np.searchsorted(t, start)), 1)
    while k < len(t) and t[k] <= stop:
        if (y[k - 1] - level) * (y[k] - level) <= 0 and y[k] != y[k - 1]:
            return float(t[k - 1] + (level - y[k - 1]) * (t[k] - t[k - 1]) / (y[k] - y[k - 1]))
        k += 1
    return None


def _slew(t, y, vdd, start, period) -> float:
    """10-90 % transition time (ps) of the first edge after `start`."""
    a = crossing(t, y, 0.1 * vdd, start, start + period)
    b = crossing(t, y, 0.9 * vdd, start, start + period)
    if a is None or b is None:
        raise BenchError(f"no full 10-90 % edge after {start * 1e9:.3f} ns")
    return round(abs(b - a) * 1e12, 1)


def transient(d: Design, corner: str, vectors: list[dict], work: Path,
              energy_from: int | None = None, log=print) -> dict:
    """Run the PWL sequence; check every vector, measure delays and (from
    vector `energy_from` on) the energy per input change."""
    ci = corner_info(corner)
    vdd, period = ci["vdd"], PERIOD[corner]
    expected = expected_outputs(d, vectors)
    work = _fresh(work)
    src = {}
    for r in d.inputs():
        pts = []
        for k, v in enumerate(vectors):
            lvl = cb.source_level(bit(v, r), vdd)           # the driver inverts
            pts += [f"{k * period + (T_EDGE if k else 0):.6g} {lvl:g}", f"{(k + 1) * period:.6g} {lvl:g}"]
        src[r] = f"PWL({' '.join(pts)})"
    lines = _circuit(d, corner, src, "0", work, d.netlist, "klu")
    stop = len(vectors) * period
    lines += [".control", "set noaskquit", "set filetype=binary", "save " + " ".join(_saves(d)),
              f"tran {T_STEP:.6g} {stop:.6g}", "write tran.raw", "quit", ".endc", ".end"]
    deck = work / f"tran_{corner}.spice"
    cb.write_atomic(str(deck), "\n".join(lines) + "\n")
    log(f"{d.name} {corner}: transient, {len(vectors)} vectors x {period * 1e9:g} ns")
    cost = _ngspice(deck, work, "tran.raw", _tran_progress(stop), log, f"{d.name} {corner} transient")
    w = cb.read_raw(str(work / "tran.raw"))
    t = w["time"]
    fails = []
    outs = d.outputs()
    for k, (v, e) in enumerate(zip(vectors, expected)):
        when = (k + 1) * period - T_SAMPLE
        got = {r: float(np.interp(when, t, w[f"v(pin_{node(r)})"])) for r in outs}
        bad = {r: round(x, 3) for r, x in got.items()
               if not isinstance(e[r.split("[")[0]], int) or abs(x - bit(e, r) * vdd) > SWING * vdd}
        if bad:
            fails.append({"vector": k, **v, "expected": e, "wrong": bad})
    # delays on the single-input-change vectors
    arcs = {"ci->co": ("ci", "co"), f"a0->s{d.width - 1}": ("a[0]", f"s[{d.width - 1}]")}
    delays = {a: [] for a in arcs}
    for k in range(1, len(vectors)):
        changed = [r for r in d.inputs() if bit(vectors[k - 1], r) != bit(vectors[k], r)]
        for arc, (src_r, dst_r) in arcs.items():
            e0, e1 = expected[k - 1], expected[k]
            if changed != [src_r] or not all(isinstance(x[dst_r.split("[")[0]], int) for x in (e0, e1)):
                continue
            if bit(e0, dst_r) == bit(e1, dst_r):
                continue
            t_in = crossing(t, w[f"v(pin_{node(src_r)})"], vdd / 2, k * period, (k + 1) * period)
            t_out = crossing(t, w[f"v(pin_{node(dst_r)})"], vdd / 2, t_in or k * period, (k + 1) * period)
            if t_in is None or t_out is None:
                raise BenchError(f"{d.name} {corner}: {arc}: no 50 % crossing in vector {k}")
            delays[arc].append({"vector": k, "edge": "rise" if bit(e1, dst_r) else "fall",
                                "delay_ns": round((t_out - t_in) * 1e9, 4),
                                "in_slew_ps": _slew(t, w[f"v(pin_{node(src_r)})"], vdd, k * period, period),
                                "out_slew_ps": _slew(t, w[f"v(pin_{node(dst_r)})"], vdd, t_in, period)})
    worst = {a: max(x["delay_ns"] for x in ds) for a, ds in delays.items() if ds}
    slews = [x["in_slew_ps"] for ds in delays.values() for x in ds]
    out = {"design": d.name, **ci, "vectors": len(vectors), "pass": not fails, "failures": fails,
           "delays": delays, "worst_delay_ns": worst, "driver": DRIVER, "load": LOAD,
           "input_slew_ps": [min(slews), max(slews)] if slews else None,
           "input_edge_ps": T_EDGE * 1e12, "tstep_ps": T_STEP * 1e12,
           "sample": f"{T_SAMPLE * 1e9:g} ns before the next vector; each bit within "
                     f"{SWING:.0%} of Vdd of the model", **cost}
    if energy_from is not None:
        out["energy"] = energy(w, d, vectors, period, energy_from)
    log(f"{d.name} {corner}: {len(vectors) - len(fails)}/{len(vectors)} vectors match, worst {worst} ns"
        + (f", {out['energy']['cell_fj']:.1f} fJ/addition" if "energy" in out else "")
        + f" (ngspice {cost['wall_s']} s)")
    return out


def _integral(t: np.ndarray, p: np.ndarray, t0: float, t1: float) -> float:
    sel = (t >= t0) & (t <= t1)
    ts = np.concatenate(([t0], t[sel], [t1]))
    ps = np.concatenate(([np.interp(t0, t, p)], p[sel], [np.interp(t1, t, p)]))
    return float(np.sum((ps[1:] + ps[:-1]) * np.diff(ts)) / 2)


def energy(w: dict, d: Design, vectors: list[dict], period: float, first: int) -> dict:
    """Energy per input change over vectors[first:] (each change at the start of its period)."""
    n = len(vectors) - first
    if first < 1 or n < 1:
        raise BenchError(f"energy window needs an input change: first={first}, {len(vectors)} vectors")
    t = w["time"]
    t0, t1 = first * period, len(vectors) * period
    e_cell = _integral(t, cell_power(w, d), t0, t1)
    p_bench = w["v(vddc)"] * -(w["i(vdd_cell)"] + w["i(vdd_bench)"])
    e_bench = _integral(t, p_bench, t0, t1)
    toggles = [sum(bit(vectors[k - 1], r) != bit(vectors[k], r) for r in d.inputs())
               for k in range(first, len(vectors))]
    pc = cell_power(w, d)
    # charge into the design at all its pins over the window (A*s): zero but for
    # the charge change of the extraction's capacitors to the substrate node
    net = _integral(t, sum(pin_currents(w, d).values()), t0, t1)
    supply = _integral(t, np.abs(w["i(vdd_cell)"]), t0, t1)
    if abs(net) > CHARGE_BALANCE * supply:
        raise BenchError(f"{d.name}: the pin currents do not balance over the energy window: net "
                         f"{net * 1e15:.3g} fC into the design against {supply * 1e15:.3g} fC from VPWR "
                         f"(allowed {CHARGE_BALANCE:.1%}); the solution is not to be trusted")
    per = [_integral(t, pc, k * period, (k + 1) * period) * 1e15 for k in range(first, len(vectors))]
    return {"changes": n, "first_vector": first, "mean_input_bits_toggled": round(sum(toggles) / n, 3),
            "per_change_cell_fj": [round(x, 3) for x in per],
            "net_charge_fc": net * 1e15, "supply_charge_fc": supply * 1e15,
            "unchanged_vectors": sum(1 for x in toggles if x == 0),
            "cell_fj": e_cell / n * 1e15, "bench_fj": e_bench / n * 1e15}


# ------------------------------------------------------------------ leakage
def leakage(d: Design, corner: str, vectors: list[dict], work: Path, log=print) -> dict:
    """DC operating point per vector: P at the DUT's pins, awake (and asleep)."""
    ci = corner_info(corner)
    vdd = ci["vdd"]
    work = _fresh(work)
    if d.dc_netlist is None or not Path(d.dc_netlist).is_file():
        raise BenchError(f"{d.name}: no R-free extraction for the DC leakage points ({d.dc_netlist})")
    lines = _circuit(d, corner, {r: "dc 0" for r in d.inputs()}, "dc 0", work, d.dc_netlist, "sparse")
    saves = _saves(d)
    ctrl = [".control", "set noaskquit", "set filetype=binary", "save " + " ".join(saves)]
    modes = ["awake", "asleep"] if d.has_sleep else ["awake"]
    for k, v in enumerate(vectors):
        ctrl += [f"alter vs_{node(r)} dc={cb.source_level(bit(v, r), vdd):g}" for r in d.inputs()]
        for m in modes:
            if d.has_sleep:
                ctrl.append(f"alter vsleep dc={vdd if m == 'asleep' else 0:g}")
            ctrl += ["op", f"write {m}_{k}.raw"]
    ctrl += ["quit", ".endc", ".end"]
    deck = work / f"leak_{corner}.spice"
    cb.write_atomic(str(deck), "\n".join(lines + ctrl) + "\n")
    log(f"{d.name} {corner}: leakage, {len(vectors)} vectors x {'/'.join(modes)} (DC operating points)")
    cost = _ngspice(deck, work, f"{modes[-1]}_{len(vectors) - 1}.raw",
                    lambda _: f"{len(list(work.glob('*.raw')))} of {len(vectors) * len(modes)} operating points",
                    log, f"{d.name} {corner} leakage")
    res = {m: [] for m in modes}
    outs = {m: [] for m in modes}
    for k in range(len(vectors)):
        for m in modes:
            op = cb.read_raw(str(work / f"{m}_{k}.raw"))
            kcl_check(op, d, f"{d.name} {corner} vector {k} {vectors[k]} {m}")
            res[m].append(float(cell_power(op, d)[0]))
            outs[m].append({r: round(float(op[f"v(pin_{node(r)})"][0]), 4) for r in d.outputs()})
    out = {"design": d.name, **ci, "vectors": len(vectors), "modes": modes, "driver": DRIVER, "load": LOAD,
           "vector_list": vectors, "power_w": res, "outputs_v": outs, **cost}
    for m in modes:
        p = np.array(res[m])
        out[m] = {"min_w": float(p.min()), "mean_w": float(p.mean()), "max_w": float(p.max()),
                  "argmin": int(p.argmin()), "argmax": int(p.argmax())}
    log(f"{d.name} {corner}: leakage " + ", ".join(
        f"{m} mean {out[m]['mean_w'] * 1e9:.3f} nW" for m in modes) + f" (ngspice {cost['wall_s']} s)")
    return out
