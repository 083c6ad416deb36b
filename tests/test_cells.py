"""Sign-off of the row cells (issue: static CMOS cells, tap and fill).

Needs the library built from source into build/ (`make lib`, which
`make test` runs first); a missing build fails here with that message.
"""
from __future__ import annotations

import filecmp
from pathlib import Path

import pytest

from itsy_slice import signoff as so
from itsy_slice.cells import cmos
from itsy_slice.characterize import CharacterizationError, FunctionMismatch
from itsy_slice.library import BUILD, COMMITTED, VIEWS, descriptions
from itsy_slice.verify import klayout_drc, magic_drc, magic_extract, netgen_lvs
from itsy_slice.views.lefcheck import check_lef_against_gds

DESCS = {d.name: d for d in descriptions()}
LOGIC = [n for n, d in DESCS.items() if d.fets]
ALL = list(DESCS)


@pytest.fixture(scope="session", autouse=True)
def built():
    stamp = BUILD / "cells" / ".stamp"
    if not stamp.exists():
        pytest.fail("the library is not built: run `make lib` (make test does it first)")


def _ok(checks):
    bad = [c for c in checks if not c.ok]
    assert not bad, "\n".join(f"{c.cell} {c.check}:\n{c.detail}" for c in bad)


@pytest.mark.parametrize("name", ALL)
def test_drc_between_taps(name):
    """Magic full + both KLayout decks on tap | cell | tap (one shared layout,
    one run per deck, violations given to their row)."""
    _ok(so.drc_rows(ALL)[name])


def test_drc_abutment_array():
    _ok(so.abutment_drc(ALL))


def test_drc_stacked_rows():
    """Cells above and below other cells across both rails (N/FS/N)."""
    _ok(so.stacked_drc(ALL))


@pytest.mark.parametrize("name", LOGIC)
def test_lvs(name):
    _ok([so.lvs(name)])


@pytest.mark.parametrize("name", LOGIC)
def test_pin_access(name):
    """OpenROAD's detailed router finds an access point on every signal pin
    (found missing by the first OpenROAD block: DRT-0073)."""
    _ok([so.pin_access(LOGIC)[name]])


@pytest.mark.parametrize("name", LOGIC)
def test_device_rules_on_extraction(name):
    _ok([so.device_rules(DESCS[name])])


@pytest.mark.parametrize("name", ALL)
def test_not_a_kit_cell(name):
    _ok([so.xor_kit(name)])


@pytest.mark.parametrize("name", ALL)
def test_lef_matches_gds(name):
    lef = VIEWS / "cells" / name / f"{name}.lef"
    errs = check_lef_against_gds(lef, so.cell_gds(name), name)
    assert errs == []


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("name", LOGIC)
def test_extracted_matches_verilog(name, corner):
    """Every vector and every transition of the extraction with parasitics
    gives the Verilog model's output, within 10% of the rails."""
    m = so.simulate(DESCS[name], corner)
    n = len(DESCS[name].inputs)
    assert m.transitions_count == 2 ** n * (2 ** n - 1)
    assert 0 < m.delay < 2e-9


def test_tap_and_fill_dc():
    _ok(so.dc_tap_fill(True))


def test_row_without_taps_fails_dc():
    """Planted fault for the DC test: the same row with fill instead of taps."""
    checks = so.dc_tap_fill(False)
    assert not checks[0].ok


def test_committed_views_equal_regenerated():
    gen = sorted(p.relative_to(VIEWS) for p in VIEWS.rglob("*") if p.is_file())
    # liberty/ holds the characterisation results (tests/test_ourlib.py checks those)
    com = sorted(p.relative_to(COMMITTED) for p in COMMITTED.rglob("*")
                 if p.is_file() and "liberty" not in p.relative_to(COMMITTED).parts)
    assert gen == com, f"file sets differ: only regenerated {set(gen) - set(com)}, only committed {set(com) - set(gen)}"
    differ = [str(p) for p in gen if not filecmp.cmp(VIEWS / p, COMMITTED / p, shallow=False)]
    assert not differ, f"committed views differ from the regenerated ones: {differ} (run make)"


