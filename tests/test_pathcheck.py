"""The path check (issue 25 part 3; itsy_slice.pathcheck, docs/pathcheck.md).

Fresh run at tt and ss (one OpenROAD P&R and one cell extraction shared by one xdist group): the
chains, placed and routed, simulated on the cells' rc extractions with the SPEF's wires, against
OpenSTA on the same SPEF; the committed record (reports/pathcheck.json, which the unmet list reads)
must be what the run finds. Planted: OpenSTA's min path and a Liberty copy with rise and fall confused
must fail where the real run passes; a Liberty without the source-input energy must be past the
energy limit; an SDPL output on a source input is caught by the invariant checker. The gates (10 %,
15 %) each get a case just inside and just past their limit on both sides.
"""
from __future__ import annotations

import json

import pytest

from itsy_slice import targets
from itsy_slice.pathcheck import chain as ch
from itsy_slice.pathcheck import check, report, spef

CI = check.BUILD / "ci"
REC_TOL = 0.01       # a fresh figure against the committed record: 1 % (relative) for times
GAP_TOL = 0.01       # and 1 percentage point for an energy gap


# ------------------------------------------------------------------------------ no flow needed
def test_chains_cover_every_logic_cell_and_keep_the_sdpl_rule(tmp_path):
    chains = ch.chains()
    descs = ch.descriptions()
    cells = {st.cell for ss in chains.values() for st in ss}
    assert cells == set(descs), sorted(set(descs) - cells)
    s = chains["S"]
    for k, st in enumerate(s):
        d = descs[st.cell]
        if d.family == "sdpl":    # entered through its source input, driven by a CMOS cell
            assert st.entry == ch.source_input(d) and descs[s[k - 1].cell].family == "cmos", st
    for st in chains["G"]:
        assert st.entry == "A", st
    for a, b in zip(s, s[1:]):
        assert b.inp == a.out
    v = tmp_path / "chain.v"
    v.write_text(ch.chain_verilog(chains))
    assert ch.check_invariant(v, ch.TOP) == []
    # planted: the second SDPL gate of chain G entered through its source input instead of A
    g = chains["G"]
    bad = dict(chains, G=[g[0], g[1], ch.Stage(g[2].name, g[2].cell, ch.source_input(descs[g[2].cell]),
                                                 {"A": 0}, g[2].inp, g[2].out)] + g[3:])
    v.write_text(ch.chain_verilog(bad))
    found = ch.check_invariant(v, ch.TOP)
    assert found and any(g[2].name in str(x) for x in found), found


def test_bench_netlist_keeps_the_sdpl_rule(tmp_path):
    copies = ch.bench_copies()
    assert {c.cell for c in copies} == set(ch.descriptions())
    assert sum(c.kind == "source" for c in copies) == sum(c.kind == "gate" for c in copies) == 10
    v = tmp_path / "bench.v"
    v.write_text(ch.bench_verilog(copies))
    assert ch.check_invariant(v, ch.BENCH_TOP) == []
    names = [n for c in copies for n in c.nets().values()]
    assert len({n.lower() for n in names}) == len(names), "two bench nets differ only in case (one ngspice node)"


# two nets as OpenRCX writes them (written here: the project commits no SPEF file)
TWO_NETS = """*SPEF "ieee 1481-1999"
*DESIGN "tiny"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 n1
*2 in_a
*3 u1
*4 u2

*PORTS
*2 I

*D_NET *1 0.0035
*CONN
*I *3:Y O *D itsy_sc__inv_1
*I *4:A I *D itsy_sc__inv_1
*CAP
1 *1:1 0.001
2 *4:A 0.002
3 *1:1 *2:1 0.0005
*RES
1 *3:Y *1:1 10.5
2 *1:1 *4:A 20
*END

*D_NET *2 0.0015
*CONN
*P *2 I
*I *3:A I *D itsy_sc__inv_1
*CAP
1 *2:1 0.001
2 *2:1 *1:1 0.0005
*RES
1 *2 *2:1 5
2 *2:1 *3:A 5
*END
"""


