"""The full-adder bit slice and its sleep cells (issue 6).

Needs the slice built from source (`python -m itsy_slice.slices`, which the
Makefile's test target runs after the library); a missing build fails here
with that message.  Every invariant has its own check and a planted
violation that the check must catch.
"""
from __future__ import annotations

import copy
import filecmp
import json
import re

import pytest

from itsy_slice.slices import bench, build, checks, fa, netlist, sleep
from itsy_slice.slices import signoff as so
from itsy_slice.slices.liberty import JSON_DIR, lib_path, liberty_text
from itsy_slice.slices.views import (SPECIFY_POINT, evaluate_model, model_value, probe_timed, read_specify,
                                     record_delays, record_note, slice_record, slice_verilog)
from itsy_slice.characterize import CharacterizationError, FunctionMismatch
from itsy_slice.characterize.liberty import read_library, sta_check
from itsy_slice.invariant import check
from itsy_slice.library import COMMITTED as LIB_COMMITTED
from itsy_slice.verify import magic_drc, magic_extract, netgen_lvs
from itsy_slice.views.lefcheck import check_lef_against_gds

DESC = fa.description()
NAMES = {"even": fa.NAME, "odd": f"{fa.NAME}_odd"}
STACK_TOP = f"{fa.NAME}_x3"
FAULTS = so.SLICE_BUILD / "faults"


def gds(variant="even"):
    return so.SLICE_BUILD / NAMES[variant] / f"{NAMES[variant]}.gds"


@pytest.fixture(scope="module", autouse=True)
def built():
    if not (so.SLICE_BUILD / ".stamp").exists():
        pytest.fail("the slice is not built: run `python -m itsy_slice.slices` (make test does it)")


def _ok(checks_):
    bad = [c for c in checks_ if not c.ok]
    assert not bad, "\n".join(f"{c.cell} {c.check}:\n{c.detail}" for c in bad)


@pytest.fixture(scope="module")
def roles():
    return netlist.slice_roles(LIB_COMMITTED / "roles.json", build.roles())


@pytest.fixture(scope="module")
def rc():
    """The even slice extracted with parasitics (shared by the simulations)."""
    return magic_extract(gds(), fa.NAME, so.SLICE_BUILD / "test" / "rc", "rc")


# -- description, model, invariant ----------------------------------------------------
def test_description_and_model():
    DESC.validate()
    vecs = [dict(zip(["a", "b", "ci", "SLEEP"], (k >> 3 & 1, k >> 2 & 1, k >> 1 & 1, k & 1)))
            for k in range(16)]
    got = evaluate_model(DESC, vecs)
    for v, o in zip(vecs, got):
        total = v["a"] + v["b"] + v["ci"]
        want = {"s": 0, "co": 0} if v["SLEEP"] else {"s": total % 2, "co": int(total >= 2)}
        assert o == want == model_value(DESC, v), v


def test_sdpl_where_the_invariant_allows():
    """The carry mux is SDPL; the xors have no SDPL form; co must be CMOS
    because the next slice takes it on an SDPL source input."""
    fam = {g.name: g.cell.family for g in DESC.gates}
    assert fam["ua"] == fam["vi"] == "sdpl"
    drivers = {n: g for g in DESC.gates for p, n in g.conns.items() if g.cell.pin(p).direction == "output"
               and g.cell.family != "sleep"}
    assert drivers["co"].cell.family == "cmos"
    sc = [(g.name, p.name) for g in DESC.gates for p in g.cell.pins if p.source_connected]
    assert sorted(sc) == [("ua", "B"), ("vi", "B")]


