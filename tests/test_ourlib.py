"""Liberty and bench measures of our own cells (lib/itsy_sc/liberty/), checked cheaply.

- the paper's transition counts: 12 for 2 inputs, 56 for 3, in every committed bench
  record and in one live run;
- each committed Liberty file equals the one regenerated from the committed JSON;
- OpenSTA reads every committed file without a warning, every cell present;
- the Liberty contents the issue asks for (pg_pins, caps, >= 5x5 tables, leakage per state);
- one arc per cell re-simulated on its Magic rc extraction at a seeded random table point
  within 10 %, and a copy with one cell's delays halved fails that check.

The resim tests need the built library (build/cells, `make lib`; `make test` builds it):
without it they fail, they never skip. Set ITSY_RESIM_SEED to draw other table points.
"""
from __future__ import annotations

import json
import os
import zlib
from pathlib import Path

import numpy as np
import pytest

from itsy_slice.characterize import measure_cell, transitions
from itsy_slice.characterize.liberty import (LibertyCheckError, halve_delays, read_library, resim_check,
                                             sta_check)
from itsy_slice.characterize.ourlib import (BENCH_RUNS, CORNERS, NLDM_SETUP, extract, lib_path, load_bench, logic_cell,
                                            logic_cells, regenerate_liberty, spec_for)
from itsy_slice.characterize.spec import vector_key
from itsy_slice.characterize.sweep import cdl_with_diffusion, holds_default, sizes_of

ROOT = Path(__file__).resolve().parents[1]
SCRATCH = ROOT / "build" / "test_ourlib"
CELLS = [d.name for d in logic_cells()]
HALVED_CELL = "itsy_sc__sdpl_and2_1"


def _seed(cell: str) -> int:
    base = int(os.environ.get("ITSY_RESIM_SEED", "0"))
    return base + zlib.crc32(cell.encode())


def _expected_transitions(n: int) -> set[str]:
    return {f"{vector_key(u)}->{vector_key(v)}" for u, v in transitions(n)}


def test_descriptions_hold_the_sweep_choice():
    """Each swept gate's description has the sizes of its sweep's minimum-PDP point (reports/sweeps)."""
    summary = json.loads((ROOT / "reports" / "sweeps" / "summary.json").read_text())
    assert sorted(summary["gates"]) == sorted(d.name for d in logic_cells() if d.family in ("sdpl", "cmos"))
    differ = {g: (sizes_of(logic_cell(g)), e["default"]) for g, e in summary["gates"].items()
              if not holds_default(g, e)}
    assert not differ, f"descriptions (now, min-PDP point) differ: {differ}"


def test_transition_counts_in_committed_measures():
    assert len(transitions(2)) == 12 and len(transitions(3)) == 56
    seen = set()
    for corner, load in BENCH_RUNS:
        data = load_bench(corner, load)
        assert sorted(data) == sorted(CELLS), f"bench {corner}/{load} misses cells"
        for cell, m in data.items():
            n = len(m["inputs"])
            want = 2 ** n * (2 ** n - 1)
            assert m["transitions_count"] == want, f"{cell} {corner}/{load}: {m['transitions_count']} != {want}"
            assert set(m["energy_per_transition"]) == _expected_transitions(n), cell
            assert set(m["energy_all_per_transition"]) == _expected_transitions(n), cell
            assert len(m["leakage_per_vector"]) == 2 ** n
            seen.add((n, want))
    assert {(2, 12), (3, 56)} <= seen


@pytest.mark.parametrize("cell", ["itsy_sc__sdpl_andp3_1", "itsy_sc__sdpl_inhibit_tg_1"])
def test_transition_counts_live(cell):
    """One real bench run each (pre-layout CDL): 56 transitions for 3 inputs, 12 for 2."""
    desc = logic_cell(cell)
    wd = SCRATCH / "live" / cell
    wd.mkdir(parents=True, exist_ok=True)
    cdl = wd / f"{cell}.cdl"
    cdl.write_text(cdl_with_diffusion(desc))
    m = measure_cell(spec_for(desc, cdl), "tt", "inv", str(wd / "bench"))
    n = len(desc.inputs)
    assert m.transitions_count == {2: 12, 3: 56}[n]
    assert set(m.energy_per_transition) == _expected_transitions(n)


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_equals_regenerated(corner):
    committed = lib_path(corner).read_text()
    assert regenerate_liberty(corner) == committed, \
        f"{lib_path(corner)} differs from the Liberty regenerated from lib/itsy_sc/liberty/json " \
        "(run python -m itsy_slice.characterize.ourlib)"


