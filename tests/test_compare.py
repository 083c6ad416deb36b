"""The comparison's own code (issue 8), before the macro exists.

The macro path of itsy_slice.compare (Magic extraction of a GDS, port map,
bench, model check, sleep-leakage assertion, header-tied-on hook) runs here
on a 1-bit stand-in: the full-adder slice as built by `python -m
itsy_slice.slices`, instanced in a top cell that carries its pins, with a
LEF and a Verilog model written beside it.  It is a test vehicle for the
comparison code, not a row of the comparison.
"""
from __future__ import annotations

import re
from pathlib import Path

import gdstk
import pytest

from itsy_slice import reference as ref
from itsy_slice.compare import bench, designs, equiv, report
from itsy_slice.compare import sleep as sl
from itsy_slice.compare.design import DesignError, node, port_map
from itsy_slice.compare.run import header_fault
from itsy_slice.compare.vectors import carry_chain_vectors, leakage_vectors, random_vectors, sim_vectors
from itsy_slice.slices import fa
from itsy_slice.slices import signoff as so

pytestmark = pytest.mark.xdist_group("compare_standin")

STANDIN = "itsy_rca1_standin"
WORK = ref.REPO / "build" / "compare" / "test"


# ------------------------------------------------------------------ vectors, port map
def test_leakage_vectors():
    v = leakage_vectors(8, 256)
    assert len(v) == 256 and len({(x["a"], x["b"], x["ci"]) for x in v}) == 256
    assert {"a": 0, "b": 0, "ci": 0} in v and {"a": 255, "b": 255, "ci": 1} in v
    assert v == leakage_vectors(8, 256), "fixed seed"
    assert len(leakage_vectors(1, 256)) == 8          # every state of a 1-bit adder
    with pytest.raises(ValueError):
        leakage_vectors(8, 1)


def test_sim_vectors_are_one_sequence():
    """A short run's vectors are a prefix of the long run's (CI vs make compare)."""
    assert sim_vectors(4) == sim_vectors(200)[:len(carry_chain_vectors()) + 4]
    assert random_vectors(3) == random_vectors(200)[:3]
    assert ref.DEFAULT_RANDOM >= 1


def test_port_map():
    ports = [f"{x}[{i}]" for x in "abs" for i in range(8)] + ["ci", "co", "VPWR", "VGND", "SLEEP"]
    pm = port_map(ports, 8)
    assert pm["SLEEP"] == "SLEEP" and pm["a[7]"] == "a[7]"
    with pytest.raises(DesignError, match=r"no port of the netlist is s\[3\]"):
        port_map([p for p in ports if p != "s[3]"], 8)
    with pytest.raises(DesignError, match="VVPWR"):
        port_map(ports + ["VVPWR"], 8)
    assert port_map(ports + ["VVPWR"], 8, {"VVPWR": "float"})["VVPWR"] == "float"
    with pytest.raises(DesignError, match="outside"):
        port_map(ports + ["a[8]"], 8)


def test_missing_macro_is_a_clear_failure(tmp_path):
    with pytest.raises(designs.MacroMissing, match="not built.*no GDS .*nothing.gds"):
        designs.check_macro(designs.MacroPaths("nothing", gds=tmp_path / "nothing.gds"))


# ------------------------------------------------------------------ the 1-bit stand-in
@pytest.fixture(scope="module")
def standin():
    """GDS (slice instanced in a top cell with the slice's pins), LEF, model."""
    src = so.SLICE_BUILD / fa.NAME / f"{fa.NAME}.gds"
    if not src.is_file():
        pytest.fail(f"{src} missing: build the slice (`python -m itsy_slice.slices`, make test does it)")
    wd = WORK / "standin"
    wd.mkdir(parents=True, exist_ok=True)
    lib = gdstk.read_gds(str(src))
    cell = next(c for c in lib.cells if c.name == fa.NAME)
    top = gdstk.Cell(STANDIN)
    top.add(gdstk.Reference(cell))
    top.add(*[p.copy() for p in cell.polygons if p.datatype == 16])
    top.add(*[lb.copy() for lb in cell.labels])
    lib.add(top)
    gds = wd / f"{STANDIN}.gds"
    lib.write_gds(str(gds))
    lef_text = (ref.REPO / "lib" / "itsy_slice" / f"{fa.NAME}.lef").read_text()
    lef = wd / f"{STANDIN}.lef"
    lef.write_text(re.sub(rf"\b{fa.NAME}\b", STANDIN, lef_text))
    model = wd / f"{STANDIN}.v"
    model.write_text((ref.REPO / "lib" / "itsy_slice" / f"{fa.NAME}.v").read_text() +
                     f"\nmodule {STANDIN} (input [0:0] a, input [0:0] b, input ci, input SLEEP,\n"
                     "  output [0:0] s, output co);\n"
                     f"  {fa.NAME} u0 (.a(a[0]), .b(b[0]), .ci(ci), .SLEEP(SLEEP), .s(s[0]), .co(co));\n"
                     "endmodule\n")
    return designs.MacroPaths(STANDIN, gds, model, lef, width=1, port_overrides={"VVPWR": "float"})


