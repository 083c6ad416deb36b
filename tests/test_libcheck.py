"""Liberty numbers re-measured, not trusted from the writer (issue 14, section 3).

For every cell of the committed tt Liberty files (every logic row cell, the even and
odd slice; the sleep cells have no Liberty), one fresh run on the cell's own Magic rc
extraction (characterize.libcheck) gives every input's capacitance at the table point
nldm.py takes it from, and every leakage state at its DC point:
- test_liberty_pin_capacitance: capacitance / rise_ / fall_capacitance of every input
  within 10 %;
- test_liberty_leakage_when_states: every leakage_power state, its `when` read by pin
  name, within 10 % or 1 pW; and the cell has states that differ from their inverse.
Planted generator damage (test_fault_...): the Liberty writer monkeypatched to write
every input capacitance 3x, or every `when` inverted, the Liberty regenerated from the
committed JSON records into build/libcheck/, and both checks must fail naming the cell,
the pin/state, the table value and the re-measured value.

Each cell is extracted and measured once per worker (all its tests share one xdist group,
`--dist loadgroup` as in the Makefile); every worker has its own scratch folder.
They need the built library and slice (make lib slice): without them they fail.
"""
from __future__ import annotations

import os
from pathlib import Path

import pytest

from itsy_slice.characterize import liberty as writer
from itsy_slice.characterize import ourlib
from itsy_slice.characterize.libcheck import (LibCheckError, Measured, check_capacitance, check_leakage,
                                              distinguishing_states, liberty_cell, measure_row_cell,
                                              measure_slice, parse_when)
from itsy_slice.characterize.liberty import read_library
from itsy_slice.slices import fa
from itsy_slice.slices import liberty as slice_liberty

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt"
ROW_CELLS = [d.name for d in ourlib.logic_cells()]
SLICE_CELLS = [fa.NAME, f"{fa.NAME}_odd"]
LIBS = {"row": ourlib.lib_path(CORNER), "slice": slice_liberty.lib_path(CORNER)}
KIND = {**{c: "row" for c in ROW_CELLS}, **{c: "slice" for c in SLICE_CELLS}}
CELLS = [pytest.param(c, marks=pytest.mark.xdist_group(f"libcheck_{c}"), id=c) for c in KIND]


def _scratch() -> Path:
    return ROOT / "build" / "libcheck" / os.environ.get("PYTEST_XDIST_WORKER", "main")


_measured: dict[str, Measured] = {}


def measured(cell: str) -> Measured:
    """The cell's fresh measurement, made once per worker, at the cap point its committed Liberty states."""
    if cell not in _measured:
        lc = liberty_cell(LIBS[KIND[cell]], cell)
        measure = measure_row_cell if KIND[cell] == "row" else measure_slice
        _measured[cell] = measure(cell, CORNER, lc["cap_slew_ns"], lc["cap_load_pf"], _scratch() / cell)
    return _measured[cell]


def _regenerate(kind: str) -> str:
    """The Liberty text of `kind` from the committed JSON records, by the project's writer."""
    return ourlib.regenerate_liberty(CORNER) if kind == "row" else slice_liberty.liberty_text(CORNER)


def test_every_liberty_cell_is_checked():
    """Every cell of every committed Liberty file (any corner) is in the parametrisation here."""
    files = sorted((ROOT / "lib").glob("*/liberty/*.lib"))
    assert {LIBS["row"], LIBS["slice"]} <= set(files), files
    for f in files:
        names = {str(c.args[0]).strip('"') for c in read_library(str(f)).get_groups("cell")}
        unchecked = sorted(names - set(KIND))
        assert names and not unchecked, f"{f.relative_to(ROOT)}: cells not checked here: {unchecked}"


def test_when_must_fix_every_input_once():
    assert parse_when("!A & B", ["A", "B"]) == {"A": 0, "B": 1}
    for when in ("A", "A&B&A", "A&!C", "A|B"):
        with pytest.raises(LibCheckError, match="nand2"):
            parse_when(when, ["A", "B"], "nand2")


def test_leakage_check_refuses_states_equal_to_their_inverse():
    """A cell whose states all leak alike (within the tolerance) cannot catch inverted `when`s: an error."""
    m = Measured("itsy_sc__nand2_1", CORNER, ["A", "B"], {}, {"00": 1.0, "01": 1.05, "10": 1.05, "11": 1.0}, "-")
    assert distinguishing_states(m) == []
    with pytest.raises(LibCheckError, match="itsy_sc__nand2_1: no leakage state differs from its inverse"):
        check_leakage(LIBS["row"], "itsy_sc__nand2_1", m)


