"""Every "worst" figure of every committed record is the maximum over the arcs the record holds beside it.

A worst figure is a value the record also breaks down: a cell's delay over its inputs, an input's delay over
its arcs, the slice's worst arc, the macro's and the reference blocks' worst delay over their two measured
paths, an NLDM record's longest energy window over its arcs' windows. Exact: the worst is one of its arcs
(all are rounded alike). Every committed JSON record is either checked here or named with the reason it holds
no worst figure over recorded arcs; a new record fails until it is one or the other. Planted: a copy of each
record with the minimum written for the maximum in one entry.
"""
from __future__ import annotations

import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]


def _finite(xs) -> list[float]:
    return [float(x) for x in xs if isinstance(x, (int, float)) and math.isfinite(x)]


def worst(where: str, value, arcs) -> list[str]:
    """value must be the largest of arcs (the finite ones)."""
    vals = _finite(arcs)
    if not vals:
        return [] if not _finite([value]) else [f"{where}: worst {value!r} but no arc measured"]
    if value != max(vals):
        return [f"{where}: worst {value!r}, the maximum over its {len(vals)} arcs is {max(vals)!r} "
                f"(their minimum {min(vals)!r})"]
    return []


# -- one checker per kind of record: (what the record holds, the entries a plant can use) ------------------
def gates_json(rec: dict) -> list[str]:
    """reports/gates.json: each cell's delay_ps over its delay_per_input_ps, every run, ours and the kit's."""
    out = []
    for run, per in rec.items():
        if isinstance(per, dict) and "conditions" in per:
            for who in ("ours", "kit", "kit_schematic"):
                for cell, r in per[who].items():
                    out += worst(f"{run} {who} {cell} delay_ps", r["delay_ps"], r["delay_per_input_ps"].values())
    return out


def bench_json(rec: dict) -> list[str]:
    """lib/itsy_sc/liberty/bench: a cell's delay over its inputs, each input's over its arcs (all outputs)."""
    out = []
    for cell, r in rec.items():
        out += worst(f"{cell} delay", r["delay"], r["delay_per_input"].values())
        for i, d in r["delay_per_input"].items():
            out += worst(f"{cell} delay_per_input {i}", d,
                         [v for arc, v in r["delay_per_arc"].items() if arc.split("->")[0] == i])
    return out


def slice_json(rec: dict) -> list[str]:
    """reports/slice.json: every active run's delay (the slice's, fa_1's) over its delay_per_arc."""
    return [p for key, r in rec["active"].items() for p in worst(f"active {key} delay", r["delay"],
                                                                   r["delay_per_arc"].values())]


def comparison_json(rec: dict) -> list[str]:
    """reports/comparison.json: every design's worst_delay_ns over its two measured paths, every corner."""
    return [p for c, per in rec["figures"].items() for d, f in per.items()
            for p in worst(f"{c} {d} worst_delay_ns", f["worst_delay_ns"], (f["delay_ci_co_ns"], f["delay_a0_sN_ns"]))]


def nldm_json(rec: dict) -> list[str]:
    """An NLDM record: energy_window.max_window_ns over every arc's rise and fall window tables."""
    wins = [float(np.max(a[k])) for a in rec["arcs"] for k in ("rise_power_window_ns", "fall_power_window_ns")]
    return worst(f"{rec['cell']} {rec['corner']} max_window_ns", rec["energy_window"]["max_window_ns"], wins)


def pathcheck_json(rec: dict) -> list[str]:
    """reports/pathcheck.json: per corner the worst arrival and slew error (by magnitude) over every stage and
    edge; each SDPL cell's worst energy gap (by magnitude) over its corners and entries."""
    out = []
    for c, r in rec["corners"].items():
        for q in ("arrival", "slew"):
            out += worst(f"{c} max_{q}_err", abs(r[f"max_{q}_err"]["err"]),
                         [abs(s[e][f"{q}_err"]) for s in r["stages"] for e in ("rise", "fall")])
    for cell, d in rec["sdpl_energy"].items():
        out += worst(f"{cell} worst gap", abs(d["worst"]["gap"]),
                     [abs(g["gap"]) for per in d["corners"].values() for g in per.values()])
    return out


CHECKERS = {"reports/gates.json": gates_json, "reports/pathcheck.json": pathcheck_json, "reports/slice.json": slice_json,
            "reports/comparison.json": comparison_json, "lib/itsy_sc/liberty/bench/*.json": bench_json,
            "lib/itsy_sc/liberty/json/*.json": nldm_json, "lib/itsy_slice/liberty/json/*.json": nldm_json}
