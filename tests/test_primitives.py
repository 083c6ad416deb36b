"""Device primitives: the sweep is DRC-clean in both decks, FETs pass LVS
against hand-written schematics, bad input is a clear error, planted faults
are caught, and the geometry follows the technology table.

The hand-written schematics are tests/cases/primitives/<cell>.spice (one
.subckt per LVS variant, written from the intended device, not from the
layout).  Magic, netgen, KLayout and $PDK_ROOT must be installed: a missing
tool fails with ToolMissing, never skips.  Scratch goes to
build/test_primitives/.
"""
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk
import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "primitives"
SCRATCH = REPO / "build" / "test_primitives"

# module-scoped fixtures share one workdir: keep this file on one xdist worker
pytestmark = pytest.mark.xdist_group("primitives")

try:
    import itsy_slice  # noqa: F401
except ModuleNotFoundError:      # not pip-installed: use the checkout
    sys.path.insert(0, str(REPO / "src"))

from itsy_slice.primitives import Gate, fet, fet_row, tap, via_stack  # noqa: E402
from itsy_slice.primitives.canvas import Canvas, Rect  # noqa: E402
from itsy_slice.primitives.sweep import (DEVICES, TOP, VIA_STACKS, Variant,  # noqa: E402
                                         default_variants, draw_variant, fet_name, write_gds,
                                         write_sweep)
from itsy_slice.tech import DEFAULT_TABLE, default_tech, load_tech  # noqa: E402
from itsy_slice.verify import klayout_drc, magic_drc, magic_extract, netgen_lvs  # noqa: E402

WORKERS = max(2, min(4, os.cpu_count() or 1))

# LVS variants: a representative subset of the sweep's FETs (21 of 150).
# Every device type appears with its minimum W and with 5 um, with 1, 2 and
# 4 fingers, and with gate contacts above and below; plus a long channel
# (L 1 um) n and p device, a 3-high series stack with shared uncontacted
# diffusion and mixed contact sides, two gates with a contacted middle
# region, and two gates sharing one net (bridged pads).  The other W values
# (0.65, 1.5) use the same code paths as the ones listed: the licon count
# per column is the only thing W changes, and 0.42/0.65/1.5/5 are all here.
LVS_CASES = [
    "nfet_01v8_w0p42_l0p15_f1_top",
    "nfet_01v8_w5_l0p15_f1_bottom",
    "nfet_01v8_w0p42_l0p15_f2_bottom",
    "nfet_01v8_w5_l0p15_f4_top",
    "nfet_01v8_w1_l1_f2_top",
    "nfet_01v8_lvt_w0p42_l0p35_f1_top",
    "nfet_01v8_lvt_w0p65_l0p35_f2_top",
    "nfet_01v8_lvt_w5_l0p35_f4_bottom",
    "pfet_01v8_w0p42_l0p15_f1_bottom",
    "pfet_01v8_w5_l0p15_f2_top",
    "pfet_01v8_w1p5_l0p15_f4_top",
    "pfet_01v8_w1_l1_f2_top",
    "pfet_01v8_lvt_w0p42_l0p35_f4_top",
    "pfet_01v8_lvt_w0p65_l0p35_f2_bottom",
    "pfet_01v8_lvt_w5_l0p35_f1_bottom",
    "pfet_01v8_hvt_w0p42_l0p15_f2_top",
    "pfet_01v8_hvt_w0p65_l0p15_f1_top",
    "pfet_01v8_hvt_w5_l0p15_f4_bottom",
    "nfet_01v8_stack3",
    "pfet_01v8_stack2_mid",
    "pfet_01v8_lvt_pair_samegate",
]


def _fresh(path: Path) -> Path:
    shutil.rmtree(path, ignore_errors=True)
    path.mkdir(parents=True)
    return path


@pytest.fixture
def workdir(request):
    name = "".join(c if c.isalnum() or c in "._-" else "_" for c in request.node.name)
    return _fresh(SCRATCH / name)


@pytest.fixture(scope="module")
def sweep_gds():
    return write_sweep(_fresh(SCRATCH / "sweep") / "primitives.gds")


def _variant(name: str) -> Variant:
    for v in default_variants():
        if v.name == name:
            return v
    raise KeyError(name)