def test_spef_to_spice(tmp_path):
    (tmp_path / "two_nets.spef").write_text(TWO_NETS)
    nets = spef.parse(tmp_path / "two_nets.spef")
    assert spef.totals(nets) == {"n1": pytest.approx(3.5e-15), "in_a": pytest.approx(1.5e-15)}
    lines = spef.spice_lines(nets)
    assert len([ln for ln in lines if ln.startswith("R")]) == 4
    ground = [ln for ln in lines if ln.startswith("C") and ln.split()[2] == "0"]
    coupling = [ln for ln in lines if ln.startswith("C") and ln.split()[2] != "0"]
    assert len(ground) == 3 and len(coupling) == 1, lines     # the coupling capacitor once, not twice
    assert sorted(coupling[0].split()[1:3]) == ["in_a__1", "n1__1"] and coupling[0].split()[3] == "5e-16"
    assert spef.pin_node(nets, "n1", "u2", "A") == "u2__A"
    assert spef.port_node(nets, "in_a") == "in_a"
    with pytest.raises(spef.SpefError, match="does not connect u9:A"):
        spef.pin_node(nets, "n1", "u9", "A")


@pytest.mark.parametrize("err, ok", [(0.0999, True), (0.1001, False), (-0.0999, True), (-0.1001, False)])
def test_timing_gate_just_inside_and_past(err, ok):
    row = {"stage": "x", "rise": {"arrival_err": err, "slew_err": 0.0, "sta_arrival_ns": 1 + err,
                                  "sim_arrival_ns": 1.0, "sta_slew_ns": 1.0, "sim_slew_ns": 1.0},
           "fall": {"arrival_err": 0.0, "slew_err": err, "sta_arrival_ns": 1.0, "sim_arrival_ns": 1.0,
                    "sta_slew_ns": 1 + err, "sim_slew_ns": 1.0}}
    worst = {"endpoint": "out_s", "edge": "fall"}
    t = {"rows": [row], "sim_worst": worst, "sta_worst": worst, "path_delay": "max"}
    assert check.within(err, check.TOLERANCE) is ok
    assert (check.timing_failures(t) == []) is ok
    t["sta_worst"] = {"endpoint": "out_g", "edge": "fall"}
    assert any("worst path" in f for f in check.timing_failures(t))


def _fake_record(tmp_path, monkeypatch, stage_err=0.0, gap=0.0):
    side = {"arrival_err": stage_err, "slew_err": 0.0}
    stages = [{"stage": "s01", "rise": side, "fall": side}]
    worst = {"endpoint": "out_s", "edge": "fall"}
    rec = {"corners": {c: {"stages": stages, "sim_worst": worst, "sta_worst": worst} for c in ("tt", "ss")},
           "sdpl_energy": {"itsy_sc__sdpl_and2_1": {"corners": {"tt": {"B": {"gap": gap}, "A": {"gap": 0.0}}}}}}
    (tmp_path / "pathcheck.json").write_text(json.dumps(rec))
    monkeypatch.setattr(targets, "REPORTS", tmp_path)


@pytest.mark.parametrize("err, met", [(0.0999, True), (0.1001, False), (-0.0999, True), (-0.1001, False)])
def test_path_check_row_just_inside_and_past(tmp_path, monkeypatch, err, met):
    _fake_record(tmp_path, monkeypatch, stage_err=err)
    rows = [r for r in targets.pathcheck_rows() if r.figure.startswith("path check")]
    assert len(rows) == 2 and all(r.met is met for r in rows), rows


@pytest.mark.parametrize("gap, met", [(0.1499, True), (0.1501, False), (-0.1499, True), (-0.1501, False)])
def test_energy_row_just_inside_and_past(tmp_path, monkeypatch, gap, met):
    _fake_record(tmp_path, monkeypatch, gap=gap)
    rows = [r for r in targets.pathcheck_rows() if "energy" in r.figure]
    assert len(rows) == 1 and rows[0].met is met, rows


