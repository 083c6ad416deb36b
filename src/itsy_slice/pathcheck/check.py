"""The path check at one corner: build, simulate, run OpenSTA, compare (see the package doc)."""
from __future__ import annotations

import re
import time
from pathlib import Path

from .. import block
from . import chain as ch
from . import flow, sim, spef

REPO = block.REPO
BUILD = REPO / "build" / "pathcheck"
TOLERANCE = 0.10          # arrival and slew of every stage, OpenSTA against ngspice
ENERGY_LIMIT = 0.15       # energy gap of an SDPL cell (the unmet list beyond it)
CORNERS = ("tt", "ss")


def rel(a: float, b: float) -> float:
    """(a - b) / |b|."""
    return (a - b) / abs(b)


def within(err: float, tol: float) -> bool:
    """The gate: |err| <= tol (err a signed relative difference)."""
    return abs(err) <= tol


# ------------------------------------------------------------------------------------------- build
def checked_netlist(path: Path, text: str, top: str) -> Path:
    """Write a netlist and hold it to the SDPL source-input rule (ChainError naming the violations)."""
    path.write_text(text)
    bad = ch.check_invariant(path, top)
    if bad:
        raise ch.ChainError(f"{path.name} breaks the SDPL rule: {[str(v) for v in bad]}")
    return path


def build_chain(work: Path = BUILD / "chain", threads: int = 2) -> dict:
    """Chain netlist (invariant-checked), its SDC, OpenROAD P&R (once for every corner)."""
    work.mkdir(parents=True, exist_ok=True)
    stages = ch.chains()
    netlist = checked_netlist(work / f"{ch.TOP}.v", ch.chain_verilog(stages), ch.TOP)
    sdc = work / "chain.sdc"
    sdc.write_text(flow.sdc_text(["in_s", "in_g"], ["hi"], ["lo"]))
    pnr = block.fresh(work / "pnr")
    res = flow.place_route(netlist, sdc, pnr, threads)
    routed = Path(res["netlist"])
    text = routed.read_text()
    missing = [st.name for s in stages.values() for st in s if not re.search(rf"\b{st.name}\b", text)]
    if missing:
        raise ch.ChainError(f"the routed netlist lacks instances {missing}")
    return {"stages": stages, "sdc": sdc, "routed": routed, "spef": Path(res["spef"]), "pnr": res}


POWER_PINS = ("VPWR", "VPB", "VGND", "VNB")


def stage_conns(st) -> dict:
    """{pin: net} of a chain stage's signal pins."""
    return {st.entry: st.inp, "Y": st.out, **{p: ("hi" if v else "lo") for p, v in st.side.items()}}


def instance_pins(stages: dict) -> dict:
    return {st.name: stage_conns(st) for ss in stages.values() for st in ss}


def chain_circuit(stages: dict, nets: dict) -> sim.Circuit:
    descs = ch.descriptions()
    instances, watch, side = [], {}, {}
    for tag in ("S", "G"):
        watch[f"in_{tag.lower()}"] = (spef.port_node(nets, f"in_{tag.lower()}"), None)
    for port, bit in (("hi", 1), ("lo", 0)):
        side[spef.port_node(nets, port)] = bit
    for tag, ss in stages.items():
        for st in ss:
            conns = stage_conns(st)
            nodes = {p: spef.pin_node(nets, n, st.name, p) for p, n in conns.items()}
            nodes.update({"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"})
            instances.append((st.name, st.cell, nodes))
            watch[st.out] = (nodes["Y"], (st.name, st.cell, list(descs[st.cell].inputs), conns))
    return sim.Circuit(instances, ["vdd"], [watch["in_s"][0], watch["in_g"][0]], side,
                       spef.spice_lines(nets), watch)


