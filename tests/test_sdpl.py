"""SDPL gates: the checks the row-cell sign-off does not already cover.

(DRC, LVS, extracted simulation at tt/ss with full swing, device rules, XOR
and LEF run for every cell, SDPL gates included, in test_cells.py.)
Planted faults: inhibit inputs swapped (LVS and simulation), a logic device
at the wrong Vt (device-rule checker), an SDPL output on another SDPL gate's
source input (invariant checker, with the library's own roles.json).
"""
from __future__ import annotations

from pathlib import Path

import pytest

from itsy_slice import signoff as so
from itsy_slice.cells import sdpl
from itsy_slice.characterize import CharacterizationError, FunctionMismatch
from itsy_slice.invariant import check, load_roles
from itsy_slice.library import BUILD, COMMITTED, VIEWS
from itsy_slice.verify import magic_extract, netgen_lvs
from itsy_slice.views.verilog import evaluate_model

CASES = Path(__file__).parent / "cases" / "sdpl"
INH = "itsy_sc__sdpl_inhibit_tg_1"


@pytest.fixture(scope="module", autouse=True)
def built():
    if not (BUILD / "cells" / ".stamp").exists():
        pytest.fail("the library is not built: run `make lib` (make test does it first)")


# the paper's truth tables (Fig. 1c/f/h/j, Fig. 2b/d/f/h), read off the figures
PAPER = {
    "itsy_sc__sdpl_inhibit_tg_1": "0100", "itsy_sc__sdpl_inhibit_pull_1": "0100",
    "itsy_sc__sdpl_dual_tg_1": "1101", "itsy_sc__sdpl_dual_pull_1": "1101",
    "itsy_sc__sdpl_and2_1": "0001", "itsy_sc__sdpl_or2_1": "0111",
    "itsy_sc__sdpl_andn3_1": "01000000", "itsy_sc__sdpl_orn3_1": "11111101",
    "itsy_sc__sdpl_andp3_1": "01010100", "itsy_sc__sdpl_orp3_1": "11010101",
}


@pytest.mark.parametrize("desc", sdpl.cells(), ids=lambda d: d.name)
def test_verilog_model_matches_paper_truth_table(desc):
    """Outputs for inputs counted up from 0 (A the most significant bit)."""
    n = len(desc.inputs)
    vecs = [{p: (k >> (n - 1 - i)) & 1 for i, p in enumerate(desc.inputs)} for k in range(2 ** n)]
    got = "".join(str(o["Y"]) for o in evaluate_model(desc, vecs))
    assert got == PAPER[desc.name]


def test_source_connected_roles_exported():
    roles = load_roles(COMMITTED / "roles.json")
    for d in sdpl.cells():
        sc = [p for p, r in roles[d.name].pins.items() if getattr(r, "source_connected", False)]
        assert sc == [p.name for p in d.pins if p.source_connected] and len(sc) == 1


def test_invariant_clean_chain_passes():
    roles = load_roles(COMMITTED / "roles.json")
    assert check(CASES / "chain_clean.v", roles, "chain_clean", cmos_driven_inputs={"b"}) == []


def test_fault_sdpl_output_on_sdpl_source_input(tmp_path):
    """Planted fault: the inhibit output rewired straight onto the AND's source input B."""
    roles = load_roles(COMMITTED / "roles.json")
    bad = (CASES / "chain_clean.v").read_text().replace(".B(nt)", ".B(t)")
    f = tmp_path / "chain_bad.v"
    f.write_text(bad.replace("module chain_clean", "module chain_bad"))
    v = check(f, roles, "chain_bad", cmos_driven_inputs={"b"})
    assert len(v) == 1 and "u_inh" in str(v[0]) and "u_and" in str(v[0]), [str(x) for x in v]


def _swapped_inputs_copy(wd: Path) -> Path:
    """The inhibit gate with its A and B pins (shapes and labels) exchanged."""
    import gdstk
    lib = gdstk.read_gds(str(so.cell_gds(INH)))
    cell = [c for c in lib.cells if c.name == INH][0]
    for lb in cell.labels:
        if lb.text in ("A", "B"):
            lb.text = "B" if lb.text == "A" else "A"
    out = wd / f"{INH}.gds"
    from itsy_slice.library import write_gds
    write_gds(out, [cell], INH)
    return out


def test_fault_inhibit_inputs_swapped_fails_lvs_and_simulation():
    wd = so.SIGNOFF / "faults" / "inhibit_swap"
    gds = _swapped_inputs_copy(wd)
    lay = magic_extract(gds, INH, wd / "lvs", "lvs")
    r = netgen_lvs(lay, VIEWS / "cells" / INH / f"{INH}.cdl", INH, wd / "lvs")
    assert not r.ok, r.summary()
    with pytest.raises((FunctionMismatch, CharacterizationError)):
        so.simulate(sdpl.inhibit("tg"), "tt", gds=gds, workdir=wd / "sim")


def test_fault_logic_device_at_wrong_vt_fails_device_rules():
    """The lvtn layer removed over the logic nfet of the inhibit gate: it
    extracts as nfet_01v8, and the device-rule checker names it."""
    gates = {g[0]: g[1:] for g in so.gates_of(INH)}
    x0, y0, x1, y1 = gates["MNL"]
    wd = so.SIGNOFF / "faults" / "wrong_vt"
    gds = so.damaged_copy(INH, wd / f"{INH}.gds", cut=[("lvtn", x0 - 600, y0 - 600, x1 + 600, y1 + 250)])
    c = so.device_rules(sdpl.inhibit("tg"), gds=gds, workdir=wd)
    assert not c.ok
    assert "MNL" in c.detail and "logic" in c.detail and "nfet_01v8_lvt" in c.detail, c.detail