def test_invariant_slice_and_stack_clean(roles, tmp_path):
    v = netlist.write(tmp_path / "slice.v", netlist.slice_verilog_netlist(DESC))
    assert check(v, roles, DESC.name, cmos_driven_inputs={"a", "b", "ci"}) == []
    s = netlist.write(tmp_path / "stack.v", netlist.stack_verilog_netlist(DESC, 3))
    # only the macro's inputs are declared: ci of slices 1, 2 is driven by the co inverter below
    assert check(s, roles, STACK_TOP, cmos_driven_inputs={"a", "b", "ci"}) == []


def test_invariant_fault_sdpl_output_as_carry(roles, tmp_path):
    """Planted: co taken straight from the SDPL gate ua (its output u): the next
    slice's ua then has an SDPL output on its source input, across the slice boundary."""
    bad = netlist.stack_verilog_netlist(DESC, 3, rewire={("ua", "Y"): "co", ("ic", "Y"): "n_open"})
    v = check(netlist.write(tmp_path / "bad.v", bad), roles, STACK_TOP, cmos_driven_inputs={"a", "b", "ci"})
    hits = [x for x in v if x.kind == "sdpl-driver" and "bit1.ua.B" in str(x) and "bit0.ua.Y" in str(x)]
    assert hits, [str(x) for x in v]


def test_invariant_fault_undeclared_carry_in(roles, tmp_path):
    v = netlist.write(tmp_path / "slice.v", netlist.slice_verilog_netlist(DESC))
    got = check(v, roles, DESC.name, cmos_driven_inputs={"a", "b"})
    assert [x.kind for x in got] == ["primary-input"] and "ua.B" in str(got[0])


# -- pitch and layout rules on the GDS -------------------------------------------------
@pytest.mark.parametrize("variant", ["even", "odd"])
def test_pitch_edges_taps(variant):
    g, n = gds(variant), NAMES[variant]
    assert checks.check_pitch(g, n, DESC) == []
    assert checks.check_edges(g, n, DESC, variant) == []
    assert checks.check_taps(g, n) == []


def test_pitch_stated_in_lef_and_docs():
    lef = (build.COMMITTED / f"{fa.NAME}.lef").read_text()
    assert "bit pitch 2.720 um = 8 x 0.34 um" in lef
    assert re.search(r"SIZE [\d.]+ BY 2\.720 ;", lef)
    docs = (build.REPO / "docs" / "slice.md").read_text()
    assert "2.72 um = 8 x 0.34 um" in docs


def test_fault_pitch():
    w = json.loads(gds().with_suffix(".nets.json").read_text())["width"]
    bad = so.modify_gds(gds(), fa.NAME, FAULTS / "pitch" / "s.gds", boundary=(0, 0, w, 2730))
    errs = checks.check_pitch(bad, fa.NAME, DESC)
    assert errs and "not a whole multiple of 0.34" in errs[0], errs


def test_fault_carry_moved():
    """Planted: the co stub drawn 0.46 um off its stated x (and off its net)."""
    x, H = round(fa.X_CO * 1000), 2720
    bad = so.modify_gds(gds(), fa.NAME, FAULTS / "carry" / "s.gds",
                        remove=[("met2", (x - 70, H - 400, x + 70, H))],
                        add=[("met2", (x + 390, H - 400, x + 530, H))])
    errs = checks.check_edges(bad, fa.NAME, DESC, "even")
    assert any("co must cross the top edge" in e for e in errs), errs
    assert any("unexpected met2" in e for e in errs), errs


def test_fault_sleep_on_supply_strap():
    """Planted: a met3 bridge joins the SLEEP strap to the VPWR strap."""
    xs, xv = round(DESC.port("SLEEP").at * 1000), round(DESC.port("VPWR").at * 1000)
    bad = so.modify_gds(gds(), fa.NAME, FAULTS / "sleep_supply" / "s.gds",
                        add=[("met3", (xv, 1000, xs, 1400))])
    errs = checks.check_edges(bad, fa.NAME, DESC, "even")
    assert any("SLEEP is on a supply net" in e for e in errs), errs


