"""Reference block: rtl/rca.v vs Python, then the ORFS block on
sky130_fd_sc_hd rebuilt from scratch, LVS/DRC clean, planted faults caught,
extracted R+C netlist in ngspice at tt and ss against the Verilog model.

Slow part (ORFS + ngspice) runs once per session in the `flow` fixture.
ITSY_REFERENCE_RANDOM sets the random vectors per ngspice run (CI default
in itsy_slice.reference.DEFAULT_RANDOM).
"""
import json
import random
from pathlib import Path

import pytest

from itsy_slice import reference as ref
from itsy_slice.compare import equiv
from itsy_slice.compare.vectors import carry_chain_vectors

# module-scoped fixtures share one workdir: keep this file on one xdist worker
pytestmark = pytest.mark.xdist_group("reference")

CASES = Path(__file__).parent / "cases" / "reference"
TOOLS = ("make", "yosys", "openroad", "klayout", "magic", "netgen", "ngspice", "iverilog", "vvp")


def need(*tools):
    try:
        ref.require_tools(*tools)
    except ref.ToolMissing as e:
        pytest.fail(str(e))


# ------------------------------------------------------------------ RTL
def test_rtl_exhaustive_n4():
    need("iverilog", "vvp", "yosys")
    vecs = [{"a": a, "b": b, "ci": c} for a in range(16) for b in range(16) for c in range(2)]
    got = ref.evaluate_verilog([ref.RTL], "rca", vecs, params={"N": 4})
    assert len(got) == 512
    bad = [(v, g) for v, g in zip(vecs, got) if g["s"] + (g["co"] << 4) != v["a"] + v["b"] + v["ci"]]
    assert not bad, f"rca N=4 differs from a+b+ci: {bad[:5]}"


def test_rtl_random_and_carry_chain_n8():
    need("iverilog", "vvp", "yosys")
    rng = random.Random(8)
    vecs = carry_chain_vectors(8) + [
        {"a": rng.getrandbits(8), "b": rng.getrandbits(8), "ci": rng.getrandbits(1)} for _ in range(300)]
    got = ref.evaluate_verilog([ref.RTL], "rca", vecs)        # default N = 8
    bad = [(v, g) for v, g in zip(vecs, got) if g["s"] + (g["co"] << 8) != v["a"] + v["b"] + v["ci"]]
    assert not bad, f"rca N=8 differs from a+b+ci: {bad[:5]}"
    # the carry-chain set really ripples through all 8 bits, both ways
    sums = [v["a"] + v["b"] + v["ci"] for v in carry_chain_vectors(8)]
    assert sums[:3] == [255, 256, 255] and sums[3:6] == [255, 256, 255] and sums[6:] == [127, 128, 127]


def test_evaluate_verilog_rejects_bad_vectors():
    need("iverilog", "vvp", "yosys")
    with pytest.raises(ref.FlowError, match="a=16 does not fit 4"):
        ref.evaluate_verilog([ref.RTL], "rca", [{"a": 16, "b": 0, "ci": 0}], params={"N": 4})
    with pytest.raises(ref.FlowError, match="input ci missing"):
        ref.evaluate_verilog([ref.RTL], "rca", [{"a": 1, "b": 0}], params={"N": 4})


