"""The N-bit ripple-carry macro (issue 7).

Needs the slice and the macro built from source (`python -m itsy_slice.slices`
then `python -m itsy_slice.macro --widths 4 8 16`, which the Makefile's test
target runs); a missing build fails here with that message.  N = 8 is signed
off (DRC, LVS, invariant checker, layout invariants, extraction with
parasitics against the Verilog model at tt and ss); N = 4 and 16 are
DRC- and LVS-checked; every width 1..16 builds and passes the layout checks.
Results of the N = 8 sign-off are written to build/macro/itsy_rca8/signoff/
for reports/macro.md (python -m itsy_slice.macro.signoff --report-only).
"""
from __future__ import annotations

import copy
import filecmp
import json
import random

import pytest

from itsy_slice.macro import bench, checks, signoff as so, views
from itsy_slice.macro.build import COMMITTED, MACRO_BUILD, build, gds_path, make_plan, view_path
from itsy_slice.macro.netlist import macro_cdl, macro_ports
from itsy_slice.macro.plan import MAX_WIDTH, MacroError
from itsy_slice.macro.views import evaluate, macro_arcs
from itsy_slice.slices import fa
from itsy_slice.slices.views import probe_timed, read_specify
from itsy_slice.views.lefcheck import check_lef_against_gds

DESC = fa.description()
N = 8
CHECKED = (4, 8, 16)
NAME = f"itsy_rca{N}"
PLANS = {}


def plan_of(n):
    if n not in PLANS:
        PLANS[n] = make_plan(n)
    return PLANS[n]


@pytest.fixture(scope="module", autouse=True)
def built():
    missing = [str(gds_path(f"itsy_rca{n}")) for n in CHECKED if not gds_path(f"itsy_rca{n}").is_file()]
    missing += [str(view_path(NAME, e)) for e in ("cdl", "v", "lef") if not view_path(NAME, e).is_file()]
    if missing:
        pytest.fail(f"the macro is not built ({', '.join(missing)} missing): run "
                    "`python -m itsy_slice.macro --widths 4 8 16` (make test does it)")


def _ok(cs):
    bad = [c for c in cs if not c.ok]
    assert not bad, "\n".join(f"{c.cell} {c.check}:\n{c.detail}" for c in bad)


# -- building ------------------------------------------------------------------------------
def test_every_width_builds(tmp_path):
    """1..16 bits: routed, drawn, and the placement and pin checks hold."""
    for n in range(1, MAX_WIDTH + 1):
        b = build(n, out_dir=tmp_path / str(n), log=lambda m: None)
        errs = checks.check_placement(b.gds, b.plan) + checks.check_pins(b.gds, b.plan)
        assert errs == [], (n, errs)
        assert b.plan.height == b.plan.bottom_h + n * DESC.pitch_nm + b.plan.top_h
    for bad in (0, MAX_WIDTH + 1):
        with pytest.raises(MacroError, match=f"adder width {bad}"):
            make_plan(bad)


def test_side_pins_on_the_kit_track_grid():
    """a, b, s on the hd met3 grid (0.34 + k 0.68 um), ci and co on the met2 grid
    (0.23 + k 0.46 um), co above ci so macros cascade by abutment."""
    mp = plan_of(N)
    for name, r in mp.pins.items():
        if "[" in name:
            assert (r.cy - 340) % 680 == 0, (name, r)
        elif name in ("ci", "co"):
            assert (r.cx - 230) % 460 == 0, (name, r)
    assert mp.pins["ci"].cx == mp.pins["co"].cx
    assert mp.channels["left"].jogs, "the odd bits' a/b crossing needs doglegs"


# -- layout invariants on the drawn GDS ----------------------------------------------------------
def test_layout_invariants(tmp_path):
    mp = plan_of(N)
    g = gds_path(NAME)
    errs = (checks.check_placement(g, mp) + checks.check_slices(g, mp, tmp_path) + checks.check_pins(g, mp)
            + checks.check_stack(g, mp, tmp_path))
    so.save(NAME, "layout", {"ok": not errs, "summary": "; ".join(errs) or
                             "placement, pins, slice pitch / edges / taps, stack of 8: no error"})
    assert errs == []