def test_fault_no_taps():
    """Planted: the tap diffusions removed; the tap check and Magic full DRC both object."""
    bad = so.modify_gds(gds(), fa.NAME, FAULTS / "notap" / "s.gds",
                        remove=[("tap", (0, -500, 100000, 3500))])
    errs = checks.check_taps(bad, fa.NAME)
    assert any("no n-tap" in e for e in errs) and any("no p-tap" in e for e in errs), errs
    m = magic_drc(bad, fa.NAME, FAULTS / "notap" / "magic")
    assert any(r in ("nwell.4", "LU.2", "LU.3") for r, _ in m.violations), m.summary()


def test_stack_of_three():
    g = build.STACK / f"{STACK_TOP}.gds"
    assert checks.check_stack(g, STACK_TOP, DESC, 3) == []
    _ok(so.drc(g, STACK_TOP, so.SLICE_BUILD / "test" / "drc_stack"))


def test_fault_stack_without_mirror():
    """Planted: three even slices, none mirrored: the carries miss each other."""
    out = FAULTS / "stack" / "x3.gds"
    import gdstk
    lib = gdstk.read_gds(str(gds()))
    c = [x for x in lib.cells if x.name == fa.NAME][0]
    top = gdstk.Cell(STACK_TOP)
    for k in range(3):
        top.add(gdstk.Reference(c, (0, round(k * 2.72, 3))))
    from itsy_slice.library import write_gds
    write_gds(out, [c, top], STACK_TOP)
    errs = checks.check_stack(out, STACK_TOP, DESC, 3)
    assert errs and "co of slice 0 must meet ci of slice 1" in errs[0], errs


# -- DRC, LVS, device rules ---------------------------------------------------------------
@pytest.mark.parametrize("variant", ["even", "odd"])
def test_drc_slice_alone(variant):
    _ok(so.drc(gds(variant), NAMES[variant], so.SLICE_BUILD / "test" / f"drc_{variant}"))


@pytest.mark.parametrize("variant", ["even", "odd"])
def test_lvs_slice(variant):
    n = NAMES[variant]
    _ok([so.lvs(gds(variant), n, (build.COMMITTED / f"{n}.cdl").read_text(),
                so.SLICE_BUILD / "test" / f"lvs_{variant}")])


def test_cdl_is_written_from_the_description():
    assert (build.COMMITTED / f"{fa.NAME}.cdl").read_text() == DESC.cdl()


def _gates():
    return json.loads(gds().with_suffix(".nets.json").read_text())["gates"]


def test_device_rules():
    _ok([so.device_rules(so.flat_desc(DESC), gds(), fa.NAME, _gates(), so.SLICE_BUILD / "test" / "dev")])


def test_fault_logic_pfet_not_lvt():
    """Planted: lvtn cut away over the pass pfet (MPL) of the SDPL gate ua."""
    x0, y0, x1, y1 = [g[1:] for g in _gates() if g[0] == "ua_MPL"][0]
    bad = so.modify_gds(gds(), fa.NAME, FAULTS / "vt" / "s.gds",
                        cut=[("lvtn", (x0 - 600, y0 - 250, x1 + 600, y1 + 600))])
    c = so.device_rules(so.flat_desc(DESC), bad, fa.NAME, _gates(), FAULTS / "vt" / "dev")
    assert not c.ok and "ua_MPL" in c.detail and "pfet_01v8_lvt" in c.detail, c.detail


def test_fault_nfet_narrower_than_042():
    """Planted: the clamp nfet on s cut to W = 0.36 um."""
    x0, y0, x1, y1 = [g[1:] for g in _gates() if g[0] == "cs_MC"][0]
    bad = so.modify_gds(gds(), fa.NAME, FAULTS / "narrow" / "s.gds",
                        cut=[("diff", (x0 - 400, y1 - 60, x1 + 400, y1 + 10))])
    c = so.device_rules(so.flat_desc(DESC), bad, fa.NAME, _gates(), FAULTS / "narrow" / "dev")
    assert not c.ok and "cs_MC" in c.detail and "< 0.42 um" in c.detail, c.detail