@pytest.fixture(scope="module")
def standin_design(standin):
    return designs.macro_design(standin, WORK / "design")


def test_standin_model_proved_against_rtl(standin):
    r = equiv.prove_equivalent([standin.model], STANDIN, width=1, fixed={"SLEEP": 0}, work=WORK / "equiv")
    assert r["proved"]
    s = equiv.simulate_against_rtl([standin.model], STANDIN, width=1, fixed={"SLEEP": 0})
    assert s["exhaustive"] and s["vectors"] == 8 and not s["mismatches"], s


def test_model_proof_catches_a_wrong_model(standin):
    bad = WORK / "equiv" / "wrong_model.v"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(standin.model.read_text().replace(".ci(ci)", ".ci(1'b0)"))
    with pytest.raises(equiv.NotEquivalent):
        equiv.prove_equivalent([bad], STANDIN, width=1, fixed={"SLEEP": 0}, work=WORK / "equiv")
    assert equiv.simulate_against_rtl([bad], STANDIN, width=1, fixed={"SLEEP": 0})["mismatches"]


def test_standin_extracted_and_mapped(standin_design):
    d = standin_design
    assert d.has_sleep and d.ports["VVPWR"] == "float" and d.width == 1
    # the stand-in is one slice: its outline is the slice's LEF SIZE (width x bit pitch)
    lef = (Path(__file__).resolve().parents[1] / "lib/itsy_slice/itsy_fa_slice.lef").read_text()
    w, h = map(float, re.search(r"SIZE ([\d.]+) BY ([\d.]+)", lef).groups())
    assert h == pytest.approx(2.72)
    assert d.area["outline_um2"] == pytest.approx(w * h, abs=1e-3)
    text = d.netlist.read_text()
    assert sum(1 for ln in text.splitlines() if ln[:1] == "R") > 100, "no R network in the extraction"


def test_standin_transient_matches_model(standin_design):
    vec = sim_vectors(6, 1)
    r = bench.transient(standin_design, "tt", vec, WORK / "tran_tt", energy_from=len(carry_chain_vectors(1)))
    assert r["pass"], r["failures"]
    assert {x["edge"] for x in r["delays"]["ci->co"]} == {"rise", "fall"}
    assert {x["edge"] for x in r["delays"]["a0->s0"]} == {"rise", "fall"}
    assert 0 < r["worst_delay_ns"]["ci->co"] < r["period_ns"]
    assert r["energy"]["changes"] == 6 and r["energy"]["cell_fj"] > 0
    assert r["input_slew_ps"][0] > 0


@pytest.fixture(scope="module")
def standin_leak(standin_design):
    return bench.leakage(standin_design, "tt", leakage_vectors(1), WORK / "leak_tt")


def test_sleep_leakage_assertion_passes_on_good_copy(standin_leak):
    lk = standin_leak
    assert lk["vectors"] == 8 and lk["modes"] == ["awake", "asleep"]
    assert all(p > 0 for m in lk["modes"] for p in lk["power_w"][m])
    # asleep, every output is clamped low (the model's SLEEP behaviour)
    assert all(v < 0.1 * lk["vdd"] for o in lk["outputs_v"]["asleep"] for v in o.values())
    ok, text = sl.sleep_leakage_check(lk)
    assert ok, text


