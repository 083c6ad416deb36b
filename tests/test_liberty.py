"""Liberty from our own ngspice NLDM runs: writer, OpenSTA, re-simulation, planted fault.

The kit's nand2_1 and inv_1 (their subckts copied from $PDK_ROOT into the scratch
folder at run time) stand in for our cells. Scratch: build/test_liberty/.
ngspice, sta and $PDK_ROOT are required: without them these tests fail, never skip.
"""
from pathlib import Path

import numpy as np
import pytest

from itsy_slice.characterize import CellSpec
from itsy_slice.characterize.liberty import (LibertyCheckError, MaxCapacitanceError, corner_suffix, delay_tables,
                                             halve_delays, output_function, output_limits, read_library,
                                             regenerate, resim_check, stand_in_spec, sta_check, write_liberty,
                                             write_liberty_file)
from itsy_slice.characterize.nldm import (characterize_many, cube_walk, load_result, result_path,
                                          timing_sense)

# module-scoped fixtures share one workdir: keep this file on one xdist worker
pytestmark = pytest.mark.xdist_group("liberty")

ROOT = Path(__file__).resolve().parents[1]
SCRATCH = ROOT / "build" / "test_liberty"
CASES = ROOT / "tests" / "cases" / "liberty"
NAND2, INV = "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__inv_1"
LIB = "itsy_test"


def kit_lib_path(corner="tt_025C_1v80"):
    from itsy_slice.verify.tools import kit_file
    return kit_file("libs.ref", "sky130_fd_sc_hd", "lib", f"sky130_fd_sc_hd__{corner}.lib")


def kit_cell_library(cell):
    """The kit Liberty's group of one cell, parsed by liberty-parser (whole-file parse is slow)."""
    from liberty.parser import parse_liberty
    text = kit_lib_path().read_text()
    start = text.index(f'cell ("{cell}")')
    depth, k = 0, text.index("{", start)
    while True:  # the cell group ends at its matching brace
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            break
        k += 1
    return parse_liberty("library (kit) {\n" + text[start:k + 1] + "\n}\n")


# --- pure logic -------------------------------------------------------------------------------------

def _spec(fn, n=2):
    ins = ["A", "B", "C"][:n]
    return CellSpec(subckt="x", netlists=["unused.spice"], inputs=ins, outputs=["Y"],
                    ports=ins + ["VGND", "VNB", "VPB", "VPWR", "Y"], function=fn)


def test_cube_walk_covers_every_single_input_change():
    for n in (1, 2, 3):
        walk = cube_walk(n)
        steps = list(zip(walk, walk[1:]))
        assert len(steps) == len(set(steps)) == n * 2 ** n
        assert all(sum(a != b for a, b in zip(u, v)) == 1 for u, v in steps)
        assert walk[0] == walk[-1] == (0,) * n


def test_timing_sense_and_function():
    nand = _spec(lambda v: {"Y": 1 - (v["A"] & v["B"])})
    and2 = _spec(lambda v: {"Y": v["A"] & v["B"]})
    xor = _spec(lambda v: {"Y": v["A"] ^ v["B"]})
    only_a = _spec(lambda v: {"Y": v["A"]})
    assert timing_sense(nand, "A", "Y") == "negative_unate"
    assert timing_sense(and2, "B", "Y") == "positive_unate"
    assert timing_sense(xor, "A", "Y") == "non_unate"
    assert timing_sense(only_a, "B", "Y") is None
    tt = {"00": "1", "01": "1", "10": "1", "11": "0"}
    assert output_function(["A", "B"], tt, 0) == "!(A&B)"
    assert output_function(["A"], {"0": "1", "1": "0"}, 0) == "!A"
    assert output_function(["A", "B"], {"00": "0", "01": "1", "10": "1", "11": "0"}, 0) == "(!A&B) | (A&!B)"


def test_corner_suffixes():
    assert [corner_suffix(c) for c in ("tt", "ss", "ff")] == ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"]


# --- one real characterisation (nand2_1 and inv_1 at tt, in parallel) ----------------------------------

