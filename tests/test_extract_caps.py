"""Magic's capacitance extraction (mode "c") of metal-only structures, against
hand formulas built from the kit's Magic tech file (issue 24).

The coefficients are read at run time from the `extract` section of
$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, for the style and variant
that Magic reports in the .ext file it wrote (the one the magicrc selects).
The model is Magic 8.3's (extract/ExtCouple.c, "fringe halo"):
  * area and edge (perimeter) capacitance to the substrate;
  * sidewall coupling  sidewall * L / (s + offset)  between facing edges;
  * an edge's fringe field reaching out to distance d holds the fraction
    (2/pi) * atan(m * d) of its fringe capacitance, m = FRINGE_MULT * the area
    coefficient of the pair (areacap towards the substrate, overlap towards
    another metal).  A neighbour at distance s therefore leaves only
    reach(s) of the edge's perimeter capacitance to the substrate, and an edge
    over a metal below couples  sideoverlap * L * reach(extent of that metal).
  * Magic looks no further than `sidehalo` from an edge (measured with a copy of
    the tech file: sidehalo 8 -> 4 changed the crossing and a 5 um gap,
    fringeshieldhalo 8 -> 4 changed nothing), so extents are clipped to it.
Magic issue #557 (sidewall halved) is a regression of 8.3.679; with 8.3.629
the full coefficient must come out, and the parallel-line cases check that.
"""
from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass, replace
from pathlib import Path

import pytest

from itsy_slice.tech import default_tech
from itsy_slice.verify import capstructures as cs
from itsy_slice.verify.magic import magic_drc, magic_extract
from itsy_slice.verify.tools import kit_file, magicrc

# one folder per xdist worker: two workers must never write the same GDS/netlist
BUILD = (Path(__file__).resolve().parents[1] / "build" / "extract_caps"
         / os.environ.get("PYTEST_XDIST_WORKER", "main"))
REL_TOL = 0.05            # the issue's acceptance: every capacitor within 5 %
FRINGE_MULT = 0.02        # Magic's own constant (extract/ExtTech.c), not in the tech file
WIDTH, LENGTH = 500, 50000    # nm: the lines' own parameters, long so the ends are small
CROSS = 20000                 # nm: crossing lines; arms of 9.75 um pass the 8 um side halo
MAGIC_TYPES = {"met1": ("allm1", "metal1"), "met2": ("allm2", "metal2")}   # tech-file names

pytestmark = pytest.mark.xdist_group("extract_caps")   # one worker extracts all structures once


# ------------------------------------------------------------ tech-file coefficients

@dataclass(frozen=True)
class Metal:
    areacap: float     # aF/um^2 to substrate
    perimc: float      # aF/um of edge to substrate
    sidewall: float    # aF: same-layer coupling is sidewall * L / (s + offset)
    offset: float      # um


@dataclass(frozen=True)
class Coeffs:
    style: str
    m1: Metal
    m2: Metal
    overlap: float       # aF/um^2, met2 over met1
    side_m2_m1: float    # aF/um, a met2 edge fringing down onto met1
    side_m1_m2: float    # aF/um, a met1 edge fringing up onto met2
    sidehalo: float      # um, how far Magic looks for sidewall/fringe partners
    lines: tuple         # the tech-file lines used (number, text), for the summary


def style_lines(text: str, style: str, variant: str) -> list[tuple[int, list[str]]]:
    """(line number, tokens) of the extract section lines in force for style(variant)."""
    out, in_extract, in_style, active = [], False, False, True
    for n, raw in enumerate(text.splitlines(), 1):
        tok = raw.split("#", 1)[0].split()
        if not tok:
            continue
        if not in_extract:
            in_extract = tok == ["extract"]
            continue
        if tok[0] == "end":
            break
        if tok[0] == "style":
            in_style, active = tok[1] == style, True
        elif in_style and tok[0] == "variants":
            names = "".join(tok[1:]).split(",")
            active = names == ["*"] or variant in names
        elif in_style and active:
            out.append((n, tok))
    return out


def coefficients(style_in_force: str) -> Coeffs:
    m = re.fullmatch(r"(\w+)(\(.*\))", style_in_force)
    assert m, f"unexpected extract style name {style_in_force!r}"
    lines = style_lines(kit_file("libs.tech", "magic", "sky130A.tech").read_text(), *m.groups())
    assert lines, f"style {style_in_force} not found in the tech file's extract section"
    used = []

    def words(*key):   # the rest of the one line in force that starts with `key`
        hits = [(n, t) for n, t in lines if tuple(t[:len(key)]) == key]
        assert len(hits) == 1, f"{' '.join(key)}: {len(hits)} lines in style {style_in_force}"
        used.append((hits[0][0], " ".join(hits[0][1])))
        return hits[0][1][len(key):]

    def value(*key):
        return [float(v) for v in words(*key)]

    assert words("units") == ["microns"], "the formulas take coefficients per micron"
    assert value("cscale") == [1.0], "cscale 1 keeps the coefficients in aF"

    def metal(name):
        t = MAGIC_TYPES[name]
        sw, off = value("defaultsidewall", *t)
        return Metal(value("defaultareacap", *t)[0], value("defaultperimeter", *t)[0], sw, off)

    m1, m2 = MAGIC_TYPES["met1"], MAGIC_TYPES["met2"]
    return Coeffs(style_in_force, metal("met1"), metal("met2"),
                  overlap=value("defaultoverlap", *m2, *m1)[0],
                  side_m2_m1=value("defaultsideoverlap", *m2, *m1)[0],
                  side_m1_m2=value("defaultsideoverlap", *m1, *m2)[0],
                  sidehalo=value("sidehalo")[0], lines=tuple(used))