def test_sleep_check_needs_a_sleep_mode(standin_leak):
    awake_only = {**standin_leak, "modes": ["awake"]}
    with pytest.raises(ValueError, match="no sleep-mode leakage"):
        sl.sleep_leakage_check(awake_only)


def test_fault_header_tied_on_fails_sleep_leakage(standin):
    """Planted: the stand-in's slice header tied on, through the same hook and
    assertion `make compare` runs on the macro."""
    h = header_fault(standin, "tt", 256, work=WORK / "header_on")
    assert h["cells_replaced"] == [fa.NAME]
    assert h["caught"], h["detail"]


def test_header_hook_ties_every_slice_variant():
    """On the three stacked slices (even, odd, even) the hook replaces both
    slice variants, and each damaged copy's header gate sits on VGND."""
    from itsy_slice.slices import build
    from itsy_slice.verify import magic_extract
    stack = build.STACK / f"{fa.NAME}_x3.gds"
    if not stack.is_file():
        pytest.fail(f"{stack} missing: build the slice (`python -m itsy_slice.slices`)")
    wd = WORK / "header_on_stack"
    out, cells = sl.header_on_copy(stack, f"{fa.NAME}_x3", wd / "x3.gds", wd / "cells")
    assert sorted(cells) == sorted(sl.slice_cells())
    for c in cells:
        assert so.header_gate_net(magic_extract(out, c, wd / f"lvs_{c}", "lvs")) == {"VGND"}, c


def test_header_hook_needs_slice_cells(tmp_path):
    lib = gdstk.Library()
    lib.add(gdstk.Cell("lonely"))
    lib.write_gds(str(tmp_path / "x.gds"))
    with pytest.raises(ValueError, match="none of the slice cells"):
        sl.header_on_copy(tmp_path / "x.gds", "lonely", tmp_path / "y.gds", tmp_path)


def test_report_renders_conditions_beside_numbers(standin_design, standin_leak, tmp_path, monkeypatch):
    tr = bench.transient(standin_design, "tt", sim_vectors(2, 1), WORK / "tran_tt_report",
                         energy_from=len(carry_chain_vectors(1)))
    res = {"macro_tt_tran": tr, "macro_tt_leak": {**standin_leak, "design": "macro"}}
    summary = {"corners": ["tt"], "random_vectors": 2, "leakage_vectors": 8, "macro_missing": None,
               "designs": {"macro": {"kind": "macro", "area": standin_design.area,
                                     "notes": standin_design.notes}},
               "equivalence": {}, "checks": {"functional": {"macro_tt_tran": tr["pass"]},
                                             "sleep": {"tt": sl.sleep_leakage_check(standin_leak)},
                                             "header_fault": {"cells_replaced": [fa.NAME], "caught": True,
                                                              "detail": "x"}}}
    monkeypatch.setattr(report, "OUT", tmp_path)
    text = report.write(summary, res).read_text()
    rows = [ln for ln in text.splitlines() if ln.startswith("| ") and "µm²" not in ln
            and not ln.startswith("| figure") and not ln.startswith("| design") and "|---" not in ln
            and not ln.startswith("| macro |")]
    assert len(rows) == 7, rows
    for ln in rows:
        cond = ln.split(" | ")[1]
        assert re.search(r"tt 1\.80 V 25 °C", cond) and "inv_1" in cond, ln
    assert (tmp_path / "comparison_leakage.png").stat().st_size > 1000


def test_kcl_check_rejects_an_unbalanced_operating_point(standin_design):
    """The check that caught a false KLU operating point (0.66 uA in at VPWR,
    0.26 nA out at VGND): a fabricated op with the same imbalance fails, a
    balanced one passes."""
    import numpy as np
    d = standin_design
    op = {f"i(vin_{node(r)})": np.array([0.0]) for r in d.inputs()}
    op.update({f"i(vout_{node(r)})": np.array([0.0]) for r in d.outputs()})
    op["i(vsleep)"] = np.array([0.0])
    op.update({"i(vdd_cell)": np.array([-2.6e-10]), "i(vgnd_cell)": np.array([2.6e-10])})
    bench.kcl_check(op, d, "balanced")
    op["i(vdd_cell)"] = np.array([-6.6e-7])
    with pytest.raises(bench.BenchError, match="breaks KCL"):
        bench.kcl_check(op, d, "unbalanced")