def test_fault_pin_moved_off_the_edge(tmp_path):
    """Planted: the co pin drawn 0.46 um off the ci column: the pin check objects."""
    mp = make_plan(N)
    r = mp.pins["co"]
    mp.pins["co"] = type(r)(r.layer, r.x0 + 460, r.y0, r.x1 + 460, r.y1)
    errs = checks.check_pins(gds_path(NAME), mp)
    assert any("would not cascade" in e for e in errs), errs
    assert any("pin co" in e and "no met2 shape carrying its label" in e for e in errs), errs


# -- DRC and LVS -----------------------------------------------------------------------------------
@pytest.mark.parametrize("n", CHECKED)
def test_drc(n):
    name = f"itsy_rca{n}"
    cs = so.macro_drc(gds_path(name), name, so.workdir(name, "drc"))
    if n == N:
        so.save(name, "drc", {"ok": all(c.ok for c in cs),
                              "summary": "; ".join(c.detail.split(" (log")[0] for c in cs)})
    _ok(cs)


@pytest.mark.parametrize("n", CHECKED)
def test_lvs(n):
    name = f"itsy_rca{n}"
    c = so.macro_lvs(gds_path(name), name, n, so.workdir(name, "lvs"))
    if n == N:
        so.save(name, "lvs", {"ok": c.ok, "summary": c.detail.split(" (report")[0]})
    _ok([c])


def test_fault_router_tracks_shorted():
    """Planted: a met2 bridge between the trunks of a[1] and b[1] in the left channel."""
    mp = plan_of(N)
    bridge, nets = so.short_between_tracks(mp)
    wd = MACRO_BUILD / NAME / "faults" / "short"
    bad = so.damaged_copy(gds_path(NAME), NAME, wd / f"{NAME}.gds", add=[bridge])
    c = so.macro_lvs(bad, NAME, N, wd / "lvs")
    assert not c.ok and any(x in c.detail for x in nets), c.detail


def test_fault_router_via_removed():
    mp = plan_of(N)
    via, net = so.one_via(mp)
    wd = MACRO_BUILD / NAME / "faults" / "via"
    bad = so.damaged_copy(gds_path(NAME), NAME, wd / f"{NAME}.gds", remove=[via])
    c = so.macro_lvs(bad, NAME, N, wd / "lvs")
    assert not c.ok and net in c.detail, c.detail


# -- netlists, invariant checker ------------------------------------------------------------------
def test_cdl_hierarchical_from_the_description():
    text = macro_cdl(DESC, N, NAME)
    assert DESC.cdl(name="itsy_fa_slice") in text and DESC.cdl(name="itsy_fa_slice_odd") in text
    top = text[text.index(f".subckt {NAME} "):]
    assert top.count("\nXbit") == N and top.count("\nX") == N
    assert f".subckt {NAME} {' '.join(macro_ports(DESC, N))}" in text


def test_invariant_checker_passes():
    v = so.invariant(NAME, N, so.workdir(NAME, "invariant"))
    so.save(NAME, "invariant", {"ok": not v, "summary": f"{len(v)} violations (a, b, ci declared "
                                "CMOS-driven outside the macro; ci of bits 1.. driven by the co inverter below)"})
    assert v == []


def test_fault_sdpl_output_rewired_onto_sdpl_source():
    """Planted: co of every slice taken from the SDPL AND's output: the next
    slice's AND gets an SDPL output on its source input."""
    v = so.invariant(NAME, N, so.workdir(NAME, "invariant"),
                     rewire={("ua", "Y"): "co", ("ic", "Y"): "n_open"})
    hits = [x for x in v if x.kind == "sdpl-driver" and "bit1.ua.B" in str(x) and "bit0.ua.Y" in str(x)]
    assert hits, [str(x) for x in v]


# -- views -------------------------------------------------------------------------------------------
def test_committed_views_equal_regenerated():
    for ext in ("cdl", "v", "lef"):
        assert filecmp.cmp(view_path(NAME, ext), COMMITTED / f"{NAME}.{ext}", shallow=False), \
            f"lib/itsy_macro/{NAME}.{ext} differs from the regenerated view"