def substrate_name() -> str:
    """The substrate node: the tech file names $SUB, which the magicrc sets."""
    tech = kit_file("libs.tech", "magic", "sky130A.tech").read_text()
    node = re.search(r"^\s*substrate\s+\S+\s+well\s+(\S+)", tech, re.M).group(1)
    if node.startswith("$"):
        node = re.search(rf"^\s*set\s+{node[1:]}\s+(\S+)", magicrc().read_text(), re.M).group(1)
    return node


# ------------------------------------------------------------ hand formulas (aF, um)

def reach(mult: float, d: float) -> float:
    """Fraction of an edge's fringe field that ends within distance d of the edge."""
    return 2 / math.pi * math.atan(mult * d)


def plate(m: Metal, w: float, l: float) -> float:
    """A lone rectangle to substrate: area x areacap + perimeter x perimc."""
    return w * l * m.areacap + 2 * (w + l) * m.perimc


def hand_single(k: Coeffs, sub: str, w: float, l: float) -> dict:
    return {frozenset(("A", sub)): plate(k.m1, w, l)}


def hand_parallel(k: Coeffs, sub: str, w: float, s: float, l: float) -> dict:
    coupling = k.m1.sidewall * l / (s + k.m1.offset)
    # the facing edge keeps only the part of its fringe that lands within s
    shielded = k.m1.perimc * l * (1 - reach(FRINGE_MULT * k.m1.areacap, s))
    return {frozenset(("A", "B")): coupling,
            frozenset(("A", sub)): plate(k.m1, w, l) - shielded,
            frozenset(("B", sub)): plate(k.m1, w, l) - shielded}


def hand_crossing(k: Coeffs, sub: str, w1: float, l1: float, w2: float, l2: float) -> dict:
    arm1 = min((l1 - w2) / 2, k.sidehalo)    # met1 beyond each long edge of met2
    arm2 = min((l2 - w1) / 2, k.sidehalo)    # met2 beyond each long edge of met1
    m_c = FRINGE_MULT * k.overlap
    coupling = (w1 * w2 * k.overlap
                + 2 * w1 * k.side_m2_m1 * reach(m_c, arm1)     # met2 edges down onto met1
                + 2 * w2 * k.side_m1_m2 * reach(m_c, arm2))    # met1 edges up onto met2
    # met2 loses its area over met1 and the part of its edge fringe that met1 catches
    b_sub = (plate(k.m2, w2, l2) - w1 * w2 * k.m2.areacap
             - 2 * w1 * k.m2.perimc * reach(FRINGE_MULT * k.m2.areacap, arm1))
    return {frozenset(("A", "B")): coupling,
            frozenset(("A", sub)): plate(k.m1, w1, l1),      # met1 sees only substrate below
            frozenset(("B", sub)): b_sub}


def hand_stacked(k: Coeffs, sub: str, w1: float, w2: float, l: float) -> dict:
    ledge = (w1 - w2) / 2                    # met1 beyond each long edge of met2
    coupling = (w2 * l * k.overlap
                + 2 * l * k.side_m2_m1 * reach(FRINGE_MULT * k.overlap, ledge))
    b_sub = (plate(k.m2, w2, l) - w2 * l * k.m2.areacap
             - 2 * l * k.m2.perimc * reach(FRINGE_MULT * k.m2.areacap, ledge))
    return {frozenset(("A", "B")): coupling,
            frozenset(("A", sub)): plate(k.m1, w1, l),
            frozenset(("B", sub)): b_sub}


# ------------------------------------------------------------ structures

def structures():
    """id -> (drawn structure, hand formula of (coeffs, substrate)): the same nm
    parameters draw the structure and, in um, feed its hand formula."""
    s_min = default_tech().rule("m1.2")          # minimum met1 spacing
    cases = {
        "single": (cs.single_line, hand_single, (WIDTH, LENGTH)),
        "parallel_min": (cs.parallel_lines, hand_parallel, (WIDTH, s_min, LENGTH)),
        "parallel_3x": (cs.parallel_lines, hand_parallel, (WIDTH, 3 * s_min, LENGTH)),
        "crossing": (cs.crossing_lines, hand_crossing, (WIDTH, CROSS, WIDTH, CROSS)),
        "stacked": (cs.stacked_lines, hand_stacked, (2 * WIDTH, WIDTH, LENGTH)),
    }
    return {sid: (draw(*nm), lambda k, sub, hand=hand, nm=nm: hand(k, sub, *(v / 1000 for v in nm)))
            for sid, (draw, hand, nm) in cases.items()}


