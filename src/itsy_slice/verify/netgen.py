"""netgen LVS with the kit setup, via scripts/netgen/lvs.tcl.

netgen exits 0 whether or not the circuits match, and a W mismatch still ends
with "Final result: Circuits match uniquely." followed by "Property errors were
found.".  The verdict therefore combines the report text and the -json file.
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass, field
from pathlib import Path

from .tools import (ToolFailed, input_file, kit_file, log_tail, make_workdir, remove_stale,
                    require_tool, run_tool, safe_name, script)

MATCH = "Circuits match uniquely."
SETUP = ("libs.tech", "netgen", "sky130A_setup.tcl")


@dataclass
class LvsReport:
    ok: bool
    verdict: str                      # text after "Final result:"
    property_errors: list[str]
    report: Path
    pin_errors: list[str] = field(default_factory=list)
    bad_nets: int = 0
    bad_elements: int = 0

    @property
    def error_count(self) -> int:
        n = len(self.property_errors) + len(self.pin_errors) + self.bad_nets + self.bad_elements
        return 0 if self.ok else max(1, n)

    def summary(self) -> str:
        lines = [f"netgen LVS: {'PASS' if self.ok else 'FAIL'}: {self.verdict} (report {self.report})"]
        lines += [f"  property: {p}" for p in self.property_errors[:20]]
        lines += [f"  pin: {p}" for p in self.pin_errors[:20]]
        if self.bad_nets or self.bad_elements:
            lines.append(f"  unmatched nets: {self.bad_nets}, unmatched devices: {self.bad_elements}")
        return "\n".join(lines)


def property_errors(text: str) -> list[str]:
    """'dev:0 vs. dev:0: w circuit1: 0.42 circuit2: 0.5 (delta=...)' lines."""
    out, where = [], ""
    for line in text.splitlines():
        if re.match(r"^\S.* vs\. .*:$", line):
            where = line.rstrip(":")
        elif "circuit1:" in line and "circuit2:" in line:
            out.append(f"{where}: {' '.join(line.split())}" if where else " ".join(line.split()))
    return out


def json_problems(path: Path) -> tuple[list[str], int, int, bool]:
    """(pin problems, bad nets, bad elements, has property entries) from netgen -json."""
    pins, nets, elements, props = [], 0, 0, False
    for circuit in json.loads(path.read_text()):
        name = "/".join(circuit.get("name", [])) or "?"
        nets += sum(len(side) for side in circuit.get("badnets", []))
        elements += sum(len(side) for side in circuit.get("badelements", []))
        props = props or bool(circuit.get("properties"))
        for side, plist in enumerate(circuit.get("pins", [])):
            other = circuit["pins"][1 - side] if len(circuit["pins"]) == 2 else []
            for i, pin in enumerate(plist):
                if pin == "(no matching pin)":
                    partner = other[i] if i < len(other) else "?"
                    pins.append(f"{name}: circuit{2 - side} pin {partner} has no match in circuit{side + 1}")
    return pins, nets, elements, props


def netgen_lvs(layout_spice: Path, schematic_spice: Path, cell: str, workdir: Path) -> LvsReport:
    """LVS of `cell` in layout_spice (circuit1) against schematic_spice (circuit2)."""
    argv = [require_tool("netgen"), "-batch", "source", str(script("netgen", "lvs.tcl"))]
    kit_file(*SETUP)
    lay = input_file(layout_spice, "layout netlist")
    sch = input_file(schematic_spice, "schematic netlist")
    workdir = make_workdir(workdir)
    name = safe_name(cell)
    report = workdir / f"{name}.lvs.out"
    jfile = report.with_suffix(".json")
    log = workdir / f"netgen_lvs_{name}.log"
    remove_stale(report, jfile)
    rc = run_tool(argv, workdir, log, {"LAY": str(lay), "SCH": str(sch), "CELL": cell,
                                       "OUT": str(report)})
    if not report.is_file():
        raise ToolFailed(f"netgen wrote no report for {cell} (rc {rc}; is .subckt {cell} in both "
                         f"netlists?), see {log}:\n{log_tail(log)}")
    text = report.read_text(errors="replace")
    final = re.findall(r"^Final result:\s*(.*)$", text, re.M)
    if not final:
        raise ToolFailed(f"netgen report {report} has no 'Final result' line, see {log}")
    verdict = final[-1].strip()
    props = property_errors(text)
    if re.search(r"property errors were found", text, re.I) and not props:
        props = ["Property errors were found (see report)"]
    pins = []
    if "failed pin matching" in text:
        pins.append(verdict)
    nets = elements = 0
    if jfile.is_file():
        jpins, nets, elements, jprops = json_problems(jfile)
        pins += jpins
        if jprops and not props:
            props = ["property mismatch listed in the json (see report)"]
    else:
        raise ToolFailed(f"netgen wrote no json {jfile} for {cell}, see {log}")
    ok = verdict == MATCH and not props and not pins and nets == 0 and elements == 0
    return LvsReport(ok, verdict, props, report, pins, nets, elements)