# -- simulation of the extraction ------------------------------------------------------------
# the tests sharing the extraction run on one worker (one extraction, no race on its folder)
@pytest.mark.xdist_group("slice_rc")
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_extracted_matches_verilog(rc, corner):
    """All 8 vectors (DC) and all 56 transitions match the Verilog model within 10 % of the rails."""
    m = bench.simulate_active(DESC, rc, fa.NAME, corner, so.SLICE_BUILD / "test" / f"act_{corner}")
    assert m.transitions_count == 56 and len(m.leakage_per_vector) == 8
    assert all(0 < d < 3e-9 for d in m.delay_per_arc.values()), m.delay_per_arc


# stated: with SLEEP asserted every output is within 10 % of Vdd of 0 V within
# 0.5 ns, and back at the model's value within 2 ns after SLEEP falls
T_CLAMP, T_WAKE = 0.5e-9, 2e-9


@pytest.mark.xdist_group("slice_rc")
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_sleep_clamp_wake_and_leakage(rc, corner):
    r = bench.simulate_sleep(DESC, rc, fa.NAME, corner, so.SLICE_BUILD / "test" / f"sleep_{corner}")
    assert r.errors == []
    assert len(r.t_clamp) == len(r.leak_sleep) == len(r.leak_active) == 8
    slow = {k: v for k, v in r.t_clamp.items() if not v <= T_CLAMP}
    assert not slow, f"outputs not clamped within {T_CLAMP * 1e9} ns: {slow}"
    late = {k: v for k, v in r.t_wake.items() if not v <= T_WAKE}
    assert not late, f"outputs not back within {T_WAKE * 1e9} ns: {late}"
    ok, text = so.sleep_leakage_bound(r)
    assert ok, text


def test_fault_header_gate_tied_on_fails_sleep_leakage():
    """Planted: the header's gate tied to VGND (always on)."""
    wd = FAULTS / "header_on"
    bad = so.damaged_header_on(DESC, gds(), fa.NAME, wd / f"{fa.NAME}.gds")
    assert so.header_gate_net(magic_extract(bad, fa.NAME, wd / "lvs", "lvs")) == {"VGND"}
    rc_bad = magic_extract(bad, fa.NAME, wd / "rc", "rc")
    r = bench.simulate_sleep(DESC, rc_bad, fa.NAME, "tt", wd / "sleep", transient=False)
    ok, text = so.sleep_leakage_bound(r)
    assert not ok, text


# -- the sleep cells as cells ------------------------------------------------------------
SLEEP_CELLS = {d.name: d for d in sleep.cells()}
LOGIC_SLEEP = [n for n, d in SLEEP_CELLS.items() if d.family == "sleep"]


@pytest.mark.parametrize("name", list(SLEEP_CELLS))
def test_sleep_cell_drc(name):
    d = SLEEP_CELLS[name]
    g = build.sleep_cell_gds(d)
    wd = so.SLICE_BUILD / "test" / "cells" / name
    if d.family == "tap":       # a tap cell itself: alone (Magic full finds no missing tap)
        _ok(so.drc(g, name, wd))
    else:
        row = so.between_taps(g, name, wd / f"{name}_row.gds")
        _ok(so.drc(row, f"{name}_row", wd))


@pytest.mark.parametrize("name", LOGIC_SLEEP)
def test_sleep_cell_lvs_devices_dc(name):
    d = SLEEP_CELLS[name]
    g = build.sleep_cell_gds(d)
    wd = so.SLICE_BUILD / "test" / "cells" / name
    gates = json.loads(g.with_suffix(".nets.json").read_text())["gates"]
    checks_ = [so.lvs(g, name, (build.COMMITTED / "cells" / name / f"{name}.cdl").read_text(), wd / "lvs"),
               so.device_rules(d, g, name, gates, wd / "dev")]
    rcn = magic_extract(g, name, wd / "rc", "rc")
    dc = so.dc_header if "sleephdr" in name else so.dc_clamp
    checks_ += [dc(rcn, name, c, wd / f"dc_{c}") for c in ("tt", "ss")]
    _ok(checks_)


