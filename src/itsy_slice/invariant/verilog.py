"""Read a structural Verilog netlist through Yosys (never by our own parser).

Yosys must know the cells' port directions and positional order, so a
blackbox stub module is written for every cell in the roles and read with
`read_verilog -lib -overwrite` after the netlist: a roles cell that the
netlist also defines (say as a behavioural model) is replaced by its stub and
stays a leaf. `flatten` then inlines any user sub-modules, which also merges
nets joined by `assign`. The result comes back through `write_json`.
"""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from .netlist import Instance, Netlist
from .roles import CellRoles, InvariantError

CMOS_DRIVEN_ATTRIBUTE = "itsy_cmos_driven"
_CONSTANT_BITS = {"0": "1'b0", "1": "1'b1", "x": "1'bx", "z": "1'bz"}
_YOSYS_INTERNAL_OK = {"$scopeinfo"}  # left by flatten, carries no logic


def _stub_text(roles: dict[str, CellRoles]) -> str:
    lines = []
    for cell in roles.values():
        decl = " ".join(f"{'inout' if r.direction in ('inout', 'supply') else r.direction} {p};"
                        for p, r in cell.pins.items())
        lines.append(f"(* blackbox *) module {cell.name}({', '.join(cell.pins)}); {decl} endmodule")
    return "\n".join(lines) + "\n"


def run_yosys_json(verilog: Path, top: str, roles: dict[str, CellRoles]) -> dict:
    yosys = shutil.which("yosys")
    if yosys is None:
        raise InvariantError("yosys not found on PATH: it is required to read Verilog netlists "
                             "(install Yosys or put it on PATH)")
    if not verilog.is_file():
        raise InvariantError(f"netlist file not found: {verilog}")
    env = dict(os.environ, TMPDIR="/tmp")
    with tempfile.TemporaryDirectory(prefix="itsy_invariant_") as tmp:
        stubs = Path(tmp) / "roles_stubs.v"
        stubs.write_text(_stub_text(roles))
        out = Path(tmp) / "netlist.json"
        script = (f"read_verilog {_quote(verilog)}; read_verilog -lib -overwrite {_quote(stubs)}; "
                  f"hierarchy -top {top}; flatten; write_json {_quote(out)}")
        proc = subprocess.run([yosys, "-q", "-p", script], capture_output=True, text=True,
                              env=env, cwd=tmp)
        if proc.returncode != 0 or not out.is_file():
            msg = (proc.stderr.strip() or proc.stdout.strip()).splitlines()
            raise InvariantError(f"yosys failed reading {verilog} (top {top!r}): "
                                 + ("; ".join(m for m in msg if "ERROR" in m) or "\n".join(msg[-5:])))
        return json.loads(out.read_text())


def _quote(path: Path) -> str:
    text = str(path.resolve())
    if any(c in text for c in ' ";'):
        raise InvariantError(f"path {text!r} contains a space, quote or ';' which the yosys "
                             "command line cannot carry")
    return text


def _bit_names(module: dict) -> dict:
    """Yosys bit number -> readable net name, preferring ports, then visible wires."""
    names = {}
    ranked = sorted(module["netnames"].items(),
                    key=lambda kv: (kv[0] not in module["ports"], kv[1].get("hide_name", 0),
                                    kv[0].count("."), len(kv[0]), kv[0]))
    for name, net in ranked:
        bits = net["bits"]
        offset = net.get("offset", 0)
        for i, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                if len(bits) == 1 and offset == 0:
                    names[bit] = name
                else:
                    idx = offset + (len(bits) - 1 - i if net.get("upto") else i)
                    names[bit] = f"{name}[{idx}]"
    return names


def read_verilog(path, top: str, roles: dict[str, CellRoles]) -> Netlist:
    path = Path(path)
    data = run_yosys_json(path, top, roles)
    module = data["modules"].get(top)
    if module is None:
        raise InvariantError(f"{path}: top module {top!r} not in yosys output")
    names = _bit_names(module)

    def net_of(bit) -> str:
        if isinstance(bit, str):
            return _CONSTANT_BITS.get(bit, f"1'b{bit}")
        return names.get(bit, f"$bit{bit}")

    netlist = Netlist(top=top, source=str(path))
    netlist.constants = set(_CONSTANT_BITS.values())
    for pname, port in module["ports"].items():
        bits = [net_of(b) for b in port["bits"]]
        netlist.port_bits[pname] = bits
        for net in bits:
            netlist.ports[net] = port["direction"]
        attrs = module["netnames"].get(pname, {}).get("attributes", {})
        if CMOS_DRIVEN_ATTRIBUTE in attrs:
            netlist.cmos_driven_ports.update(bits)
    for iname, cell in module["cells"].items():
        ctype = cell["type"]
        if ctype in _YOSYS_INTERNAL_OK:
            continue
        if ctype.startswith("$"):
            src = cell.get("attributes", {}).get("src", "?").rsplit("/", 1)[-1]
            raise InvariantError(f"{path}: module {top!r} is not structural: behavioural logic "
                                 f"(yosys {ctype} cell) at {src}")
        if ctype not in roles:
            raise InvariantError(f"{path}: instance {iname!r} uses cell {ctype!r}, "
                                 "which has no entry in the roles")
        conns = {}
        for pin, bits in cell["connections"].items():
            if not bits:
                continue  # .B() left open: the pin counts as unconnected
            if len(bits) != 1:
                raise InvariantError(f"{path}: instance {iname}.{pin} is connected to "
                                     f"{len(bits)} bits; cell pins are single bits")
            conns[pin] = net_of(bits[0])
        netlist.instances.append(Instance(iname, ctype, conns))
    return netlist
