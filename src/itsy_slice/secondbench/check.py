"""The second bench's comparison: the waveforms of plan.Copy runs against the Liberty.

The conventions the Liberty header states, applied here by this module's own code:
- delay: output threshold crossing (last after the ramp starts) less the input's crossing of its
  threshold; transition: time between the slew thresholds / slew_derate_from_library;
- an arc with several sensitising cases (other inputs' values, both input edges of a non-unate
  arc) takes the worst (largest) delay and transition, and the mean internal energy;
- internal energy (pJ): the copy's supply charge over [T0, end] x Vdd, less the end vector's DC
  supply current (its leak copy) x (end - T0), less C_load x Vdd^2 / 2; plus, for every
  source-connected input (an SDPL pass-device source: the load is charged through it from its
  driver) that is high at the end, Vdd x (the charge its source delivers over [T0, end], less its
  DC current in the end vector x (end - T0), less, if it is the input that rose, its own
  rise_capacitance x Vdd as measured here): the energy its driver's supply delivers, which a power
  tool would not see; an input that falls or stays low adds nothing (its charge goes to ground);
- pin capacitance: the charge the pin's source delivers over [T0, end] / Vdd, rising (into the
  pin) and falling (out of it) separately, each averaged over its copies; capacitance = their mean;
- leakage per state: Vdd x supply current + sum of input voltage x input current, at the DC
  point; cell_leakage_power the mean over every state;
- timing_sense from the waveforms: the output moves with the input (positive_unate), against it
  (negative_unate) or both (non_unate); timing_type combinational (the output follows a data
  input's edge, no clock pin);
- max_capacitance: the worst output transition over every single-input change, the output at its
  max_capacitance and the input at the limit slew (plan.limit_point), against max_transition.
Tolerances (issue 25): delays and transitions 5 %, internal energy and pin capacitance 10 %,
leakage 10 % or 1 pW, the transition at max_capacitance 5 %.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from .deck import T0_NS, Timing
from .libread import Cell, Library, parse_when
from .plan import Plan

TOLERANCE = {"cell_rise": 0.05, "cell_fall": 0.05, "rise_transition": 0.05, "fall_transition": 0.05,
             "rise_power": 0.10, "fall_power": 0.10, "capacitance": 0.10, "rise_capacitance": 0.10,
             "fall_capacitance": 0.10, "leakage_power": 0.10, "cell_leakage_power": 0.10,
             "max_capacitance": 0.05}
LEAK_FLOOR_NW = 1e-3        # 1 pW
MOVED = 0.5                 # an output that ends more than this x Vdd from where it started has switched
RAIL = 0.05                 # ... and must end within this x Vdd of a rail


class SecondBenchError(AssertionError):
    """A Liberty entry disagrees with the second bench."""


@dataclass
class Row:
    cell: str
    entry: str              # Liberty entry (cell_rise, capacitance, leakage_power, timing_sense, ...)
    where: str              # arc / pin / state, and the point
    liberty: float | str
    measured: float | str
    tolerance: float | None
    ok: bool

    def line(self) -> str:
        if isinstance(self.liberty, str):
            return f"{self.cell} {self.entry} {self.where}: Liberty {self.liberty}, waveforms {self.measured}"
        err = abs(self.liberty - self.measured) / abs(self.measured) if self.measured else float("inf")
        return (f"{self.cell} {self.entry} {self.where}: Liberty {self.liberty:.5g}, second bench "
                f"{self.measured:.5g} ({100 * err:.1f} % off, tolerance {self.tolerance:g})")


@dataclass
class Result:
    cell: str
    corner: str
    rows: list[Row] = field(default_factory=list)
    points: dict = field(default_factory=dict)     # arc -> plan.ArcPoint

    @property
    def bad(self) -> list[Row]:
        return [r for r in self.rows if not r.ok]

    def raise_if_bad(self, lib_path) -> None:
        if self.bad:
            raise SecondBenchError(f"{lib_path}: {len(self.bad)} of {len(self.rows)} entries of {self.cell} "
                                   f"disagree with the second bench:\n" + "\n".join(r.line() for r in self.bad))


def within(liberty: float, measured: float, rel: float, floor: float = 0.0) -> bool:
    """The gate of every numeric entry: |Liberty - measured| <= max(rel x |measured|, floor)."""
    return abs(liberty - measured) <= max(rel * abs(measured), floor)


def _num(cell, entry, where, lib_v, sim_v, rel, floor=0.0) -> Row:
    return Row(cell, entry, where, float(lib_v), float(sim_v), rel, within(lib_v, sim_v, rel, floor))


def _key(vec: dict[str, int], pins: list[str]) -> str:
    return "".join(str(vec[p]) for p in pins)


@dataclass
class Case:
    """One copy in which one output switched."""
    copy: int
    input: str
    output: str
    in_rise: bool
    out_rise: bool
    delay_ns: float
    transition_ns: float
    energy_pj: float


def leakage_by_state(lib: Library, plan: Plan, m: dict[str, float]) -> dict[str, dict]:
    """Every leak copy: {state key over cell.inputs: {"nw": leakage, "idd_a": DC supply current}}."""
    cell = lib.cells[plan.cell]
    out = {}
    for k, c in plan.of("leak"):
        idd = -m[f"m{k}_idd"]
        p = lib.voltage * idd + sum(c.start[q] * lib.voltage * -m[f"m{k}_i_{q.lower()}"] for q in c.start)
        out[_key(c.start, cell.inputs)] = {"nw": p * 1e9, "idd_a": idd,
                                           "i_in_a": {q: -m[f"m{k}_i_{q.lower()}"] for q in c.start}}
    return out


def cases_of(lib: Library, plan: Plan, tm: Timing, m: dict[str, float], kind: str,
             source_pins: tuple[str, ...] = ()) -> tuple[list[Case], list[str]]:
    """Every (copy, output) of `kind` whose output switched, with its delay, transition and energy;
    and the problems (an output that ends between the rails, a switched output without crossings).
    `source_pins`: the cell's source-connected inputs, whose energy counts as the module doc says."""
    cell = lib.cells[plan.cell]
    vdd = lib.voltage
    leak = leakage_by_state(lib, plan, m)
    rise_cap_f = {s: pin_caps(lib, plan, m, s)["rise"] * 1e-12 for s in source_pins}
    th = lib.thresholds
    cases, problems = [], []
    for k, c in plan.of(kind):
        ramp = tm.ramps_ns[k]
        in_edge = "rise" if c.in_rise else "fall"
        t_in = T0_NS + ramp * (th[f"input_threshold_pct_{in_edge}"] / 100 if c.in_rise
                               else 1 - th[f"input_threshold_pct_{in_edge}"] / 100)
        window = (tm.stops_ns[k] - T0_NS) * 1e-9
        end = leak[_key(c.end(), cell.inputs)]
        e_supply = vdd * (-m[f"m{k}_qdd"] - end["idd_a"] * window)
        for s in source_pins:
            if c.end()[s]:   # high at the end: its driver's supply delivers this charge
                q = -m[f"m{k}_q_{s.lower()}"] - end["i_in_a"][s] * window
                e_supply += vdd * (q - (rise_cap_f[s] * vdd if s == c.toggle else 0.0))
        for o in c.loads_pf:
            v0, v1 = m[f"m{k}_{o.lower()}_v0"], m[f"m{k}_{o.lower()}_v1"]
            if min(abs(v1), abs(v1 - vdd)) > RAIL * vdd:
                problems.append(f"{plan.cell} copy {k} ({kind}, {c.toggle} {in_edge} from {c.start}): output {o} "
                                f"ends at {v1:.3f} V, not within {RAIL:.0%} of a rail")
                continue
            if abs(v1 - v0) < MOVED * vdd:
                continue
            rise = v1 > v0
            e = "r" if rise else "f"
            names = [f"m{k}_{o.lower()}_{x}_{e}" for x in ("d", "lo", "hi")]
            if any(n not in m for n in names):
                problems.append(f"{plan.cell} copy {k}: output {o} switched but ngspice found no crossing")
                continue
            t_d, t_lo, t_hi = (m[n] * 1e9 for n in names)
            cases.append(Case(k, c.toggle, o, c.in_rise, rise, t_d - t_in, abs(t_hi - t_lo) / lib.slew_derate,
                              (e_supply - 0.5 * c.loads_pf[o] * 1e-12 * vdd ** 2) * 1e12))
    return cases, problems


