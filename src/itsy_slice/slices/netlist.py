"""Cell-level netlists of the slice for the SDPL source-input checker.

The slice as structural Verilog (one instance per gate of the description,
signal pins only; the header's switched rail appears as its output VVPWR,
the clamps as sleep-family drivers of s and co), and a stack of n slices
whose carries chain (ci of slice k+1 = co of slice k) the way abutment joins
them.  The checker (itsy_slice.invariant) reads both through Yosys, flattens
them and checks every source-connected SDPL input: inside a slice and across
the slice boundary, where the carry from the slice below is the driver.
The macro's primary inputs (a, b of every slice, ci of the bottom slice) are
declared CMOS-driven outside the block.
"""
from __future__ import annotations

import json
from pathlib import Path

from ..invariant import load_roles, merge_roles, parse_roles
from .model import SliceDesc


def slice_verilog_netlist(desc: SliceDesc, name: str | None = None, rewire: dict | None = None) -> str:
    """Structural Verilog of the slice.  `rewire` {(gate, pin): net} changes
    connections (used to plant faults)."""
    name = name or desc.name
    rewire = rewire or {}
    ins, outs = desc.inputs, desc.outputs
    lines = [f"// {name}: cell-level netlist written by itsy-slice from the slice description",
             f"module {name} ({', '.join(ins + outs)});"]
    lines += [f"    input {p};" for p in ins] + [f"    output {p};" for p in outs]
    wires = sorted({n for g in desc.gates for n in g.conns.values()} - set(ins) - set(outs))
    lines += [f"    wire {w};" for w in wires] + ["    wire VVPWR;"]
    for g in desc.gates:
        if not g.cell.outputs and g.cell.family != "sleep":
            continue                       # the tap/strap cell: no logic
        conns = {p: rewire.get((g.name, p), n) for p, n in g.conns.items()}
        if g.cell.family == "sleep" and not g.cell.outputs:
            conns["VPWR"] = "VVPWR"        # the header drives the switched rail
        pins = ", ".join(f".{p}({n})" for p, n in conns.items())
        lines.append(f"    {g.cell.name} {g.name} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def stack_verilog_netlist(desc: SliceDesc, n: int, rewire: dict | None = None) -> str:
    """n slices with chained carries: module <name>_x<n>."""
    top = f"{desc.name}_x{n}"
    ci, co, sl = desc.carry_in, desc.carry_out, desc.sleep_pin
    per_bit = [p for p in desc.logic_inputs if p != ci]
    outs = [o for o in desc.outputs if o != co]
    ports = [f"{p}" for p in per_bit] + [ci, sl] + outs + [co]
    lines = [slice_verilog_netlist(desc, rewire=rewire),
             f"// {top}: {n} slices, carry chained by abutment",
             f"module {top} ({', '.join(ports)});"]
    lines += [f"    input [{n - 1}:0] {p};" for p in per_bit] + [f"    input {ci};", f"    input {sl};"]
    lines += [f"    output [{n - 1}:0] {o};" for o in outs] + [f"    output {co};"]
    lines.append(f"    wire [{n}:0] c;")
    lines.append(f"    assign c[0] = {ci};")
    for k in range(n):
        conns = [f".{p}({p}[{k}])" for p in per_bit] + [f".{ci}(c[{k}])", f".{sl}({sl})"]
        conns += [f".{o}({o}[{k}])" for o in outs] + [f".{co}(c[{k + 1}])"]
        lines.append(f"    {desc.name} bit{k} ({', '.join(conns)});")
    lines += [f"    assign {co} = c[{n}];", "endmodule"]
    return "\n".join(lines) + "\n"


def slice_roles(library_roles: Path, sleep_roles: dict):
    """Roles of the library's row cells merged with the sleep cells' roles."""
    return merge_roles(load_roles(library_roles), parse_roles(sleep_roles, "sleep cells"))


def write(path: Path, text: str) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def roles_file(path: Path, roles: dict) -> Path:
    return write(path, json.dumps(roles, indent=2) + "\n")
