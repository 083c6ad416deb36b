"""The Liberty as the second bench reads it: liberty-parser (the reference reader), nothing of
characterize/, every number kept as the file states it.

    lib = read("lib/itsy_sc/liberty/itsy_sc__tt_025C_1v80.lib")
    cell = lib.cells["itsy_sc__nand2_1"]
    cell.arcs[("A", "Y")].table("cell_rise").at(2, 3)
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class LibReadError(ValueError):
    """The Liberty lacks what the second bench checks, or states it twice."""


def _s(x) -> str:
    return str(x).strip().strip('"')


@dataclass
class Table:
    slews: list[float]      # index_1, input transition (ns)
    loads: list[float]      # index_2, output load (pF)
    values: np.ndarray      # [slew, load]

    def at(self, si: int, li: int) -> float:
        return float(self.values[si][li])


@dataclass
class Arc:
    """One timing group and its internal_power group: related input -> output."""
    input: str
    output: str
    timing_sense: str
    timing_type: str
    tables: dict[str, Table] = field(default_factory=dict)   # cell_rise, ..., rise_power, fall_power

    def table(self, kind: str) -> Table:
        if kind not in self.tables:
            raise LibReadError(f"arc {self.input}->{self.output}: no {kind} table")
        return self.tables[kind]


@dataclass
class Pin:
    name: str
    direction: str
    attrs: dict[str, float]             # capacitance, rise_/fall_capacitance, max_transition, max_capacitance
    function: str | None = None


@dataclass
class Cell:
    name: str
    pins: dict[str, Pin]
    pg_pins: dict[str, str]             # name -> pg_type
    arcs: dict[tuple[str, str], Arc]    # (input, output) -> arc
    leakage: dict[str, float]           # when -> nW (the file's unit)
    cell_leakage: float | None

    @property
    def inputs(self) -> list[str]:
        return [p for p, d in self.pins.items() if d.direction == "input"]

    @property
    def outputs(self) -> list[str]:
        return [p for p, d in self.pins.items() if d.direction == "output"]


@dataclass
class Library:
    path: Path
    name: str
    voltage: float
    temperature: float
    thresholds: dict[str, float]        # the *_threshold_pct_* attributes, percent
    slew_derate: float
    units: dict[str, str]
    cells: dict[str, Cell]


THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
PIN_ATTRS = ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition", "max_capacitance")
# The units the checks compare in: ns, pF, pJ (= the time unit x the power-table energy), nW.
UNITS = {"time_unit": "1ns", "capacitive_load_unit": "1,pf", "leakage_power_unit": "1nW", "voltage_unit": "1V"}


def _table(group) -> Table:
    return Table([float(x) for x in group.get_array("index_1")[0]],
                 [float(x) for x in group.get_array("index_2")[0]],
                 np.array(group.get_array("values"), dtype=float))


def _cell(c) -> Cell:
    name = _s(c.args[0])
    pins, arcs = {}, {}
    for p in c.get_groups("pin"):
        pname = _s(p.args[0])
        attrs = {a: float(p[a]) for a in PIN_ATTRS if p[a] is not None}
        fn = _s(p["function"]) if p["function"] is not None else None
        pins[pname] = Pin(pname, _s(p["direction"]), attrs, fn)
        for t in p.get_groups("timing"):
            key = (_s(t["related_pin"]), pname)
            if key in arcs:
                raise LibReadError(f"{name}: two timing groups {key[0]}->{key[1]}")
            arcs[key] = Arc(key[0], pname, _s(t["timing_sense"]), _s(t["timing_type"]),
                            {k: _table(g[0]) for k in TIMING_TABLES if (g := t.get_groups(k))})
        for w in p.get_groups("internal_power"):
            key = (_s(w["related_pin"]), pname)
            if key not in arcs:
                raise LibReadError(f"{name}: internal_power {key[0]}->{key[1]} without a timing group")
            arcs[key].tables.update({k: _table(g[0]) for k in POWER_TABLES if (g := w.get_groups(k))})
    leak = {}
    for g in c.get_groups("leakage_power"):
        when = _s(g["when"])
        if when in leak:
            raise LibReadError(f"{name}: leakage_power when \"{when}\" given twice")
        leak[when] = float(g["value"])
    pg = {_s(g.args[0]): _s(g["pg_type"]) for g in c.get_groups("pg_pin")}
    cl = c["cell_leakage_power"]
    return Cell(name, pins, pg, arcs, leak, float(cl) if cl is not None else None)


def read(path: str | Path) -> Library:
    from liberty.parser import parse_liberty
    path = Path(path)
    lib = parse_liberty(path.read_text())
    units = {}
    for k in UNITS:
        v = lib[k]
        units[k] = re.sub(r"[\s\[\]\"']", "", _s(v)).lower() if v is not None else None
    want = {k: v.lower() for k, v in UNITS.items()}
    if units != want:
        raise LibReadError(f"{path}: units {units}; the second bench compares in {want}")
    missing = [k for k in THRESHOLDS + ("slew_derate_from_library",) if lib[k] is None]
    if missing:
        raise LibReadError(f"{path}: no {', '.join(missing)}")
    ops = lib.get_groups("operating_conditions")
    if len(ops) != 1:
        raise LibReadError(f"{path}: {len(ops)} operating_conditions groups, expected one")
    return Library(path, _s(lib.args[0]), float(ops[0]["voltage"]), float(ops[0]["temperature"]),
                   {k: float(lib[k]) for k in THRESHOLDS}, float(lib["slew_derate_from_library"]), units,
                   {_s(c.args[0]): _cell(c) for c in lib.get_groups("cell")})


def parse_when(when: str, inputs: list[str], cell: str) -> dict[str, int]:
    """A `when` minterm ("A&!B") as {pin: bit}, every input exactly once."""
    state = {}
    for lit in when.split("&"):
        m = re.fullmatch(r"\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*", lit)
        if not m or m.group(2) not in inputs or m.group(2) in state:
            raise LibReadError(f"{cell}: when \"{when}\" is not a product of its inputs {inputs} "
                               f"(term {lit.strip()!r})")
        state[m.group(2)] = 0 if m.group(1) else 1
    if set(state) != set(inputs):
        raise LibReadError(f"{cell}: when \"{when}\" does not fix every input {inputs}")
    return state


def evaluate(function: str, values: dict[str, int]) -> int:
    """A Liberty function (!, &, |, parentheses, pin names) at `values`."""
    expr = re.sub(r"[A-Za-z_][A-Za-z0-9_]*", lambda m: str(values[m.group(0)]), function)
    expr = expr.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("^", " != ")
    return int(bool(eval(expr, {"__builtins__": {}})))
