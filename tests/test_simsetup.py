"""The simulator setup is stated once (simsetup.py) and used by every bench.

Each bench's deck-writing function, called with a tiny spec or netlist (decks need the
kit's paths only as text; no simulation except one ngspice run of a resistor), must emit
exactly the stated .lib / .options / .temp lines for its purpose; the Liberty header and
docs/characterisation.md must state the same; the checker must report a deck whose gmin
was removed or changed; every ngspice run must go through simsetup.batch_command, whose
.spiceinit gives one thread and keeps ~/.spiceinit out.
"""
import os
import re
import subprocess
from pathlib import Path

import pytest

from itsy_slice.characterize import CellSpec
from itsy_slice.characterize import bench as cb
from itsy_slice import simsetup as sim

ROOT = Path(__file__).resolve().parents[1]
SRC = ROOT / "src" / "itsy_slice"
CORNERS = ["tt", "ss", "ff"]
CORNER_FILES = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60", "ff": "ff_n40C_1v95"}
SETUP_LINE = re.compile(r"^\s*\.(lib|options?|opt|temp)\b", re.I)


def setup_lines_of(text: str) -> list[str]:
    return [ln for ln in text.splitlines() if SETUP_LINE.match(ln)]


def _spec(n=2):
    ins = ["A", "B", "C"][:n]
    return CellSpec(subckt="x", netlists=["unused.spice"], inputs=ins, outputs=["Y"],
                    ports=ins + ["VGND", "VNB", "VPB", "VPWR", "Y"],
                    function=lambda v: {"Y": 1 - min(v.values())})


def _netlist(tmp_path: Path, name: str, ports: str) -> Path:
    p = tmp_path / f"{name}.spice"
    p.write_text(f".subckt {name} {ports}\nR1 {ports.split()[0]} {ports.split()[1]} 1k\n.ends\n")
    return p


# --- one deck per bench: (purpose, deck text) -------------------------------------------------------

def deck_characterize_bench(corner, tmp_path):
    from itsy_slice.characterize.sequence import euler_walk
    return "default", cb.deck_text(_spec(), cb.get_corner(corner), "inv", euler_walk(2), cb.Timing(), ["x.spice"])


def deck_nldm(corner, tmp_path):
    from itsy_slice.characterize.nldm import NldmSetup, cube_walk, deck_text
    setup = NldmSetup(slews_ns=(0.1,), loads_pf=(0.01,))
    return "nldm", deck_text(_spec(), cb.get_corner(corner), setup, cube_walk(2), ["x.spice"], 10.0)


def deck_device_leakage(corner, tmp_path):
    from itsy_slice.characterize.compare import device_leakage_deck
    return "default", device_leakage_deck(corner)


def _slice_netlist(tmp_path):
    return _netlist(tmp_path, "fake", "a b ci SLEEP s co VGND VPWR VVPWR")


def deck_slice_sleep(corner, tmp_path):
    from itsy_slice.slices import fa
    from itsy_slice.slices.bench import SleepTiming, sleep_deck
    net = _slice_netlist(tmp_path)
    return "default", sleep_deck(fa.description(), net, "fake", corner, SleepTiming(), [str(net)])[0]


def deck_slice_leakage(corner, tmp_path):
    from itsy_slice.slices import fa
    from itsy_slice.slices.bench import leakage_states_deck
    return "default", leakage_states_deck(fa.description(), _slice_netlist(tmp_path), "fake", corner)[0]


def deck_slice_signoff_dc(corner, tmp_path):
    from itsy_slice.slices.signoff import dc_deck
    ports = ["SLEEP", "Y", "VGND", "VNB", "VPB", "VPWR", "KAPWR"]
    net = _netlist(tmp_path, "hdr", " ".join(ports))
    return "default", dc_deck(net, "hdr", corner, "on", {"SLEEP": 1}, {"Y": "r 100k"}, ("Y",), ports)[0]


def _macro_deck(corner, tmp_path, kind):
    from itsy_slice.macro import bench as mb
    from itsy_slice.slices import fa
    net = _netlist(tmp_path, "mac", "a[0] b[0] ci SLEEP s[0] co VGND VPWR")
    text = mb.deck(fa.description(), net, "mac", 1, corner, mb.delay_vectors(1), mb.hold_time(1),
                   tmp_path / "kit_subckts.spice", mb.OPTIONS[kind])[0]
    return {"delay": "macro_delay", "function": "klu"}[kind], text


