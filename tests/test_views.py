"""Views written from a cell description: Verilog model, LEF, roles, LEF-vs-GDS check.

Cases: tests/cases/views/cells.py (hand-made descriptions, one hand-drawn
inverter canvas) and the committed views next to it, which must regenerate
byte for byte.  Every check has a failing twin (bad expression, planted LEF
faults).  iverilog and yosys must be on PATH: a missing tool fails, never skips.
GDS and scratch files go to build/test_views/<test>/.
"""
import importlib.util
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "views"

try:
    import itsy_slice  # noqa: F401
except ModuleNotFoundError:
    sys.path.insert(0, str(REPO / "src"))

from itsy_slice.cells.description import CellDesc, Pin  # noqa: E402
from itsy_slice.invariant import load_roles, parse_roles  # noqa: E402
from itsy_slice.primitives.canvas import Canvas  # noqa: E402
from itsy_slice.verify.tools import ToolMissing  # noqa: E402
from itsy_slice.views import verilog as vmod  # noqa: E402
from itsy_slice.views.lef import cell_lef, lef_library, macro_lef  # noqa: E402
from itsy_slice.views.lefcheck import check_lef_against_gds  # noqa: E402
from itsy_slice.views.roles import roles_json  # noqa: E402

_spec = importlib.util.spec_from_file_location("views_cells", CASES / "cells.py")
cells = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cells)


@pytest.fixture
def workdir(request):
    name = "".join(c if c.isalnum() or c in "._-" else "_" for c in request.node.name)
    path = REPO / "build" / "test_views" / name
    shutil.rmtree(path, ignore_errors=True)
    path.mkdir(parents=True)
    return path


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise ToolMissing(f"{name} not on PATH: the view tests need it")
    return path


# -- Verilog ---------------------------------------------------------------------------
@pytest.mark.parametrize("desc", [d for d in cells.ALL if d.outputs], ids=lambda d: d.name)
@pytest.mark.parametrize("power_pins", [False, True])
def test_model_matches_python_on_every_vector(desc, power_pins):
    vectors = vmod.all_vectors(desc.inputs)
    got = vmod.evaluate_model(desc, vectors, power_pins=power_pins)
    want = vmod.python_eval(desc, vectors)
    assert len(got) == len(vectors) == 2 ** len(desc.inputs)
    assert got == want, f"{desc.name}: iverilog {got} != python {want}"


def test_known_truth_tables():
    # hard facts, independent of both evaluators agreeing with each other
    assert [r["Y"] for r in vmod.evaluate_model(cells.INHIBIT)] == [0, 1, 0, 0]   # AB=00,01,10,11
    sleepy = vmod.evaluate_model(cells.SLEEPY)
    vecs = vmod.all_vectors(cells.SLEEPY.inputs)
    for v, r in zip(vecs, sleepy):
        assert r["Y"] == (0 if v["SLEEP"] else v["A"] ^ v["B"]), (v, r)
    prec = vmod.evaluate_model(cells.PREC, [{"A": 0, "B": 1, "C": 1}, {"A": 1, "B": 1, "C": 0}])
    assert prec == [{"X": 1, "Y": 0, "Z": 1}, {"X": 1, "Y": 0, "Z": 0}]


def test_arcs_only_where_output_depends():
    assert vmod.arcs(cells.REDUNDANT) == [("A", "Y")]
    text = vmod.verilog_model(cells.REDUNDANT)
    assert "(A => Y) = (0:0:0, 0:0:0);" in text and "(B => Y)" not in text
    assert ("SLEEP", "Y") in vmod.arcs(cells.SLEEPY)
    const = CellDesc("views_const", "cmos", (Pin("A", "input"), Pin("Y", "output")),
                     function={"Y": "A & !A"})
    assert vmod.arcs(const) == [] and "specify" not in vmod.verilog_model(const)
    assert [r["Y"] for r in vmod.evaluate_model(const)] == [0, 0]


def test_library_compiles_with_and_without_power_pins(workdir):
    lib = workdir / "lib.v"
    lib.write_text(vmod.verilog_library(cells.ALL))
    iverilog = _tool("iverilog")
    for defs in ([], ["-DUSE_POWER_PINS"]):
        r = subprocess.run([iverilog, "-g2005", "-gspecify", *defs, "-o", str(workdir / "lib.vvp"),
                            str(lib)], capture_output=True, text=True, cwd=workdir)
        assert r.returncode == 0, r.stdout + r.stderr
    yosys = _tool("yosys")
    r = subprocess.run([yosys, "-q", "-p", f"read_verilog -specify {lib}; hierarchy; stat"],
                       capture_output=True, text=True, cwd=workdir)
    assert r.returncode == 0, r.stdout + r.stderr
    assert vmod.verilog_library(reversed(cells.ALL)) == lib.read_text()   # order-independent
    with pytest.raises(ValueError, match="views_inv"):
        vmod.verilog_library([cells.INV, cells.INV])


