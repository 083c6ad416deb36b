"""Energy windows of the NLDM bench bounded by settling (issue 24, item 5).

The heavy-load, slow-slew ss point of sdpl_or2_1 (slew 1.5 ns, load 0.166636 pF): nldm's
A->Y rise_power against an independent reference, one plain ngspice transient of that single
transition (A rises, B = 0) with a 200 ns window, written here: supply energy less the
leakage times the window less C*Vdd^2/2. The settled window must agree within 2 %; the old
method (fixed 20 ns window, the current at its end taken as the static part), computed from
the same reference waveform, must not (planted case). And a hold that cannot settle within the
allowed number of doublings raises NotSettled naming cell, corner, slew, load, step and voltage.

Needs the built cell (build/cells, `make lib`); without it the test fails, never skips.
"""
from __future__ import annotations

import os
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from itsy_slice.characterize import bench, ourlib
from itsy_slice.characterize.measures import integrate
from itsy_slice.characterize.nldm import RAMP_PER_SLEW, NldmSetup, NotSettled, characterize_cell

ROOT = Path(__file__).resolve().parents[1]
SCRATCH = ROOT / "build" / "test_energy_window"
CELL = "itsy_sc__sdpl_or2_1"
CORNER = "ss"
SLEW_NS, LOAD_PF = 1.5, 0.166636
TOLERANCE = 0.02
REF_WINDOW_NS = 200.0
OLD_WINDOW_NS = 20.0

pytestmark = pytest.mark.xdist_group("energy_window")   # one worker: one extraction, one scratch folder


@pytest.fixture(scope="module")
def spec():
    from itsy_slice.verify import magic_extract
    gds = ROOT / "build" / "cells" / CELL / f"{CELL}.gds"
    assert gds.is_file(), f"{gds} is missing: build the library first (make lib)"
    netlist = magic_extract(gds, CELL, SCRATCH / "extract", "c")
    return ourlib.spec_for(ourlib.logic_cell(CELL), netlist)


def _setup(**kw) -> NldmSetup:
    return replace(ourlib.NLDM_SETUP, slews_ns=(SLEW_NS,), loads_pf=(LOAD_PF,), **kw)


def reference(spec, edge: str = "rise") -> dict:
    """One transition of A with B=0 (A and Y rise, or both fall), ideal ramp, ideal load; 200 ns window
    after the ramp starts."""
    corner = bench.get_corner(CORNER)
    vdd = corner.vdd
    wd = SCRATCH / f"reference_{edge}"
    a0, a1 = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    wd.mkdir(parents=True, exist_ok=True)
    t0, ramp = 1e-9, SLEW_NS * 1e-9 * RAMP_PER_SLEW
    t_stop = t0 + REF_WINDOW_NS * 1e-9
    assert spec.inputs == ["A", "B"] and spec.outputs == ["Y"], (spec.inputs, spec.outputs)
    conn = {spec.vpwr: "vdd", spec.vgnd: "0", "A": "a", "B": "0", "Y": "y"}
    if spec.vpb:
        conn[spec.vpb] = "vdd"
    if spec.vnb:
        conn[spec.vnb] = "0"
    # The simulator setup (model section, options, temperature) is the project's one statement of it,
    # simsetup's "default" purpose; the energy method is what is independent here.
    lines = [f"* energy reference: {spec.name} A {edge}, B=0, {CORNER}", bench.sim.lib_line(corner)]
    lines += [f'.include "{f}"' for f in spec.netlists]
    lines += bench.sim.setup_lines(corner, "default")
    lines += [f"Vdd vdd 0 {vdd:g}",
              f"Va a 0 dc {a0:g} pwl(0 {a0:g} {t0:.6e} {a0:g} {t0 + ramp:.6e} {a1:g})",
              f"Cl y 0 {LOAD_PF * 1e-12:.6e}",
              f"X1 {' '.join(conn[p] for p in spec.ports)} {spec.subckt}",
              ".control", "set noaskquit", "set filetype=binary", "save time v(y) i(vdd)",
              f"tran 1p {t_stop:.6e} 0 10p", "write tran.raw",
              f"alter va dc={a1:g}", "op", "write ref_op.raw", "quit", ".endc", ".end"]
    deck = wd / "ref.spice"
    deck.write_text("\n".join(lines) + "\n")
    for f in ("tran.raw", "ref_op.raw"):
        if (wd / f).exists():
            os.remove(wd / f)
    bench.run_ngspice(str(deck), str(wd))
    w = bench.read_raw(str(wd / "tran.raw"))
    op = bench.read_raw(str(wd / "ref_op.raw"))
    t, idd, y = w["time"], -w["i(vdd)"], w["v(y)"]
    i_leak = float(-op["i(vdd)"][0])
    half_cv2 = 0.5 * LOAD_PF * 1e-12 * vdd ** 2
    window = REF_WINDOW_NS * 1e-9
    e_new = integrate(t, vdd * idd, t0, t_stop) - vdd * i_leak * window - half_cv2
    t_old = t0 + OLD_WINDOW_NS * 1e-9
    e_old = (integrate(t, vdd * idd, t0, t_old) - vdd * float(np.interp(t_old, t, idd)) * OLD_WINDOW_NS * 1e-9
             - half_cv2)
    return {"energy_pj": e_new * 1e12, "old_pj": e_old * 1e12, "y_end": float(y[-1]), "y_want": float(op["v(y)"][0]), "vdd": vdd,
            "i_leak": i_leak, "i_end": float(idd[-1]), "i_old_end": float(np.interp(t_old, t, idd))}


