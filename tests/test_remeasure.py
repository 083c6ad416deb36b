"""Reported figures re-measured (itsy_slice.remeasure): on every run a fixed-seed sample of the figures the
unmet list reads is run again on the bench that wrote it, at every corner each record holds, within 2 %;
the make targets that write the records refuse a record whose sample moved.

The tests of one record's benches share one xdist group, so each bench runs once per session (the planted
disagreement reads the same runs as the real check). What runs (measured on a busy 8-core machine, one
ngspice thread each): gates.json, one of our cells and one kit cell at tt, ss, ff (inv_1 load) and tt FO4
(95 s); slice.json, the slice and fa_1 at tt, ss, ff (300 s); comparison.json, the CI-sized part of the
macro's bench at tt, ss, ff (106 s). What the make targets check instead (too long here) is in the module.
"""
from __future__ import annotations

import copy
import json
from pathlib import Path

import pytest

from itsy_slice import remeasure as rm

RECS = {r: rm.load(r) for r in rm.RECORDS}
CACHE: dict = {}     # bench -> partial record: one run per bench on a worker


def _ci(record: str, corner: str | None = None, run: str | None = None) -> list[rm.Figure]:
    """The CI figures of `record` at `corner` (and the layout ones), of gates.json's `run`."""
    out = [f for f in rm.sample(record, RECS[record]) if f.ci]
    if corner is not None:
        out = [f for f in out if f.corner in (corner, "")]
    if run is not None:
        out = [f for f in out if f.bench[1] == run]
    return out


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("remeasure")


def _remeasure(record: str, figures: list[rm.Figure], work: Path, committed: dict | None = None) -> list[rm.Row]:
    rows = rm.remeasure(record, RECS[record] if committed is None else committed, work, figures, CACHE)
    print(f"\n{record}: {len(rows)} figures, worst {max(r.error for r in rows):.4%}")
    for r in rows:
        print("  " + r.line())
    return rows


# -- the sample -------------------------------------------------------------------------------------
@pytest.mark.parametrize("record", rm.RECORDS)
def test_sample_has_a_delay_energy_and_leakage_at_every_corner(record):
    """CI re-measures, per record and per corner it holds, at least one delay, one energy and one leakage
    figure; the sample is the same on every draw (fixed seed)."""
    rec = RECS[record]
    figs = rm.sample(record, rec)
    assert figs == rm.sample(record, copy.deepcopy(rec))
    assert rm.corners(record, rec) == ["ff", "ss", "tt"]
    for c in rm.corners(record, rec):
        kinds = {f.kind for f in figs if f.ci and f.corner == c}
        assert set(rm.KINDS) <= kinds, f"{record} {c}: CI sample has {sorted(kinds)}"
    assert all(f.bench[0] in rm.RUNNERS for f in figs if f.ci)


def test_gates_sample_takes_another_cell_per_run():
    figs = rm.sample("gates.json", RECS["gates.json"])
    for who in rm.GATE_WHO:
        cells = {f.bench[1]: f.bench[3] for f in figs if f.bench[0] == "gates" and f.bench[2] == who}
        assert len(cells) == 4 and len(set(cells.values())) == 4, cells


# -- the 2 % gate ------------------------------------------------------------------------------------
FIG = rm.Figure("gates.json", ("tt_inv", "ours", "x", "delay_ps"), "delay", "tt", ("gates",))


@pytest.mark.parametrize("factor, ok", [(1.019, True), (1.021, False), (0.981, True), (0.979, False)])
def test_limit_just_inside_and_just_past(factor, ok):
    row = rm.Row(FIG, 100.0, 100.0 * factor)
    assert row.ok is ok
    if ok:
        assert rm.check([row]) == [row]
    else:
        with pytest.raises(rm.FiguresDisagree, match=r"tt_inv/ours/x/delay_ps"):
            rm.check([row])


def test_missing_figure_disagrees():
    for row in (rm.Row(FIG, None, 1.0), rm.Row(FIG, 1.0, None), rm.Row(FIG, 0.0, 1e-30)):
        assert not row.ok
    assert rm.Row(FIG, 0.0, 0.0).ok and rm.Row(FIG, float("nan"), float("nan")).ok
    assert not rm.Row(FIG, float("nan"), 1.0).ok and not rm.Row(FIG, 1.0, float("nan")).ok