def bench_circuit(copies: list) -> sim.Circuit:
    descs = ch.descriptions()
    inv = ch.PREFIX + ch.DRIVER
    instances, watch, side, supplies, switching = [], {}, {}, [], []
    for c in copies:
        t = c.tag
        vdd = f"vdd_{t}"
        supplies.append(vdd)
        switching.append(f"in_{t}")
        pw = {"VPWR": vdd, "VPB": vdd, "VGND": "0", "VNB": "0"}
        drv, dut, load = c.insts()
        conns = c.nets()
        x, y = conns[c.entry], conns["Y"]
        side.update({conns[p]: b for p, b in c.side.items()})
        instances += [(drv, inv, {"A": f"in_{t}", "Y": x, **pw}), (dut, c.cell, {**conns, **pw}),
                      (load, inv, {"A": y, "Y": f"out_{t}", **pw})]
        watch[f"in_{t}"] = (f"in_{t}", None)
        watch[x] = (x, (drv, inv, ["A"], {"A": f"in_{t}"}))
        watch[y] = (y, (dut, c.cell, list(descs[c.cell].inputs), conns))
        watch[f"out_{t}"] = (f"out_{t}", (load, inv, ["A"], {"A": y}))
    return sim.Circuit(instances, supplies, switching, side, [], watch)


def liberty(corner: str) -> Path:
    lib, _ = block.our_lib(corner)
    flow.check_slew_indexed(lib)
    return lib


# ---------------------------------------------------------------------------------------- timing
def timing(built: dict, corner: str, work: Path, lib: Path | None = None, path_delay: str = "max",
           simres: dict | None = None) -> dict:
    """Per stage arrival and slew, OpenSTA against ngspice, rise and fall; the worst path of each."""
    stages = built["stages"]
    lib = lib or liberty(corner)
    pins = [f"{st.name}/Y" for s in stages.values() for st in s]
    sta = flow.sta_timing([lib], built["routed"], ch.TOP, built["sdc"], built["spef"], pins, work, path_delay)
    rows = []
    for tag, ss in stages.items():
        for st in ss:
            row = {"chain": tag, "stage": st.name, "cell": st.cell, "entry": st.entry, "side": st.side}
            for step in (0, 1):
                e = sim.edge_times(simres, st.out, step)
                if e is None:
                    raise sim.SimError(f"{st.name}: output does not switch in timing step {step}")
                s = sta["pins"][f"{st.name}/Y"]
                a, sl = s["arrival"][e["edge"]], s["slew"][e["edge"]]
                row[e["edge"]] = {"input_edge": "rise" if step == 0 else "fall",
                                  "sim_arrival_ns": round(e["arrival_ns"], 5), "sta_arrival_ns": a,
                                  "arrival_err": round(rel(a, e["arrival_ns"]), 5),
                                  "sim_slew_ns": round(e["slew_ns"], 5), "sta_slew_ns": sl,
                                  "slew_err": round(rel(sl, e["slew_ns"]), 5)}
            rows.append(row)
    ends = {}
    for tag in stages:
        out = f"out_{tag.lower()}"
        for step in (0, 1):
            e = sim.edge_times(simres, out, step)
            ends[(out, e["edge"])] = e["arrival_ns"]
    (end, edge), arr = max(ends.items(), key=lambda kv: kv[1])
    second = sorted(ends.values())[-2]
    return {"rows": rows, "sim_worst": {"endpoint": end, "edge": edge, "arrival_ns": round(arr, 5),
                                        "margin_to_next": round(rel(arr, second), 5)},
            "sta_worst": sta["worst"], "path_delay": path_delay, "liberty": str(lib.relative_to(REPO))
            if lib.is_relative_to(REPO) else lib.name}


def failures_by_key(t: dict, tol: float = TOLERANCE) -> dict:
    """{(stage, edge, quantity) or ("worst path",): message} of every stage and quantity past `tol`,
    and of a worst path that is not the simulation's slowest (endpoint and edge)."""
    bad = {}
    for r in t["rows"]:
        for edge in ("rise", "fall"):
            for q in ("arrival", "slew"):
                err = r[edge][f"{q}_err"]
                if not within(err, tol):
                    bad[(r["stage"], edge, q)] = (
                        f"{r['stage']} {edge} {q}: OpenSTA {r[edge][f'sta_{q}_ns']:.4f} ns, ngspice "
                        f"{r[edge][f'sim_{q}_ns']:.4f} ns ({100 * err:+.1f} %)")
    sw, tw = t["sim_worst"], t["sta_worst"]
    if (sw["endpoint"], sw["edge"]) != (tw["endpoint"], tw["edge"]):
        bad[("worst path",)] = (f"worst path: OpenSTA ({t['path_delay']}) {tw['endpoint']} {tw['edge']}, "
                                f"ngspice's slowest {sw['endpoint']} {sw['edge']}")
    return bad


