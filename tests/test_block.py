"""The itsy_sc block (issue 9): SDPL-aware synthesis + repair, OpenROAD P&R of a
block that uses every row cell, merged-GDS DRC (Magic full, kit KLayout decks),
netgen LVS with a planted fault, OpenSTA at tt and ss.

The whole flow runs once per module (build/block/, shared: xdist group "block").
A missing tool, kit or Liberty makes the tests fail, never skip.
"""
from __future__ import annotations

import itertools
import json
import subprocess
from pathlib import Path

import pytest

from itsy_slice import block
from itsy_slice import signoff
from itsy_slice.invariant import check
from itsy_slice.reference import evaluate_verilog
from itsy_slice.synth_repair import repair_netlist, write_verilog

pytestmark = pytest.mark.xdist_group("block")

CASES = Path(__file__).parent / "cases" / "block"


def yosys_json(verilog: Path, out: Path, top: str) -> Path:
    r = subprocess.run(["yosys", "-q", "-p", f"read_verilog {verilog}; hierarchy -top {top}; write_json {out}"],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return out


# ------------------------------------------------------------------ the flow, once
@pytest.fixture(scope="module")
def synthesis():
    """Synthesis + repair of both designs and the block netlist."""
    block.require_tools(*block.TOOLS)
    out = {f"synth_{d}": block.synth(d, "techmap") for d in block.DESIGNS}
    out["netlist"] = block.block_netlist("techmap")
    return out


@pytest.fixture(scope="module")
def flow(synthesis):
    """P&R and sign-off of the block; a step that raises fails every test that needs it."""
    out = dict(synthesis)
    out["pnr"] = block.pnr(threads=2)
    out["merge"] = block.merge()
    out["drc"] = block.drc()
    out["lvs"] = block.lvs()
    out["lvs_fault"] = block.lvs_fault()
    for c in block.STA_CORNERS:
        out[f"sta_{c}"] = block.sta(c)
    return out


# ------------------------------------------------------------------ repair pass, small case
def test_repair_pass_each_kind(tmp_path):
    src = CASES / "repair_cases.v"
    roles = block.roles()
    before = check(src, roles, "repair_cases")
    assert sorted(v.load for v in before) == ["u1.B", "u2.B", "u3.B", "u4.C"]
    js = yosys_json(src, tmp_path / "in.json", "repair_cases")
    rep = repair_netlist(js, tmp_path / "out.json", tmp_path / "out.v", roles, "repair_cases")
    kinds = {r.load: r.kind for r in rep.repairs}
    assert kinds == {"u1.B": "buffer", "u2.B": "swap", "u3.B": "remap", "u4.C": "buffer"}
    assert check(tmp_path / "out.v", roles, "repair_cases") == []
    # same function on every input vector (iverilog on our cell models)
    vec = [dict(zip("abcd", bits)) for bits in itertools.product((0, 1), repeat=4)]
    want = evaluate_verilog([src, block.OUR_V], "repair_cases", vec)
    got = evaluate_verilog([tmp_path / "out.v", block.OUR_V], "repair_cases", vec)
    assert got == want
    # declared CMOS-driven primary inputs need no repair
    rep2 = repair_netlist(js, tmp_path / "o2.json", tmp_path / "o2.v", roles, "repair_cases", ("a", "b"))
    assert sorted(r.load for r in rep2.repairs) == ["u2.B", "u3.B", "u4.C"]


def test_repair_rejects_unknown_cell(tmp_path):
    v = tmp_path / "bad.v"
    v.write_text("module bad (input a, output y); mystery_cell u0 (.A(a), .Y(y)); endmodule\n")
    js = yosys_json(v, tmp_path / "bad.json", "bad")
    with pytest.raises(Exception, match="mystery_cell"):
        repair_netlist(js, tmp_path / "o.json", tmp_path / "o.v", block.roles(), "bad")


# ------------------------------------------------------------------ synthesis
@pytest.mark.parametrize("design", sorted(block.DESIGNS))
def test_synth_uses_sdpl_and_is_repaired(synthesis, design):
    r = synthesis[f"synth_{design}"]
    assert r["sdpl_cells"] > 0, r["cells"]
    assert r["violations_before"] > 0          # the mapping really put SDPL loads on bad drivers
    assert r["repairs"]["violations_repaired"] == r["violations_before"]
    assert r["violations_after"] == 0
    assert r["functional"]["mismatches"] == [] and r["functional"]["vectors"] > 200


def test_synth_liberty_mapping_uses_sdpl():
    """The second mapping: ABC on our Liberty with NAND2/NOR2 dont_use."""
    r = block.synth("cmp", "liberty")
    assert r["sdpl_cells"] > 0 and r["violations_after"] == 0 and not r["functional"]["mismatches"]
    assert r["liberty_source"] in ("committed", "provisional")


# ------------------------------------------------------------------ block netlist
def test_block_netlist_every_cell_and_invariant(synthesis):
    r = synthesis["netlist"]
    assert r["logic_cells_missing"] == []
    assert r["violations"] == []


def test_invariant_catches_rewired_block(synthesis, tmp_path):
    """Planted fault: an SDPL output rewired onto an SDPL source-connected input."""
    src = Path(synthesis["netlist"]["netlist"])
    data = json.loads(yosys_json(src, tmp_path / "b.json", block.TOP).read_text())
    mod = data["modules"][block.TOP]
    load = mod["cells"]["u_smp_u_y4"]                        # sdpl_and2, B = x[3]
    drv = mod["cells"]["u_smp_u_y0"]                         # sdpl_inhibit_tg output
    assert load["type"] == "itsy_sc__sdpl_and2_1" and drv["type"] == "itsy_sc__sdpl_inhibit_tg_1"
    load["connections"]["B"] = list(drv["connections"]["Y"])
    bad = tmp_path / "bad.json"
    bad.write_text(json.dumps(data))
    write_verilog(bad, tmp_path / "bad.v", block.TOP)
    found = check(tmp_path / "bad.v", block.roles(), block.TOP, block.BLOCK_INPUTS)
    assert [(v.kind, v.load) for v in found] == [("sdpl-driver", "u_smp_u_y4.B")]


# ------------------------------------------------------------------ cell abstracts for the router
def test_pin_access_check_catches_old_abstracts(tmp_path):
    """The router pin-access check of the cell sign-off fails on the abstracts
    that stopped the first block (own-net met1 as OBS) and passes on the
    library's LEF for the same cells."""
    cells = ["itsy_sc__sdpl_and2_1", "itsy_sc__xor2_1"]
    old = signoff.router_pin_access(CASES / "pin_access_drt0073.lef", cells, tmp_path / "old")
    assert old == {"itsy_sc__sdpl_and2_1": ["A"], "itsy_sc__xor2_1": ["A"]}
    now = signoff.router_pin_access(block.OUR_LEF, cells, tmp_path / "now")
    assert now == {c: [] for c in cells}


def test_hvtp_profiles_at_the_top_edge():
    """The Vt-corner pass of pnr.tcl knows two profiles: the static cells and the
    kit's carry a full-width hvtp band to the top edge, SDPL cells, taps, fills none."""
    ours = block.logic_cells() + ["itsy_sc__tap_1", "itsy_sc__fill_1", "itsy_sc__fill_2"]
    banded = block.hvtp_top_masters(ours + ["sky130_fd_sc_hd__buf_1"])
    assert "sky130_fd_sc_hd__buf_1" in banded and "itsy_sc__inv_1" in banded
    assert not any("sdpl" in m or "tap" in m or "fill" in m for m in banded), banded


# ------------------------------------------------------------------ P&R, DRC, LVS, STA
def test_pnr_routes_every_row_cell(flow):
    r = flow["pnr"]
    assert r["ok"] and r["drt_violations"] == 0
    assert r["library_cells_missing"] == []
    assert r["cells"]["itsy_sc__tap_1"] > 0
    assert r["vt_corners"] is not None and r["vt_corners"]["left"] == 0, r["vt_corners"]
    assert not any(c.startswith("sky130_fd_sc_hd__tap") or c.startswith("sky130_fd_sc_hd__fill")
                   for c in r["cells"])


def test_merged_gds_drc_clean(flow):
    r = flow["drc"]
    assert r["magic"]["count"] == 0, r["magic"]["by_rule"]
    assert r["klayout"]["count"] == 0, r["klayout"]["by_rule"]


def test_lvs_matches(flow):
    r = flow["lvs"]
    assert r["match"], r
    assert r["layout_devices"] > 300


def test_lvs_catches_planted_fault(flow):
    r = flow["lvs_fault"]
    assert r["caught"] and not r["match"], r


def test_sta_tt_and_ss(flow):
    tt, ss = flow["sta_tt"], flow["sta_ss"]
    for r in (tt, ss):
        assert r["ok"] and r["worst_arrival_ns"] > 0 and r["startpoint"] and r["endpoint"]
    assert ss["worst_arrival_ns"] > tt["worst_arrival_ns"]   # slow corner is slower


# ------------------------------------------------------------------ hvtp-corner pass, planted corner
# The planted placement: two unithd rows sharing the VPWR edge at y = 2.72 um,
# row_0 N, row_1 FS.  At x = 4.60 um (site 10) the banded inv_1 of row_0 ends
# below-left and the banded inv_1 of row_1 starts above-right, with the
# unbanded SDPL cells in the other two quadrants: the two hvtp bands touch at
# one point (KLayout hvtp.1/2).  Site map (0.46 um sites):
#   row_1 FS  tap | sdpl_and2_1 1..9  | inv_1 10..12 | free   | tap 29
#   row_0 N   tap | free 1..6 | inv_1 7..9 | sdpl_or2_1 10..19 | free | tap 29
# (instance, master, x nm, row); taps are FIXED, the rest PLACED.
VT_SITES, VT_SITE_NM, VT_ROW_NM = 30, 460, 2720
VT_PLACEMENT = (("tap_0_l", "itsy_sc__tap_1", 0, 0), ("tap_0_r", "itsy_sc__tap_1", 13340, 0),
                ("tap_1_l", "itsy_sc__tap_1", 0, 1), ("tap_1_r", "itsy_sc__tap_1", 13340, 1),
                ("inv_lo", "itsy_sc__inv_1", 3220, 0), ("sdpl_lo", "itsy_sc__sdpl_or2_1", 4600, 0),
                ("sdpl_up", "itsy_sc__sdpl_and2_1", 460, 1), ("inv_up", "itsy_sc__inv_1", 4600, 1))
VT_CORNER_UM = (4.60, 2.72)          # where the planted corner lies
HVTP_RULE_NM = 380                   # hvtp.1 width and hvtp.2 spacing of the kit decks


def vt_case(deff: Path, mode: str, masters: list[str], wd: Path) -> tuple[int, str, Path]:
    """tests/cases/block/vt_corners_case.tcl (the pass of flows/block/vt_corners.tcl
    on a DEF placement): (exit code = corners left, log, placement after)."""
    block.require_tools("openroad")
    block.platform()
    wd.mkdir(parents=True, exist_ok=True)
    out = wd / f"{mode}.def"
    r = block.run(["openroad", "-exit", "-no_init", CASES / "vt_corners_case.tcl"], wd, wd / f"{mode}.log",
                  {"CELL_LEF": str(block.OUR_LEF), "DEF": str(deff), "OUT_DEF": str(out), "MODE": mode,
                   "HVTP_TOP_MASTERS": " ".join(masters)})
    log = Path(r["log"]).read_text(errors="replace")
    assert "VT_CASE_ERROR" not in log and f"VT_CASE corners {r['rc']}" in log and out.is_file(), log[-2000:]
    return r["rc"], log, out


def read_def(deff: Path, with_gds: bool):
    """klayout.db Layout of a placement of our cells; with_gds: the cells drawn
    from their GDS (not the LEF abstracts). Instance names in property NAME."""
    import klayout.db as kdb
    if with_gds and not block.OUR_GDS.is_file():
        raise block.BlockError(f"{block.OUR_GDS} missing: build the library first")
    cfg = kdb.LEFDEFReaderConfiguration()
    cfg.lef_files = [str(block.platform() / "lef" / "sky130_fd_sc_hd.tlef"), str(block.OUR_LEF)]
    cfg.read_lef_with_def = False
    cfg.instance_property_name = "NAME"
    if with_gds:
        cfg.macro_layout_files = [str(block.OUR_GDS)]
        cfg.macro_resolution_mode = 2              # always the GDS, never the LEF abstract
    opt = kdb.LoadLayoutOptions()
    opt.lefdef_config = cfg
    ly = kdb.Layout()
    ly.read(str(deff), opt)
    return ly


def hvtp_violations(deff: Path) -> list[tuple[float, ...]]:
    """The kit decks' hvtp.1/hvtp.2 (width and space 0.38 um, Euclidian) on the
    hvtp of the placement drawn from our cells' GDS. Edge boxes in um."""
    import klayout.db as kdb
    ly = read_def(deff, with_gds=True)
    li = ly.find_layer(*block.HVTP)
    assert li is not None, f"{deff}: no hvtp in the placed cells"
    hv = kdb.Region(ly.top_cell().begin_shapes_rec(li))
    rule = round(HVTP_RULE_NM * 1e-3 / ly.dbu)
    out = []
    for check in (hv.width_check(rule, False, kdb.Metrics.Euclidian), hv.space_check(rule, False, kdb.Metrics.Euclidian)):
        for ep in check.each():
            b = ep.bbox()
            out.append(tuple(round(v * ly.dbu, 3) for v in (b.left, b.bottom, b.right, b.top)))
    return sorted(out)


def placed(deff: Path) -> dict[str, tuple[int, int]]:
    """{instance: origin in DEF units}."""
    ly = read_def(deff, with_gds=False)
    out = {inst.property("NAME"): (inst.trans.disp.x, inst.trans.disp.y) for inst in ly.top_cell().each_inst()}
    assert None not in out and len(out) == ly.top_cell().child_instances(), f"{deff}: unnamed instances"
    return out


def _covers(point, box, tol=1e-3) -> bool:
    return box[0] - tol <= point[0] <= box[2] + tol and box[1] - tol <= point[1] <= box[3] + tol


def write_vt_def(out: Path, fixed: tuple[str, ...] = ()) -> Path:
    """The planted placement as DEF (build/, never committed); `fixed`: instances
    written FIXED besides the taps."""
    orient = ("N", "FS")
    lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN vt_corner ;",
             "UNITS DISTANCE MICRONS 1000 ;",
             f"DIEAREA ( 0 0 ) ( {VT_SITES * VT_SITE_NM} {2 * VT_ROW_NM} ) ;"]
    lines += [f"ROW row_{r} unithd 0 {r * VT_ROW_NM} {orient[r]} DO {VT_SITES} BY 1 STEP {VT_SITE_NM} 0 ;"
              for r in (0, 1)]
    lines.append(f"COMPONENTS {len(VT_PLACEMENT)} ;")
    for name, master, x, r in VT_PLACEMENT:
        status = "FIXED" if master == "itsy_sc__tap_1" or name in fixed else "PLACED"
        lines.append(f"    - {name} {master} + {status} ( {x} {r * VT_ROW_NM} ) {orient[r]} ;")
    lines += ["END COMPONENTS", "END DESIGN", ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    return out


@pytest.fixture(scope="module")
def vt_def() -> Path:
    return write_vt_def(block.BUILD / "vt_case" / "vt_corner.def")


@pytest.fixture(scope="module")
def vt_masters():
    return block.hvtp_top_masters(["itsy_sc__inv_1", "itsy_sc__sdpl_and2_1", "itsy_sc__sdpl_or2_1",
                                   "itsy_sc__tap_1"])


def test_planted_hvtp_corner_is_real(vt_def, vt_masters):
    """The planted placement really holds the corner: the decks' hvtp rules fire
    there, and the pass's own detector (count only, nothing moved) finds one
    corner, which is what makes pnr.tcl fail when a corner is left in."""
    assert vt_masters == ["itsy_sc__inv_1"]
    bad = hvtp_violations(vt_def)
    assert bad and all(_covers(VT_CORNER_UM, b) for b in bad), bad
    rc, log, _ = vt_case(vt_def, "count", vt_masters, block.BUILD / "vt_case" / "count")
    assert rc == 1, log[-1500:]


def test_vt_corner_pass_pads_the_planted_corner(vt_def, vt_masters):
    """vt_corners_fix finds the corner, pads both inv_1 by one site, places again:
    no corner left, by its own count and by the hvtp rules on the result."""
    rc, log, out = vt_case(vt_def, "fix", vt_masters, block.BUILD / "vt_case" / "fix")
    assert rc == 0 and "PNR_VT_CORNERS found 1 padded 2 left 0" in log, log[-1500:]
    assert hvtp_violations(out) == []
    before, after = placed(vt_def), placed(out)
    moved = sorted(n for n in before if before[n] != after[n])
    assert moved and set(moved) <= {"inv_lo", "inv_up"}, (before, after)


def test_vt_corner_check_fails_with_detector_disabled(vt_def, vt_masters):
    """With no banded masters given the detector sees nothing and moves nothing:
    the corner stays, and the hvtp rules on the result still find it."""
    rc, log, out = vt_case(vt_def, "fix", [], block.BUILD / "vt_case" / "blind")
    assert rc == 0 and "PNR_VT_CORNERS found 0 padded 0 left 0" in log, log[-1500:]
    assert placed(out) == placed(vt_def)
    bad = hvtp_violations(out)
    assert bad and all(_covers(VT_CORNER_UM, b) for b in bad), bad


def test_vt_corner_left_in_fails_the_pass(vt_masters, tmp_path):
    """Both inv_1 FIXED: the pass cannot move them, reports the corner as left
    and exits non-zero (pnr.tcl then fails with PNR_ERROR)."""
    fixed = write_vt_def(tmp_path / "vt_corner_fixed.def", fixed=("inv_lo", "inv_up"))
    assert fixed.read_text().count("itsy_sc__inv_1 + FIXED") == 2
    rc, log, out = vt_case(fixed, "fix", vt_masters, block.BUILD / "vt_case" / "stuck")
    assert rc == 1 and "PNR_VT_CORNERS found 1 padded 0 left 1" in log, log[-1500:]
    assert hvtp_violations(out) != []