@pytest.fixture(scope="module")
def ref(spec):
    return reference(spec)


@pytest.fixture(scope="module")
def nldm_res(spec):
    return characterize_cell(spec, CORNER, str(SCRATCH / "nldm"), _setup())


def test_reference_is_settled(ref):
    # The 200 ns reference ends settled: output at its DC level (the rail), supply current = DC leakage.
    assert abs(ref["y_end"] - ref["y_want"]) < 1e-5 * ref["vdd"] and abs(ref["y_want"] - ref["vdd"]) < 1e-3, ref
    assert abs(ref["i_end"] - ref["i_leak"]) < 0.01 * ref["i_leak"] + 1e-12, ref
    # ... while 20 ns after the edge the load still draws far more than the leakage (the old error).
    assert ref["i_old_end"] > 10 * ref["i_leak"], ref


def agrees(got: float, want: float) -> bool:
    """The gate of this module: within TOLERANCE (2 %) of the reference, either side."""
    return abs(got - want) <= TOLERANCE * abs(want)


@pytest.mark.parametrize("factor,ok", [(1.019, True), (1.021, False), (0.981, True), (0.979, False)])
def test_gate_just_inside_and_past(factor, ok):
    assert agrees(0.2 * factor, 0.2) is ok


def test_fall_edge_matches_reference(spec, nldm_res):
    """The other edge: A falls with B=0, Y falls (its internal energy is negative at this load: the
    load's charge goes out through the cell, so the supply gives less than C*Vdd^2/2)."""
    fall = reference(spec, "fall")
    assert abs(fall["y_end"] - fall["y_want"]) < 1e-5 * fall["vdd"] and abs(fall["y_want"]) < 1e-3, fall
    arc = next(a for a in nldm_res["arcs"] if a["input"] == "A" and a["output"] == "Y")
    got = arc["fall_power"][0][0]
    print(f"\nA->Y fall_power: nldm {got:.5f} pJ, reference {fall['energy_pj']:.5f} pJ")
    assert agrees(got, fall["energy_pj"]), (got, fall)