def test_model_port_lists():
    text = vmod.verilog_model(cells.INHIBIT)
    assert "module views_inhibit (A, B, VGND, VNB, VPB, VPWR, Y);" in text
    assert "module views_inhibit (A, B, Y);" in text
    assert "`timescale 1ns / 1ps" in text and "`celldefine" in text and "`endcelldefine" in text


@pytest.mark.parametrize("expr,msg", [("A && B", "&&"), ("A + B", "cannot read"),
                                      ("A & C", "'C'"), ("(A & B", "unclosed|ends"),
                                      ("A B", "unexpected"), ("A &", "ends too early")])
def test_bad_expression_is_named(expr, msg):
    d = CellDesc("views_bad", "cmos", (Pin("A", "input"), Pin("B", "input"), Pin("Y", "output")),
                 function={"Y": expr})
    with pytest.raises(vmod.ExprError, match=msg) as err:
        vmod.verilog_model(d)
    assert "views_bad/Y" in str(err.value)


def test_evaluate_rejects_bad_vectors():
    with pytest.raises(ValueError, match="vector 0"):
        vmod.evaluate_model(cells.INV, [{"A": 2}])
    with pytest.raises(ValueError, match="vector 1"):
        vmod.evaluate_model(cells.INV, [{"A": 0}, {"B": 1}])


def test_missing_iverilog_fails_clearly(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolMissing, match="iverilog"):
        vmod.evaluate_model(cells.INV)


# -- committed views ---------------------------------------------------------------------
@pytest.mark.parametrize("fname", sorted(cells.views()))
def test_committed_view_regenerates_byte_for_byte(fname):
    committed = (CASES / fname).read_text()
    assert cells.views()[fname] == committed, (
        f"{fname} differs from the regenerated view: run python tests/cases/views/cells.py --write "
        "if the change is intended")


# -- LEF -------------------------------------------------------------------------------
def _pin_order(lef_text):
    return re.findall(r"^  PIN (\S+)$", lef_text, re.M)


def test_lef_pins_obs_and_conventions():
    text = cell_lef(cells.INV, cells.inv_canvas(), cells.INV_W, cells.INV_H)
    assert _pin_order(text) == cells.INV.port_order()
    assert "  CLASS CORE ;\n" in text and "  SITE unithd ;" in text and "  SIZE 1.380 BY 2.720 ;" in text
    vpwr = text.split("  PIN VPWR")[1].split("  END VPWR")[0]
    assert "USE POWER" in vpwr and "SHAPE ABUTMENT" in vpwr and "RECT 0.000 2.480 1.380 2.960" in vpwr
    vpb = text.split("  PIN VPB")[1].split("  END VPB")[0]
    assert "DIRECTION INOUT" in vpb and "LAYER nwell" in vpb
    vnb = text.split("  PIN VNB")[1].split("  END VNB")[0]
    assert "USE GROUND" in vnb and "RECT 0.000 0.000 1.380 1.305" in vnb   # outside the nwell
    obs = text.split("  OBS")[1]
    # the Y port part of the li1 column is a pin; the rest of the column is OBS
    assert "RECT 0.720 0.255 1.050 0.885" not in obs and "RECT 0.720 0.885 1.050 2.465" in obs
    assert "LAYER met1" not in obs   # met1 is rails and the Y patch only: all pins


def test_lef_classes_and_macro():
    tap = Canvas(cells.default_tech())
    for name, y in (("VGND", 0), ("VPWR", 2720)):
        tap.add_port(name, tap.rect("met1", 0, y - 240, 460, y + 240))
    with pytest.raises(ValueError, match="views_tap: body pin VPB has no port and the drawing gives no nwell"):
        cell_lef(cells.TAP, tap, 460, 2720)
    tap.rect("nwell", -190, 1305, 650, 2910)
    assert "  CLASS CORE WELLTAP ;" in cell_lef(cells.TAP, tap, 460, 2720)
    fill = CellDesc("views_fill", "fill", cells.RAIL_PINS)
    assert "  CLASS CORE SPACER ;" in cell_lef(fill, tap, 460, 2720)
    block = macro_lef(cells.INV, cells.inv_canvas(), 1385, 2725)
    assert "  CLASS BLOCK ;" in block and "SITE" not in block and "SIZE 1.385 BY 2.725" in block
    lib = lef_library([block.replace("views_inv", "views_b"), cell_lef(cells.TAP, tap, 460, 2720)])
    assert lib.index("MACRO views_b") < lib.index("MACRO views_tap") and lib.endswith("END LIBRARY\n")


