"""Channel router (itsy_slice.route.channel) on the problems in tests/cases/channel.

Every routed case is written to GDS with its pin stubs and supply straps,
and checked by
  * Magic DRC (full) and both KLayout decks, on one GDS holding all cases;
  * connectivity read back from the GDS by KLayout (LayoutToNetlist) and by
    Magic's extraction: each net's pins on one extracted net, no two nets or
    a strap on one (wire-only layouts leave netgen nothing to compare);
  * track count against the channel density (the lower bound).
Planted faults (a met2 bridge between two nets, a via removed, a trunk
brought too close) must be caught.  heldout_* cases were written before the
router and not used while developing it.  A missing tool makes the tests
fail (ToolMissing), never skip.  Outputs go to build/test_channel/.
"""
import importlib.util
import json
import shutil
import sys
import time
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "channel"
BUILD = REPO / "build" / "test_channel"

try:
    import itsy_slice.route.channel  # noqa: F401
except ModuleNotFoundError:      # not pip-installed: use the checkout
    sys.path.insert(0, str(REPO / "src"))

import gdstk  # noqa: E402

from itsy_slice.primitives.canvas import Rect  # noqa: E402
from itsy_slice.route.channel import (Channel, ChannelError, Pin, channel_from_json,  # noqa: E402
                                      geometry, main, route_channel)
from itsy_slice.route.channel_check import (klayout_problems, magic_problems,  # noqa: E402
                                            to_canvas, write_canvas)
from itsy_slice.tech import default_tech, load_tech  # noqa: E402
from itsy_slice.verify import klayout_drc, magic_drc, magic_extract  # noqa: E402

pytestmark = pytest.mark.xdist_group("channel")

CASE_FILES = sorted(CASES.glob("*.json"))
DATA = {p.stem: json.loads(p.read_text()) for p in CASE_FILES}
ROUTED = sorted(n for n, d in DATA.items() if d["expect"] == "routed")
FAILING = sorted(n for n, d in DATA.items() if d["expect"] == "error")
TOP = "channel_cases"


def _straps(data: dict) -> list[str]:
    return [k.get("net", f"STRAP{i}") for i, k in enumerate(data.get("keep_out", []))]


@pytest.fixture(scope="module")
def routed():
    """Route every case expected to route; write each to its own GDS and all
    of them, side by side, into one GDS for DRC."""
    shutil.rmtree(BUILD, ignore_errors=True)
    BUILD.mkdir(parents=True)
    out = {}
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = gdstk.Cell(TOP)
    x = 0
    lines = ["case                 nets  tracks  nonempty  available  density  ratio  jogs  route_s"]
    for name in ROUTED:
        t0 = time.perf_counter()
        route = route_channel(channel_from_json(DATA[name]))
        dt = time.perf_counter() - t0
        canvas, terms = to_canvas(route, _straps(DATA[name]))
        gds = write_canvas(canvas, BUILD / name / f"{name}.gds", name)
        out[name] = (route, canvas, terms, gds)
        cell = canvas.to_cell(name)
        lib.add(cell)
        x0, _, x1, _ = canvas.bbox()
        top.add(gdstk.Reference(cell, ((x - x0) / 1000, 0)))
        x += x1 - x0 + 5000
        lines.append(f"{name:20s} {len(route.nets):5d} {route.tracks:7d} {route.tracks_nonempty:9d} "
                     f"{route.tracks_available:10d} {route.density:8d} "
                     f"{route.tracks_nonempty / route.density:6.2f} "
                     f"{sum(map(len, route.jogs.values())):5d} {dt:8.3f}")
    lib.add(top)
    combined = BUILD / f"{TOP}.gds"
    lib.write_gds(str(combined))
    (BUILD / "tracks_vs_density.txt").write_text("\n".join(lines) + "\n")
    print("\n" + "\n".join(lines))
    return out, combined