def test_settled_window_matches_reference(spec, ref, nldm_res):
    res = nldm_res
    arc = next(a for a in res["arcs"] if a["input"] == "A" and a["output"] == "Y")
    got = arc["rise_power"][0][0]
    err = abs(got - ref["energy_pj"]) / ref["energy_pj"]
    print(f"\nA->Y rise_power: nldm {got:.5f} pJ, reference {ref['energy_pj']:.5f} pJ ({err:.2%}); "
          f"old method {ref['old_pj']:.5f} pJ; window {arc['rise_power_window_ns'][0][0]} ns, hold {res['hold_ns']} ns")
    assert agrees(got, ref["energy_pj"]), (got, ref)
    # The window used is recorded, and ends within the hold (settled before the step ended).
    ew = res["energy_window"]
    assert ew["settle"] == 0.001
    assert 0 < arc["rise_power_window_ns"][0][0] <= ew["max_window_ns"] < res["hold_ns"]
    # The DC static current stands for the transient one: at the step ends (this one copy still drawing
    # the last of its load charge) they differ by less than 1 % of what the old method took for leakage.
    assert ew["static_current_check_na"] < 0.01 * ref["i_old_end"] * 1e9, (ew, ref)


def test_old_fixed_window_fails_the_check(ref):
    # Planted: the 20 ns window with the end current as static part is outside the 2 % tolerance.
    assert not agrees(ref["old_pj"], ref["energy_pj"]), ref


@pytest.mark.parametrize("doublings", [0, 1])
def test_doubling_bound(spec, doublings):
    # A 2 ns hold cannot settle the 0.167 pF load at ss, even doubled once.
    with pytest.raises(NotSettled) as ei:
        characterize_cell(spec, CORNER, str(SCRATCH / f"bound{doublings}"),
                          _setup(hold_ns=2.0, doublings=doublings, leakage=False))
    msg = str(ei.value)
    hold = 2.0 * 2 ** doublings
    for part in (CELL, f" {CORNER}:", f"slew {SLEW_NS} ns", f"load {LOAD_PF} pF", "end of step",
                 f"hold {hold:g} ns", f"{doublings} doubling(s)", " V "):
        assert part in msg, (part, msg)


# --- the paper's bench (measures.py): energy window to 0.1 %, hold checked, bounded retries ---------

@pytest.fixture(scope="module")
def bench_ref(spec):
    from itsy_slice.characterize.measures import measure_cell
    return measure_cell(spec, CORNER, "inv", str(SCRATCH / "bench_ref"))


def test_bench_window_settles_to_0p1_percent(spec, bench_ref):
    from itsy_slice.characterize.measures import ENERGY_SETTLE_FRACTION
    assert ENERGY_SETTLE_FRACTION == 0.001
    assert 0 < bench_ref.window_max < 0.75 * bench_ref.timing["hold"]


def test_bench_short_hold_is_doubled(spec, bench_ref):
    # A 0.5 ns hold is too short for the ss windows (~0.7 ns): doubled until they fit, same energies.
    from itsy_slice.characterize.measures import measure_cell
    m = measure_cell(spec, CORNER, "inv", str(SCRATCH / "bench_short"), bench.Timing(hold=0.5e-9), doublings=2)
    assert m.timing["hold"] in (1e-9, 2e-9), m.timing
    assert abs(m.energy_avg - bench_ref.energy_avg) < 0.01 * bench_ref.energy_avg, (m.energy_avg, bench_ref.energy_avg)


def test_bench_doubling_bound(spec):
    from itsy_slice.characterize.measures import HoldTooShort, measure_cell
    with pytest.raises(HoldTooShort) as ei:
        measure_cell(spec, CORNER, "inv", str(SCRATCH / "bench_bound"), bench.Timing(hold=0.5e-9), doublings=0)
    msg = str(ei.value)
    for part in (CELL, f" {CORNER} ", "not settled within 0.1% of Vdd", "0.50 ns hold", "0 doubling(s)"):
        assert part in msg, (part, msg)
