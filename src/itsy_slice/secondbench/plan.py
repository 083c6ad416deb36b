"""What the second bench simulates for one cell of one Liberty file: the copies of the cell.

Every copy starts from a DC input vector; at most one input then makes one ideal linear ramp
(at T0) and every output carries an ideal load capacitor. Four kinds:

- arc: for every timing arc X->Y, one point (slew, load) of its tables (point_of_arc); a copy
  for every value of the other switching inputs and both directions of X. The waveforms say
  which copies move Y and how (timing_sense), and give cell_rise/fall, rise/fall_transition and
  rise/fall_power at that point.
- limit: for every output, the Liberty's max_capacitance on it at the limit slew
  (limit_point), every single-input change of the switching inputs: the worst output
  transition there against max_transition.
- cap: for every input, the table's middle slew and smallest load, every value of the other
  switching inputs (held inputs at their level) and both directions: the charge the pin draws
  over its window / Vdd, rise and fall, averaged.
- leak: every vector of every input, DC only: leakage per `when` state.

Inputs without a timing arc (the slice's SLEEP) are held, in arc and limit copies, at the level
where every output's function depends on a switching input (read from the Liberty functions).
"""
from __future__ import annotations

import itertools
import random
import zlib
from dataclasses import dataclass, field

from .libread import Cell, LibReadError, evaluate

# A point is chosen where rise and fall differ by more than this, so that cell_rise/cell_fall
# (and rise/fall_transition) written exchanged cannot pass a 5 % check there.
DIFFER = 0.15
# ... and where both internal energies are at least this fraction of the load's C x Vdd^2 / 2. An
# internal energy is the supply energy less that term; where they nearly cancel, 10 % of the rest is
# below what either bench resolves (sdpl_or2_1 at tt, 23 ps / 3.5 fF: fall_power 0.25 fJ against
# C Vdd^2 / 2 = 5.6 fJ moved 2-3 % with the time step alone, and 16 % with the input history).
POWER_FLOOR = 0.10


@dataclass
class Copy:
    kind: str                       # arc | limit | cap | leak
    start: dict[str, int]           # every input's value before the ramp
    toggle: str | None              # the ramped input (None: leak)
    slew_ns: float                  # the ramp's Liberty slew (index_1 units); 0 for leak
    loads_pf: dict[str, float]      # every output's load
    point: tuple[int, int] | None = None   # (slew index, load index) of an arc copy

    @property
    def in_rise(self) -> bool:
        return not self.start[self.toggle]

    def end(self) -> dict[str, int]:
        return dict(self.start, **({self.toggle: 1 - self.start[self.toggle]} if self.toggle else {}))


@dataclass
class ArcPoint:
    input: str
    output: str
    si: int
    li: int
    slew_ns: float
    load_pf: float
    candidates: int                 # table points meeting the rule it was drawn by
    rule: str                       # which rule the candidates met


@dataclass
class Plan:
    cell: str
    corner: str
    switching: list[str]            # inputs with a timing arc
    held: dict[str, int]            # inputs without one, and their level
    points: dict[tuple[str, str], ArcPoint]
    limits: dict[str, tuple[float, float, float]]   # output -> (slew, max_capacitance, expected transition)
    cap_point: tuple[float, float]
    copies: list[Copy] = field(default_factory=list)

    def of(self, kind: str) -> list[tuple[int, Copy]]:
        return [(k, c) for k, c in enumerate(self.copies) if c.kind == kind]


def _differs(a: float, b: float) -> bool:
    return abs(a - b) > DIFFER * min(abs(a), abs(b))


def point_of_arc(cell: Cell, inp: str, out: str, corner: str, vdd: float) -> ArcPoint:
    """One table point of arc inp->out, drawn with a seed fixed by (cell, arc, corner) from the
    first non-empty of these sets (the point records which):
    1. cell_rise and cell_fall differ by more than DIFFER, so do rise_transition and fall_transition,
       and both internal energies are at least POWER_FLOOR x C_load x Vdd^2 / 2;
    2. the delays differ and the energies are that large;
    3. the delays differ;
    4. any point."""
    arc = cell.arcs[(inp, out)]
    cr, cf = arc.table("cell_rise"), arc.table("cell_fall")
    tr, tf = arc.table("rise_transition"), arc.table("fall_transition")
    rp, fp = arc.table("rise_power"), arc.table("fall_power")
    grid = [(i, j) for i in range(len(cr.slews)) for j in range(len(cr.loads))]
    delay = [p for p in grid if _differs(cr.at(*p), cf.at(*p))]
    energy = [p for p in delay
              if min(abs(rp.at(*p)), abs(fp.at(*p))) >= POWER_FLOOR * 0.5 * cr.loads[p[1]] * vdd ** 2]
    both = [p for p in energy if _differs(tr.at(*p), tf.at(*p))]
    tiers = [(both, f"delays and transitions rise/fall differ by > {DIFFER:.0%}, energies >= "
                    f"{POWER_FLOOR:.0%} of C Vdd^2/2"),
             (energy, f"delays rise/fall differ by > {DIFFER:.0%}, energies >= {POWER_FLOOR:.0%} of C Vdd^2/2 "
                      f"(no point where transitions also differ)"),
             (delay, f"delays rise/fall differ by > {DIFFER:.0%} (no point with energies that large)"),
             (grid, f"no point where delays rise/fall differ by > {DIFFER:.0%}: any point")]
    pool, rule = next((t, r) for t, r in tiers if t)
    rng = random.Random(zlib.crc32(f"{cell.name}:{inp}->{out}:{corner}".encode()))
    si, li = rng.choice(pool)
    return ArcPoint(inp, out, si, li, cr.slews[si], cr.loads[li], len(pool), rule)