def test_lef_errors_are_named():
    c = cells.inv_canvas()
    del c.ports["A"]
    with pytest.raises(ValueError, match="views_inv: pin A .*no port"):
        cell_lef(cells.INV, c, cells.INV_W, cells.INV_H)
    with pytest.raises(ValueError, match="not a whole number of unithd sites"):
        cell_lef(cells.INV, cells.inv_canvas(), 1400, cells.INV_H)


# -- roles -----------------------------------------------------------------------------
def test_roles_round_trip(workdir):
    text = roles_json(cells.ALL)
    path = workdir / "roles.json"
    path.write_text(text)
    roles = load_roles(path)
    assert set(roles) == {d.name for d in cells.ALL if d.outputs}   # the tap has no logic
    inh = roles["views_inhibit"]
    assert inh.family == "sdpl" and inh.order == cells.INHIBIT.port_order()
    assert inh.pins["B"].source_connected and not inh.pins["A"].source_connected
    assert inh.pins["VPWR"].direction == "supply" and inh.pins["Y"].direction == "output"
    assert roles["views_sleepy"].family == "sleep"
    assert parse_roles(json.loads(text)) == roles
    assert roles_json(reversed(cells.ALL)) == text
    with pytest.raises(ValueError, match="given twice"):
        roles_json([cells.INV, cells.INV])


# -- LEF against GDS ---------------------------------------------------------------------
def _inv_files(workdir, canvas=None, lef_text=None):
    gds = cells.write_gds(canvas or cells.inv_canvas(), "views_inv", workdir / "views_inv.gds")
    lef = workdir / "views_inv.lef"
    lef.write_text(lef_text or (CASES / "views_cells.lef").read_text())
    return lef, gds


def test_lefcheck_clean(workdir):
    lef, gds = _inv_files(workdir)
    assert check_lef_against_gds(lef, gds, "views_inv") == []


def test_lefcheck_catches_pin_moved_off_shape(workdir):
    good = (CASES / "views_cells.lef").read_text()
    bad = good.replace("RECT 0.320 1.075 0.650 1.315 ;", "RECT 0.320 1.475 0.650 1.715 ;")
    assert bad != good
    lef, gds = _inv_files(workdir, lef_text=bad)
    errs = check_lef_against_gds(lef, gds, "views_inv")
    assert any("pin A li1 rect (0.320 1.475 0.650 1.715)" in e and "not covered" in e for e in errs), errs


def test_lefcheck_catches_met1_port_moved(workdir):
    bad = (CASES / "views_cells.lef").read_text().replace(
        "RECT 0.740 1.540 1.030 1.830 ;", "RECT 0.740 1.040 1.030 1.330 ;")
    lef, gds = _inv_files(workdir, lef_text=bad)
    errs = check_lef_against_gds(lef, gds, "views_inv")
    assert any("pin Y met1" in e and "not covered" in e for e in errs), errs


def test_lefcheck_follows_connectivity(workdir):
    # without the mcon the met1 patch of Y no longer reaches the li1 label Y
    c = cells.inv_canvas()
    c.rects = [r for r in c.rects if not (r.layer == "mcon" and r.x0 == 800)]
    lef, gds = _inv_files(workdir, canvas=c)
    errs = check_lef_against_gds(lef, gds, "views_inv")
    assert len(errs) == 1 and "pin Y met1" in errs[0] and "no GDS label 'Y'" in errs[0], errs


def test_lefcheck_catches_missing_label_and_size(workdir):
    c = cells.inv_canvas()
    c.labels = [lb for lb in c.labels if lb.text != "A"]
    bad = (CASES / "views_cells.lef").read_text().replace("SIZE 1.380 BY", "SIZE 1.840 BY")
    lef, gds = _inv_files(workdir, canvas=c, lef_text=bad)
    errs = check_lef_against_gds(lef, gds, "views_inv")
    assert any("pin A li1" in e and "no GDS label 'A'" in e for e in errs), errs
    assert any("SIZE" in e and "prBoundary" in e for e in errs), errs
    with pytest.raises(ValueError, match="no MACRO nosuch"):
        check_lef_against_gds(lef, gds, "nosuch")