# -- planted faults ------------------------------------------------------------
def test_fault_spacing_cut_fails_both_drc_decks():
    """nand2_1 with a li1 shape of input A grown to 0.13 um from another net."""
    name = "itsy_sc__nand2_1"
    nets = so.nets_of(name)
    a_pad = [s for s in nets["A"]["shapes"] if s[0] == "li1"][0]
    # grow the pad downwards until it is 0.13 um from the nearest li1 of another net below it
    below = [s for n, v in nets.items() if n != "A" for s in v["shapes"]
             if s[0] == "li1" and s[3] > a_pad[1] and s[1] < a_pad[3] and s[4] <= a_pad[2]]
    top = max(s[4] for s in below)
    assert a_pad[2] - top >= 170, "the intact cell must keep li.3"
    cut = ("li1", a_pad[1], top + 130, a_pad[3], a_pad[2])
    wd = so.SIGNOFF / "faults" / "spacing"
    gds = so.damaged_copy(name, wd / f"{name}.gds", add=[cut])
    m = magic_drc(gds, name, wd / "magic")
    k = klayout_drc(gds, name, wd / "klayout")
    assert any(r == "li.3" for r, _ in m.violations), m.summary()
    assert any(r.endswith("li.3") for r, _ in k.violations), k.summary()


def test_fault_only_contact_removed_fails_lvs():
    """inv_1 with the licons of its nfet drain (output node, n side) removed."""
    name = "itsy_sc__inv_1"
    nets = so.nets_of(name)
    # the li1 column of Y that lies on the n strip (below the channel)
    low = [s for s in nets["Y"]["shapes"] if s[0] == "li1" and s[4] < 1000
           and s not in nets["Y"]["routes"]]
    col = max(low, key=lambda s: (s[3] - s[1]) * (s[4] - s[2]))
    wd = so.SIGNOFF / "faults" / "nocontact"
    gds = so.damaged_copy(name, wd / f"{name}.gds", remove_layer_in=[("licon",) + tuple(col[1:])])
    lay = magic_extract(gds, name, wd, "lvs")
    r = netgen_lvs(lay, VIEWS / "cells" / name / f"{name}.cdl", name, wd)
    assert not r.ok, r.summary()


def test_fault_xor_inner_node_cut_fails_lvs_and_simulation():
    """xor2_1 with the routed wires of its inner node (the NOR output) removed."""
    name = "itsy_sc__xor2_1"
    nets = so.nets_of(name)
    routes = nets["nr"]["routes"]
    assert routes, "the inner node must have routed wires to cut"
    wd = so.SIGNOFF / "faults" / "xor_cut"
    gds = so.damaged_copy(name, wd / f"{name}.gds", remove=[tuple(r) for r in routes])
    lay = magic_extract(gds, name, wd / "lvs", "lvs")
    r = netgen_lvs(lay, VIEWS / "cells" / name / f"{name}.cdl", name, wd / "lvs")
    assert not r.ok, r.summary()
    with pytest.raises((FunctionMismatch, CharacterizationError)):
        so.simulate(DESCS[name], "tt", gds=gds, workdir=wd / "sim")


# -- abutment rule: no diagonal hvtp corner across a shared VPWR edge ----------
# Library rule (docs/row_cells.md): where a row meets the flipped row above it,
# a cell boundary with a hvtp-banded cell below-left and above-right and
# unbanded cells (SDPL, tap, fill) in the other two places is forbidden: the two
# bands touch at one point (hvtp.1/hvtp.2 in the kit's KLayout decks; Magic's
# deck does not see it). The placer keeps one site between them
# (flows/block/vt_corners.tcl); this checks both sides of the rule.
_T, _F1, _F2 = so.TAP, "itsy_sc__fill_1", "itsy_sc__fill_2"
_INV, _AND, _OR = "itsy_sc__inv_1", "itsy_sc__sdpl_and2_1", "itsy_sc__sdpl_or2_1"
# (lower N row, upper FS row); the banded inv_1 below ends where the banded inv_1 above starts
VT_ARRANGEMENTS = {
    "corner": ([_T, _F2, _F2, _F2, _INV, _OR, _T], [_T, _AND, _INV, _F2, _F2, _F2, _F1, _T]),
    # the placer's fix: the lower inv_1 one site further left, a fill_1 in the gap
    "gap": ([_T, _F2, _F2, _F1, _INV, _F1, _OR, _T], [_T, _AND, _INV, _F2, _F2, _F2, _F1, _T]),
}
VT_PITCH = 20.0     # um between the two arrangements, far beyond any rule's reach


