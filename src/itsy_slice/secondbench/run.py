"""One cell of one Liberty file through the second bench: read, plan, extract, simulate, compare.

    res = check_cell("lib/itsy_sc/liberty/itsy_sc__tt_025C_1v80.lib", "itsy_sc__nand2_1", Path("build/sb"))
    res.raise_if_bad(lib_path)       # SecondBenchError naming every entry off

The netlist is the cell's Magic rc extraction (verify.magic_extract, the one the Liberty was
measured on) of its drawn GDS in build/ (row cells: build/cells/<cell>/, slices: build/slice/<cell>/).
The corner comes from the library name (<lib>__<corner>_...) and must agree with the Liberty's
operating_conditions (voltage, temperature). A run's measurements are kept in its folder under
the hash of its deck, so a planted Liberty that leads to the same deck reuses them.
"""
from __future__ import annotations

import hashlib
import json
import re
from pathlib import Path

from .. import simsetup as sim
from ..verify import magic_extract
from .check import Result, compare, expected_transitions
from .deck import BenchRunError, OperatingPointFailed, deck_text, decks, netlist_elements, run, timing
from .libread import Library, read
from .plan import make_plan

REPO = Path(__file__).resolve().parents[3]
GDS_DIRS = (REPO / "build" / "cells", REPO / "build" / "slice")


def corner_of(lib: Library) -> str:
    m = re.search(r"__([a-z]+)_", lib.name)
    if m is None or m.group(1) not in sim.CORNERS:
        raise BenchRunError(f"{lib.path}: library {lib.name} names no corner of {sorted(sim.CORNERS)}")
    c = sim.CORNERS[m.group(1)]
    if abs(c.vdd - lib.voltage) > 1e-9 or abs(c.temp - lib.temperature) > 1e-9:
        raise BenchRunError(f"{lib.path}: operating conditions {lib.voltage} V, {lib.temperature} C; corner "
                            f"{c.name} is {c.vdd} V, {c.temp} C")
    return c.name


def gds_of(cell: str) -> Path:
    for d in GDS_DIRS:
        p = d / cell / f"{cell}.gds"
        if p.is_file():
            return p
    raise BenchRunError(f"no GDS of {cell} in {[str(d.relative_to(REPO)) for d in GDS_DIRS]}: build it first "
                        f"(make lib slice)")


def netlist_of(cell: str, workdir: Path) -> Path:
    """The cell's rc extraction, made once per folder."""
    out = workdir / "extract" / f"{cell}.rc.spice"
    return out if out.is_file() else magic_extract(gds_of(cell), cell, workdir / "extract", "rc")


def check_cell(lib_path: str | Path, cell: str, workdir: Path) -> Result:
    """Every entry of `cell` in `lib_path` against the bench (see the module doc); the Result also
    carries the plan's points (Result.points: arc -> ArcPoint, with the rule it was drawn by)."""
    lib = read(lib_path)
    if cell not in lib.cells:
        raise BenchRunError(f"{lib_path}: no cell {cell}")
    corner = corner_of(lib)
    plan = make_plan(lib.cells[cell], corner, lib.voltage)
    netlist = netlist_of(cell, Path(workdir))
    groups = decks(plan, netlist_elements(netlist))
    tm = timing(lib, plan, expected_transitions(lib, plan), groups)
    m = {}
    for copies in groups:
        m.update(_measure(lambda ks: deck_text(lib, plan, netlist, corner, tm, ks), copies, Path(workdir) / corner))
    res = compare(lib, plan, tm, m, source_pins(cell))
    res.points = plan.points
    return res


def _measure(text_of, copies: list[int], folder: Path) -> dict[str, float]:
    """The measurements of `copies` in one deck; where ngspice finds no DC point for the deck, of its
    two halves, each the same way (at most log2(len(copies)) + 1 levels: one copy is not split)."""
    try:
        return _run_cached(text_of(copies), folder)
    except OperatingPointFailed:
        if len(copies) == 1:
            raise
        half = len(copies) // 2
        return {**_measure(text_of, copies[:half], folder), **_measure(text_of, copies[half:], folder)}


def _run_cached(text: str, folder: Path) -> dict[str, float]:
    """The deck's measurements, from its run folder (named by the deck's hash) if it has run."""
    run_dir = folder / hashlib.sha256(text.encode()).hexdigest()[:16]
    saved = run_dir / "meas.json"
    if saved.is_file():
        return json.loads(saved.read_text())
    m = run(text, run_dir)
    saved.write_text(json.dumps(m, indent=0, sort_keys=True) + "\n")
    return m


def source_pins(cell: str) -> tuple[str, ...]:
    """The cell's source-connected inputs, from the committed roles of its library (lib/*/roles.json)."""
    for roles in sorted((REPO / "lib").glob("*/roles.json")):
        pins = json.loads(roles.read_text()).get(cell, {}).get("pins")
        if pins is not None:
            return tuple(sorted(p for p, d in pins.items() if d.get("source_connected")))
    return ()