def deck_macro_delay(corner, tmp_path):
    return _macro_deck(corner, tmp_path, "delay")


def deck_macro_function(corner, tmp_path):
    return _macro_deck(corner, tmp_path, "function")


def _compare_deck(corner, tmp_path, solver):
    from itsy_slice.compare import bench as xb
    from itsy_slice.compare.design import Design
    net = _netlist(tmp_path, "add1", "a b ci s co SLEEP VGND VPWR")
    roles = {"a": "a[0]", "b": "b[0]", "ci": "ci", "s": "s[0]", "co": "co", "SLEEP": "SLEEP",
             "VGND": "VGND", "VPWR": "VPWR"}
    d = Design("add1", "macro", net, net, "add1", 1, roles)
    lines = xb._circuit(d, corner, {r: "dc 0" for r in d.inputs()}, "dc 0", tmp_path, net, solver)
    return {"klu": "klu", "sparse": "default"}[solver], "\n".join(lines) + "\n"


def deck_compare_transient(corner, tmp_path):
    return _compare_deck(corner, tmp_path, "klu")


def deck_compare_leakage(corner, tmp_path):
    return _compare_deck(corner, tmp_path, "sparse")


def deck_second_bench(corner, tmp_path):
    from itsy_slice.secondbench import deck as sbdeck
    from itsy_slice.secondbench.libread import read
    from itsy_slice.secondbench.plan import make_plan
    lib = read(ROOT / "lib" / "itsy_sc" / "liberty" / f"itsy_sc__{CORNER_FILES[corner]}.lib")
    plan = make_plan(lib.cells["itsy_sc__inv_1"], corner, lib.voltage)
    net = _netlist(tmp_path, "itsy_sc__inv_1", "A VGND VNB VPB VPWR Y")
    groups = sbdeck.decks(plan, 60)
    tm = sbdeck.timing(lib, plan, {k: (1.0, 0.1) for k in range(len(plan.copies))}, groups)
    return sbdeck.PURPOSE, sbdeck.deck_text(lib, plan, net, corner, tm, groups[0])


BENCHES = [deck_characterize_bench, deck_nldm, deck_device_leakage, deck_slice_sleep, deck_slice_leakage,
           deck_slice_signoff_dc, deck_macro_delay, deck_macro_function, deck_compare_transient,
           deck_compare_leakage, deck_second_bench]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("make", BENCHES, ids=lambda f: f.__name__.removeprefix("deck_"))
def test_bench_deck_states_exactly_the_setup(make, corner, tmp_path):
    purpose, text = make(corner, tmp_path)
    assert setup_lines_of(text) == sim.deck_lines(corner, purpose), text
    assert sim.check_deck(text, corner, purpose) == []


def test_tapfill_deck_states_its_setup(tmp_path):
    from itsy_slice.signoff import _dc_deck
    net = _netlist(tmp_path, "tapfill_row", "A Y VPWR VGND VPB VNB")
    text = _dc_deck(net, ["A", "Y", "VPWR", "VGND", "VPB", "VNB"])
    assert setup_lines_of(text) == sim.deck_lines("tt", "default") == [sim.lib_line("tt"), ".options gmin=1e-15",
                                                                         ".temp 25"]
    assert sim.check_deck(text, "tt", "default") == []


def test_the_stated_values():
    """The values the records were made with (a change here moves figures: say so in the commit)."""
    assert sim.GMIN == "1e-15"
    assert {k: sim.options_line(k) for k in sim.PURPOSES} == {
        "default": ".options gmin=1e-15", "nldm": ".options gmin=1e-15 trtol=1",
        "klu": ".options gmin=1e-15 klu", "second_bench": ".options gmin=1e-15 trtol=1 reltol=1e-4",
        "macro_delay": ".options gmin=1e-15 klu reltol=1e-4 trtol=1"}
    assert [(c.name, c.model, c.vdd, c.temp) for c in sim.CORNERS.values()] == [
        ("tt", "tt", 1.8, 25.0), ("ss", "ss", 1.6, 100.0), ("ff", "ff", 1.95, -40.0)]
    assert [sim.temp_line(c) for c in CORNERS] == [".temp 25", ".temp 100", ".temp -40"]
    assert sim.lib_line("ss").endswith('libs.tech/combined/sky130.lib.spice" ss')
    from itsy_slice.macro.bench import OPTIONS
    assert OPTIONS == {"delay": sim.options_line("macro_delay"), "function": sim.options_line("klu")}
    assert cb.CORNERS is sim.CORNERS and cb.get_corner is sim.get_corner