def test_missing_tool_is_a_clear_failure(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(ref.ToolMissing, match="magic"):
        ref.require_tools("magic")


# ------------------------------------------------------------------ block
@pytest.fixture(scope="session")
def flow():
    need(*TOOLS)
    try:
        return ref.run_all()
    except (ref.ToolMissing, ref.FlowError) as e:
        pytest.fail(str(e))


def test_build_variants(flow):
    usage = {v: r["cell_usage"] for v, r in flow["area"].items()}
    assert usage["fa"] == {"sky130_fd_sc_hd__fa_1": 8}, usage["fa"]
    assert not [c for c in usage["nofa"] if "__fa_" in c or "__ha_" in c], usage["nofa"]
    for v, r in flow["area"].items():
        assert r["die_um"] == [80.0, 80.0], (v, r["die_um"])
        assert r["logic_cell_area_um2"] > 0 and r["design_area_um2"] >= r["logic_cell_area_um2"], r


@pytest.mark.parametrize("variant", ref.VARIANTS)
def test_netlist_proved_equal_to_rtl(flow, variant):
    """Yosys SAT on a miter of rtl/rca.v and the routed netlist (kit cells
    from their Liberty functions): equal for every input."""
    r = equiv.prove_equivalent([ref.orfs_dirs(variant)[1] / "6_final.v"], ref.TOP, liberty=True)
    assert r["proved"]


@pytest.mark.parametrize("spec", json.loads((CASES / "lvs_faults.json").read_text()),
                         ids=lambda s: s["variant"])
def test_equivalence_planted_fault_caught(flow, spec):
    """The same rewired input as the LVS fault, in the routed netlist: the
    proof must fail with a counterexample."""
    good = ref.orfs_dirs(spec["variant"])[1] / "6_final.v"
    text, what = ref.plant_lvs_fault(good.read_text(), spec["cell"], spec["pin"])
    bad = ref.BUILD / spec["variant"] / "equiv_fault" / "6_final.fault.v"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(text)
    with pytest.raises(equiv.NotEquivalent, match="counterexample"):
        equiv.prove_equivalent([bad], ref.TOP, liberty=True)


@pytest.mark.parametrize("variant", ref.VARIANTS)
def test_lvs_clean(flow, variant):
    r = flow["lvs"][variant]
    assert r["match"], f"{variant}: {r['verdict']} {r['problems']}, see {r['report']}"


@pytest.mark.parametrize("spec", json.loads((CASES / "lvs_faults.json").read_text()),
                         ids=lambda s: s["variant"])
def test_lvs_planted_fault_caught(flow, spec):
    r = ref.lvs_fault(spec["variant"], spec["cell"], spec["pin"])
    assert not r["match"], f"LVS missed the planted fault {r['fault']}: {r['verdict']}"


@pytest.mark.parametrize("variant", ref.VARIANTS)
def test_drc_clean(flow, variant):
    r = flow["drc"][variant]
    assert r["clean"], f"{variant}: Magic drc(full) {r['count_hier']} hier / {r['count_flat']} flat: {r['rules']}"


def test_drc_planted_fault_caught(flow):
    import gdstk
    spec = json.loads((CASES / "drc_fault.json").read_text())
    lib = gdstk.read_gds(str(ref.final_gds("fa")))
    top = next(c for c in lib.cells if c.name == ref.TOP)
    x0, y0, x1, y1 = spec["box_um"]
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=spec["layer"], datatype=spec["datatype"]))
    out = ref.BUILD / "fa" / "fault_gds" / "6_final.drc_fault.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    r = ref.drc("fa", gds=out, tag="drc_fault")
    assert not r["clean"] and r["count_flat"] > 0, f"DRC missed {spec['why']}: {r}"
    assert any("met1" in k.lower() or "metal1" in k.lower() for k in r["rules"]), r["rules"]


@pytest.mark.parametrize("variant", ref.VARIANTS)
def test_pex_has_parasitics(flow, variant):
    r = flow["pex"][variant]
    assert r["resistors"] > 1000 and r["capacitors"] > 1000 and r["fets"] > 0, r
    c = r["c_only"]      # the DC leakage netlist: same devices, no R network
    assert c["resistors"] == 0 and c["fets"] == r["fets"] and c["capacitors"] > 0, c


@pytest.mark.parametrize("key", [f"{v}_{c}" for v in ref.VARIANTS for c in ref.CI_CORNERS])
def test_sim_matches_verilog_model(flow, key):
    r = flow["sim"][key]
    assert r["vectors"] >= len(carry_chain_vectors()) + 1
    assert r["pass"], f"{key}: extracted netlist differs from rtl/rca.v: {r['failures']}"
    # the comparison bench's energy window ran too (one change per random vector)
    assert r["energy"]["changes"] == r["random_vectors"] and r["energy"]["cell_fj"] > 0, r["energy"]


@pytest.mark.parametrize("variant", ref.VARIANTS)
def test_sim_carry_delays(flow, variant):
    tt, ss = flow["sim"][f"{variant}_tt"], flow["sim"][f"{variant}_ss"]
    for r in (tt, ss):
        # both arcs measured on rising and falling carry
        assert {d["edge"] for d in r["delays"]["ci->co"]} == {"rise", "fall"}, r["delays"]
        assert {d["edge"] for d in r["delays"]["a0->s7"]} == {"rise", "fall"}, r["delays"]
        for arc, worst in r["worst_delay_ns"].items():
            assert 0 < worst < r["period_ns"] - 0.1, (r["corner"], arc, worst)
    for arc in ("ci->co", "a0->s7"):
        assert ss["worst_delay_ns"][arc] > tt["worst_delay_ns"][arc], (arc, tt["worst_delay_ns"], ss["worst_delay_ns"])


def test_sim_planted_fault_caught(flow):
    """Two operand inputs swapped inside a copy of the extracted netlist
    (the .subckt port line kept) must make ngspice disagree with the model."""
    import re
    spec = json.loads((CASES / "sim_fault.json").read_text())
    good = ref.pex_netlist(spec["variant"])
    text = good.read_text()
    ports = re.search(r"^\.subckt .*?\n(?!\+)", text, re.S | re.M)
    x, y = spec["swap"]
    body = text[ports.end():].replace(x, "@@").replace(y, x).replace("@@", y)
    bad = ref.BUILD / spec["variant"] / "fault_pex" / f"{ref.TOP}.swap.spice"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(text[:ports.end()] + body)
    r = ref.sim(spec["variant"], spec["corner"], 0, netlist=bad, tag="sim_fault")
    assert not r["pass"], f"simulation missed {spec['why']}"
