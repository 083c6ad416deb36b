"""The paper's measures on real ngspice runs (kit cells and a pass-transistor test cell).

Scratch goes to build/test_characterize/. ngspice and $PDK_ROOT are required:
without them these tests fail with the tool's message, they never skip.
"""
import os
from itertools import product
from pathlib import Path

import pytest

from itsy_slice.simsetup import SimSetupError
from itsy_slice.characterize import (KIT_CELLS, CellSpec, CharacterizationError, FunctionMismatch,
                                     check_function, euler_walk, kit_cell_spec, measure_cell,
                                     measure_many, transitions)

# module-scoped fixtures share one workdir: keep this file on one xdist worker
pytestmark = pytest.mark.xdist_group("measures")

ROOT = Path(__file__).resolve().parents[1]
SCRATCH = ROOT / "build" / "test_characterize"
CASES = ROOT / "tests" / "cases" / "characterize"
KIT_TT = ["sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__and2_1"]


def test_transition_counts():
    assert len(transitions(2)) == 12
    assert len(transitions(3)) == 56
    for n in (1, 2, 3):
        walk = euler_walk(n)
        steps = list(zip(walk, walk[1:]))
        assert sorted(steps) == sorted(transitions(n)), f"walk for n={n} misses or repeats a transition"


@pytest.fixture(scope="module")
def kit_tt():
    return measure_many([kit_cell_spec(c) for c in KIT_TT], ["tt"], jobs=2, workdir=str(SCRATCH / "kit"))


@pytest.mark.parametrize("cell", KIT_TT)
def test_kit_cell_function_levels(kit_tt, cell):
    m = kit_tt[(cell, "tt")]
    inputs, outputs, fn = KIT_CELLS[cell]
    assert m.transitions_count == 12
    for vec in product((0, 1), repeat=len(inputs)):
        want = fn(dict(zip(inputs, vec)))
        for o in outputs:
            level = m.output_levels["".join(map(str, vec))][o]
            target = 1.8 if want[o] else 0.0
            assert abs(level - target) < 0.18, f"{cell} {vec} {o}={level} V, expected {want[o]}"


@pytest.mark.parametrize("cell", KIT_TT)
def test_kit_cell_delay_leakage_energy(kit_tt, cell):
    m = kit_tt[(cell, "tt")]
    assert set(m.delay_per_input) == set(KIT_CELLS[cell][0])
    for arc, d in m.delay_per_arc.items():
        assert 0 < d < 1e-9, f"{cell} {arc} delay {d}"
    assert m.delay == max(m.delay_per_input.values())
    assert len(m.leakage_per_vector) == 4
    for vec, p in m.leakage_per_vector.items():
        assert p > 0, f"{cell} leakage at {vec} = {p} W"
    assert m.leakage_avg == pytest.approx(sum(m.leakage_per_vector.values()) / 4)
    assert len(m.energy_per_transition) == len(m.energy_all_per_transition) == 12
    # Energy sanity: the bench dissipates; the cell is part of the bench.
    assert m.energy_all_avg > 0
    assert 0 < m.energy_cycle_avg < m.energy_all_cycle_avg
    # The transition windows hold nearly all the cycle's energy (rest is leakage between them).
    assert m.energy_all_avg == pytest.approx(m.energy_all_cycle_avg, rel=0.05)


def test_wrong_function_is_caught(kit_tt):
    and2 = KIT_CELLS["sky130_fd_sc_hd__and2_1"][2]
    wrong = kit_cell_spec("sky130_fd_sc_hd__nand2_1", function=lambda v: {"Y": and2(v)["X"]})
    with pytest.raises(FunctionMismatch, match="wrong logic value"):
        check_function(wrong, kit_tt[("sky130_fd_sc_hd__nand2_1", "tt")])
    with pytest.raises(FunctionMismatch, match=r"A/B=11: Y=0\.0"):
        measure_cell(wrong, "tt", "inv", str(SCRATCH / "wrong"))


def test_input_pin_current_is_counted():
    # A transmission gate draws all its energy through its input pin: with Iin dropped
    # or its sign flipped, the cell energy of a transition would come out <= 0.
    spec = CellSpec("tgate_wire", [str(CASES / "tgate_wire.spice")], ["A"], ["Y"], lambda v: {"Y": v["A"]})
    m = measure_cell(spec, "tt", "fo4", str(SCRATCH / "tgate"))
    assert m.transitions_count == 2
    for tag, e in m.energy_per_transition.items():
        assert e > 1e-15, f"tgate {tag}: cell energy {e} J"
    assert m.energy_cycle_avg < m.energy_all_cycle_avg


def test_bad_input_is_refused():
    with pytest.raises(SimSetupError, match="unknown corner"):
        measure_cell(kit_cell_spec("sky130_fd_sc_hd__nand2_1"), "xx", "inv", str(SCRATCH / "bad"))
    with pytest.raises(CharacterizationError, match="unknown ports"):
        CellSpec("sky130_fd_sc_hd__nand2_1", [os.path.expandvars(
            "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")],
            ["A"], ["Y"], lambda v: {"Y": 1 - v["A"]})