def limit_point(cell: Cell, out: str) -> tuple[float, float, float]:
    """(input slew, max_capacitance, the worst transition the Liberty claims there) of output `out`.

    The slew: the slowest of the table at which every arc into `out` is below max_transition at the
    smallest load (the slowest slew, except for a pass-gate output whose input edge passes through
    slower than max_transition). The transition: max_transition, unless max_capacitance is the
    table's largest load, where it is the worst arc's table transition there (at most max_transition).
    """
    pin = cell.pins[out]
    for a in ("max_transition", "max_capacitance"):
        if a not in pin.attrs:
            raise LibReadError(f"{cell.name} pin {out}: no {a}")
    mt, mc = pin.attrs["max_transition"], pin.attrs["max_capacitance"]
    tabs = [a.table(k) for (i, o), a in cell.arcs.items() if o == out for k in ("rise_transition", "fall_transition")]
    slews, loads = tabs[0].slews, tabs[0].loads
    fits = [i for i in range(len(slews)) if all(t.at(i, 0) < mt for t in tabs)]
    if not fits:
        raise LibReadError(f"{cell.name} pin {out}: no slew of the table fits max_transition {mt} ns at the "
                           f"smallest load")
    si = fits[-1]
    if abs(mc / loads[-1] - 1) > 1e-5:
        return slews[si], mc, mt
    worst = max(t.at(si, len(loads) - 1) for t in tabs)
    if worst > mt * (1 + 1e-6):
        raise LibReadError(f"{cell.name} pin {out}: the table gives {worst:.4g} ns at max_capacitance {mc} pF, "
                           f"slew {slews[si]} ns: above max_transition {mt} ns")
    return slews[si], mc, worst


def held_levels(cell: Cell, switching: list[str]) -> dict[str, int]:
    """Inputs without an arc, at the level where every output depends on the switching inputs."""
    held = [p for p in cell.inputs if p not in switching]
    for bits in itertools.product((0, 1), repeat=len(held)):
        fixed = dict(zip(held, bits))
        live = all(len({evaluate(cell.pins[o].function, dict(fixed, **dict(zip(switching, v))))
                        for v in itertools.product((0, 1), repeat=len(switching))}) > 1 for o in cell.outputs)
        if live:
            return fixed
    raise LibReadError(f"{cell.name}: no level of {held} lets every output depend on {switching}")


def _starts(pins: list[str], toggle: str, fixed: dict[str, int]) -> list[dict[str, int]]:
    """Every value of `pins` (toggle included, so both directions of it), `fixed` added."""
    return [dict(fixed, **dict(zip(pins, bits))) for bits in itertools.product((0, 1), repeat=len(pins))]


def make_plan(cell: Cell, corner: str, vdd: float) -> Plan:
    if not cell.arcs:
        raise LibReadError(f"{cell.name}: no timing arc")
    switching = [p for p in cell.inputs if any(i == p for i, _ in cell.arcs)]
    held = held_levels(cell, switching)
    points = {k: point_of_arc(cell, *k, corner, vdd) for k in sorted(cell.arcs)}
    limits = {o: limit_point(cell, o) for o in cell.outputs}
    t0 = next(iter(cell.arcs.values())).table("cell_rise")
    cap_point = (t0.slews[len(t0.slews) // 2], t0.loads[0])
    plan = Plan(cell.name, corner, switching, held, points, limits, cap_point)
    # arc copies: one set per (input, point); arcs of one input at one point share it
    for inp, si, li in sorted({(p.input, p.si, p.li) for p in points.values()}):
        for start in _starts(switching, inp, held):
            plan.copies.append(Copy("arc", start, inp, t0.slews[si], {o: t0.loads[li] for o in cell.outputs},
                                    (si, li)))
    for slew in sorted({s for s, _, _ in limits.values()}):
        loads = {o: mc for o, (_, mc, _) in limits.items()}
        for inp in switching:
            for start in _starts(switching, inp, held):
                plan.copies.append(Copy("limit", start, inp, slew, loads))
    for inp in cell.inputs:
        pins, fixed = (switching, held) if inp in switching else (switching + [inp], dict(held))
        fixed.pop(inp, None)
        for start in _starts(pins, inp, fixed):
            plan.copies.append(Copy("cap", start, inp, cap_point[0], {o: cap_point[1] for o in cell.outputs}))
    for bits in itertools.product((0, 1), repeat=len(cell.inputs)):
        plan.copies.append(Copy("leak", dict(zip(cell.inputs, bits)), None, 0.0, {o: 0.0 for o in cell.outputs}))
    return plan