def test_cases_are_what_the_generator_writes():
    spec = importlib.util.spec_from_file_location("make_channel_cases", CASES / "make_cases.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    made = {c["name"]: c for c in mod.cases()}
    assert sorted(made) == sorted(DATA)
    for name, case in made.items():
        assert json.loads(json.dumps(case)) == DATA[name], f"{name}.json differs from make_cases.py"
    # the suite holds what the task asks for
    assert len(DATA) >= 6 and sum(n.startswith("heldout_") for n in DATA) >= 3
    assert any(d.get("keep_out") for d in DATA.values())
    assert "dev_cycle" in FAILING and "dev_unroutable" in FAILING


# ---------------------------------------------------------------- sign-off of the routed cases

def test_magic_drc_clean(routed):
    _, combined = routed
    rep = magic_drc(combined, TOP, BUILD / "drc_magic")
    assert rep.ok, rep.summary()


def test_klayout_drc_clean(routed):
    _, combined = routed
    rep = klayout_drc(combined, TOP, BUILD / "drc_klayout")
    assert rep.ok, rep.summary()


@pytest.mark.parametrize("name", ROUTED)
def test_connectivity_klayout(routed, name):
    route, _, terms, gds = routed[0][name]
    assert klayout_problems(gds, name, terms) == []


@pytest.mark.parametrize("name", ROUTED)
def test_connectivity_magic(routed, name):
    route, _, terms, gds = routed[0][name]
    spice = magic_extract(gds, name, BUILD / name / "magic")
    ext = BUILD / name / "magic" / f"{name}.ext"
    assert magic_problems(ext, spice, terms) == []


@pytest.mark.parametrize("name", ROUTED)
def test_tracks_against_density(routed, name):
    route = routed[0][name][0]
    assert route.density >= 1
    assert route.tracks_nonempty >= route.density, "fewer tracks than the density: impossible"
    assert route.tracks <= route.tracks_available
    # every track holds a trunk of one net at most at any x (left-edge invariant)
    geo = route.geometry
    by_track = {}
    for s, t in route.segments.items():
        by_track.setdefault(t, []).append(s)
    for t, segs in by_track.items():
        for i, a in enumerate(segs):
            for b in segs[i + 1:]:
                if a.net != b.net:
                    assert a.xr + geo.trunk_space <= b.xl or b.xr + geo.trunk_space <= a.xl, (t, a, b)


@pytest.mark.parametrize("name", [n for n in ROUTED if DATA[n].get("keep_out")])
def test_straps_untouched(routed, name):
    """No router shape on a strap's layer comes within that layer's spacing of it."""
    route = routed[0][name][0]
    space = {"met2": default_tech().rule("m2.2"), "met3": default_tech().rule("m3.2")}
    for k in route.channel.keep_out:
        s = space[k.layer]
        for r in route.rects:
            if r.layer == k.layer:
                apart = (r.x1 + s <= k.x0 or k.x1 + s <= r.x0 or r.y1 + s <= k.y0 or k.y1 + s <= r.y0)
                assert apart, f"{r} is on or too close to the strap {k}"


# ---------------------------------------------------------------- clean errors

@pytest.mark.parametrize("name", FAILING)
def test_error_cases(name, tmp_path):
    data = DATA[name]
    with pytest.raises(ChannelError) as err:
        route_channel(channel_from_json(data))
    msg = str(err.value)
    for word in data["error_words"]:
        assert word in msg, f"{word!r} not in: {msg}"
    # the CLI reports it and writes nothing
    out = tmp_path / "out.gds"
    assert main([str(CASES / f"{name}.json"), str(out)]) == 1
    assert not out.exists() and not list(tmp_path.iterdir())


def _ch(pins, **kw):
    args = dict(x0=0, x1=6000, y_bottom=0, y_top=4000, pins=pins, name="t")
    args.update(kw)
    return Channel(**args)


@pytest.mark.parametrize("channel, words", [
    (_ch([Pin("a", "top", 1500), Pin("b", "top", 1900), Pin("a", "bottom", 3000),
          Pin("b", "bottom", 4000)]), ["top pins", "'a'", "'b'", "400 nm"]),
    (_ch([Pin("a", "top", 1500)]), ["single pin", "a"]),
    (_ch([Pin("a", "top", 1502), Pin("a", "bottom", 3000)]), ["off the 5 nm grid", "'a'"]),
    (_ch([Pin("a", "top", 100), Pin("a", "bottom", 3000)]), ["outside", "'a'"]),
    (_ch([Pin("a", "left", y=3000), Pin("a", "top", 3000)]), ["not a track centre", "'a'"]),
    (_ch([Pin("a", "left", track=40), Pin("a", "top", 3000)]), ["track 40 does not exist", "'a'"]),
    (_ch([Pin("a", "top", 1500, layer="met2"), Pin("a", "bottom", 3000)]), ["met2", "branch layer met3"]),
    (_ch([Pin("a", "top", 1500), Pin("a", "bottom", 1500)],
         keep_out=[Rect("met3", 1400, 1000, 1600, 2000)]), ["'a'", "keep-out met3"]),
    (_ch([Pin("a", "top", 1500), Pin("a", "bottom", 3000)],
         keep_out=[Rect("met1", 0, 0, 100, 100)]), ["met1", "routing layers"]),
    (_ch([Pin("a", "top", 1500), Pin("a", "bottom", 3000)], trunk_layer="met3"), ["both met3"]),
    # the only tracks are covered by a met2 strap across the channel
    (_ch([Pin("a", "top", 1500), Pin("a", "bottom", 3000)], y_top=1500,
         keep_out=[Rect("met2", 0, 500, 6000, 1000)]), ["needs 3 tracks but holds 1", "nets a"]),
    # a met3 block under a top pin leaves its branch no track to reach
    (_ch([Pin("a", "top", 1500), Pin("a", "top", 3000)],
         keep_out=[Rect("met3", 1400, 0, 1600, 3000)]), ["no track", "a (x 1500..3000", "keep-out met3"]),
    (_ch([Pin("a", "left", track=0), Pin("a", "right", track=1)]), ["'a'", "no pin column"]),
])
def test_bad_channels_are_named(channel, words):
    with pytest.raises(ChannelError) as err:
        route_channel(channel)
    for w in words:
        assert w in str(err.value), f"{w!r} not in: {err.value}"


def test_geometry_follows_the_rule_table(tmp_path):
    t = default_tech()
    g = geometry(t)
    assert g.trunk_w == t.rule("via2.1a") + 2 * t.rule("via2.4")
    assert g.pitch == g.trunk_w + t.rule("m2.2")
    assert g.branch_w == t.rule("via2.1a") + 2 * t.rule("m3.4")
    assert g.gap * g.pitch >= 2 * g.branch_pad + t.rule("m3.2")
    assert (g.margin + g.branch_pad) * g.branch_w >= t.rule("m3.6")
    # a copy of the table with a wider met2 spacing moves the tracks apart
    text = t.path.read_text().replace('"m2.2" = 140', '"m2.2" = 200')
    copy = tmp_path / "wide.toml"
    copy.write_text(text)
    g2 = geometry(load_tech(copy))
    assert g2.pitch == g.pitch + 60


def test_straight_net_and_single_column(tmp_path):
    """A net with one top and one bottom pin in line is one straight branch."""
    ch = _ch([Pin("a", "top", 3000), Pin("a", "bottom", 3000), Pin("b", "top", 1500),
              Pin("b", "top", 4500)])
    r = route_channel(ch)
    assert r.straight == ["a"]
    assert r.nets["a"] == [Rect("met3", 3000 - r.geometry.branch_w // 2, 0,
                                3000 + r.geometry.branch_w // 2, 4000)]


# ---------------------------------------------------------------- planted faults

def _adjacent_pair(route):
    """Two segments of different nets on adjacent tracks that overlap in x by a margin."""
    for a, ta in sorted(route.segments.items(), key=lambda kv: (kv[1], kv[0].l)):
        for b, tb in route.segments.items():
            if tb == ta + 1 and a.net != b.net and max(a.xl, b.xl) + 600 < min(a.xr, b.xr):
                return a, ta, b, tb
    raise AssertionError("no adjacent pair of trunks to plant a fault between")


@pytest.fixture(scope="module")
def faults(routed):
    """Three broken copies of dev_plain, each in its own cell of one GDS."""
    route = routed[0]["dev_plain"][0]
    geo = route.geometry
    a, ta, b, tb = _adjacent_pair(route)
    x = max(a.xl, b.xl) + 300
    ya, yb = route.track_y[ta], route.track_y[tb]
    hw = geo.trunk_w // 2
    cells = {}
    # 1. a met2 bridge between the two trunks
    c, terms = to_canvas(route)
    c.rect("met2", x, yb, x + 140, ya)
    cells["fault_bridge"] = (c, terms, (a.net, b.net))
    # 2. one via of a net with two or more pins removed
    c, terms = to_canvas(route)
    via = next(r for r in c.rects if r.layer == "via2")
    c.rects.remove(via)
    cells["fault_novia"] = (c, terms, via)
    # 3. net a's trunk grown towards b's, leaving 100 nm of met2 between them
    c, terms = to_canvas(route)
    gap = 100
    c.rect("met2", x, yb + hw + gap, x + 300, ya)
    cells["fault_spacing"] = (c, terms, gap)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = gdstk.Cell("channel_faults")
    off = 0
    paths, offsets, widths = {}, {}, {}
    for name, (c, terms, _) in cells.items():
        paths[name] = write_canvas(c, BUILD / name / f"{name}.gds", name)
        cell = c.to_cell(name)
        lib.add(cell)
        offsets[name] = off
        widths[name] = c.bbox()[2]
        top.add(gdstk.Reference(cell, (off / 1000, 0)))
        off += c.bbox()[2] + 5000
    lib.add(top)
    combined = BUILD / "channel_faults.gds"
    lib.write_gds(str(combined))
    return cells, paths, combined, offsets, widths


def test_fault_bridge_is_a_short(faults):
    cells, paths, *_ = faults
    _, terms, (na, nb) = cells["fault_bridge"]
    gds = paths["fault_bridge"]
    kl = klayout_problems(gds, "fault_bridge", terms)
    assert any(p.startswith("short") and na in p and nb in p for p in kl), kl
    spice = magic_extract(gds, "fault_bridge", BUILD / "fault_bridge" / "magic")
    mg = magic_problems(spice.with_name("fault_bridge.ext"), spice, terms)
    assert any(p.startswith("short") and (na in p or nb in p) for p in mg), mg


def test_fault_missing_via_is_an_open(faults):
    cells, paths, *_ = faults
    _, terms, via = cells["fault_novia"]
    gds = paths["fault_novia"]
    kl = klayout_problems(gds, "fault_novia", terms)
    assert any(p.startswith("open") for p in kl), kl
    spice = magic_extract(gds, "fault_novia", BUILD / "fault_novia" / "magic")
    mg = magic_problems(spice.with_name("fault_novia.ext"), spice, terms)
    assert any(p.startswith("open") for p in mg), mg


def test_fault_spacing_is_caught_by_both_drcs(faults):
    cells, paths, combined, offsets, widths = faults
    _, terms, _ = cells["fault_spacing"]
    # still connected as drawn: only DRC can see it
    assert klayout_problems(paths["fault_spacing"], "fault_spacing", terms) == []
    m = magic_drc(combined, "channel_faults", BUILD / "faults_magic")
    k = klayout_drc(combined, "channel_faults", BUILD / "faults_klayout")
    assert set(m.by_rule()) == {"met2.2"}, m.summary()
    assert k.count and all(rule.endswith("m2.2") for rule in k.by_rule()), k.summary()
    # and only in the damaged cell: the bridge and the missing via are DRC-clean
    x0 = offsets["fault_spacing"] / 1000
    for rep in (m, k):
        for rule, (bx0, _, bx1, _) in rep.violations:
            assert x0 <= bx0 and bx1 <= x0 + widths["fault_spacing"] / 1000, (rule, bx0, bx1)


# ---------------------------------------------------------------- CLI

def test_cli_writes_labelled_gds(tmp_path):
    out = tmp_path / "plain.gds"
    assert main([str(CASES / "dev_plain.json"), str(out)]) == 0
    lib = gdstk.read_gds(str(out))
    (cell,) = lib.top_level()
    assert cell.name == "dev_plain"
    texts = sorted(lb.text for lb in cell.labels)
    assert texts == sorted(p["net"] for p in DATA["dev_plain"]["pins"])
    pins = [p for p in cell.polygons if p.datatype == 16]
    assert len(pins) == len(DATA["dev_plain"]["pins"])
