"""Every Liberty entry against a second bench that shares no code with the characteriser (issue 25).

For every cell of every committed Liberty file (the 15 logic row cells, the even and odd slice;
the sleep cells have no Liberty of their own: the slice's carries SLEEP, whose capacitance and
every SLEEP state's leakage are checked here) at every shipped corner, itsy_slice.secondbench
simulates the cell's rc extraction with its own decks and compares: one point per arc (drawn
with a fixed seed where rise and fall differ by more than 15 %) for cell_rise/fall,
rise/fall_transition (5 %) and rise/fall_power (10 %); timing_sense from the waveforms and
timing_type; every pin capacitance (10 %); every leakage `when` state and cell_leakage_power
(10 % or 1 pW); the worst output transition at max_capacitance (5 % of max_transition).

Planted faults, each made by the project's Liberty writer (characterize/liberty.py) with one
function wrapped, the Liberty regenerated from the committed JSON records (so the undamaged
writer gives the committed file, test_ourlib): tables x2 and x0.5, cell_rise and cell_fall
exchanged, rise_transition and fall_transition exchanged, one arc's timing_sense flipped,
rise_power x0.5, the ss tables written into the tt file, max_capacitance x2 (and x0.5), every
input capacitance 3x, every `when` inverted. Each must fail, naming the damaged entry.

All tests of one cell share an xdist group, so its extraction and its runs (kept under the hash
of their deck) are made once per worker; a planted Liberty that leads to the same deck reuses
the run. Needs the built cells (make lib slice), Magic, ngspice and $PDK_ROOT: without them
these tests fail, never skip.
"""
from __future__ import annotations

import json
import os
import re
from pathlib import Path

import pytest

from itsy_slice.characterize import liberty as writer
from itsy_slice.characterize import ourlib
from itsy_slice.characterize.nldm import load_result
from itsy_slice.secondbench.__main__ import RECORD, liberty_hash
from itsy_slice.secondbench.check import TOLERANCE, SecondBenchError, within
from itsy_slice.secondbench.libread import read
from itsy_slice.secondbench.plan import make_plan
from itsy_slice.secondbench.run import check_cell
from itsy_slice.slices import fa
from itsy_slice.slices import liberty as slice_liberty

ROOT = Path(__file__).resolve().parents[1]
CORNERS = list(ourlib.CORNERS)
ROW_CELLS = [d.name for d in ourlib.logic_cells()]
SLICE_CELLS = [fa.NAME, f"{fa.NAME}_odd"]
KIND = {**{c: "row" for c in ROW_CELLS}, **{c: "slice" for c in SLICE_CELLS}}
FAULT_CELLS = ["itsy_sc__nand2_1", "itsy_sc__sdpl_inhibit_tg_1"]


def lib_of(kind: str, corner: str) -> Path:
    return ourlib.lib_path(corner) if kind == "row" else slice_liberty.lib_path(corner)


def _scratch(cell: str) -> Path:
    return ROOT / "build" / "second_bench" / os.environ.get("PYTEST_XDIST_WORKER", "main") / cell


def _group(cell: str):
    return pytest.mark.xdist_group(f"second_bench_{cell}")


def _record(res) -> None:
    out = ROOT / "build" / "second_bench" / "results" / f"{res.cell}__{res.corner}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps([r.__dict__ for r in res.rows], indent=0) + "\n")


def test_every_liberty_cell_is_checked():
    """Every cell of every committed Liberty file is in the parametrisation, at every corner shipped."""
    files = sorted((ROOT / "lib").glob("*/liberty/*.lib"))
    assert set(files) == {lib_of(k, c) for k in ("row", "slice") for c in CORNERS}, files
    for f in files:
        names = set(read(f).cells)
        assert names and names <= set(KIND), f"{f.relative_to(ROOT)}: cells not checked here: {names - set(KIND)}"


def test_second_bench_imports_nothing_of_the_characteriser():
    for path in sorted((ROOT / "src" / "itsy_slice" / "secondbench").glob("*.py")):
        imports = re.findall(r"^\s*(?:from|import)\s+(\S+)", path.read_text(), re.M)
        assert not [m for m in imports if "characterize" in m], f"{path.name}: {imports}"


@pytest.mark.parametrize("ok,liberty,measured", [
    (True, 1.0499, 1.0), (False, 1.0501, 1.0), (True, 0.9501, 1.0), (False, 0.9499, 1.0)])
