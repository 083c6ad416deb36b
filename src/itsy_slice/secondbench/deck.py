"""The second bench's ngspice deck: one copy of the cell per plan.Copy, measured by `.meas`.

Sources and loads are the bench's own:
- every copy has its own supply source (VPWR, and the nwell pin) so its supply charge is its own;
  ground and pwell pins on node 0;
- every input of every copy has its own source: DC at its start value, and for the copy's toggled
  input an ideal linear ramp starting at T0_NS whose time between the Liberty's slew thresholds is
  the copy's slew x slew_derate_from_library (so 0-100 % takes that / (upper - lower));
- every output an ideal capacitor of the copy's load; ports the Liberty does not name (the
  slice's virtual rail VVPWR) are left as internal nodes of the copy.
Measured in ngspice (.meas tran): every output's level at T0 and at the end, its last crossings
of the delay and slew thresholds after T0, the charge of the copy's supply and of each input
source over [T0, end], and of leak copies the DC currents (mean over the flat start before T0).
"""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import simsetup as sim
from .libread import Library
from .plan import Plan

T0_NS = 1.0             # every ramp starts here; before it every copy sits at its DC point
DC_FROM_NS = 0.5        # leak copies: the DC currents are the mean over [DC_FROM_NS, T0_NS)
# The run lasts this many of the slowest output transitions the Liberty states for its copies after
# the slowest ramp ends, at least SETTLE_MIN_NS: every output is then at its rail (checked, 5 %) and
# the energies no longer move (sdpl_or2_1 at tt: the same to 4 digits with 2 and with 40).
SETTLE_PER_TRANSITION = 8
SETTLE_MIN_NS = 2.0
# Largest time step (with simsetup's purpose second_bench, reltol 1e-4): the .meas crossings
# interpolate linearly between time points (see simsetup for the accuracy measured). A deck whose
# fastest expected output edge is slow takes longer steps: that edge / STEPS_PER_EDGE, between
# TMAX_PS and TMAX_SLOW_PS.
TMAX_PS = 10.0
TMAX_SLOW_PS = 40.0
STEPS_PER_EDGE = 25
RUN_PAST_NS = 0.01
PURPOSE = "second_bench"


class BenchRunError(RuntimeError):
    pass


class OperatingPointFailed(BenchRunError):
    """ngspice found no DC point for the deck (gmin and source stepping failed) and fell back to a
    "transient op": a steady state reached by ramping the sources, not the DC point of each copy."""


# ngspice's words when every DC method failed; measured: the slice's 8 SLEEP-state copies at ff in one
# deck (floating nodes behind the header) gave 0.13 instead of 0.077 nW, one copy alone the DC point
OP_FAILED = "Transient op started"


# Netlist elements (devices, R, C) per deck. One deck holds copies of one kind and slew up to this
# many elements: every edge of any copy costs time steps on the whole circuit, so one deck of the
# slice's 128 copies (1049 elements each) gave no result in 10 min, while 8 copies a deck took
# 240 s for all 15 decks; but ngspice reads the model library for every deck (4 s), so a row cell
# (63-161 elements) runs its copies in a few decks.
ELEMENTS_PER_DECK = 9000


@dataclass
class Timing:
    ramps_ns: dict[int, float]      # copy -> 0-100 % ramp time
    stops_ns: dict[int, float]      # copy -> end of its run (and of its energy and charge windows)
    tmax_ps: dict[int, float]       # copy -> largest time step of its deck


def ramp_ns(lib: Library, slew_ns: float, rise: bool) -> float:
    edge = "rise" if rise else "fall"
    lo = lib.thresholds[f"slew_lower_threshold_pct_{edge}"]
    hi = lib.thresholds[f"slew_upper_threshold_pct_{edge}"]
    return slew_ns * lib.slew_derate / ((hi - lo) / 100.0)


