"""Each capacitance counted once: the rc netlist every bench uses against the C-only one.

For every net of every row cell, sleep cell, slice and compared kit cell, the rc
netlist's total capacitance (to substrate plus coupling, summed over the net's
resistor subnodes) must equal, within 2 %, the total of an independent C-only
extraction of the same GDS (scripts/magic/extract.tcl, mode c, its own run).

Planted: Magic's own extresist netlist (the old recipe, coupling counted twice)
must fail; the rc netlist with one coupling capacitor dropped must fail.
Flat against hierarchical: the macro's benches use a flat extraction; a
hierarchical one must agree with it on every signal net.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from itsy_slice.capcheck import TOLERANCE, WORK, cases, extract_pair, gds_of
from itsy_slice.verify import magic_extract
from itsy_slice.verify.parasitics import compare_totals, net_totals, parse

CASES = [c for c in cases() if c[0] != "macro"]


def _extract(kind: str, name: str, workdir=WORK):
    rc, c, _ = extract_pair(kind, name, workdir)
    return rc, c, workdir / kind / name


@pytest.mark.parametrize("kind,name", CASES, ids=[n for _, n in CASES])
def test_rc_counts_each_capacitance_once(kind, name):
    rc, c, _ = _extract(kind, name)
    errs = compare_totals(c, rc, TOLERANCE)
    assert not errs, f"{name}: rc total capacitance differs from the C-only extraction:\n" + "\n".join(errs)
    assert rc.resistors or kind in ("row", "sleep"), f"{name}: the rc netlist has no resistor network"


# ------------------------------------------------------------------ planted faults
@pytest.mark.parametrize("kind,name", [("row", "itsy_sc__nand2_1"), ("row", "itsy_sc__sdpl_or2_1"),
                                       ("slice", "itsy_fa_slice")])
def test_planted_double_counted_recipe_fails(kind, name):
    """Magic's extresist netlist as it is (the recipe before issue 24) counts coupling twice."""
    _, c, wd = _extract(kind, name, WORK / "planted_double")
    raw = parse((wd / "rc" / "rc_parts" / "extresist" / f"{name}.rc.spice").read_text(), "extresist")
    errs = compare_totals(c, raw, TOLERANCE)
    assert errs, f"{name}: the double-counting recipe passed the 2 % check"
    assert any(re.match(r"net \S+: .*\(\+", e) for e in errs), errs   # too much, not too little


@pytest.mark.parametrize("kind,name", [("row", "itsy_sc__nand2_1"), ("slice", "itsy_fa_slice")])
def test_planted_dropped_coupling_cap_fails(kind, name):
    """The rc netlist less its largest coupling capacitor: both of its nets must be named, short."""
    rc, c, _ = _extract(kind, name, WORK / "planted_dropped")
    sub = {"VNB", "VGND"}
    coupling = [k for k, (a, b, _) in enumerate(rc.caps) if not ({a, b} & sub)]
    k = max(coupling, key=lambda i: rc.caps[i][2])
    a, b, val = rc.caps.pop(k)
    errs = compare_totals(c, rc, TOLERANCE)
    named = {re.match(r"net (\S+):", e).group(1) for e in errs}
    assert errs and all("(-" in e for e in errs), f"{name}: dropping {a}-{b} {val:.3g} F went unseen: {errs}"
    assert {re.sub(r"\.[tn]\d+$", "", a), re.sub(r"\.[tn]\d+$", "", b)} <= {re.sub("#$", "", n) for n in named} | named


@pytest.mark.xdist_group("parasitics_gate_edges")   # one worker: the four cases share one extraction folder
@pytest.mark.parametrize("factor,caught", [(1.019, False), (1.021, True), (0.981, False), (0.979, True)])
def test_two_percent_gate_on_each_side(factor, caught):
    """Every capacitor touching net Y (nand2_1) scaled: just inside 2 % passes, just past it fails."""
    rc, c, _ = _extract("row", "itsy_sc__nand2_1", WORK / "gate_edges")
    base = re.compile(r"^Y(\.[tn]\d+)?$")
    rc.caps = [(a, b, v * factor if (base.match(a) or base.match(b)) else v) for a, b, v in rc.caps]
    errs = compare_totals(c, rc, TOLERANCE)
    assert any(e.startswith("net Y:") for e in errs) is caught, errs