def test_delay_gate_just_inside_and_past(ok, liberty, measured):
    assert within(liberty, measured, TOLERANCE["cell_rise"]) is ok


@pytest.mark.parametrize("ok,liberty,measured", [
    (True, 1.0999, 1.0), (False, 1.1001, 1.0), (True, 0.9001, 1.0), (False, 0.8999, 1.0)])
def test_power_and_cap_gate_just_inside_and_past(ok, liberty, measured):
    assert within(liberty, measured, TOLERANCE["rise_power"]) is ok
    assert within(liberty, measured, TOLERANCE["capacitance"]) is ok


@pytest.mark.parametrize("ok,liberty,measured", [
    (True, 1.0999, 1.0), (False, 1.1001, 1.0), (True, 0.9001, 1.0), (False, 0.8999, 1.0),
    (True, 0.00199, 0.001), (False, 0.00201, 0.001), (True, 0.00001, 0.001), (False, -0.00001, 0.001)])
def test_leakage_gate_just_inside_and_past(ok, liberty, measured):
    """10 % of the measured value, or 1 pW (0.001 nW) where that is larger."""
    assert within(liberty, measured, TOLERANCE["leakage_power"], 1e-3) is ok


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", [pytest.param(c, marks=_group(c), id=c) for c in KIND])
def test_liberty_against_second_bench(cell, corner):
    lib = lib_of(KIND[cell], corner)
    res = check_cell(lib, cell, _scratch(cell))
    _record(res)
    print(*(r.line() for r in res.rows), sep="\n")
    res.raise_if_bad(lib)
    # the committed record (the unmet list reads it) was made on this Liberty file and says the same
    rec = [r for r in json.loads(RECORD.read_text())["results"] if r["cell"] == cell and r["corner"] == corner]
    assert len(rec) == 1, f"{RECORD.name}: {len(rec)} results for {cell} {corner}"
    assert rec[0]["liberty_sha256"] == liberty_hash(lib), (
        f"{RECORD.name} was made on another {lib.name}: run make secondbench")
    assert (rec[0]["entries"], rec[0]["off"]) == (len(res.rows), []), rec[0]
    kinds = {r.entry for r in res.rows}
    assert {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
            "timing_sense", "timing_type", "capacitance", "rise_capacitance", "fall_capacitance",
            "leakage_power", "cell_leakage_power", "max_capacitance"} <= kinds, kinds


# --- planted faults, made by the writer ------------------------------------------------------------

def _map_arcs(r: dict, fn) -> dict:
    return dict(r, arcs=[fn(dict(a)) for a in r["arcs"]])


def _scale(keys, factor):
    def f(a):
        for k in keys:
            a[k] = [[v * factor for v in row] for row in a[k]]
        return a
    return f


def _swap(x, y):
    def f(a):
        a[x], a[y] = a[y], a[x]
        return a
    return f


TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
FLIP = {"positive_unate": "negative_unate", "negative_unate": "positive_unate", "non_unate": "positive_unate"}


def _flip_first_sense(r: dict) -> dict:
    arcs = [dict(a) for a in r["arcs"]]
    arcs[0]["timing_sense"] = FLIP[arcs[0]["timing_sense"]]
    return dict(r, arcs=arcs)


def _ss_tables(r: dict) -> dict:
    ss = load_result(ourlib.json_paths("ss", [r["cell"]])[0])   # the faults that need it are on row cells
    by = {(a["input"], a["output"]): a for a in ss["arcs"]}
    return _map_arcs(r, lambda a: dict(a, **{k: by[(a["input"], a["output"])][k] for k in TABLES}))


def _when_inverted(orig):
    def damaged(inputs, key):
        return orig(inputs, "".join("0" if b == "1" else "1" for b in key))
    return damaged


def _limits_scaled(factor):
    def wrap(orig):
        def damaged(cells_results):
            return {k: dict(v, max_capacitance=v["max_capacitance"] * factor) for k, v in orig(cells_results).items()}
        return damaged
    return wrap