def _write_cells(path: Path, cells: dict[str, Canvas], top: str | None = None) -> Path:
    """Canvases as cells of one GDS, optionally under a top cell placing them in a row."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    placed = gdstk.Cell(top) if top else None
    x = 0
    for name, c in cells.items():
        cell = c.to_cell(name)
        lib.add(cell)
        if placed is not None:
            x0, y0, x1, _ = c.bbox()
            placed.add(gdstk.Reference(cell, ((x - x0) / 1000, -y0 / 1000)))
            x += x1 - x0 + 3000
    if placed is not None:
        lib.add(placed)
    return write_gds(lib, path)


# ------------------------------------------------------------ the sweep itself

def test_sweep_covers_every_variant_in_one_top_cell(sweep_gds):
    variants = default_variants()
    fets = [v.args for v in variants if v.kind == "fet"]
    for dev in DEVICES:
        mine = [a for a in fets if a["device"] == dev]
        assert {a["w"] for a in mine} >= {420, 5000}, dev
        assert {a["fingers"] for a in mine} >= {1, 2, 4}, dev
        assert {a["gate_contact"] for a in mine} >= {"top", "bottom"}, dev
        assert any(v.kind == "stack" and v.args["device"] == dev for v in variants), dev
    assert {(v.args["bottom"], v.args["top"]) for v in variants if v.kind == "via"} == set(VIA_STACKS)
    assert {v.args["kind"] for v in variants if v.kind == "tap"} == {"ptap", "ntap"}
    lib = gdstk.read_gds(str(sweep_gds))
    top = next(c for c in lib.cells if c.name == TOP)
    assert sorted(r.cell.name for r in top.references) == sorted(v.name for v in variants)


def test_sweep_magic_drc_clean(sweep_gds):
    report = magic_drc(sweep_gds, TOP, SCRATCH / "sweep" / "magic")
    assert report.ok, report.summary()


def test_sweep_klayout_drc_clean(sweep_gds):
    report = klayout_drc(sweep_gds, TOP, SCRATCH / "sweep" / "klayout")
    assert report.ok, report.summary()


# ------------------------------------------------------------------------ LVS

def _lvs(gds: Path, cell: str, schematic: Path, work: Path):
    net = magic_extract(gds, cell, work / "extract")
    return netgen_lvs(net, schematic, cell, work / "lvs")


def test_lvs_cases_cover_the_issue():
    assert sorted(p.stem for p in CASES.glob("*.spice")) == sorted(LVS_CASES)
    fets = [_variant(n).args for n in LVS_CASES if _variant(n).kind == "fet"]
    for dev in DEVICES:
        mine = [a for a in fets if a["device"] == dev]
        assert {a["w"] for a in mine} >= {420, 5000}, dev
        assert {a["fingers"] for a in mine} == {1, 2, 4}, dev
        assert {a["gate_contact"] for a in mine} == {"top", "bottom"}, dev


def test_fet_lvs_against_hand_written_schematics(sweep_gds):
    work = _fresh(SCRATCH / "lvs")
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {n: pool.submit(_lvs, sweep_gds, n, CASES / f"{n}.spice", work / n) for n in LVS_CASES}
        reports = {n: j.result() for n, j in jobs.items()}
    bad = [r.summary() for r in reports.values() if not r.ok]
    assert not bad, "\n".join(bad)


def test_netlist_lines_use_kit_names_and_um():
    c = fet("pfet_01v8_hvt", 1000, 150, fingers=2)
    assert [d.cdl(str(i)) for i, d in enumerate(c.devices)] == [
        "X0 S G D B sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
        "X1 D G S B sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
    ]


# ---------------------------------------------------------------- bad input

@pytest.mark.parametrize("call, pattern", [
    (lambda: fet("nfet_01v8", 400, 150),
     r"sky130_fd_pr__nfet_01v8 W = 0\.4 um is below the minimum 0\.42 um \(difftap\.2\)"),
    (lambda: fet("pfet_01v8_hvt", 415, 150),
     r"sky130_fd_pr__pfet_01v8_hvt W = 0\.415 um is below the minimum 0\.42 um \(difftap\.2\)"),
    (lambda: fet("nfet_01v8_lvt", 420, 300),
     r"sky130_fd_pr__nfet_01v8_lvt L = 0\.3 um is below the minimum 0\.35 um \(poly\.1b\)"),
    (lambda: fet("pfet_01v8_lvt", 1000, 150),
     r"sky130_fd_pr__pfet_01v8_lvt L = 0\.15 um is below the minimum 0\.35 um \(poly\.1b\)"),
    (lambda: fet("nfet_01v8", 420, 140),
     r"sky130_fd_pr__nfet_01v8 L = 0\.14 um is below the minimum 0\.15 um \(poly\.1a\)"),
    (lambda: fet("nfet_01v8", 422, 150),
     r"sky130_fd_pr__nfet_01v8 W = 0\.422 um is off the 5 nm grid \(x\.1\)"),
    (lambda: fet("nfet_03v3", 420, 150), r"unknown device type 'nfet_03v3'; known: nfet_01v8"),
    (lambda: fet("nfet_01v8", 420, 150, fingers=0), r"nfet_01v8: fingers must be a whole number >= 1, got 0"),
    (lambda: fet("nfet_01v8", 420, 150, fingers=2.0), r"nfet_01v8: fingers must be a whole number >= 1, got 2\.0"),
    (lambda: fet("pfet_01v8", 420, 150, gate_contact="left"),
     r"pfet_01v8: gate_contact must be 'top', 'bottom' or None, got 'left'"),
    (lambda: fet_row("nfet_01v8", 420, 150, [], ["A"]), r"nfet_01v8: a FET row needs at least one gate, got 0"),
    (lambda: fet_row("nfet_01v8", 420, 150, [Gate("A", "side")], ["X", "Y"]),
     r"gate contact must be top, bottom or None, got 'side'"),
    (lambda: via_stack("met1", "li1"), r"via_stack: top 'li1' must be above bottom 'met1'"),
    (lambda: via_stack("li1", "met4"), r"via_stack: layers must be among"),
    (lambda: tap("ptap", 400), r"ptap width 400 nm < 410 nm \(licon\.1 \+ 2 x licon\.7\)"),
    (lambda: tap("xtap", 1000), r"tap kind must be 'ptap' or 'ntap', got 'xtap'"),
])
def test_bad_input_is_a_clear_value_error(call, pattern):
    with pytest.raises(ValueError, match=pattern):
        call()


def test_failing_variant_writes_nothing(workdir):
    good = _variant("nfet_01v8_w0p42_l0p15_f1_top")
    bad = Variant(fet_name("nfet_01v8", 400, 150, 1, "top"), "fet",
                  dict(device="nfet_01v8", w=400, l=150, fingers=1, gate_contact="top"))
    out = workdir / "primitives.gds"
    with pytest.raises(ValueError, match=r"W = 0\.4 um is below the minimum 0\.42 um \(difftap\.2\)"):
        write_sweep(out, [good, bad])
    assert list(workdir.iterdir()) == []
    # an earlier good output stays as it was
    write_sweep(out, [good])
    before = out.read_bytes()
    with pytest.raises(ValueError):
        write_sweep(out, [good, bad])
    assert out.read_bytes() == before
    assert [p.name for p in workdir.iterdir()] == ["primitives.gds"]


# ------------------------------------------------------------ planted faults

def _replace(c: Canvas, old, new) -> Canvas:
    """A copy of canvas c with rect `old` replaced by `new` (None: removed)."""
    copy = Canvas(c.tech)
    copy.place(c, prefix="")
    i = copy.rects.index(old)
    if new is None:
        del copy.rects[i]
    else:
        copy.rects[i] = new
    return copy


def _li_fault() -> Canvas:
    """2-finger nfet whose source bar is moved 20 nm towards the drain column: li.3 - 20."""
    t = default_tech()
    c = draw_variant(_variant("nfet_01v8_w0p65_l0p15_f2_top"))
    bar = c.port("S")
    drain = c.port("sd1")
    assert drain.y0 - bar.y1 == t.rule("li.3")          # the clean one sits exactly at the rule
    return _replace(c, bar, bar.moved(0, 20))


def _poly_fault() -> Canvas:
    """Two gates with separate pads above: pad of gate 1 widened 25 nm towards pad 0: poly.2 - 25."""
    t = default_tech()
    c = draw_variant(_variant("nfet_01v8_stack2_mid"))
    p0, p1 = c.port("gpoly0"), c.port("gpoly1")
    assert p1.x0 - p0.x1 == t.rule("poly.2")             # the clean one sits exactly at the rule
    return _replace(c, p1, Rect(p1.layer, p1.x0 - 25, p1.y0, p1.x1, p1.y1))


def test_planted_spacing_faults_fail_both_drc_decks(workdir):
    cells = {"clean": draw_variant(_variant("nfet_01v8_w0p65_l0p15_f2_top")),
             "li_fault": _li_fault(), "poly_fault": _poly_fault()}
    # the damaged copies sit as subcells of a top, as in the sweep: this also
    # shows both tools look inside the cells a top cell places
    gds = _write_cells(workdir / "faults.gds", cells, top="fault_top")
    with ThreadPoolExecutor(2) as pool:
        jm = pool.submit(magic_drc, gds, "fault_top", workdir / "magic")
        jk = pool.submit(klayout_drc, gds, "fault_top", workdir / "klayout")
        magic, kl = jm.result(), jk.result()
    # x extent of each placed cell in um (placed left to right, 3 um apart)
    spans, x = {}, 0
    for name, c in cells.items():
        x0, _, x1, _ = c.bbox()
        spans[name] = (x / 1000, (x + x1 - x0) / 1000)
        x += x1 - x0 + 3000

    def where(report, rule):
        hits = []
        for r, (bx0, _, bx1, _) in report.violations:
            if r.split(":")[-1] == rule:
                hits += [n for n, (a, b) in spans.items() if a - 1e-6 <= bx0 and bx1 <= b + 1e-6]
        return set(hits)

    for report in (magic, kl):
        assert where(report, "li.3") == {"li_fault"}, report.summary()
        assert where(report, "poly.2") == {"poly_fault"}, report.summary()
        assert {r.split(":")[-1] for r, _ in report.violations} == {"li.3", "poly.2"}, report.summary()
    assert {r.split(":")[0] for r, _ in kl.violations} == {"mr", "lydrc"}, kl.summary()


def test_fet_without_source_contact_fails_lvs(workdir):
    name = "nfet_01v8_w0p42_l0p15_f1_top"
    c = draw_variant(_variant(name))
    src = c.port("sd0")
    licons = [r for r in c.rects if r.layer == "licon"
              and src.x0 <= r.x0 and r.x1 <= src.x1 and src.y0 <= r.y0 and r.y1 <= src.y1]
    assert len(licons) == 1
    broken = _replace(c, licons[0], None)
    gds = _write_cells(workdir / "nocontact.gds", {name: broken})
    report = _lvs(gds, name, CASES / f"{name}.spice", workdir)
    assert not report.ok, report.summary()


# ------------------------------------------------ geometry follows the table

def _table_with(tmp_path: Path, rule: str, value: int):
    text = DEFAULT_TABLE.read_text()
    pattern = rf'^("{re.escape(rule)}"\s*=\s*)(\d+)'
    new, n = re.subn(pattern, rf"\g<1>{value}", text, flags=re.M)
    assert n == 1, f"rule {rule} not found once in {DEFAULT_TABLE}"
    path = tmp_path / "sky130.toml"
    path.write_text(new)
    return load_tech(path)


def _polys(c: Canvas):
    """The gate fingers (poly crossing the strip at y = 0), left to right."""
    return sorted((r for r in c.rects if r.layer == "poly" and r.y0 < 0 < r.y1), key=lambda r: r.x0)


@pytest.mark.parametrize("rule, delta", [("poly.2", 40), ("licon.11", 20), ("li.3", 30)])
def test_geometry_follows_the_table(tmp_path, rule, delta):
    base = default_tech()
    changed = _table_with(tmp_path, rule, base.rule(rule) + delta)
    assert changed.rule(rule) == base.rule(rule) + delta

    def measure(t):
        if rule == "poly.2":      # uncontacted region between two series gates
            c = fet_row("nfet_01v8", 420, 150, [Gate("A", None), Gate("B", None)], ["X", "M", "Y"],
                        [True, False, True], tech=t)
            g0, g1 = _polys(c)
            return g1.x0 - g0.x1
        if rule == "licon.11":    # diffusion edge to first gate: licon.5c + licon.1 + licon.11
            c = fet("nfet_01v8", 420, 150, tech=t)
            return _polys(c)[0].x0 - c.bbox(("diff",))[0]
        c = fet("nfet_01v8", 1000, 150, fingers=2, tech=t)   # li.3: source bar to drain column
        return c.port("sd1").y0 - c.port("S").y1

    assert measure(changed) - measure(base) == delta
    assert measure(changed) == {"poly.2": changed.rule("poly.2"),
                                "licon.11": changed.rule("licon.5c") + changed.rule("licon.1")
                                + changed.rule("licon.11"),
                                "li.3": changed.rule("li.3")}[rule]
