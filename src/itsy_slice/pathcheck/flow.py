"""OpenROAD place and route of the path-check chains (flows/block/pnr.tcl, the block's recipe) and
the OpenSTA runs (flows/pathcheck/sta_timing.tcl, sta_power.tcl)."""
from __future__ import annotations

import json
import re
from pathlib import Path

from .. import block
from .chain import TOP, ChainError

FLOW = block.REPO / "flows" / "pathcheck"
SLEW_NS = 0.0531329      # the chain inputs' 20-80 % slew: the third slew of the Liberty tables


def sdc_text(clocked: list[str], ones: list[str], zeros: list[str]) -> str:
    """Constraints: `clocked` inputs switch at time 0 with SLEW_NS, the others are constants."""
    L = ["# path check (itsy_slice.pathcheck): written by pathcheck/flow.py",
         "create_clock -name vclk -period 10.0",
         f"set_input_delay 0 -clock vclk [get_ports {{{' '.join(clocked)}}}]",
         "set_output_delay 0 -clock vclk [all_outputs]",
         f"set_input_transition {SLEW_NS} [all_inputs]",
         "set_load 0 [all_outputs]"]
    if ones:
        L.append(f"set_case_analysis 1 [get_ports {{{' '.join(ones)}}}]")
    if zeros:
        L.append(f"set_case_analysis 0 [get_ports {{{' '.join(zeros)}}}]")
    return "\n".join(L) + "\n"


def check_slew_indexed(lib: Path) -> None:
    """SLEW_NS must be an index of the Liberty's tables (the issue: a slew the Liberty indexes)."""
    text = lib.read_text()
    idx = re.search(r'lu_table_template \("delay_[^"]+"\) \{[^}]*index_1 \("([^"]+)"\)', text)
    if idx is None or not any(abs(float(x) - SLEW_NS) < 1e-9 for x in idx.group(1).split(",")):
        raise ChainError(f"{lib}: input slew {SLEW_NS} ns is not an index of the delay tables")


def place_route(netlist: Path, sdc: Path, work: Path, threads: int = 2) -> dict:
    """flows/block/pnr.tcl on `netlist` into `work` (routed .v, .spef, .def); the block's checks."""
    block.require_tools("openroad")
    lib, source = block.our_lib("tt")
    cells = set(block.cell_usage_verilog(netlist)) | {f"itsy_sc__{c}" for c in ("tap_1", "fill_1", "fill_2")}
    env = {"NETLIST": str(netlist), "TOP": TOP, "OUR_LEF": str(block.OUR_LEF), "KIT_LEF": str(block.kit_lef()),
           "HVTP_TOP_MASTERS": " ".join(block.hvtp_top_masters(sorted(cells))),
           "OUR_LIB": str(lib), "KIT_LIB": str(block.kit_lib("tt")), "SDC": str(sdc), "OUT": str(work),
           "THREADS": str(threads), "UTIL": "35"}
    r = block.run(["openroad", "-exit", "-no_init", block.FLOW / "pnr.tcl"], work, work / "pnr.log", env)
    txt = Path(r["log"]).read_text(errors="replace")
    errors = re.findall(r"^\[ERROR [^\]]+\].*$|^PNR_ERROR: .*$", txt, re.M)
    drt = re.search(r"^PNR_DRT_VIOLATIONS (\d+)", txt, re.M)
    res = {"rc": r["rc"], "errors": errors[:10], "drt_violations": int(drt.group(1)) if drt else None,
           "wall_s": r["wall_s"], "cpu_s": r["cpu_s"], "liberty_source": source,
           "netlist": str(work / f"{TOP}.v"), "spef": str(work / f"{TOP}.spef")}
    m = re.search(r"^PNR_DIE_UM (\S+) (\S+)", txt, re.M)
    res["die_um"] = [float(m.group(1)), float(m.group(2))] if m else None
    if r["rc"] or res["drt_violations"] != 0 or not (work / f"{TOP}.spef").is_file():
        raise ChainError(f"OpenROAD P&R of the path-check chains failed: {errors[:5] or r['log']}")
    block.write_json(work / "pnr.json", res)
    return res


def _sta(script: str, work: Path, env: dict, log: str) -> str:
    block.require_tools("sta")
    r = block.run(["sta", "-no_splash", "-exit", FLOW / script], work, work / log, env)
    txt = Path(r["log"]).read_text(errors="replace")
    bad = [ln for ln in txt.splitlines() if re.search(r"\b(Warning|Error)\b|PC_ERROR", ln)]
    if r["rc"] or bad:
        raise ChainError(f"OpenSTA ({script}) failed (rc {r['rc']}): {bad[:5]}; see {r['log']}")
    return txt


def sta_timing(libs: list[Path], netlist: Path, top: str, sdc: Path, spef: Path | None, pins: list[str],
               work: Path, path_delay: str = "max") -> dict:
    """{"pins": {pin: {arrival: {rise, fall}, slew: {rise, fall}}}, "worst": {endpoint, edge, arrival}}."""
    txt = _sta("sta_timing.tcl", work, {"LIBS": " ".join(map(str, libs)), "NETLIST": str(netlist), "TOP": top,
                                        "SDC": str(sdc), "SPEF": str(spef or ""), "PINS": " ".join(pins),
                                        "PATH_DELAY": path_delay}, f"sta_timing_{path_delay}.log")
    out = {}
    for m in re.finditer(r"^PC_PIN (\S+) (\S+) (\S+) (\S+) (\S+)$", txt, re.M):
        ar, af, sr, sf = (float(x) for x in m.groups()[1:])
        out[m.group(1)] = {"arrival": {"rise": ar, "fall": af}, "slew": {"rise": sr, "fall": sf}}
    m = re.search(r"^PC_WORST_END (\S+) (\S+)$", txt, re.M)
    if m is None or len(out) != len(pins):
        raise ChainError(f"OpenSTA gave {len(out)} of {len(pins)} pins or no worst path; see {work}")
    end = m.group(1)
    # the edge at the endpoint: the report line of the endpoint port (data arrival)
    edge = re.search(rf"^\s*[-\d.]+\s+[-\d.]+\s+[-\d.]+\s+([\^v])\s+{re.escape(end)} \(out\)", txt, re.M)
    if edge is None:
        raise ChainError(f"OpenSTA's report names no edge at {end}; see {work}")
    return {"pins": out, "worst": {"endpoint": end, "edge": "rise" if edge.group(1) == "^" else "fall",
                                   "arrival": float(m.group(2))}, "path_delay": path_delay}


def sta_power(libs: list[Path], netlist: Path, top: str, sdc: Path, spef: Path | None, vcd: Path,
              work: Path) -> dict:
    """{instance: {internal, switching, leakage, total} W} from report_power with the VCD's activity."""
    txt = _sta("sta_power.tcl", work, {"LIBS": " ".join(map(str, libs)), "NETLIST": str(netlist), "TOP": top,
                                       "SDC": str(sdc), "SPEF": str(spef or ""), "VCD": str(vcd), "SCOPE": top},
               "sta_power.log")
    start = txt.find("[")
    try:
        rows = json.loads(txt[start:txt.rindex("]") + 1])
    except ValueError as e:
        raise ChainError(f"OpenSTA report_power gave no JSON ({e}); see {work}") from None
    return rows