# -- the re-measurements ---------------------------------------------------------------------------
GATE_RUNS = sorted({f.bench[1] for f in rm.sample("gates.json", RECS["gates.json"]) if f.bench[0] == "gates"})


@pytest.mark.xdist_group("remeasure_gates")
@pytest.mark.parametrize("run", GATE_RUNS)
def test_gates_sample_remeasured(run, work):
    """reports/gates.json: a cell of ours and a kit cell (both rc extractions) on the bench at this run's
    corner and load; every figure of the run, the pin capacitance at its NLDM point, the LEF area."""
    rows = _remeasure("gates.json", _ci("gates.json", run=run), work)
    assert {r.figure.bench[2] for r in rows if r.figure.bench[0] == "gates"} == set(rm.GATE_WHO)


@pytest.mark.xdist_group("remeasure_slice")
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_slice_sample_remeasured(corner, work):
    """reports/slice.json: the slice (SLEEP low) and fa_1, both rc extractions, on the bench at this corner
    (one inv_1 load): the worst arc and every arc, both energies, the leakage and one vector's, the areas."""
    rows = _remeasure("slice.json", _ci("slice.json", corner), work)
    assert {r.figure.bench[1] for r in rows if r.figure.bench[0] == "slice"} == set(rm.SLICE_WHO)


@pytest.mark.xdist_group("remeasure_comparison")
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_comparison_sample_remeasured(corner, work):
    """reports/comparison.json, its CI-sized part: the macro's rc extraction on the comparison bench at this
    corner, the carry chain (both delays, the worst, the input slews) and the first random changes
    (energy per addition), the first leakage vectors awake and asleep; the area from its LEF."""
    _remeasure("comparison.json", _ci("comparison.json", corner), work)


# -- planted: a committed figure off by 3 % ------------------------------------------------------------
PLANTED = [pytest.param("gates.json", "tt", marks=pytest.mark.xdist_group("remeasure_gates")),
           pytest.param("slice.json", "tt", marks=pytest.mark.xdist_group("remeasure_slice")),
           pytest.param("comparison.json", "tt", marks=pytest.mark.xdist_group("remeasure_comparison"))]


@pytest.mark.parametrize("record, corner", PLANTED)
def test_fault_committed_figure_off_by_3_percent(record, corner, work):
    """A copy of the committed record with one sampled delay, energy and leakage figure each 3 % off: the
    re-measurement names those three, and none of them without the plant."""
    figs = _ci(record, corner, "tt_inv" if record == "gates.json" else None)
    planted = [next((f for f in figs if f.kind == k and f.corner == corner and rm.lookup(RECS[record], f.path)), None)
               for k in rm.KINDS]
    planted = [f for f in planted if f is not None]     # comparison.json: ci_sample only from its next make compare
    assert planted and planted[0].kind == "delay"
    bad = copy.deepcopy(RECS[record])
    for f in planted:
        *head, last = f.path
        rm.lookup(bad, head)[last] *= 1.03
    clean = rm.rows(figs, RECS[record], rm.measure(figs, work, CACHE))
    assert not [f.name for f in planted if not next(r for r in clean if r.figure == f).ok]
    with pytest.raises(rm.FiguresDisagree) as e:
        rm.remeasure(record, bad, work, figs, CACHE)
    for f in planted:
        assert f.name in str(e.value), str(e.value)


# -- the make targets refuse a record whose sample moved -------------------------------------------------
@pytest.mark.parametrize("record", rm.RECORDS)
@pytest.mark.parametrize("factor, written", [(1.019, True), (1.021, False), (0.981, True), (0.979, False)])
def test_refuse_moved_at_the_limit(record, factor, written, tmp_path, monkeypatch):
    """The committed record planted with one sampled figure moved by `factor`; the new record is the real
    one. Within 2 %: written. Past it: refused, naming the figure, the committed file left byte for byte,
    the new record kept in the refused folder; ITSY_ACCEPT_MOVED=<record> writes it anyway."""
    monkeypatch.delenv(rm.ACCEPT_ENV, raising=False)
    new = RECS[record]
    f = next(x for x in rm.sample(record, new) if x.kind == "delay" and rm.lookup(new, x.path))
    old = copy.deepcopy(new)
    *head, last = f.path
    rm.lookup(old, head)[last] *= factor
    committed = tmp_path / record
    committed.write_text(json.dumps(old))
    before = committed.read_bytes()
    if written:
        assert rm.refuse_moved(record, new, committed, tmp_path / "refused", log=lambda m: None)
        return
    with pytest.raises(rm.RecordRefused) as e:
        rm.refuse_moved(record, new, committed, tmp_path / "refused", log=lambda m: None)
    assert f.name in str(e.value) and e.value.code == str(e.value) and str(e.value)
    assert committed.read_bytes() == before
    assert json.loads((tmp_path / "refused" / record).read_text()) == json.loads(json.dumps(new))
    monkeypatch.setenv(rm.ACCEPT_ENV, f"other.json,{record}")
    assert rm.refuse_moved(record, new, committed, tmp_path / "refused", log=lambda m: None)