def timing_failures(t: dict, tol: float = TOLERANCE) -> list[str]:
    return list(failures_by_key(t, tol).values())


def planted_verdict(real: dict, planted: dict) -> dict:
    """A planted fault is caught when the check fails somewhere the real run passes."""
    new = [msg for k, msg in failures_by_key(planted).items() if k not in failures_by_key(real)]
    return {"new_failures": len(new), "first": new[:3], "sta_worst": planted["sta_worst"], "caught": bool(new)}


def swapped_liberty(src: Path, dst: Path) -> Path:
    """Planted min-for-max: a Liberty copy whose rise and fall tables are confused (cell_rise <->
    cell_fall, rise_transition <-> fall_transition in every arc)."""
    text = src.read_text()
    for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        text = re.sub(rf"\b({a}|{b}) \(", lambda m: (b if m.group(1) == a else a) + " (", text)
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(text)
    return dst


# ---------------------------------------------------------------------------------------- energy
def sta_energy(rows: list, t_end: float) -> dict[str, float]:
    """{instance: J} from report_power rows (average W over the VCD's span times that span)."""
    return {r["name"]: float(r["total"]) * t_end for r in rows}


def chain_energy(built: dict, corner: str, simres: dict, work: Path, libs: dict[str, Path]) -> dict:
    """The chain's simulated energy against OpenSTA's with each Liberty of `libs` (name -> path)."""
    work.mkdir(parents=True, exist_ok=True)
    vcd = sim.write_vcd(simres, ch.TOP, work / "chain.vcd", {"hi": 1, "lo": 0}, instance_pins(built["stages"]))
    e_sim = sum(simres["energy"].values())
    out = {"sim_fj": round(e_sim * 1e15, 3), "span_ns": round(simres["t_end"] * 1e9, 3),
           "toggles": sum(sim.toggles(simres).values())}
    for name, lib in libs.items():
        lw = work / f"sta_{name}"
        lw.mkdir(parents=True, exist_ok=True)
        rows = flow.sta_power([lib], built["routed"], ch.TOP, built["sdc"], built["spef"], vcd, lw)
        e_sta = sum(sta_energy(rows, simres["t_end"]).values())
        out[name] = {"sta_fj": round(e_sta * 1e15, 3), "gap": round(rel(e_sta, e_sim), 5)}
    return out