def test_tapsleep_taps_on_the_true_supply():
    d = [x for x in SLEEP_CELLS.values() if x.family == "tap"][0]
    g = build.sleep_cell_gds(d)
    # the standalone cell names the always-on supply KAPWR and its row rail VPWR (kit lpflow naming)
    assert checks.check_taps(g, d.name, supply="KAPWR", switched="VPWR") == []
    # the same check, told the rail is the true supply, must object (a check that can fail)
    errs = checks.check_taps(g, d.name, supply="VPWR", switched="KAPWR")
    assert any("switched supply KAPWR" in e for e in errs), errs


def test_fault_clamp_contact_removed():
    """Planted: the clamp's drain contacts removed: LVS and its DC test fail."""
    d = SLEEP_CELLS[[n for n in LOGIC_SLEEP if "clamp" in n][0]]
    g = build.sleep_cell_gds(d)
    nets = json.loads(g.with_suffix(".nets.json").read_text())["nets"]
    col = max((s for s in nets["Y"] if s[0] == "li1"), key=lambda s: (s[3] - s[1]) * (s[4] - s[2]))
    wd = FAULTS / "clamp_contact"
    bad = so.modify_gds(g, d.name, wd / f"{d.name}.gds", remove=[("licon", tuple(col[1:]))])
    assert not so.lvs(bad, d.name, d.cdl(), wd / "lvs").ok
    assert not so.dc_clamp(magic_extract(bad, d.name, wd / "rc", "rc"), d.name, "tt", wd / "dc").ok


# -- views ---------------------------------------------------------------------------------
def test_committed_views_equal_regenerated():
    gen = sorted(p.relative_to(build.VIEWS) for p in build.VIEWS.rglob("*") if p.is_file())
    com = sorted(p.relative_to(build.COMMITTED) for p in build.COMMITTED.rglob("*")
                 if p.is_file() and "liberty" not in p.parts)
    assert gen == com, f"only regenerated {set(gen) - set(com)}, only committed {set(com) - set(gen)}"
    differ = [str(p) for p in gen if not filecmp.cmp(build.VIEWS / p, build.COMMITTED / p, shallow=False)]
    assert not differ, f"committed views differ from the regenerated ones: {differ}"


def _record_mismatches(spec: dict, rec: dict) -> list[str]:
    """Paths whose specify delay is not the record's value at SPECIFY_POINT (ps)."""
    s, l = SPECIFY_POINT
    bad = []
    for a in rec["arcs"]:
        key = (a["input"], a["output"])
        want = (round(a["cell_rise"][s][l], 3), round(a["cell_fall"][s][l], 3))
        if spec.get(key) != want:
            bad.append(f"{key[0]}->{key[1]}: specify {spec.get(key)}, record {want}")
    return bad


@pytest.mark.parametrize("variant", ["even", "odd"])
def test_specify_delays_equal_the_record(variant):
    """The committed model's specify block holds its own slice's tt record's delays at the
    stated table point (the odd slice is measured on its own layout), SLEEP paths 0 and
    the conditions stated in a comment."""
    n = NAMES[variant]
    rec = slice_record("tt", n)
    text = (build.COMMITTED / f"{n}.v").read_text()
    spec = read_specify(build.COMMITTED / f"{n}.v", n)
    assert (rec["corner"], rec["vdd"], rec["temp"]) == ("tt", 1.8, 25.0)
    assert len(rec["arcs"]) == 6 and _record_mismatches(spec, rec) == []
    assert set(spec) == {(a["input"], a["output"]) for a in rec["arcs"]} | {("SLEEP", "s"), ("SLEEP", "co")}
    assert spec[("SLEEP", "s")] == spec[("SLEEP", "co")] == (0.0, 0.0)
    assert all(min(d) > 0 for k, d in spec.items() if k[0] != "SLEEP")
    s, l = SPECIFY_POINT
    assert (f"tt 1.80 V 25 C" in text and f"input slew {rec['slews_ns'][s]:g} ns" in text
            and f"load {rec['loads_pf'][l]:g} pF" in text and "SLEEP -> outputs: no delay measured" in text)