@pytest.mark.parametrize("cell", CELLS)
def test_liberty_pin_capacitance(cell):
    rows = check_capacitance(LIBS[KIND[cell]], cell, measured(cell))
    assert {r["pin"] for r in rows} == set(measured(cell).cap_pf)
    print(*rows, sep="\n")


@pytest.mark.parametrize("cell", CELLS)
def test_liberty_leakage_when_states(cell):
    m = measured(cell)
    rows = check_leakage(LIBS[KIND[cell]], cell, m)
    assert len(rows) == len(m.leakage_nw) == 2 ** len(m.state_pins)
    assert distinguishing_states(m), f"{cell}: inverted when conditions could not be caught"
    print(*rows, sep="\n")


# --- planted generator damage ---------------------------------------------------------------------
_damaged: dict[tuple[str, str], Path] = {}


def _cell_caps_3x(orig):
    def damaged(r, *rest):
        r = dict(r, input_cap_pf={p: {e: 3 * v for e, v in c.items()} for p, c in r["input_cap_pf"].items()})
        return orig(r, *rest)
    return damaged


def _when_inverted(orig):
    def damaged(inputs, key):
        return orig(inputs, "".join("0" if b == "1" else "1" for b in key))
    return damaged


def damaged_liberty(kind: str, fault: str) -> Path:
    """The Liberty of `kind` regenerated from the committed JSON by a writer with `fault`, once per worker."""
    if (kind, fault) not in _damaged:
        name, wrap = {"caps_3x": ("_cell", _cell_caps_3x), "when_inverted": ("when_condition", _when_inverted)}[fault]
        with pytest.MonkeyPatch.context() as mp:
            mp.setattr(writer, name, wrap(getattr(writer, name)))
            text = _regenerate(kind)
        good = LIBS[kind]
        assert text != good.read_text(), f"the {fault} writer wrote {good.name} unchanged"
        out = _scratch() / f"fault_{fault}" / good.name
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
        _damaged[(kind, fault)] = out
    return _damaged[(kind, fault)]


@pytest.mark.parametrize("cell", CELLS)
def test_fault_liberty_writer_caps_3x_fails_capacitance_check(cell):
    m = measured(cell)
    bad = damaged_liberty(KIND[cell], "caps_3x")
    good = liberty_cell(LIBS[KIND[cell]], cell)["inputs"]
    with pytest.raises(LibCheckError) as err:
        check_capacitance(bad, cell, m)
    msg = str(err.value)
    print(msg)
    written = liberty_cell(bad, cell)["inputs"]
    for pin in m.cap_pf:   # every pin named, with the damaged table value and the re-measured one
        sim = (m.cap_pf[pin]["rise"] + m.cap_pf[pin]["fall"]) / 2
        table = written[pin]["capacitance"]
        assert table == pytest.approx(3 * good[pin]["capacitance"], rel=1e-5)
        assert f"{cell} pin {pin} capacitance: table {table:.5g} pF, re-measured {sim:.5g} pF" in msg, msg


@pytest.mark.parametrize("cell", CELLS)
def test_fault_liberty_writer_when_inverted_fails_leakage_check(cell):
    m = measured(cell)
    bad = damaged_liberty(KIND[cell], "when_inverted")
    with pytest.raises(LibCheckError) as err:
        check_leakage(bad, cell, m)
    msg = str(err.value)
    print(msg)
    written, good = liberty_cell(bad, cell)["leakage"], liberty_cell(LIBS[KIND[cell]], cell)["leakage"]
    states = distinguishing_states(m)
    assert states

    def when(key):
        return "&".join(p if b == "1" else f"!{p}" for p, b in zip(m.state_pins, key))

    for key in states:   # every state that differs from its inverse is named, with both values
        inverse = "".join("0" if b == "1" else "1" for b in key)
        table = written[when(key)]
        assert table == good[when(inverse)], f"{cell}: the damaged writer did not swap {key} and {inverse}"
        assert (f"{cell} leakage_power when \"{when(key)}\": table {table:.5g} nW, "
                f"re-measured {m.leakage_nw[key]:.5g} nW") in msg, msg