RECORD_FAULTS = {
    "tables_x2": lambda r: _map_arcs(r, _scale(TABLES, 2.0)),
    "tables_x0.5": lambda r: _map_arcs(r, _scale(TABLES, 0.5)),
    "cell_rise_fall_exchanged": lambda r: _map_arcs(r, _swap("cell_rise", "cell_fall")),
    "transitions_exchanged": lambda r: _map_arcs(r, _swap("rise_transition", "fall_transition")),
    "timing_sense_flipped": _flip_first_sense,
    "rise_power_x0.5": lambda r: _map_arcs(r, _scale(("rise_power",), 0.5)),
    "ss_tables_in_tt": _ss_tables,
    "caps_3x": lambda r: dict(r, input_cap_pf={p: {e: 3 * v for e, v in c.items()}
                                               for p, c in r["input_cap_pf"].items()}),
}
# what each fault must make the check name (the entry kind of at least one failing row)
EXPECT = {"tables_x2": "cell_", "tables_x0.5": "cell_", "cell_rise_fall_exchanged": "cell_",
          "transitions_exchanged": "_transition", "timing_sense_flipped": "timing_sense",
          "rise_power_x0.5": "rise_power", "ss_tables_in_tt": "cell_", "caps_3x": "capacitance",
          "when_inverted": "leakage_power", "max_capacitance_x2": "max_capacitance",
          "max_capacitance_x0.5": "max_capacitance"}


def _regenerate(kind: str) -> str:
    """The tt Liberty text of `kind` from the committed JSON records, by the project's writer."""
    return ourlib.regenerate_liberty("tt") if kind == "row" else slice_liberty.liberty_text("tt")


def damaged_liberty(fault: str, cell: str) -> Path:
    """The tt Liberty of `cell` regenerated from the committed records by the writer with `fault` in it."""
    with pytest.MonkeyPatch.context() as mp:
        if fault in RECORD_FAULTS:
            orig = writer._cell
            mp.setattr(writer, "_cell", lambda r, *rest: orig(RECORD_FAULTS[fault](r) if r["cell"] == cell else r,
                                                            *rest))
        elif fault == "when_inverted":
            mp.setattr(writer, "when_condition", _when_inverted(writer.when_condition))
        else:
            factor = float(fault.rsplit("x", 1)[1])
            mp.setattr(writer, "all_output_limits", _limits_scaled(factor)(writer.all_output_limits))
        text = _regenerate(KIND[cell])
    good = lib_of(KIND[cell], "tt")
    assert text != good.read_text(), f"the {fault} writer wrote {good.name} unchanged"
    out = _scratch(cell) / "planted" / fault / good.name
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


# Faults that leave the plan as it is (the points are drawn from rise/fall differences and energy
# sizes, unchanged by these): the runs of test_liberty_against_second_bench serve them, so every
# cell is planted. The others need runs of their own: on FAULT_CELLS.
EVERY_CELL = ["cell_rise_fall_exchanged", "transitions_exchanged", "timing_sense_flipped", "caps_3x",
              "when_inverted"]
PLANTED = ([pytest.param(c, f, marks=_group(c), id=f"{c}-{f}") for c in KIND for f in EVERY_CELL]
           + [pytest.param(c, f, marks=_group(c), id=f"{c}-{f}") for c in FAULT_CELLS for f in EXPECT
              if f not in EVERY_CELL])


@pytest.mark.parametrize("cell,fault", PLANTED)
def test_planted_writer_fault_fails(cell, fault):
    bad = damaged_liberty(fault, cell)
    with pytest.raises(SecondBenchError) as err:
        check_cell(bad, cell, _scratch(cell)).raise_if_bad(bad)
    msg = str(err.value)
    print(msg)
    named = [line for line in msg.splitlines()[1:] if line.startswith(cell) and EXPECT[fault] in line.split(":")[0]]
    assert named, f"{fault}: no failing {EXPECT[fault]} entry named:\n{msg}"


@pytest.mark.parametrize("cell", [pytest.param(c, marks=_group(c), id=c) for c in FAULT_CELLS])
def test_points_show_an_exchange(cell):
    """Every arc's point is one where cell_rise and cell_fall differ by more than 15 % (where the tables
    have one), so an exchange moves both past the 5 % gate."""
    lib = read(lib_of(KIND[cell], "tt"))
    plan = make_plan(lib.cells[cell], "tt", lib.voltage)
    for (i, o), pt in plan.points.items():
        arc = lib.cells[cell].arcs[(i, o)]
        r, f = arc.table("cell_rise").at(pt.si, pt.li), arc.table("cell_fall").at(pt.si, pt.li)
        assert abs(r - f) > 0.15 * min(r, f), (cell, i, o, pt, r, f)