def test_fault_wrong_record_value_is_caught(tmp_path):
    """One record value changed by 50 ps: the committed model no longer matches
    it, and the model written from it differs from the committed one in that path."""
    rec = slice_record("tt")
    bad = copy.deepcopy(rec)
    arc = next(a for a in bad["arcs"] if (a["input"], a["output"]) == ("ci", "co"))
    s, l = SPECIFY_POINT
    arc["cell_rise"][s][l] += 0.05
    committed = read_specify(build.COMMITTED / f"{fa.NAME}.v", fa.NAME)
    assert [m.split(":")[0] for m in _record_mismatches(committed, bad)] == ["ci->co"]
    v = tmp_path / "bad.v"
    v.write_text(slice_verilog(DESC, delays=record_delays(bad), note=record_note(bad)))
    got = read_specify(v, fa.NAME)
    assert {k for k in got if got[k] != committed[k]} == {("ci", "co")}


def test_specify_model_in_iverilog():
    """iverilog -gspecify on the committed model: with a = 1, b = 0, ci 0 -> 1 -> 0,
    co and s hold their old value until 3 ps before the stated delay and have
    the new one 3 ps after it, both edges."""
    spec = read_specify(build.COMMITTED / f"{fa.NAME}.v", fa.NAME)
    (co_r, co_f), (s_r, s_f) = spec[("ci", "co")], spec[("ci", "s")]
    ports = {p: ("input", 1) for p in DESC.inputs}
    ports.update({p: ("output", 1) for p in DESC.outputs})
    steps = [(0, {"a": 1, "b": 0, "ci": 0, "SLEEP": 0}), (10, {"ci": 1}), (20, {"ci": 0})]
    probes, want = [], []
    for t0, (co_d, co_new), (s_d, s_new) in ((10, (co_r, "1"), (s_f, "0")), (20, (co_f, "0"), (s_r, "1"))):
        for d, new, out in ((co_d, co_new, "co"), (s_d, s_new, "s")):
            probes += [(t0 + d - 0.003, out), (t0 + d + 0.003, out)]
            want += ["1" if new == "0" else "0", new]
    assert probe_timed([build.COMMITTED / f"{fa.NAME}.v"], fa.NAME, ports, steps, probes) == want


@pytest.mark.parametrize("variant", ["even", "odd"])
def test_lef_matches_gds(variant):
    n = NAMES[variant]
    assert check_lef_against_gds(build.COMMITTED / f"{n}.lef", gds(variant), n) == []


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_liberty_regenerates_and_reads(corner):
    """Committed Liberty == written again from the committed measurement; OpenSTA
    reads it; leakage for every (a, b, ci, SLEEP) state."""
    assert lib_path(corner).read_text() == liberty_text(corner)
    sta_check([str(lib_path(corner))], [fa.NAME, f"{fa.NAME}_odd"],
              workdir=str(so.SLICE_BUILD / "test" / f"sta_{corner}"))
    from liberty.types import select_cell
    cell = select_cell(read_library(str(lib_path(corner))), fa.NAME)
    whens = {str(g["when"]).strip('"') for g in cell.get_groups("leakage_power")}
    assert len(whens) == 16 and any("&SLEEP" in w for w in whens) and any("&!SLEEP" in w for w in whens)
