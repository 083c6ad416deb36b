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