def test_lef_block_matches_gds():
    lef = (COMMITTED / f"{NAME}.lef").read_text()
    assert "CLASS BLOCK ;" in lef and "OBS" in lef and "power straps (met3" in lef
    for p in macro_ports(DESC, N):
        assert f"  PIN {p}\n" in lef, p
    # against the flat copy: one prBoundary (the slices' own are dropped there), all metal
    flat = MACRO_BUILD / NAME / "flat" / f"{NAME}.gds"
    assert check_lef_against_gds(COMMITTED / f"{NAME}.lef", flat, NAME) == []


def test_verilog_model_is_the_adder():
    """The written model (iverilog) against a + b + ci, 300 random vectors and
    SLEEP; its specify block holds exactly the paths that exist."""
    for n in (1, N, 16):
        rng = random.Random(7)
        vecs = [{"a": rng.getrandbits(n), "b": rng.getrandbits(n), "ci": rng.getrandbits(1),
                 "SLEEP": int(k % 50 == 49)} for k in range(300)]
        got = evaluate(DESC, n, f"itsy_rca{n}", vecs)
        for v, o in zip(vecs, got):
            total = 0 if v["SLEEP"] else v["a"] + v["b"] + v["ci"]
            assert o == {"s": total % (1 << n), "co": total >> n}, (n, v, o)
    arcs = macro_arcs(DESC, N)
    assert ("a[3]", "s[2]") not in arcs and ("a[3]", "s[3]") in arcs and ("ci", "co") in arcs
    assert len(arcs) == sum(2 * (j + 1) + 2 for j in range(N)) + 2 * N + 2
    assert (COMMITTED / f"{NAME}.v").read_text().count("*>") == len(arcs)


# -- delays in the model -------------------------------------------------------------------------
def _record() -> dict:
    return json.loads(views.record_path(NAME).read_text())


def _record_mismatches(spec: dict, rec: dict) -> list[str]:
    """Measured paths whose specify delay is not the record's value (ps)."""
    bad = []
    for p, d in sorted(rec["paths_ns"].items()):
        key, want = tuple(p.split("->")), (round(d["rise"], 3), round(d["fall"], 3))
        if spec.get(key) != want:
            bad.append(f"{p}: specify {spec.get(key)}, record {want}")
    return bad


def test_specify_delays_equal_the_record():
    """The committed record (macro bench at tt) holds ci -> co, ci -> every s[j],
    a[0] -> every s[j] and co; the committed model's specify block (read by
    Yosys) holds exactly those values; every other path is marked derived (from
    the slice record) and positive, SLEEP paths 0; the conditions are stated."""
    rec = _record()
    assert (rec["format"], rec["cell"], rec["n"], rec["corner"], rec["vdd"], rec["temp"]) == \
        (views.RECORD_FORMAT, NAME, N, "tt", 1.8, 25.0)
    need = {"ci->co", "a[0]->co"} | {f"{i}->s[{j}]" for i in ("ci", "a[0]") for j in range(N)}
    assert need <= set(rec["paths_ns"]), need - set(rec["paths_ns"])
    assert 0 < rec["load_pf"] < 0.01 and set(rec["slew_ns"]) == {"ci", "a[0]"}
    text = (COMMITTED / f"{NAME}.v").read_text()
    spec = read_specify(COMMITTED / f"{NAME}.v", NAME)
    assert set(spec) == set(macro_arcs(DESC, N))
    assert _record_mismatches(spec, rec) == []
    for (i, o), (r, f) in spec.items():
        if i == DESC.sleep_pin:
            assert (r, f) == (0.0, 0.0)
        elif f"{i}->{o}" not in rec["paths_ns"]:
            assert min(r, f) > 0 and f"({i} *> {o}) = ({r:.3f}, {f:.3f});  // derived" in text, (i, o)
    for s in ("corner tt 1.80 V 25 C", "load one sky130_fd_sc_hd__inv_1 input per output",
              "input slew (10-90 %) at ci", "derived (marked): composed from the slice's measured tt",
              "SLEEP -> outputs: no delay measured"):
        assert s in text, s