def decks(plan: Plan, elements: int) -> list[list[int]]:
    """The copies grouped into decks of at most ELEMENTS_PER_DECK netlist elements (`elements` per
    copy): leak copies (DC only) by themselves, the others in order of kind and slew."""
    per = max(1, ELEMENTS_PER_DECK // max(1, elements))
    out = []
    for dc in (False, True):
        ks = sorted((k for k, c in enumerate(plan.copies) if (c.kind == "leak") == dc),
                    key=lambda k: (plan.copies[k].kind, plan.copies[k].slew_ns, k))
        out += [ks[i:i + per] for i in range(0, len(ks), per)]
    return out


def netlist_elements(netlist: Path) -> int:
    """Devices, resistors and capacitors of the netlist (every subckt of the file)."""
    return sum(1 for line in Path(netlist).read_text().splitlines() if line[:1].upper() in "XRCM")


def timing(lib: Library, plan: Plan, expected_ns: dict[int, tuple[float, float]],
           groups: list[list[int]]) -> Timing:
    """Ramps, and per deck (`groups`) one end: its longest ramp and SETTLE_PER_TRANSITION of the
    slowest output transition the Liberty states for its copies (expected_ns: slowest, fastest), at
    least SETTLE_MIN_NS; and one largest time step from the fastest (see TMAX_PS)."""
    ramps = {k: ramp_ns(lib, c.slew_ns, c.in_rise) for k, c in enumerate(plan.copies) if c.toggle}
    stops, tmax = {}, {}
    for ks in groups:
        edges = [expected_ns[k] for k in ks if k in expected_ns]
        if not edges:
            stop, step = T0_NS + SETTLE_MIN_NS / 4, TMAX_PS
        else:
            stop = T0_NS + max(ramps.get(k, 0.0) for k in ks) + max(
                SETTLE_MIN_NS, SETTLE_PER_TRANSITION * max(slow for slow, _ in edges))
            step = min(TMAX_SLOW_PS, max(TMAX_PS, 1e3 * min(fast for _, fast in edges) / STEPS_PER_EDGE))
        stops.update({k: stop for k in ks})
        tmax.update({k: step for k in ks})
    return Timing(ramps, stops, tmax)


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    text = Path(netlist).read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+((?:[^\n]*)(?:\n\+[^\n]*)*)", text, re.M | re.I)
    if m is None:
        raise BenchRunError(f"no .subckt {cell} in {netlist}")
    return [p for p in m.group(1).replace("\n+", " ").split() if "=" not in p]


def deck_text(lib: Library, plan: Plan, netlist: Path, corner: str, tm: Timing, copies: list[int]) -> str:
    """The deck of `copies` (indices into plan.copies; one end time, see timing())."""
    cell = lib.cells[plan.cell]
    vdd = lib.voltage
    ports = subckt_ports(netlist, plan.cell)
    rails = {"primary_power": "vdd", "nwell": "vdd", "primary_ground": "0", "pwell": "0"}
    lines = [f"* second bench: {plan.cell} of {lib.path.name}, copies {copies[0]}..{copies[-1]} of "
             f"{len(plan.copies)}", sim.lib_line(corner), f'.include "{Path(netlist).resolve()}"',
             *sim.setup_lines(corner, PURPOSE)]
    meas = []
    t0, stop = T0_NS, max(tm.stops_ns[k] for k in copies)
    for k in copies:
        c = plan.copies[k]
        conn = {}
        lines.append(f"Vdd{k} vdd{k} 0 {vdd:g}")
        for p in ports:
            if p in cell.pg_pins:
                kind = rails.get(cell.pg_pins[p])
                if kind is None:
                    raise BenchRunError(f"{plan.cell}: pg pin {p} of type {cell.pg_pins[p]}")
                conn[p] = f"vdd{k}" if kind == "vdd" else "0"
            elif p in c.loads_pf:
                conn[p] = f"o{k}_{p}"
                lines.append(f"Cl{k}_{p} o{k}_{p} 0 {c.loads_pf[p]:.6g}p")
            elif p in c.start:
                conn[p] = f"i{k}_{p}"
                a = c.start[p] * vdd
                if p == c.toggle:
                    b = vdd - a
                    lines.append(f"Vi{k}_{p} i{k}_{p} 0 pwl(0 {a:g} {t0:g}n {a:g} {t0 + tm.ramps_ns[k]:.7g}n {b:g})")
                else:
                    lines.append(f"Vi{k}_{p} i{k}_{p} 0 {a:g}")
            elif p in cell.pins:
                raise BenchRunError(f"{plan.cell}: pin {p} is neither an input, an output nor a pg pin")
            else:
                conn[p] = f"n{k}_{p}"
        lines.append(f"X{k} {' '.join(conn[p] for p in ports)} {plan.cell}")
        if c.kind == "leak":
            meas.append(f".meas tran m{k}_idd avg i(vdd{k}) from={DC_FROM_NS:g}n to={t0:g}n")
            meas += [f".meas tran m{k}_i_{p} avg i(vi{k}_{p}) from={DC_FROM_NS:g}n to={t0:g}n" for p in c.start]
            continue
        meas.append(f".meas tran m{k}_qdd integ i(vdd{k}) from={t0:g}n to={stop:.7g}n")
        meas += [f".meas tran m{k}_q_{p} integ i(vi{k}_{p}) from={t0:g}n to={stop:.7g}n" for p in c.start]
        for o in c.loads_pf:
            v = f"v(o{k}_{o})"
            meas += [f".meas tran m{k}_{o}_v0 find {v} at={t0:g}n",
                     f".meas tran m{k}_{o}_v1 find {v} at={stop:.7g}n"]
            for name, pct in _levels(lib).items():
                meas.append(f".meas tran m{k}_{o}_{name} when {v}={pct / 100 * vdd:.6g} cross=last td={t0:g}n")
    # the run goes a little past the end of the measured window, so a .meas at the end is inside it
    step = tm.tmax_ps[copies[0]]
    ctrl = [".control", "set noaskquit", f"tran {step / 10:.4g}p {stop + RUN_PAST_NS:.7g}n 0 {step:.4g}p",
            "quit", ".endc"]
    return "\n".join(lines + meas + ctrl + [".end"]) + "\n"


def _levels(lib: Library) -> dict[str, float]:
    """Every output threshold the checks read (percent of Vdd), by name."""
    th = lib.thresholds
    return {"d_r": th["output_threshold_pct_rise"], "d_f": th["output_threshold_pct_fall"],
            "lo_r": th["slew_lower_threshold_pct_rise"], "hi_r": th["slew_upper_threshold_pct_rise"],
            "lo_f": th["slew_lower_threshold_pct_fall"], "hi_f": th["slew_upper_threshold_pct_fall"]}


_MEAS = re.compile(r"^\s*(m\d+_\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)", re.I | re.M)


def run(deck: str, workdir: Path) -> dict[str, float]:
    """Run the deck in `workdir` (its own .spiceinit); every .meas result by name (lower case).
    A measurement ngspice could not make (an output that never crosses) is absent."""
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "bench.spice").write_text(deck)
    proc = subprocess.run(sim.batch_command("bench.spice", workdir), cwd=workdir, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (workdir / "ngspice.log").write_text(log)
    if OP_FAILED in log:
        raise OperatingPointFailed(f"ngspice found no DC point for {workdir / 'bench.spice'} (log: {OP_FAILED!r})")
    if proc.returncode != 0 or not _MEAS.search(log):
        raise BenchRunError(f"ngspice failed on {workdir / 'bench.spice'} (exit {proc.returncode}):\n"
                            + "\n".join(log.splitlines()[-20:]))
    return {m.group(1).lower(): float(m.group(2)) for m in _MEAS.finditer(log)}
