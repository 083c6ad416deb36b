"""Repair pass for the SDPL source-input rule on a mapped netlist.

Rule (issue 1): no SDPL output, and no primary input that is not declared
CMOS-driven, may drive a source-connected input of an SDPL gate; every such
input needs a static CMOS driver.

The netlist is read and written only through Yosys (its `write_json` output
in, `read_json; write_verilog` out); this module edits the JSON cell graph.

For each offending source-connected input (the load), in this order:
  1. swap  - a commutative gate (sdpl_and2, sdpl_or2) whose other input has a
             clean driver: swap the two input nets (no cell added);
  2. remap - an inhibit/dual gate whose gate input A has a clean driver is
             rewritten with the other polarity of that input:
                 inhibit  !A & B  ->  sdpl_and2(A=B, B=!A)
                 dual     !A | B  ->  sdpl_or2 (A=B, B=!A)
             where !A comes from a CMOS inverter (an existing inverter of
             that net is reused); one inverter instead of a buffer pair;
  3. buffer - otherwise the net gets a static CMOS buffer (two itsy_sc__inv_1
             in series, or one kit sky130_fd_sc_hd__buf_1), shared by every
             offending load of that net.
Loads that are not source-connected keep the original net.

The result is checked again by the invariant checker; `repair_netlist`
raises if a violation is left.
"""
from __future__ import annotations

import copy
import json
import os
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from .invariant import CellRoles, InvariantError