@pytest.fixture(scope="module")
def measured():
    work = SCRATCH / "nldm"
    res = characterize_many([stand_in_spec(NAND2), stand_in_spec(INV)], ["tt"], jobs=2, workdir=str(work))
    text = write_liberty(LIB, "tt", [res[(NAND2, "tt")], res[(INV, "tt")]])
    path = SCRATCH / f"{LIB}__tt_025C_1v80.lib"
    write_liberty_file(str(path), text)
    return {"results": res, "lib": path, "text": text, "work": work}


def test_opensta_reads_clean(measured):
    log = sta_check([str(measured["lib"])], expect_cells=[NAND2, INV], workdir=str(SCRATCH / "sta"))
    assert f"cell {LIB}__tt_025C_1v80 {NAND2}" in log


def test_opensta_catches_a_damaged_copy(measured):
    bad = SCRATCH / "damaged_related_pin.lib"
    bad.write_text(measured["text"].replace('related_pin : "B";', 'related_pin : "Q";'))
    with pytest.raises(LibertyCheckError, match="Warning"):
        sta_check([str(bad)], workdir=str(SCRATCH / "sta"))


def test_regenerated_from_json_is_byte_identical(measured):
    paths = [result_path(str(measured["work"]), c, "tt") for c in (INV, NAND2)]
    assert regenerate(paths, LIB, "tt") == measured["text"]
    assert regenerate(list(reversed(paths)), LIB, "tt") == measured["text"]