def pin_caps(lib: Library, plan: Plan, m: dict[str, float], pin: str) -> dict[str, float]:
    """pF: the charge into `pin` over its rising ramps, out of it over its falling ones, / Vdd, each
    averaged over its cap copies; "both" their mean."""
    q = {"rise": [], "fall": []}
    for k, c in plan.of("cap"):
        if c.toggle == pin:
            into = -m[f"m{k}_q_{pin.lower()}"]
            q["rise" if c.in_rise else "fall"].append(into if c.in_rise else -into)
    cap = {e: float(np.mean(v)) / lib.voltage * 1e12 for e, v in q.items()}
    cap["both"] = (cap["rise"] + cap["fall"]) / 2
    return cap


def sense_of(cases: list[Case]) -> str:
    pos = any(c.in_rise == c.out_rise for c in cases)
    neg = any(c.in_rise != c.out_rise for c in cases)
    return "non_unate" if pos and neg else "positive_unate" if pos else "negative_unate"


def compare(lib: Library, plan: Plan, tm: Timing, m: dict[str, float], source_pins: tuple[str, ...] = ()) -> Result:
    cell: Cell = lib.cells[plan.cell]
    res = Result(plan.cell, plan.corner)
    name = plan.cell
    cases, problems = cases_of(lib, plan, tm, m, "arc", source_pins)
    res.rows += [Row(name, "waveform", p, "-", "-", None, False) for p in problems]
    # arcs: every Liberty arc at its point; every switched output has a Liberty arc
    for (inp, out), pt in plan.points.items():
        arc = cell.arcs[(inp, out)]
        mine = [c for c in cases if c.input == inp and c.output == out and plan.copies[c.copy].point == (pt.si, pt.li)]
        where = f"{inp}->{out} at slew {pt.slew_ns:g} ns, load {pt.load_pf:g} pF"
        if not mine:
            res.rows.append(Row(name, "timing_sense", where, arc.timing_sense, "output never follows the input",
                                None, False))
            continue
        sense = sense_of(mine)
        res.rows.append(Row(name, "timing_sense", where, arc.timing_sense, sense, None, sense == arc.timing_sense))
        res.rows.append(Row(name, "timing_type", where, arc.timing_type, "combinational (no clock pin)", None,
                            arc.timing_type == "combinational"))
        for edge in ("rise", "fall"):
            sel = [c for c in mine if c.out_rise == (edge == "rise")]
            if not sel:
                res.rows.append(Row(name, f"cell_{edge}", where, "table", f"no {edge} case in the waveforms",
                                    None, False))
                continue
            for entry, value in ((f"cell_{edge}", max(c.delay_ns for c in sel)),
                                 (f"{edge}_transition", max(c.transition_ns for c in sel)),
                                 (f"{edge}_power", float(np.mean([c.energy_pj for c in sel])))):
                if entry not in arc.tables:
                    res.rows.append(Row(name, entry, where, "missing", f"{value:.5g}", None, False))
                    continue
                res.rows.append(_num(name, entry, where, arc.table(entry).at(pt.si, pt.li), value, TOLERANCE[entry]))
    arcs_seen = {(c.input, c.output) for c in cases}
    for inp, out in sorted(arcs_seen - set(cell.arcs)):
        res.rows.append(Row(name, "timing", f"{inp}->{out}", "no arc", "the output follows the input", None, False))
    # max_capacitance
    limit_cases, problems = cases_of(lib, plan, tm, m, "limit")
    res.rows += [Row(name, "waveform", p, "-", "-", None, False) for p in problems]
    for out, (slew, mc, expected) in plan.limits.items():
        sel = [c for c in limit_cases if c.output == out and plan.copies[c.copy].slew_ns == slew]
        where = f"pin {out} at max_capacitance {mc:g} pF, input slew {slew:g} ns"
        if not sel:
            res.rows.append(Row(name, "max_capacitance", where, "-", "no switching case", None, False))
            continue
        worst = max(c.transition_ns for c in sel)
        res.rows.append(_num(name, "max_capacitance", where + " (the Liberty's transition there vs the worst "
                             "simulated)", expected, worst, TOLERANCE["max_capacitance"]))
    # pin capacitance
    for inp in cell.inputs:
        cap = pin_caps(lib, plan, m, inp)
        where = f"pin {inp} at slew {plan.cap_point[0]:g} ns, load {plan.cap_point[1]:g} pF"
        for entry, v in (("capacitance", cap["both"]), ("rise_capacitance", cap["rise"]),
                         ("fall_capacitance", cap["fall"])):
            lib_v = cell.pins[inp].attrs.get(entry)
            if lib_v is None:
                res.rows.append(Row(name, entry, where, "missing", f"{v:.5g}", None, False))
            else:
                res.rows.append(_num(name, entry, where, lib_v, v, TOLERANCE[entry]))
    # leakage
    leak = leakage_by_state(lib, plan, m)
    seen = set()
    for when, value in cell.leakage.items():
        key = _key(parse_when(when, cell.inputs, name), cell.inputs)
        seen.add(key)
        res.rows.append(_num(name, "leakage_power", f'when "{when}"', value, leak[key]["nw"],
                             TOLERANCE["leakage_power"], LEAK_FLOOR_NW))
    for key in sorted(set(leak) - seen):
        res.rows.append(Row(name, "leakage_power", f"state {key} over {cell.inputs}", "missing",
                            f"{leak[key]['nw']:.5g} nW", None, False))
    mean = float(np.mean([v["nw"] for v in leak.values()]))
    if cell.cell_leakage is None:
        res.rows.append(Row(name, "cell_leakage_power", "-", "missing", f"{mean:.5g}", None, False))
    else:
        res.rows.append(_num(name, "cell_leakage_power", "mean of every state", cell.cell_leakage, mean,
                             TOLERANCE["cell_leakage_power"], LEAK_FLOOR_NW))
    return res


def expected_transitions(lib: Library, plan: Plan) -> dict[int, tuple[float, float]]:
    """Per copy, the (slowest, fastest) output transition the Liberty states for it, which size its
    run and its time step: at its point (arc copies), at the table point nearest its slew and load
    (cap copies: smallest load; limit copies: max_capacitance, slowest at least max_transition)."""
    cell = lib.cells[plan.cell]

    def nearest(axis, x):
        return int(np.argmin([abs(a - x) for a in axis]))

    out = {}
    for k, c in enumerate(plan.copies):
        if c.kind == "leak":
            continue
        vals = []
        for a in cell.arcs.values():
            for name in ("rise_transition", "fall_transition"):
                t = a.table(name)
                si, li = c.point if c.kind == "arc" else (
                    nearest(t.slews, c.slew_ns), 0 if c.kind == "cap" else nearest(t.loads, max(c.loads_pf.values())))
                vals.append(t.at(si, li))
        slowest = max(vals + ([mt for _, _, mt in plan.limits.values()] if c.kind == "limit" else []))
        out[k] = (slowest, min(vals))
    return out