# --- the checker: planted damage ---------------------------------------------------------------------

@pytest.fixture
def good_deck(tmp_path):
    purpose, text = deck_characterize_bench("ss", tmp_path)
    assert purpose == "default" and sim.check_deck(text, "ss", purpose) == []
    return text


@pytest.mark.parametrize("damage, expect", [
    (lambda t: t.replace(".options gmin=1e-15\n", ""), r"\.options .*deck has none"),
    (lambda t: t.replace("gmin=1e-15", "gmin=1e-12"), r"missing \['gmin=1e-15'\], not stated \['gmin=1e-12'\]"),
    (lambda t: t.replace(".options gmin=1e-15", ".options"), r"missing \['gmin=1e-15'\]"),
    (lambda t: t.replace(".options gmin=1e-15", ".options gmin=1e-15\n.option gmin=1e-12"), r"\.options .*deck has"),
    (lambda t: t.replace(".options gmin=1e-15", ".options gmin=1e-15 reltol=1e-4"), r"not stated \['reltol=1e-4'\]"),
    (lambda t: t.replace(".temp 100", ".temp 25"), r"\.temp .*deck has \['\.temp 25'\]"),
    (lambda t: t.replace(".temp 100\n", ""), r"\.temp .*deck has none"),
    (lambda t: re.sub(r'" ss$', '" tt', t, flags=re.M), r"\.lib .*deck has"),
    (lambda t: t.replace(".control\n", ".control\noption gmin=1e-12\n"), r"\.control block sets an option"),
])
def test_checker_reports_planted_damage(good_deck, damage, expect):
    bad = damage(good_deck)
    assert bad != good_deck
    problems = sim.check_deck(bad, "ss", "default")
    assert problems and any(re.search(expect, p) for p in problems), problems


def test_checker_knows_the_purpose(good_deck):
    """The same deck is wrong for a purpose that states other options."""
    assert any("trtol=1" in p for p in sim.check_deck(good_deck, "ss", "nldm"))
    assert sim.check_deck(good_deck, "ss", "klu")
    with pytest.raises(Exception, match="unknown simulator purpose"):
        sim.check_deck(good_deck, "ss", "fast")


# --- no bench states its own setup or runs ngspice itself ----------------------------------------------

# Nothing may state a setup value outside simsetup.py.
ALLOWED: set[tuple[str, str]] = set()
FORBIDDEN = re.compile(r"""gmin\s*=|reltol\s*=|abstol\s*=|trtol\s*=|["']\.(options?|temp|lib)\b|sky130\.lib\.spice"""
                       r"""|\[\s*["']ngspice["']|["']\.spiceinit""")


def test_no_setup_outside_simsetup():
    hits = []
    for path in sorted(SRC.rglob("*.py")):
        rel = path.relative_to(SRC).as_posix()
        if rel == "simsetup.py":
            continue
        for k, line in enumerate(path.read_text().splitlines(), 1):
            if FORBIDDEN.search(line) and not any(rel == f and s in line for f, s in ALLOWED):
                hits.append(f"{rel}:{k}: {line.strip()}")
    assert not hits, "simulator setup or an ngspice run outside simsetup.py:\n" + "\n".join(hits)


def test_simsetup_imports_only_downward():
    text = (SRC / "simsetup.py").read_text()
    imports = re.findall(r"^\s*(?:from|import)\s+(\S+)", text, re.M)
    assert imports and not [m for m in imports if re.search(r"characterize|slices|macro|compare|\.bench|nldm|liberty", m)], imports


def test_checker_of_sources_catches_a_planted_line():
    for line in ('lines += [".options gmin=1e-12"]', 'p = subprocess.run(["ngspice", "-b", deck])',
                 "f'.temp {c.temp:g}'", '(work / ".spiceinit").write_text("")'):
        assert FORBIDDEN.search(line), line