def test_opensta_reads_every_committed_file():
    paths = [str(lib_path(c)) for c in CORNERS]
    for p in paths:
        sta_check([p], expect_cells=CELLS, workdir=str(SCRATCH / "sta"))


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_contents(corner):
    from liberty.types import select_cell
    lib = read_library(str(lib_path(corner)))
    for cell in CELLS:
        desc = logic_cell(cell)
        c = select_cell(lib, cell)
        pg = {str(g.args[0]).strip('"'): str(g["pg_type"]) for g in c.get_groups("pg_pin")}
        assert pg == {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}, cell
        assert float(c["area"]) > 0
        pins = {str(p.args[0]).strip('"'): p for p in c.get_groups("pin")}
        for p in desc.inputs:
            assert 0.1e-3 < float(pins[p]["capacitance"]) < 20e-3, f"{cell} {p}: {pins[p]['capacitance']} pF"
        for o in desc.outputs:
            timings = pins[o].get_groups("timing")
            assert sorted(str(t["related_pin"]).strip('"') for t in timings) == sorted(desc.inputs), cell
            for t in timings:
                for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    arr = t.get_group(name).get_array("values")   # rows: input slew, columns: load
                    where = f"{cell} {t['related_pin']} {name} {corner}"
                    assert arr.shape[0] >= 5 and arr.shape[1] >= 5 and np.all(np.isfinite(arr)), where
                    if name.endswith("transition"):
                        assert np.all(arr > 0), f"{where}: a transition is not positive: {arr.min()}"
                    else:
                        # A 50-50 delay may be negative: with a slow input ramp and a light load the
                        # output crosses 50 % before the input does (the kit's own
                        # sky130_fd_sc_hd__ff_n40C_1v95.lib has inv_1 cell_fall = -0.121 ns at
                        # 1.5 ns slew, 0.5 fF). What physics requires: positive at the fastest slew,
                        # and more load never makes the cell faster.
                        assert np.all(arr[0] > 0), f"{where}: delay at the smallest slew not positive: {arr[0]}"
                        assert np.all(np.diff(arr, axis=1) > 0), f"{where}: delay does not grow with load"
            assert len(pins[o].get_groups("internal_power")) == len(desc.inputs)
        states = {str(g["when"]).strip('"'): float(g["value"]) for g in c.get_groups("leakage_power")}
        assert len(states) == 2 ** len(desc.inputs), f"{cell}: {sorted(states)}"
        assert all(v > 0 for v in states.values()), f"{cell}: a leakage state is not positive: {states}"
        assert float(c["cell_leakage_power"]) == pytest.approx(np.mean(list(states.values())), rel=1e-5)


def _extracted(cell: str, tag: str):
    desc = logic_cell(cell)
    rc = extract(desc, SCRATCH / tag)
    return spec_for(desc, rc)


@pytest.mark.parametrize("cell", CELLS)
def test_resim_one_arc_within_10_percent(cell):
    spec = _extracted(cell, "extract")
    info = resim_check(str(lib_path("tt")), cell, spec, "tt", seed=_seed(cell),
                       workdir=str(SCRATCH / "resim"), setup=NLDM_SETUP)
    print(info)
    assert info["rel_error"] <= 0.10


def test_fault_halved_delays_fail_resim():
    good = lib_path("tt")
    bad = SCRATCH / "halved" / "itsy_sc__tt_halved.lib"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(halve_delays(good.read_text(), HALVED_CELL))
    spec = _extracted(HALVED_CELL, "halved_extract")
    seed = _seed(HALVED_CELL)
    with pytest.raises(LibertyCheckError, match="off by"):
        resim_check(str(bad), HALVED_CELL, spec, "tt", seed=seed, workdir=str(SCRATCH / "halved" / "resim"),
                    setup=NLDM_SETUP)