def test_fault_wrong_record_value_is_caught(tmp_path, monkeypatch):
    """ci -> co of the record changed by 50 ps: the committed model no longer
    matches it, and the model regenerated from it differs in that path only
    (the derivation checks in the comment name measured values too)."""
    rec = _record()
    bad = copy.deepcopy(rec)
    bad["paths_ns"]["ci->co"]["rise"] += 0.05
    committed = read_specify(COMMITTED / f"{NAME}.v", NAME)
    assert [m.split(":")[0] for m in _record_mismatches(committed, bad)] == ["ci->co"]
    (tmp_path / f"{NAME}.delays.json").write_text(json.dumps(bad))
    monkeypatch.setattr(views, "record_path", lambda name: tmp_path / f"{name}.delays.json")
    v = tmp_path / f"{NAME}.v"
    v.write_text(views.macro_verilog(DESC, N, NAME))
    got = read_specify(v, NAME)
    assert {k for k in got if got[k] != committed[k]} == {("ci", "co")}


def test_specify_model_ripple_in_iverilog():
    """iverilog -gspecify on the committed model, one full ripple (a = 0,
    b = 1...1, ci 0 -> 1 -> 0): co keeps its old value 3 ps before the stated
    ci -> co delay and has the new one 3 ps after it, both edges; s has the
    right sum after the longest ci -> s path.  (iverilog applies a bit-selected
    path to the whole bus, so s is checked once settled, not per bit.)"""
    spec = read_specify(COMMITTED / f"{NAME}.v", NAME)
    co_r, co_f = spec[("ci", "co")]
    s_max = max(max(d) for (i, o), d in spec.items() if i == "ci" and o.startswith("s["))
    ports = {"a": ("input", N), "b": ("input", N), "ci": ("input", 1), "SLEEP": ("input", 1),
             "s": ("output", N), "co": ("output", 1)}
    steps = [(0, {"a": 0, "b": (1 << N) - 1, "ci": 0, "SLEEP": 0}), (10, {"ci": 1}), (20, {"ci": 0})]
    probes = [(10 + co_r - 0.003, "co"), (10 + co_r + 0.003, "co"), (10 + s_max + 0.003, "s"),
              (20 + co_f - 0.003, "co"), (20 + co_f + 0.003, "co"), (20 + s_max + 0.003, "s")]
    want = ["0", "1", "0" * N, "1", "0", "1" * N]
    assert probe_timed([COMMITTED / f"{NAME}.v"], NAME, ports, steps, probes) == want


# -- the extraction against the model ----------------------------------------------------------------
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_extracted_matches_verilog(corner):
    """Full carry ripple both ways, a0 -> s[7], 200 random vectors (fixed seed)
    and SLEEP on the R+C extraction; worst ci->co and a0->s[7] measured."""
    mp = plan_of(N)
    flat = MACRO_BUILD / NAME / "flat" / f"{NAME}.gds"
    net = so.extract_rc(flat, NAME, so.workdir(NAME, f"rc_{corner}"))
    r = bench.simulate(DESC, net, NAME, N, corner, so.workdir(NAME, f"sim_{corner}"))
    so.save(NAME, f"sim_{corner}", r.to_dict())
    assert r.mismatches == []
    assert r.vectors["function"] >= bench.RANDOM_COUNT >= 200
    assert set(r.delays_ns) == {"ci->co", f"a[0]->s[{N - 1}]"}
    assert all(set(d) == {"rise", "fall"} for d in r.delays_ns.values()), r.delays_ns
    worst = max(x for d in r.delays_ns.values() for x in d.values())
    assert 0 < worst < r.hold_ns - 0.5, f"worst delay {worst} ns leaves no margin in {r.hold_ns} ns"
    if corner == "tt":
        # the committed record (the model's specify) is this layout's: every path within
        # 1 % of this run (two runs on one machine differed by under 0.03 %)
        rec = _record()["paths_ns"]
        assert set(rec) == set(r.paths_ns)
        off = {p: (d, r.paths_ns[p]) for p, d in rec.items()
               if any(abs(d[e] - r.paths_ns[p][e]) > 0.01 * r.paths_ns[p][e] for e in ("rise", "fall"))}
        assert not off, f"lib/itsy_macro/{NAME}.delays.json is stale (record, this run): {off}"
    assert mp.n == N