def test_spiceinit_one_thread_and_no_home_init(tmp_path):
    home, run = tmp_path / "home", tmp_path / "run"
    home.mkdir()
    run.mkdir()
    (home / ".spiceinit").write_text("echo FROM_HOME_SPICEINIT\n")
    (run / "t.spice").write_text("* t\nV1 a 0 1\nR1 a 0 1k\n.control\necho threads=$num_threads\nop\nquit\n"
                                 ".endc\n.end\n")
    argv = sim.batch_command("t.spice", run)
    assert argv == ["ngspice", "-b", "t.spice"]
    assert (run / ".spiceinit").read_text() == "set num_threads=1\n"
    out = subprocess.run(argv, cwd=run, capture_output=True, text=True, timeout=60,
                         env={"PATH": os.environ["PATH"], "HOME": str(home)}).stdout
    assert "threads=1" in out and "FROM_HOME_SPICEINIT" not in out, out
    (run / ".spiceinit").unlink()   # the planted case: without it, ngspice reads $HOME's
    out = subprocess.run(argv, cwd=run, capture_output=True, text=True, timeout=60,
                         env={"PATH": os.environ["PATH"], "HOME": str(home)}).stdout
    assert "FROM_HOME_SPICEINIT" in out


# --- where the setup is stated to readers --------------------------------------------------------------

def _case_record(corner):
    from itsy_slice.characterize.nldm import load_result
    rec = load_result(str(ROOT / "tests" / "cases" / "liberty" / "sky130_fd_sc_hd__nand2_1__tt.json"))
    c = sim.CORNERS[corner]
    return dict(rec, corner=c.name, vdd=c.vdd, temp=c.temp)


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_header_states_the_setup(corner):
    from itsy_slice.characterize.liberty import write_liberty
    text = write_liberty("itsy_hdr", corner, [_case_record(corner)])
    header = text[:text.index("*/")]
    c = sim.CORNERS[corner]
    assert "\n".join(sim.liberty_lines(c, "nldm")) in header
    for stated in (sim.options_line("nldm"), sim.temp_line(c), f"section {c.model} of",
                   "libs.tech/combined/sky130.lib.spice", f"{c.vdd:.2f} V"):
        assert stated in header, (stated, header)


def test_committed_liberty_headers_state_the_setup():
    files = sorted((ROOT / "lib").glob("*/liberty/*.lib")) + [ROOT / "tests/cases/liberty/itsy_case__tt_025C_1v80.lib"]
    assert len(files) >= 7
    for f in files:
        text = f.read_text()
        corner = re.search(r"Corner (\w+): section", text).group(1)
        assert "\n".join(sim.liberty_lines(corner, "nldm")) in text[:text.index("*/")], f


def _doc_section():
    text = (ROOT / "docs" / "characterisation.md").read_text()
    start = text.index("## Simulator setup\n")
    end = text.index("\n## ", start + 1)
    return text, text[start:end]


def test_doc_agrees_with_the_module():
    text, sec = _doc_section()
    rows = [ln for ln in sec.splitlines() if ln.startswith("|")]
    assert rows == sim.doc_table(), "docs/characterisation.md 'Simulator setup' table differs from simsetup.doc_table()"
    assert f"gmin = {sim.GMIN} S" in sec
    assert "`set num_threads=1`" in sec and sim.SPICEINIT == "set num_threads=1\n"
    assert "/".join(sim.MODEL_LIB) in sec
    for k in ("reltol", "abstol", "trtol"):
        assert f"{k} {sim.NGSPICE_DEFAULTS[k]}" in sec, k
    doc_corners = re.findall(r"^\| (\w+) \| (\w+) \| ([\d.]+) V \| (-?\d+) C \|$", text, re.M)
    assert [(n, m, float(v), float(t)) for n, m, v, t in doc_corners] == \
        [(c.name, c.model, c.vdd, c.temp) for c in sim.CORNERS.values()]


def test_doc_check_catches_a_changed_value():
    """Planted: the doc with gmin changed in its table fails the comparison."""
    _, sec = _doc_section()
    rows = [ln.replace("gmin=1e-15", "gmin=1e-12") for ln in sec.splitlines() if ln.startswith("|")]
    assert rows != sim.doc_table()
