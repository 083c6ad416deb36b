"""The one list of figures not yet met (reports/targets.md): equal to the committed records, printed at
the end of every CI run, and `make release` refuses while it holds a row. No test is skipped anywhere."""
from __future__ import annotations

import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from itsy_slice import targets

REPO = Path(__file__).resolve().parents[1]


def test_committed_list_equals_the_records():
    assert targets.TARGETS_MD.read_text() == targets.markdown(targets.all_rows()), \
        "reports/targets.md is stale: run python -m itsy_slice.targets"


def test_every_stated_target_has_a_row():
    rows = targets.all_rows()
    text = " ".join(r.figure for r in rows)
    for cell in ("itsy_sc__inv_1", "itsy_sc__inv_2", "itsy_sc__nand2_1", "itsy_sc__nor2_1", "itsy_sc__xor2_1",
                 "itsy_sc__sdpl_inhibit_tg_1", "itsy_sc__sdpl_orp3_1", "itsy_fa_slice", "macro"):
        assert cell in text, f"no target row for {cell}"
    assert any(r.figure.startswith("CI ") for r in rows)
    for r in rows:   # a row says what it measured, where and on what footing, and where the number is from
        assert r.condition and r.target and r.measured and r.record.startswith("reports/"), r


def _fake_records(tmp_path, monkeypatch, slice_delay_ps):
    rec = {"kit": "kitfa", "slice": "ourslice", "pin_map": {"a": "A", "b": "B", "ci": "CIN", "co": "COUT", "s": "SUM"},
           "area_um2": {"slice": 30.0, "kit": 20.0}, "active": {}}
    for c in ("tt", "ss"):
        rec["active"][f"slice_{c}_inv"] = {"delay": slice_delay_ps * 1e-12, "energy_avg": 1e-15,
                                           "delay_per_arc": {"ci->co": 10e-12}}
        rec["active"][f"kit_{c}_inv"] = {"delay": 100e-12, "energy_avg": 2e-15,
                                         "delay_per_arc": {"CIN->COUT": 100e-12}}
    (tmp_path / "slice.json").write_text(json.dumps(rec))
    monkeypatch.setattr(targets, "REPORTS", tmp_path)


@pytest.mark.parametrize("delay_ps,met", [(79.0, True), (81.0, False)])
def test_a_row_is_met_only_within_its_target(tmp_path, monkeypatch, delay_ps, met):
    _fake_records(tmp_path, monkeypatch, delay_ps)
    rows = [r for r in targets.slice_rows() if "worst delay" in r.figure]
    assert len(rows) == 2 and all(r.met is met for r in rows), rows
    assert all(r.target == "<= 0.8x" for r in rows)


def test_missing_record_is_unmet(tmp_path, monkeypatch):
    monkeypatch.setattr(targets, "REPORTS", tmp_path)
    rows = targets.all_rows()
    assert rows and not any(r.met for r in rows)
    ok, msg = targets.release_check(rows)
    assert not ok and "release refused" in msg


def test_release_check_on_lists():
    good = targets.Row("f", "c", "<= 1x", "0.5x", True, "reports/x.json")
    bad = targets.Row("g", "c", "<= 1x", "2x", False, "reports/x.json")
    assert targets.release_check([good]) == (True, "every target row is met")
    ok, msg = targets.release_check([good, bad])
    assert not ok and "g [c]: 2x, target <= 1x" in msg


def test_make_release_refuses_while_rows_are_unmet():
    rows = targets.all_rows()
    if targets.unmet(rows):
        tags = subprocess.run(["git", "tag"], cwd=REPO, capture_output=True, text=True).stdout
        p = subprocess.run(["make", "-s", "release"], cwd=REPO, capture_output=True, text=True)
        assert p.returncode != 0 and "release refused" in p.stderr, p.stdout + p.stderr
        assert subprocess.run(["git", "tag"], cwd=REPO, capture_output=True, text=True).stdout == tags
    else:
        assert targets.release_check(rows)[0]


def test_ci_prints_the_unmet_list_last(tmp_path):
    p = subprocess.run([sys.executable, "-m", "pytest", "-p", "no:cacheprovider", "-p", "no:xdist",
                        "tests/test_cli.py"], cwd=REPO, capture_output=True, text=True)
    out = p.stdout
    assert p.returncode == 0, out[-2000:]
    bad = targets.unmet()
    head = f"figures not yet met: {len(bad)} of {len(targets.all_rows())} target rows"
    assert head in out, out[-2000:]
    tail = out[out.index(head):].splitlines()
    for r in bad:
        assert any(r.measured in line and r.figure in line for line in tail), r.figure
    assert re.match(r"=+ \d+ passed", tail[-1]), tail[-3:]