def test_refuse_moved_names_a_dropped_figure(tmp_path):
    """A sampled figure gone from the new record refuses it; a figure the committed record lacks is new."""
    rec = RECS["gates.json"]
    committed = tmp_path / "gates.json"
    committed.write_text(json.dumps(rec))
    f = rm.sample("gates.json", rec)[0]
    new = copy.deepcopy(rec)
    *head, last = f.path
    del rm.lookup(new, head)[last]
    with pytest.raises(rm.RecordRefused, match=f.name):
        rm.refuse_moved("gates.json", new, committed, tmp_path / "refused", log=lambda m: None)
    older = copy.deepcopy(rec)
    del rm.lookup(older, head)[last]
    committed.write_text(json.dumps(older))
    assert rm.refuse_moved("gates.json", rec, committed, tmp_path / "refused", log=lambda m: None)


def _plant(record: str, path: Path, factor: float = 1.03) -> rm.Figure:
    """Write the committed record to `path` with its first sampled delay moved by `factor`."""
    rec = copy.deepcopy(RECS[record])
    f = next(x for x in rm.sample(record, rec) if x.kind == "delay" and rm.lookup(rec, x.path))
    *head, last = f.path
    rm.lookup(rec, head)[last] *= factor
    path.write_text(json.dumps(rec, indent=1, sort_keys=True) + "\n")
    return f


def test_fault_make_reports_refuses_gates(tmp_path, monkeypatch):
    """`make reports` (characterize/compare.py main) with the measures of the committed record and a planted
    committed gates.json: it exits non-zero naming the figure, and neither gates.json nor gates.md is written."""
    from itsy_slice.characterize import compare
    monkeypatch.delenv(rm.ACCEPT_ENV, raising=False)
    monkeypatch.setattr(rm, "REFUSED", tmp_path / "refused")
    monkeypatch.setattr(compare, "OUT", tmp_path)
    monkeypatch.setattr(compare, "measure_kit", lambda jobs: {})
    monkeypatch.setattr(compare, "gates_record", lambda meas: copy.deepcopy(RECS["gates.json"]))
    f = _plant("gates.json", tmp_path / "gates.json")
    before = (tmp_path / "gates.json").read_bytes()
    with pytest.raises(rm.RecordRefused, match=f.name):
        compare.main([])
    assert (tmp_path / "gates.json").read_bytes() == before and not (tmp_path / "gates.md").exists()


class _Done:
    def __init__(self, value):
        self._value = value

    def result(self):
        return self._value


class _Pool:
    """In place of slicereport's process pool: each bench job returns its result from the committed record."""
    def __init__(self, *a, **k):
        self.data = RECS["slice.json"]

    def __enter__(self):
        return self

    def __exit__(self, *a):
        return False

    def submit(self, fn, args):
        d = self.data
        if fn.__name__ in ("_active_slice", "_active_kit"):
            who = "slice" if fn.__name__ == "_active_slice" else args[0]
            c, l = args[-2:] if who != "slice" else args[:2]
            return _Done(((who, c, l), d["active"][f"{who}_{c}_{l}"]))
        if fn.__name__ == "_sleep":
            return _Done((("sleep", args[0]), d["sleep"][args[0]]))
        return _Done((("dc", args[0]), d["dc_cells"][args[0]]))