def bench_energy(corner: str, work: Path, netlists: dict, libs: dict[str, Path]) -> dict:
    """Per copy: simulated energy against OpenSTA's with each Liberty of `libs` (name -> path)."""
    work.mkdir(parents=True, exist_ok=True)
    copies = ch.bench_copies()
    circ = bench_circuit(copies)
    n = len(circ.switching)
    vecs = [(v[0],) * n for v in sim.sequence(1)]
    simres = sim.run(circ, netlists, corner, vecs, work / "sim", flow.SLEW_NS, "energy")
    netlist = checked_netlist(work / f"{ch.BENCH_TOP}.v", ch.bench_verilog(copies), ch.BENCH_TOP)
    sdc = work / "bench.sdc"
    sdc.write_text(flow.sdc_text(circ.switching, sorted(p for p, b in circ.side.items() if b),
                                 sorted(p for p, b in circ.side.items() if not b)))
    vcd = sim.write_vcd(simres, ch.BENCH_TOP, work / "bench.vcd", circ.side,
                        {name: {p: n for p, n in nodes.items() if p not in POWER_PINS}
                         for name, _, nodes in circ.instances})
    per_lib = {}
    for name, lib in libs.items():
        lw = work / f"sta_{name}"
        lw.mkdir(parents=True, exist_ok=True)
        per_lib[name] = sta_energy(flow.sta_power([lib], netlist, ch.BENCH_TOP, sdc, None, vcd, lw),
                                   simres["t_end"])
    out = []
    for c in copies:
        t = c.tag
        e_sim = simres["energy"][f"vdd_{t}"] + sum(simres["energy"][c.nets()[p]] for p in c.side)
        drv, dut, load = c.insts()
        row = {"copy": t, "cell": c.cell, "entry": c.entry, "kind": c.kind, "side": c.side,
               "sim_fj": round(e_sim * 1e15, 4), "toggles": sim.toggles(simres)[c.nets()["Y"]]}
        for name, e in per_lib.items():
            e_sta = e[drv] + e[dut] + e[load]
            e_cell = e_sim - e[drv] - e[load]
            row[name] = {"sta_fj": round(e_sta * 1e15, 4), "sta_cell_fj": round(e[dut] * 1e15, 4),
                         "sim_cell_fj": round(e_cell * 1e15, 4), "gap": round((e_sta - e_sim) / abs(e_cell), 5)}
        out.append(row)
    return {"copies": out, "span_ns": round(simres["t_end"] * 1e9, 3), "vectors": len(vecs)}


def vpwr_only_liberty(corner: str, dst: Path) -> Path:
    """The Liberty of `corner` regenerated from the committed records with the source-connected
    inputs' energy taken out again (internal power = the VPWR-only figure, as before issue 25)."""
    from ..characterize.liberty import write_liberty
    from ..characterize.nldm import load_result
    from ..characterize.ourlib import LIB, json_paths
    recs = []
    for p in json_paths(corner):
        r = load_result(p)
        for a in r["arcs"]:
            for edge in ("rise", "fall"):
                src = a.pop(f"{edge}_power_source", None)
                if src is not None:
                    a[f"{edge}_power"] = [[x - y for x, y in zip(rx, ry)] for rx, ry in zip(a[f"{edge}_power"], src)]
        r.pop("source_energy", None)
        recs.append(r)
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(write_liberty(LIB, corner, recs))
    return dst


# ------------------------------------------------------------------------------------------- run
def run_corner(corner: str, built: dict, netlists: dict, work: Path | None = None, planted: bool = True) -> dict:
    """Everything of one corner; the planted min-for-max cases with `planted`."""
    t0 = time.monotonic()
    work = work or BUILD / corner
    work.mkdir(parents=True, exist_ok=True)
    lib = liberty(corner)
    nets = spef.parse(built["spef"])
    circ = chain_circuit(built["stages"], nets)
    simres = sim.run(circ, netlists, corner, sim.sequence(2), work / "chain_sim", flow.SLEW_NS)
    out = {"corner": corner, "slew_ns": flow.SLEW_NS, "hold_ns": simres["hold_ns"]}
    out["timing"] = timing(built, corner, work / "sta_max", lib, "max", simres)
    out["timing_failures"] = timing_failures(out["timing"])
    if planted:
        t_min = timing(built, corner, work / "sta_min", lib, "min", simres)
        sw = swapped_liberty(lib, work / "planted" / lib.name)
        t_sw = timing(built, corner, work / "sta_swapped", sw, "max", simres)
        out["planted"] = {"min_path": planted_verdict(out["timing"], t_min),
                          "rise_fall_swapped": planted_verdict(out["timing"], t_sw)}
    libs = {"liberty": lib, "vpwr_only": vpwr_only_liberty(corner, work / "vpwr_only" / lib.name)}
    out["chain_energy"] = chain_energy(built, corner, simres, work / "power", libs)
    out["bench_energy"] = bench_energy(corner, work / "bench", netlists, libs)
    out["wall_s"] = round(time.monotonic() - t0, 1)
    return out


def cells_netlists(work: Path = BUILD / "extract") -> dict[str, Path]:
    return sim.extract_cells(sorted(ch.descriptions()), work)