def test_nothing_is_skipped_in_the_tests():
    pattern = re.compile(r"pytest\.skip|mark\.skip|skipif|xfail|importorskip|unittest\.skip")
    here = Path(__file__).name
    found = [f"{p.name}:{n}" for p in sorted((REPO / "tests").rglob("*.py")) if p.name != here
             for n, line in enumerate(p.read_text().splitlines(), 1) if pattern.search(line)]
    assert not found, f"skips/xfails in the tests: {found}"


def _table_rows(md: str, heading: str) -> dict[str, list[str]]:
    """{first cell (bold stripped): cells} of the markdown table under `heading`."""
    part = md.split(heading, 1)[1].split("\n### ", 1)[0]
    rows = {}
    for line in part.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.startswith("| ") and cells[0] not in ("cell",) and not cells[0].startswith("---"):
            rows[cells[0].strip("*")] = cells
    return rows


@pytest.mark.parametrize("corner,heading", [("tt", "### tt (1.80 V, 25 C), load one"),
                                            ("ss", "### ss (1.60 V, 100 C), load one")])
def test_gates_report_shows_the_numbers_the_list_reads(corner, heading):
    """reports/gates.md and the target rows come from one measurement: delay and Esw of every cell,
    ours and the extracted kit's, agree between gates.md and gates.json."""
    rec = json.loads((REPO / "reports" / "gates.json").read_text())[f"{corner}_inv"]
    md = (REPO / "reports" / "gates.md").read_text()
    head = _table_rows(md, heading)
    rows = {k: v for k, v in head.items() if "(kit, schematic" not in " ".join(v)}
    hdr = next(line for line in md.split(heading, 1)[1].splitlines() if line.startswith("| cell"))
    cols = [c.strip() for c in hdr.strip().strip("|").split("|")]
    idel, iesw = cols.index("delay ps"), cols.index("Esw fJ (cell)")
    for side in ("ours", "kit"):
        for cell, f in rec[side].items():
            assert cell in rows, f"{cell} missing from the {corner} table of gates.md"
            assert rows[cell][idel] == f"{f['delay_ps']:.1f}", (cell, rows[cell][idel], f["delay_ps"])
            assert rows[cell][iesw] == f"{f['Esw_fJ']:.2f}", (cell, rows[cell][iesw], f["Esw_fJ"])


def test_slice_report_is_its_record():
    """reports/slice.md is written from reports/slice.json alone (the record the target rows read)."""
    from itsy_slice.characterize.slicereport import report
    data = json.loads((REPO / "reports" / "slice.json").read_text())
    assert (REPO / "reports" / "slice.md").read_text() == report(data)


@pytest.mark.parametrize("pct,met", [(1.99, True), (2.01, False)])
def test_capacitance_row_just_inside_and_past(tmp_path, monkeypatch, pct, met):
    cell = {"kind": "row", "cell": "c1", "rc": {"net": "Y", "deviation_pct": pct, "nets": 4},
            "extresist_as_is": {"net": "Y", "deviation_pct": 50.0, "nets": 4}}
    (tmp_path / "parasitics.json").write_text(json.dumps({"cells": [cell]}))
    monkeypatch.setattr(targets, "REPORTS", tmp_path)
    [row] = targets.capacitance_rows()
    assert row.met is met and row.target == "<= 2 %", row


@pytest.mark.parametrize("ratio,met", [(1.09, True), (1.11, False), (0.5, True)])
def test_pin_cap_row_just_inside_and_past(tmp_path, monkeypatch, ratio, met):
    def run(ours):
        return {"conditions": {}, "ours": {"itsy_sc__inv_1": {"pin_cap_fF": {"A": ours}}},
                "kit": {"kit_inv": {"pin_cap_fF": {"A": 2.0}}}}
    rec = {"peer": {"itsy_sc__inv_1": "kit_inv"}, "tt_inv": run(2.0 * ratio), "ss_inv": run(2.0 * ratio)}
    (tmp_path / "gates.json").write_text(json.dumps(rec))
    monkeypatch.setattr(targets, "REPORTS", tmp_path)
    rows = targets.pin_cap_rows()
    assert len(rows) == 2 and all(r.met is met for r in rows), rows