def test_fault_make_reports_refuses_slice(tmp_path, monkeypatch):
    """`make reports` (characterize/slicereport.py run) whose benches give the committed record's numbers,
    against a planted committed slice.json: refused naming the figure, slice.json left as it is."""
    from itsy_slice.characterize import slicereport as sr
    monkeypatch.delenv(rm.ACCEPT_ENV, raising=False)
    monkeypatch.setattr(rm, "REFUSED", tmp_path / "refused")
    monkeypatch.setattr(sr, "JSON_OUT", tmp_path / "slice.json")
    monkeypatch.setattr(sr, "ProcessPoolExecutor", _Pool)
    monkeypatch.setattr("itsy_slice.verify.magic_extract", lambda *a, **k: tmp_path / "rc.spice")
    monkeypatch.setattr(sr, "kit_extracted_spec", lambda *a, **k: None)
    f = _plant("slice.json", tmp_path / "slice.json")
    before = (tmp_path / "slice.json").read_bytes()
    with pytest.raises(rm.RecordRefused, match=f.name):
        sr.run(jobs=1, sweep=False, progress=lambda m: None)
    assert (tmp_path / "slice.json").read_bytes() == before
    (tmp_path / "slice.json").write_text(json.dumps(RECS["slice.json"]))     # the real committed record: written
    data = sr.run(jobs=1, sweep=False, progress=lambda m: None)
    assert data["active"] == RECS["slice.json"]["active"]


def _comparison_results() -> tuple[dict, dict]:
    """summary and results of make compare that give the committed comparison.json's figures."""
    rec = RECS["comparison.json"]
    res, designs = {}, {}
    for c, per in rec["figures"].items():
        for n, f in per.items():
            tr = {"worst_delay_ns": {"ci->co": f["delay_ci_co_ns"], "a0->s7": f["delay_a0_sN_ns"]}, "pass": f["pass"],
                  "energy": {"cell_fj": f["energy_cell_fj"], "bench_fj": f["energy_bench_fj"],
                             "per_change_cell_fj": [f["energy_cell_fj"]] * 4},
                  "vdd": rec["conditions"][c]["vdd"], "temp_c": rec["conditions"][c]["temp_c"],
                  "period_ns": rec["conditions"][c]["period_ns"], "input_slew_ps": rec["conditions"][c]["input_slew_ps"][n]}
            modes = ["awake", "asleep"] if f["has_sleep"] else ["awake"]
            lk = {"modes": modes, "power_w": {m: [f[f"leak_{'active' if m == 'awake' else 'sleep'}_nw"] * 1e-9] * 4
                                              for m in modes}}
            for m in modes:
                k = "active" if m == "awake" else "sleep"
                lk[m] = {x: f[f"leak_{k}_{y}nw"] * 1e-9 for x, y in (("min_w", "min_"), ("mean_w", ""), ("max_w", "max_"))}
            res[f"{n}_{c}_tran"], res[f"{n}_{c}_leak"] = tr, lk
            designs[n] = {"kind": rec["kinds"][n], "area": ({"outline_um2": f["area_um2"]} if n == "macro" else
                                                            {"core_um2": f["area_um2"], "cells_um2": f["cells_um2"]})}
    summary = {"corners": sorted(rec["figures"]), "designs": designs, "random_vectors": rec["random_vectors"],
               "leakage_vectors": rec["leakage_vectors"]}
    return summary, res


def test_fault_make_compare_refuses_comparison(tmp_path, monkeypatch):
    """`make compare` (compare/report.py write, which run.py calls) with results that give the committed
    figures, against a planted committed comparison.json: refused naming the figure before anything is
    written (no comparison.md, no plot, the record as it was)."""
    from itsy_slice.compare import report
    monkeypatch.delenv(rm.ACCEPT_ENV, raising=False)
    monkeypatch.setattr(rm, "REFUSED", tmp_path / "refused")
    monkeypatch.setattr(report, "OUT", tmp_path)
    summary, res = _comparison_results()
    numbers = report.record(summary, res, {c: {n: report.figures(res, n, c, summary["designs"][n]["area"])
                                               for n in summary["designs"]} for c in summary["corners"]})
    for c, per in RECS["comparison.json"]["figures"].items():
        for n, f in per.items():
            assert numbers["figures"][c][n] == pytest.approx(f, rel=1e-12), (c, n)
    f = _plant("comparison.json", tmp_path / "comparison.json")
    before = (tmp_path / "comparison.json").read_bytes()
    with pytest.raises(rm.RecordRefused, match=f.name):
        report.write(summary, res)
    assert (tmp_path / "comparison.json").read_bytes() == before
    assert sorted(p.name for p in tmp_path.iterdir()) == ["comparison.json", "refused"]
    assert [p.name for p in (tmp_path / "refused").iterdir()] == ["comparison.json"]