# ------------------------------------------------------------------ flat against hierarchical
def test_slice_is_one_flat_cell():
    """The slice is drawn as one cell, so its hierarchical and flat extractions are one and the same."""
    import gdstk
    for name in ("itsy_fa_slice", "itsy_fa_slice_odd"):
        lib = gdstk.read_gds(str(gds_of("slice", name)))
        assert [c.name for c in lib.cells] == [name] and not lib.cells[0].references, name


def _macro_gds() -> Path:
    p = gds_of("macro", "itsy_rca8")
    assert p.is_file(), f"{p} missing: build the macro first (python -m itsy_slice.macro)"
    return p


@pytest.mark.xdist_group("parasitics_macro")
def test_macro_rc_counts_each_capacitance_once():
    _macro_gds()
    rc, c, _ = extract_pair("macro", "itsy_rca8")
    errs = compare_totals(c, rc, TOLERANCE)
    assert not errs, "itsy_rca8:\n" + "\n".join(errs)
    models = {[t for t in d if "=" not in t][-1] for d in rc.devices}
    assert all(m.startswith("sky130_fd_pr__") for m in models), f"the macro's rc netlist is not flat: it calls {models}"


@pytest.mark.xdist_group("parasitics_macro")
def test_macro_flat_against_hierarchical():
    """Signal nets of the hierarchical extraction (slices extracted as placed) equal the flat one's.

    Names: the flat copy calls a slice's net <instance>.<label>, the hierarchical
    netlist <instance>/<label>; unlabelled nets have names of different frames and
    are left out.  The supplies are left out too: the hierarchical extraction
    gives VPWR 4.6 % and VGND 7 % more (VPWR-VGND 53.6 fF against 48.0 fF flat),
    the substrate under abutting slices counted from each side; the benches use
    the flat one.
    """
    gds, wd = _macro_gds(), WORK / "macro" / "itsy_rca8"
    flat = parse(magic_extract(gds, "itsy_rca8", wd / "c", "c").read_text(), "flat")
    hier = parse(magic_extract(gds, "itsy_rca8", wd / "c_hier", "c", flatten=False).read_text(), "hier")
    hier.caps = [(a.replace("/", "."), b.replace("/", "."), v) for a, b, v in hier.caps]
    f, h = net_totals(flat, flat.nodes() | hier.nodes()), net_totals(hier, flat.nodes() | hier.nodes())
    supplies = {"VPWR", "VGND"}
    signals = sorted(n for n in set(f) & set(h) if n not in supplies and not re.search(r"(^|\.)a_\d+_\d+#$", n))
    assert len(signals) >= 20, f"only {len(signals)} named signal nets in both: {signals}"
    bad = [f"{n}: flat {f[n] * 1e15:.4g} fF, hierarchical {h[n] * 1e15:.4g} fF" for n in signals
           if abs(h[n] - f[n]) > TOLERANCE * f[n] + 1e-18]
    assert not bad, "hierarchical extraction moves capacitance between signal nets:\n" + "\n".join(bad)


def test_every_record_stands_on_this_extraction():
    """Every committed Liberty measurement and bench record, and every Liberty file, names the
    extraction it was measured on, and it is this one (a record made on another fails)."""
    import json
    from itsy_slice.verify.parasitics import RECIPE
    root = Path(__file__).resolve().parents[1] / "lib"
    records = sorted(root.glob("itsy_s*/liberty/json/*.json"))
    assert len(records) >= 48, records
    for p in records:
        assert json.loads(p.read_text()).get("extraction") == RECIPE, p
    for p in sorted(root.glob("itsy_sc/liberty/bench/*.json")):
        assert {r.get("extraction") for r in json.loads(p.read_text()).values()} == {RECIPE}, p
    libs = sorted(root.glob("itsy_s*/liberty/*.lib"))
    assert len(libs) == 6 and all(f"Netlist: {RECIPE}." in p.read_text() for p in libs), libs