def _vt_corner_layout(out: Path) -> dict[str, tuple[float, float]]:
    """Both arrangements in one GDS (top `vt_corner`); returns each one's
    point where the banded inv_1 of the upper row starts (x, shared edge y)."""
    import gdstk
    from itsy_slice.library import write_gds
    cells = {n: so._load(n) for lo, up in VT_ARRANGEMENTS.values() for n in lo + up}
    h = 2.72
    top = gdstk.Cell("vt_corner")
    points = {}
    for k, (case, (lo, up)) in enumerate(VT_ARRANGEMENTS.items()):
        y0 = k * VT_PITCH
        ends, starts = [], {}
        for flip, seq in ((False, lo), (True, up)):
            x = 0.0
            for n in seq:
                c, w = cells[n]
                if flip:
                    top.add(gdstk.Reference(c, (round(x, 3), y0 + 2 * h), x_reflection=True))
                    starts.setdefault(n, round(x, 3))
                else:
                    top.add(gdstk.Reference(c, (round(x, 3), y0)))
                x += w
            ends.append(round(x, 3))
        assert ends[0] == ends[1], f"{case}: rows of unequal width {ends}"
        points[case] = (starts[_INV], y0 + h)
    write_gds(out, [c for c, _ in cells.values()] + [top], top.name)
    return points


def _vt_corner_drc() -> dict:
    def compute(wd: Path) -> dict:
        gds = wd / "vt_corner.gds"
        points = _vt_corner_layout(gds)
        m = magic_drc(gds, "vt_corner", wd / "magic")
        k = klayout_drc(gds, "vt_corner", wd / "klayout")
        out = {"points": points, "summary": {"magic": m.summary(), "klayout": k.summary()}}
        for tool, rep in (("magic", m), ("klayout", k)):
            for case in VT_ARRANGEMENTS:
                y = points[case][1]
                out[f"{case} {tool}"] = [(r, b) for r, b in rep.violations if abs((b[1] + b[3]) / 2 - y) < VT_PITCH / 2]
            if sum(len(out[f"{c} {tool}"]) for c in VT_ARRANGEMENTS) != rep.count:
                raise RuntimeError(f"{tool}: violations outside both arrangements:\n{rep.summary()}")
        return out
    return so.once_per_run("vt_corner", compute)


def _at(point, box, tol=1e-3) -> bool:
    x, y = point
    return box[0] - tol <= x <= box[2] + tol and box[1] - tol <= y <= box[3] + tol


def test_drc_diagonal_hvtp_corner_is_flagged():
    """inv_1 below-left, sdpl_or2 below-right, sdpl_and2 above-left, inv_1
    above-right across the shared N/FS edge: the kit KLayout decks report
    hvtp.1 and hvtp.2 at the corner, nothing else anywhere."""
    d = _vt_corner_drc()
    point = tuple(d["points"]["corner"])
    kl = d["corner klayout"]
    rules = {r for r, _ in kl}
    assert {"mr:hvtp.1", "mr:hvtp.2", "lydrc:hvtp.1"} <= rules, d["summary"]["klayout"]
    assert all(r.endswith(("hvtp.1", "hvtp.2")) and _at(point, b) for r, b in kl), kl
    # Magic's deck misses the corner (why KLayout signs off the block); it may report it, nothing else
    assert all("hvtp" in r and _at(point, b) for r, b in d["corner magic"]), d["corner magic"]


def test_drc_diagonal_hvtp_corner_one_site_gap_is_clean():
    """The same cells with the lower inv_1 one site away (a fill_1 between):
    Magic full and both KLayout decks clean."""
    d = _vt_corner_drc()
    assert d["gap magic"] == [], d["summary"]["magic"]
    assert d["gap klayout"] == [], d["summary"]["klayout"]