LIB = "itsy_sc"
INV = f"{LIB}__inv_1"
INVERTERS = {f"{LIB}__inv_1", f"{LIB}__inv_2", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2"}
KIT_BUF = "sky130_fd_sc_hd__buf_1"
BUFFERS = ("inv_pair", "kit_buf")
COMMUTATIVE = {f"{LIB}__sdpl_and2_1", f"{LIB}__sdpl_or2_1"}
# gate with an inverted gate input A -> (cell with both inputs true, which input the
# source net goes to, which input gets !A)
REMAP = {
    f"{LIB}__sdpl_inhibit_tg_1": f"{LIB}__sdpl_and2_1",
    f"{LIB}__sdpl_inhibit_pull_1": f"{LIB}__sdpl_and2_1",
    f"{LIB}__sdpl_dual_tg_1": f"{LIB}__sdpl_or2_1",
    f"{LIB}__sdpl_dual_pull_1": f"{LIB}__sdpl_or2_1",
}


class RepairError(InvariantError):
    """The netlist cannot be repaired (unknown cell, tool failure, violation left)."""


@dataclass
class Repair:
    kind: str      # swap, remap, buffer
    load: str      # instance.pin that was offending
    net: str       # its net before the repair
    driver: str    # what drove it: "u3.Y (cell, sdpl)" / "primary input a[0]"
    action: str    # what was done

    def __str__(self) -> str:
        return f"{self.kind}: {self.load} on {self.net!r} (driven by {self.driver}): {self.action}"


@dataclass
class RepairReport:
    top: str
    repairs: list = field(default_factory=list)
    added_cells: dict = field(default_factory=dict)    # cell type -> count
    cells_before: dict = field(default_factory=dict)   # cell type -> count
    cells_after: dict = field(default_factory=dict)

    def counts(self) -> dict:
        out = {"swap": 0, "remap": 0, "buffer": 0}
        for r in self.repairs:
            out[r.kind] += 1
        return out

    def to_dict(self) -> dict:
        return {"top": self.top, "violations_repaired": len(self.repairs), "by_kind": self.counts(),
                "added_cells": self.added_cells, "cells_before": self.cells_before,
                "cells_after": self.cells_after, "repairs": [vars(r) for r in self.repairs]}


def _count(cells: dict) -> dict:
    out: dict = {}
    for c in cells.values():
        out[c["type"]] = out.get(c["type"], 0) + 1
    return dict(sorted(out.items()))


class _Graph:
    """Drivers and names of the bits of one Yosys JSON module."""

    def __init__(self, module: dict, roles: dict[str, CellRoles], declared: set[str]):
        self.m = module
        self.roles = roles
        self.names: dict = {}
        for name, net in sorted(module["netnames"].items(),
                                key=lambda kv: (kv[0] not in module["ports"], kv[1].get("hide_name", 0), kv[0])):
            for i, bit in enumerate(net["bits"]):
                if isinstance(bit, int) and bit not in self.names:
                    self.names[bit] = name if len(net["bits"]) == 1 else f"{name}[{net.get('offset', 0) + i}]"
        self.declared = {b for p in declared for b in self.port_bits(p)}
        self.next_bit = 1 + max([b for n in module["netnames"].values() for b in n["bits"] if isinstance(b, int)]
                                + [b for c in module["cells"].values() for bs in c["connections"].values()
                                   for b in bs if isinstance(b, int)] + [1])
        self.drivers: dict = {}
        for pname, port in module["ports"].items():
            if port["direction"] in ("input", "inout"):
                for i, bit in enumerate(port["bits"]):
                    self.drivers.setdefault(bit, []).append(("port", pname if len(port["bits"]) == 1
                                                             else f"{pname}[{i}]"))
        for iname, cell in module["cells"].items():
            role = self.cell_roles(iname)
            for pin, bits in cell["connections"].items():
                if pin not in role.pins:
                    raise RepairError(f"instance {iname!r} connects pin {pin!r}, which cell {cell['type']!r} "
                                      f"does not have (pins {role.order})")
                if role.pins[pin].direction in ("output", "inout"):
                    for bit in bits:
                        self.drivers.setdefault(bit, []).append(("cell", iname, pin))

    def port_bits(self, name: str) -> list:
        ports = self.m["ports"]
        if name in ports:
            return [b for b in ports[name]["bits"] if isinstance(b, int)]
        base, _, idx = name.partition("[")
        if base in ports and idx.endswith("]") and idx[:-1].isdigit():
            bits = ports[base]["bits"]
            k = int(idx[:-1])
            if k < len(bits):
                return [bits[k]]
        raise RepairError(f"cmos-driven input {name!r} is not a port of the module (ports {sorted(ports)})")

    def cell_roles(self, iname: str) -> CellRoles:
        ctype = self.m["cells"][iname]["type"]
        if ctype not in self.roles:
            raise RepairError(f"instance {iname!r} uses cell {ctype!r}, which has no entry in the roles")
        return self.roles[ctype]

    def net_name(self, bit) -> str:
        return self.names.get(bit, f"1'b{bit}" if isinstance(bit, str) else f"$bit{bit}")

    def clean(self, bit) -> tuple[bool, str]:
        """(has exactly one static CMOS driver, description of the driver)."""
        if isinstance(bit, str):
            return False, f"constant 1'b{bit}"
        found = self.drivers.get(bit, [])
        if len(found) != 1:
            return False, "undriven" if not found else f"{len(found)} drivers"
        d = found[0]
        if d[0] == "port":
            return bit in self.declared, f"primary input {d[1]}"
        iname, pin = d[1], d[2]
        family = self.cell_roles(iname).family
        return family == "cmos", f"{iname}.{pin} ({self.m['cells'][iname]['type']}, {family})"

    def new_bit(self, name: str) -> int:
        bit = self.next_bit
        self.next_bit += 1
        base, k = name, 0
        while name in self.m["netnames"]:
            k += 1
            name = f"{base}_{k}"
        self.m["netnames"][name] = {"hide_name": 0, "bits": [bit], "attributes": {}}
        self.names[bit] = name
        return bit

    def add_cell(self, name: str, ctype: str, conns: dict, added: dict) -> str:
        base, k = name, 0
        while name in self.m["cells"]:
            k += 1
            name = f"{base}_{k}"
        role = self.roles[ctype]
        self.m["cells"][name] = {
            "hide_name": 0, "type": ctype, "parameters": {}, "attributes": {},
            "port_directions": {p: role.pins[p].direction for p in conns},
            "connections": {p: [b] for p, b in conns.items()}}
        for p, b in conns.items():
            if role.pins[p].direction in ("output", "inout"):
                self.drivers.setdefault(b, []).append(("cell", name, p))
        added[ctype] = added.get(ctype, 0) + 1
        return name


def repair_module(module: dict, roles: dict[str, CellRoles], top: str, cmos_driven_inputs=(),
                  buffer: str = "inv_pair") -> tuple[dict, RepairReport]:
    """A repaired copy of one Yosys JSON module and what was done."""
    if buffer not in BUFFERS:
        raise RepairError(f"buffer must be one of {BUFFERS}, not {buffer!r}")
    for need in ([INV, f"{LIB}__sdpl_and2_1", f"{LIB}__sdpl_or2_1"] + ([KIT_BUF] if buffer == "kit_buf" else [])):
        if need not in roles:
            raise RepairError(f"the repair needs cell {need!r} in the roles")
    module = copy.deepcopy(module)
    g = _Graph(module, roles, set(cmos_driven_inputs))
    report = RepairReport(top, cells_before=_count(module["cells"]))
    inverted: dict = {}   # bit -> bit of a CMOS inverter's output with that input
    for iname, cell in module["cells"].items():
        if cell["type"] in INVERTERS and len(cell["connections"].get("A", [])) == 1:
            out = next((p for p in cell["connections"] if roles[cell["type"]].pins[p].direction == "output"), None)
            if out:
                inverted.setdefault(cell["connections"]["A"][0], cell["connections"][out][0])
    buffered: dict = {}   # bit -> buffered bit

    def inverter_of(bit) -> int:
        if bit not in inverted:
            nb = g.new_bit(f"sdpl_inv_{g.net_name(bit)}".replace("[", "_").replace("]", ""))
            g.add_cell("sdpl_fix_inv", INV, {"A": bit, "Y": nb}, report.added_cells)
            inverted[bit] = nb
        return inverted[bit]

    def buffer_of(bit) -> int:
        if bit not in buffered:
            stem = g.net_name(bit).replace("[", "_").replace("]", "")
            out = g.new_bit(f"sdpl_buf_{stem}")
            if buffer == "kit_buf":
                g.add_cell("sdpl_fix_buf", KIT_BUF, {"A": bit, "X": out}, report.added_cells)
            else:
                mid = g.new_bit(f"sdpl_bufn_{stem}")
                g.add_cell("sdpl_fix_bufa", INV, {"A": bit, "Y": mid}, report.added_cells)
                g.add_cell("sdpl_fix_bufb", INV, {"A": mid, "Y": out}, report.added_cells)
            buffered[bit] = out
        return buffered[bit]

    for iname in sorted(module["cells"]):
        cell = module["cells"][iname]
        role = g.cell_roles(iname)
        if role.family != "sdpl":
            continue
        for pin, prole in role.pins.items():
            if not prole.source_connected:
                continue
            bits = cell["connections"].get(pin, [])
            if len(bits) != 1:
                raise RepairError(f"{iname}.{pin}: source-connected input is unconnected; "
                                  "the mapped netlist must drive every input")
            bit = bits[0]
            ok, why = g.clean(bit)
            if ok:
                continue
            load, net = f"{iname}.{pin}", g.net_name(bit)
            others = [p for p in role.pins if p != pin and role.pins[p].direction == "input"]
            if cell["type"] in COMMUTATIVE and len(others) == 1 and g.clean(cell["connections"][others[0]][0])[0]:
                o = others[0]
                cell["connections"][pin], cell["connections"][o] = cell["connections"][o], cell["connections"][pin]
                report.repairs.append(Repair("swap", load, net, why, f"swapped inputs {pin} and {o}"))
                continue
            if cell["type"] in REMAP and g.clean(cell["connections"]["A"][0])[0]:
                a_bit = cell["connections"]["A"][0]
                nb = inverter_of(a_bit)
                old = cell["type"]
                cell["type"] = REMAP[old]
                cell["connections"]["A"], cell["connections"]["B"] = [bit], [nb]
                cell["port_directions"] = {p: roles[cell["type"]].pins[p].direction for p in cell["connections"]}
                report.repairs.append(Repair("remap", load, net, why,
                                             f"{old} -> {cell['type']} with B = !{g.net_name(a_bit)} "
                                             f"({g.net_name(nb)})"))
                continue
            if isinstance(bit, str):
                raise RepairError(f"{load}: source-connected input tied to constant 1'b{bit}; "
                                  "map constants onto tie cells (hilomap) before the repair")
            nb = buffer_of(bit)
            cell["connections"][pin] = [nb]
            report.repairs.append(Repair("buffer", load, net, why,
                                         f"now driven through a {buffer} ({g.net_name(nb)})"))
    report.cells_after = _count(module["cells"])
    return module, report


# ------------------------------------------------------------------ files, via Yosys
def _yosys() -> str:
    exe = shutil.which("yosys")
    if exe is None:
        raise RepairError("yosys not found on PATH: it reads and writes the netlists of the repair pass")
    return exe


def write_verilog(json_path: Path, verilog_path: Path, top: str) -> None:
    """Verilog from a Yosys JSON netlist, written by Yosys (read_json; write_verilog)."""
    json_path, verilog_path = Path(json_path).resolve(), Path(verilog_path).resolve()
    tmp = verilog_path.with_name(verilog_path.name + ".tmp")
    with tempfile.TemporaryDirectory(prefix="itsy_repair_") as wd:
        proc = subprocess.run([_yosys(), "-q", "-p", f"read_json {json_path}; "
                               f"write_verilog -noattr -noexpr -nohex -nodec {tmp}"],
                              capture_output=True, text=True, cwd=wd, env=dict(os.environ, TMPDIR="/tmp"))
    if proc.returncode or not tmp.is_file():
        tmp.unlink(missing_ok=True)
        raise RepairError(f"yosys could not write {verilog_path} from {json_path}:\n"
                          + (proc.stderr or proc.stdout)[-2000:])
    tmp.replace(verilog_path)


def _write_json(path: Path, data: dict) -> None:
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(json.dumps(data, indent=1) + "\n")
    tmp.replace(path)


def repair_netlist(in_json, out_json, out_verilog, roles: dict[str, CellRoles], top: str,
                   cmos_driven_inputs=(), buffer: str = "inv_pair") -> RepairReport:
    """Repair module `top` of a Yosys JSON netlist; write JSON and Verilog (both through Yosys
    for the Verilog), then run the invariant checker on the Verilog: it must pass."""
    from .invariant import check
    data = json.loads(Path(in_json).read_text())
    if top not in data.get("modules", {}):
        raise RepairError(f"{in_json}: no module {top!r} (modules {sorted(data.get('modules', {}))})")
    fixed, report = repair_module(data["modules"][top], roles, top, cmos_driven_inputs, buffer)
    # keep only the top: cell interfaces come from the roles stubs of the checker
    out = {"creator": data.get("creator", ""), "modules": {top: fixed}}
    out_json, out_verilog = Path(out_json), Path(out_verilog)
    _write_json(out_json, out)
    write_verilog(out_json, out_verilog, top)
    left = check(out_verilog, roles, top, cmos_driven_inputs)
    if left:
        raise RepairError(f"{len(left)} violation(s) left after the repair of {top}:\n"
                          + "\n".join(str(v) for v in left))
    return report