def test_liberty_contents(measured):
    from liberty.types import select_cell
    lib = read_library(str(measured["lib"]))
    assert lib.args[0] == f"{LIB}__tt_025C_1v80"
    for key in ("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_fall", "input_threshold_pct_rise",
                "output_threshold_pct_fall", "slew_derate_from_library"):
        assert key in lib, f"library header lacks {key}"
    assert (lib["slew_lower_threshold_pct_rise"], lib["slew_upper_threshold_pct_rise"]) == (20, 80)
    cell = select_cell(lib, NAND2)
    pg = {str(g.args[0]).strip('"'): str(g["pg_type"]) for g in cell.get_groups("pg_pin")}
    assert pg == {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
    pins = {str(p.args[0]).strip('"'): p for p in cell.get_groups("pin")}
    for name, p in pins.items():
        assert str(p["related_power_pin"]).strip('"') == "VPWR"
        assert str(p["related_ground_pin"]).strip('"') == "VGND"
        assert str(p["related_bias_pin"]).strip('"') == "VPB VNB"
    for p in ("A", "B"):
        assert 0.5e-3 < float(pins[p]["capacitance"]) < 10e-3, f"input cap of {p}: {pins[p]['capacitance']} pF"
    timings = pins["Y"].get_groups("timing")
    assert sorted(str(t["related_pin"]).strip('"') for t in timings) == ["A", "B"]
    assert all(str(t["timing_sense"]) == "negative_unate" for t in timings)
    powers = pins["Y"].get_groups("internal_power")
    assert len(powers) == 2 and all(g.get_groups("rise_power") and g.get_groups("fall_power") for g in powers)
    for t in timings:
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            arr = t.get_group(name).get_array("values")
            assert arr.shape[0] >= 5 and arr.shape[1] >= 5


def test_leakage_states(measured):
    from liberty.types import select_cell
    cell = select_cell(read_library(str(measured["lib"])), NAND2)
    states = {str(g["when"]).strip('"'): float(g["value"]) for g in cell.get_groups("leakage_power")}
    assert set(states) == {"!A&!B", "!A&B", "A&!B", "A&B"}
    assert all(v > 0 for v in states.values()), f"a leakage state is written as <= 0: {states}"
    assert float(cell["cell_leakage_power"]) == pytest.approx(np.mean(list(states.values())), rel=1e-5)
    # both nfets on, pfets off (A&B) leaks most through the two parallel pfets
    assert states["A&B"] == max(states.values())


def test_delay_and_transition_grow_with_load(measured):
    """Sanity check that can fail: every row of every delay table rises with the load."""
    for cell in (NAND2, INV):
        for arc in measured["results"][(cell, "tt")]["arcs"]:
            for name in ("cell_rise", "cell_fall"):
                arr = np.array(arc[name])
                assert np.all(np.diff(arr, axis=1) > 0), f"{cell} {arc['input']}->{arc['output']} {name}:\n{arr}"
            for name in ("rise_transition", "fall_transition"):
                arr = np.array(arc[name])
                assert np.all(arr[:, -1] > 5 * arr[:, 0]), f"{cell} {name} barely depends on load:\n{arr}"


def test_resim_within_10_percent(measured):
    info = resim_check(str(measured["lib"]), NAND2, stand_in_spec(NAND2), "tt", seed=5,
                       workdir=str(SCRATCH / "resim"))
    print(info)
    assert info["rel_error"] <= 0.10


def test_halved_delays_fail_resim(measured):
    bad = SCRATCH / "halved.lib"
    bad.write_text(halve_delays(measured["text"], NAND2))
    good_tab = delay_tables(read_library(str(measured["lib"])), NAND2)
    bad_tab = delay_tables(read_library(str(bad)), NAND2)
    for g, b in zip(good_tab, bad_tab):
        np.testing.assert_allclose(b["values"], g["values"] / 2, rtol=1e-4)  # the parser prints fewer digits
    with pytest.raises(LibertyCheckError, match="off by"):
        resim_check(str(bad), NAND2, stand_in_spec(NAND2), "tt", seed=5, workdir=str(SCRATCH / "resim_bad"))


def test_cross_check_against_kit_liberty(measured):
    """Our nand2_1 delays at a mid table point are within 15 % of the kit's own Liberty."""
    ours = {(t["input"], t["edge"]): t for t in delay_tables(read_library(str(measured["lib"])), NAND2)}
    kit = {(t["input"], t["edge"]): t for t in delay_tables(kit_cell_library(NAND2), NAND2)}
    assert set(ours) == set(kit)
    lines, bad = [], []
    for key in sorted(ours):
        o, k = ours[key], kit[key]
        i, j = 3, 3  # mid point of both 7x7 tables
        assert o["slews"][i] == pytest.approx(k["slews"][i], rel=1e-5)
        assert o["loads"][j] == pytest.approx(k["loads"][j], rel=1e-5)
        a, b = float(o["values"][i][j]), float(k["values"][i][j])
        lines.append(f"{key[0]}->Y cell_{key[1]} @ {o['slews'][i]} ns, {o['loads'][j]} pF: ours {a:.4f} ns, "
                     f"kit {b:.4f} ns ({100 * (a - b) / b:+.1f} %)")
        if abs(a - b) > 0.15 * b:
            bad.append(lines[-1])
    print("\n".join(lines))
    assert not bad, "\n".join(bad)


# --- the committed case: stored measurement -> Liberty, byte for byte ---------------------------------

def test_committed_case_regenerates_identically():
    text = regenerate([str(CASES / f"{NAND2}__tt.json")], "itsy_case", "tt")
    assert text == (CASES / "itsy_case__tt_025C_1v80.lib").read_text(), \
        "writer output changed: regenerate tests/cases/liberty (python tests/cases/liberty/make_case.py)"
    assert load_result(str(CASES / f"{NAND2}__tt.json"))["cell"] == NAND2


def test_output_limits_from_the_tables():
    """max_transition = the slowest slew; at max_capacitance the worst arc's transition, read at that slew
    linear in load (as STA reads the table), is max_transition; the Liberty states exactly these; a table
    that ends below max_transition is limited by its largest load; a pass-gate output above it at the
    slowest slew is read at the next slew; above it at every slew is an error naming cell, pin, corner."""
    from liberty.types import select_cell
    rec = load_result(str(CASES / f"{NAND2}__tt.json"))
    lim = output_limits(rec, "Y")
    loads = rec["loads_pf"]
    assert lim["max_transition"] == max(rec["slews_ns"]) == 1.5
    assert loads[0] < lim["max_capacitance"] < loads[-1]
    at_cap = {(a["input"], e): float(np.interp(lim["max_capacitance"], loads, a[f"{e}_transition"][-1]))
              for a in rec["arcs"] for e in ("rise", "fall")}
    assert max(at_cap.values()) == pytest.approx(1.5, rel=1e-9)
    assert max(at_cap, key=at_cap.get) == (lim["input"], lim["edge"])
    below = lim["max_capacitance"] * (1 - 1e-3)   # just below: every arc is faster than the limit
    assert all(np.interp(below, loads, a[f"{e}_transition"][-1]) < 1.5 for a in rec["arcs"] for e in ("rise", "fall"))
    pin = next(p for p in select_cell(read_library(str(CASES / "itsy_case__tt_025C_1v80.lib")), NAND2).get_groups("pin")
               if str(p.args[0]).strip('"') == "Y")
    assert float(pin["max_capacitance"]) == pytest.approx(lim["max_capacitance"], rel=1e-5)
    assert float(pin["max_transition"]) == 1.5

    def scaled(f, slowest_only=False):
        def row(t):
            t = np.array(t)
            if slowest_only:
                t[-1] *= f
                return t.tolist()
            return (t * f).tolist()
        return dict(rec, arcs=[dict(a, rise_transition=row(a["rise_transition"]),
                                    fall_transition=row(a["fall_transition"])) for a in rec["arcs"]])
    # a table that ends below max_transition: its largest load is the limit, nothing extrapolated
    short = output_limits(scaled(0.5), "Y")       # the largest load gives 0.88 ns < 1.5 ns
    assert (short["limited_by"], short["max_capacitance"], short["slew"]) == ("table", loads[-1], 1.5)
    assert short["transition"] == pytest.approx(max(max(a[f"{e}_transition"][-1][-1] for e in ("rise", "fall"))
                                                    for a in scaled(0.5)["arcs"]))
    assert "table's largest load" in write_liberty("x", "tt", [scaled(0.5)])
    # a pass-gate output, slower than max_transition at the slowest slew whatever the load: the next slew
    passing = output_limits(scaled(12.0, slowest_only=True), "Y")   # 1.8 ns at 0.5 fF, 1.5 ns slew only
    assert passing["slew"] == rec["slews_ns"][-2] and passing["passes"] == ["A", "B"]
    assert "passes through slower than max_transition" in write_liberty("x", "tt", [scaled(12.0, True)])
    with pytest.raises(MaxCapacitanceError, match=rf"{NAND2} pin Y \(tt\).*at every input slew"):
        write_liberty("x", "tt", [scaled(400.0)])     # above 1.5 ns at 0.5 fF at every slew


def test_writer_refuses_bad_records():
    rec = load_result(str(CASES / f"{NAND2}__tt.json"))
    with pytest.raises(Exception, match="corner ss"):
        write_liberty("x", "ss", [rec])
    zero = dict(rec, leakage_nw=dict(rec["leakage_nw"], **{"00": 0.0}))
    with pytest.raises(Exception, match="leakage"):
        write_liberty("x", "tt", [zero])
    with pytest.raises(Exception, match="twice"):
        write_liberty("x", "tt", [rec, rec])


def test_ss_and_ff_corners(measured):
    """inv_1 at ss and ff: library names, header voltages, OpenSTA clean, and ss slower than tt slower than ff."""
    res = characterize_many([stand_in_spec(INV)], ["ss", "ff"], jobs=2, workdir=str(SCRATCH / "corners"))
    mid = {}
    for corner, name, vdd, temp in (("ss", "ss_100C_1v60", 1.6, 100), ("ff", "ff_n40C_1v95", 1.95, -40)):
        path = SCRATCH / f"{LIB}__{name}.lib"
        write_liberty_file(str(path), write_liberty(LIB, corner, [res[(INV, corner)]]))
        sta_check([str(path)], expect_cells=[INV], workdir=str(SCRATCH / "sta"))
        lib = read_library(str(path))
        assert lib.args[0] == f"{LIB}__{name}"
        assert (float(lib["nom_voltage"]), float(lib["nom_temperature"])) == (vdd, temp)
        mid[corner] = res[(INV, corner)]["arcs"][0]["cell_rise"][3][3]
    mid["tt"] = measured["results"][(INV, "tt")]["arcs"][0]["cell_rise"][3][3]
    print(f"inv_1 cell_rise at the mid point: {mid}")
    assert mid["ss"] > mid["tt"] > mid["ff"], mid