STRUCTURES = structures()


# ------------------------------------------------------------ extraction and comparison

def spice_caps(path: Path) -> dict:
    """{frozenset(node1, node2): aF} from the C lines of an ext2spice netlist."""
    scale = {"": 1e18, "f": 1e3, "a": 1.0, "p": 1e6}
    caps: dict = {}
    for line in path.read_text().splitlines():
        m = re.match(r"^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([afp]?)\s*$", line)
        if m:
            key = frozenset(m.group(1, 2))
            caps[key] = caps.get(key, 0.0) + float(m.group(3)) * scale[m.group(4)]
    return caps


def mismatches(measured: dict, expected: dict, rel: float = REL_TOL) -> list[str]:
    """Every capacitor that is missing, extra, or off by more than `rel`."""
    out = []
    for key in sorted(set(measured) | set(expected), key=sorted):
        name = "-".join(sorted(key))
        if key not in measured:
            out.append(f"{name}: missing in the extraction (hand {expected[key]:.2f} aF)")
        elif key not in expected:
            out.append(f"{name}: extracted {measured[key]:.2f} aF, no hand formula")
        elif abs(measured[key] - expected[key]) > rel * abs(expected[key]):
            out.append(f"{name}: extracted {measured[key]:.2f} aF, hand {expected[key]:.2f} aF "
                       f"({measured[key] / expected[key] - 1:+.1%})")
    return out


@pytest.fixture(scope="module")
def extracted():
    """Extract every structure once: (coeffs, substrate name, {id: measured caps}, {id: gds})."""
    measured, gds, styles = {}, {}, set()
    for sid, (drawn, _) in STRUCTURES.items():
        path, cell = cs.write_structure(drawn, BUILD)
        work = BUILD / cell
        spice = magic_extract(path, cell, work, "c")
        ext = (work / f"{cell}.ext").read_text()
        styles.add(re.search(r"^style\s+(\S+)", ext, re.M).group(1))
        measured[sid], gds[sid] = spice_caps(spice), (path, cell)
    assert len(styles) == 1, f"extractions ran in different styles: {styles}"
    k, sub = coefficients(styles.pop()), substrate_name()
    _write_summary(k, sub, measured)
    return k, sub, measured, gds


def _write_summary(k: Coeffs, sub: str, measured: dict) -> None:
    rows = [f"style {k.style}; substrate node {sub}; coefficients (tech-file line: text):"]
    rows += [f"  {n}: {t}" for n, t in k.lines]
    rows.append(f"{'structure':14s} {'capacitor':10s} {'Magic aF':>10s} {'hand aF':>10s} {'diff':>8s}")
    for sid, (_, hand) in STRUCTURES.items():
        exp = hand(k, sub)
        for key in sorted(set(exp) | set(measured[sid]), key=sorted):
            got, want = measured[sid].get(key, math.nan), exp.get(key, math.nan)
            rows.append(f"{sid:14s} {'-'.join(sorted(key)):10s} {got:10.2f} {want:10.2f} "
                        f"{got / want - 1:+8.4%}")
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "summary.txt").write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("sid", list(STRUCTURES))
def test_caps_match_hand(extracted, sid):
    k, sub, measured, _ = extracted
    expected = STRUCTURES[sid][1](k, sub)
    assert mismatches(measured[sid], expected) == [], f"{sid}: see {BUILD / 'summary.txt'}"


@pytest.mark.parametrize("sid", list(STRUCTURES))
def test_structures_drc_clean(extracted, sid):
    path, cell = extracted[3][sid]
    report = magic_drc(path, cell, BUILD / cell)
    assert report.ok, report.summary()


def test_fault_sidewall_doubled_caught(extracted):
    """Planted: the same hand formula with the sidewall coefficient doubled must fail."""
    k, sub, measured, _ = extracted
    doubled = replace(k, m1=replace(k.m1, sidewall=2 * k.m1.sidewall))
    for sid in ("parallel_min", "parallel_3x"):
        errs = mismatches(measured[sid], STRUCTURES[sid][1](doubled, sub))
        assert [e for e in errs if e.startswith("A-B:")], f"{sid}: doubled sidewall not caught"


def test_fault_coupling_removed_caught(extracted):
    """Planted: an extraction with its coupling capacitor removed must fail."""
    k, sub, measured, _ = extracted
    for sid in ("parallel_min", "crossing", "stacked"):
        damaged = {key: v for key, v in measured[sid].items() if sub in key}
        errs = mismatches(damaged, STRUCTURES[sid][1](k, sub))
        assert errs and errs[0].startswith("A-B: missing"), f"{sid}: removed coupling not caught"


@pytest.mark.parametrize("factor,ok", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_gate_just_inside_and_past(factor, ok):
    key = frozenset({"A", "B"})
    assert (not mismatches({key: 100.0 * factor}, {key: 100.0})) is ok