def test_missing_pathcheck_record_is_unmet(tmp_path, monkeypatch):
    monkeypatch.setattr(targets, "REPORTS", tmp_path)
    rows = targets.pathcheck_rows()
    assert rows and not any(r.met for r in rows)


def test_committed_report_is_its_record():
    rec = report.load()
    assert rec is not None, "reports/pathcheck.json missing: run python -m itsy_slice.pathcheck"
    assert report.MD.read_text() == report.markdown(rec)
    assert set(rec["sdpl_energy"]) == set(report.sdpl_cells())
    assert set(rec["corners"]) == set(check.CORNERS)


# ------------------------------------------------------------------------------ the flow, tt and ss
@pytest.fixture(scope="module")
def flow_run():
    """build once (P&R, extraction), then each corner at most once: runs(corner)."""
    state: dict = {}

    def runs(corner):
        if "built" not in state:
            state["built"] = check.build_chain(CI / "chain", threads=2)
            state["netlists"] = check.cells_netlists(CI / "extract")
        if corner not in state:
            state[corner] = check.run_corner(corner, state["built"], state["netlists"], CI / corner)
        return state[corner]
    return runs


def _stage(rec_corner, name):
    return next(s for s in rec_corner["stages"] if s["stage"] == name)


@pytest.mark.xdist_group("pathcheck")
@pytest.mark.parametrize("corner", check.CORNERS)
def test_fresh_run_is_the_committed_record(flow_run, corner):
    r = flow_run(corner)
    rec = report.load()["corners"][corner]
    for row in r["timing"]["rows"]:
        old = _stage(rec, row["stage"])
        for e in ("rise", "fall"):
            for k in ("sim_arrival_ns", "sta_arrival_ns", "sim_slew_ns", "sta_slew_ns"):
                assert row[e][k] == pytest.approx(old[e][k], rel=REC_TOL), (row["stage"], e, k)
    assert r["timing"]["sta_worst"]["endpoint"] == rec["sta_worst"]["endpoint"]
    assert r["timing"]["sim_worst"]["endpoint"] == rec["sim_worst"]["endpoint"]
    assert bool(r["timing_failures"]) is (not rec["pass"])
    old = {(c["cell"], c["entry"]): c for c in rec["bench"]["copies"]}
    for c in r["bench_energy"]["copies"]:
        o = old[(c["cell"], c["entry"])]
        for lib in ("liberty", "vpwr_only"):
            assert c[lib]["gap"] == pytest.approx(o[lib]["gap"], abs=GAP_TOL), (c["cell"], c["entry"], lib)
    for lib in ("liberty", "vpwr_only"):
        assert r["chain_energy"][lib]["gap"] == pytest.approx(rec["chain_energy"][lib]["gap"], abs=GAP_TOL)


@pytest.mark.xdist_group("pathcheck")
@pytest.mark.parametrize("corner", check.CORNERS)
def test_planted_min_for_max_fails(flow_run, corner):
    p = flow_run(corner)["planted"]
    assert p["min_path"]["caught"], p["min_path"]
    assert p["rise_fall_swapped"]["caught"], p["rise_fall_swapped"]


@pytest.mark.xdist_group("pathcheck")
@pytest.mark.parametrize("corner", check.CORNERS)
def test_liberty_without_source_energy_is_past_the_limit(flow_run, corner):
    """Planted for the energy gate: the VPWR-only Liberty (before issue 25) misses what a source
    input's driver delivers; the energy rows must flag it (an SDPL cell past 15 % through its source
    input that is within it with the source-input energy is the fault caught)."""
    copies = flow_run(corner)["bench_energy"]["copies"]
    caught = [c["cell"] for c in copies if c["kind"] == "source"
              and not check.within(c["vpwr_only"]["gap"], check.ENERGY_LIMIT)
              and check.within(c["liberty"]["gap"], check.ENERGY_LIMIT)]
    assert caught, [(c["cell"], c["vpwr_only"]["gap"], c["liberty"]["gap"]) for c in copies if c["kind"] == "source"]