NONE = {  # records with no worst figure over arcs they hold
    "reports/parasitics.json": "each cell's rc entry is its worst net, the other nets are not in the record",
    "reports/ci_time.json": "one wall time",
    "reports/sweeps/summary.json": "chosen sizes; the sweep points are in the CSVs",
    "lib/itsy_macro/itsy_rca8.delays.json": "each path is the worst over its segments, which it does not hold",
    "lib/itsy_sc/roles.json": "device roles", "lib/itsy_slice/roles.json": "device roles",
    "reports/second_bench.json": "each cell's worst error per entry kind; the entries are not in the record"}


def record_files() -> dict[Path, str]:
    """Every committed JSON record below reports/ and lib/ -> its pattern in CHECKERS or NONE."""
    out = {}
    for pattern in list(CHECKERS) + list(NONE):
        for p in REPO.glob(pattern):
            out[p] = pattern
    return out


def test_every_record_is_known():
    found = {p for top in ("reports", "lib") for p in (REPO / top).rglob("*.json")}
    unknown = sorted(str(p.relative_to(REPO)) for p in found - set(record_files()))
    assert not unknown, f"records this test neither checks nor names: {unknown}"
    for pattern in CHECKERS:
        assert list(REPO.glob(pattern)), f"no record matches {pattern}"


@pytest.mark.parametrize("path", sorted(p for p, pat in record_files().items() if pat in CHECKERS),
                         ids=lambda p: str(p.relative_to(REPO)))
def test_worst_is_the_maximum_over_its_arcs(path):
    bad = CHECKERS[record_files()[path]](json.loads(path.read_text()))
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("value, ok", [(3.0, True), (3.0 * (1 + 1e-9), False), (2.5, False), (1.0, False)])
def test_worst_exactly_the_maximum(value, ok):
    assert (worst("x", value, [1.0, 2.5, 3.0, float("nan")]) == []) is ok


# -- planted: min written for max -----------------------------------------------------------------------------
def _swap(entry: dict, key: str, arcs: dict) -> bool:
    vals = _finite(arcs.values())
    if len(set(vals)) < 2:
        return False
    entry[key] = min(vals)
    return True


def plant_gates(rec):
    per = rec["tt_inv"]["kit"]
    return next(c for c, r in per.items() if _swap(r, "delay_ps", r["delay_per_input_ps"]))


def plant_bench(rec):
    return next(c for c, r in rec.items() if _swap(r, "delay", r["delay_per_input"]))


def plant_slice(rec):
    return next(k for k, r in rec["active"].items() if _swap(r, "delay", r["delay_per_arc"]))


def plant_comparison(rec):
    f = rec["figures"]["tt"]["macro"]
    assert _swap(f, "worst_delay_ns", {k: f[k] for k in ("delay_ci_co_ns", "delay_a0_sN_ns")})
    return "tt macro"


def plant_nldm(rec):
    wins = [float(np.min(a[k])) for a in rec["arcs"] for k in ("rise_power_window_ns", "fall_power_window_ns")]
    rec["energy_window"]["max_window_ns"] = min(wins)
    return rec["cell"]


def plant_pathcheck(rec):
    r = rec["corners"]["tt"]
    r["max_slew_err"]["err"] = min((s[e]["slew_err"] for s in r["stages"] for e in ("rise", "fall")), key=abs)
    return "tt max_slew_err"


PLANTS = {"reports/gates.json": plant_gates, "reports/pathcheck.json": plant_pathcheck, "lib/itsy_sc/liberty/bench/itsy_sc__ss_inv.json": plant_bench,
          "reports/slice.json": plant_slice, "reports/comparison.json": plant_comparison,
          "lib/itsy_sc/liberty/json/itsy_sc__xor2_1__ff.json": plant_nldm,
          "lib/itsy_slice/liberty/json/itsy_fa_slice__tt.json": plant_nldm}


@pytest.mark.parametrize("rel", sorted(PLANTS))
def test_fault_min_written_for_max(rel):
    """A copy of the record with one worst figure replaced by the minimum over its arcs must fail, naming it."""
    path = REPO / rel
    rec = copy.deepcopy(json.loads(path.read_text()))
    where = PLANTS[rel](rec)
    bad = CHECKERS[record_files()[path]](rec)
    assert len(bad) == 1 and where in bad[0], bad
