"""What the comparison bench needs to know of an N-bit adder: its extracted
netlist, what each port of that netlist is, its Verilog model and its area.

Any extracted adder can be dropped in: the port map names the role of every
port of the netlist's .subckt line:
  "a[i]", "b[i]", "s[i]"  operand and sum bits;  "ci", "co"  carries;
  "VPWR", "VGND"           the supply (bodies included);
  "SLEEP"                  the sleep input (the design then has a sleep mode);
  "float"                  a port the bench leaves on its own node (e.g. a
                           virtual rail that is also brought out).
`port_map` recognises the usual names and takes overrides for the rest.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

SUPPLY_NAMES = {"VPWR": "VPWR", "VDD": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VSS": "VGND",
                "VNB": "VGND", "SLEEP": "SLEEP"}
CARRY_NAMES = {"ci": "ci", "cin": "ci", "co": "co", "cout": "co"}


class DesignError(ValueError):
    pass


@dataclass
class Design:
    name: str                       # column label in the table
    kind: str                       # "reference" or "macro"
    netlist: Path                   # flat extraction with parasitics (R network + C): transients
    dc_netlist: Path | None         # the same extraction without the R network: DC leakage
    subckt: str
    width: int
    ports: dict[str, str]           # netlist port -> role (see module doc)
    model: tuple = ()               # (verilog files, top module, params, fixed inputs)
    area: dict = field(default_factory=dict)   # um^2: outline / core / cells (what applies)
    notes: list[str] = field(default_factory=list)

    @property
    def has_sleep(self) -> bool:
        return "SLEEP" in self.ports.values()

    def inputs(self) -> list[str]:
        """Data input roles in bench order: a[0..], b[0..], ci."""
        return [f"a[{i}]" for i in range(self.width)] + [f"b[{i}]" for i in range(self.width)] + ["ci"]

    def outputs(self) -> list[str]:
        return [f"s[{i}]" for i in range(self.width)] + ["co"]


def role_of(port: str, width: int, overrides: dict | None = None) -> str:
    if overrides and port in overrides:
        return overrides[port]
    if port.upper() in SUPPLY_NAMES:
        return SUPPLY_NAMES[port.upper()]
    if port.lower() in CARRY_NAMES:
        return CARRY_NAMES[port.lower()]
    m = re.fullmatch(r"([abs])\[(\d+)\]", port, re.I)
    if m:
        return f"{m.group(1).lower()}[{int(m.group(2))}]"
    if width == 1 and port.lower() in ("a", "b", "s"):
        return f"{port.lower()}[0]"
    raise DesignError(f"port {port!r}: no role known (give it in the port map: a[i], b[i], s[i], "
                      f"ci, co, VPWR, VGND, SLEEP or float)")


def port_map(ports: list[str], width: int, overrides: dict | None = None) -> dict[str, str]:
    """{port: role} for a netlist's ports; checks that every bit of an
    N-bit adder and both supplies are there exactly once."""
    roles = {p: role_of(p, width, overrides) for p in ports}
    need = ([f"{x}[{i}]" for x in "abs" for i in range(width)] + ["ci", "co", "VPWR", "VGND"])
    allowed = set(need) | {"SLEEP", "float"}
    bad = {p: r for p, r in roles.items() if r not in allowed}
    if bad:
        raise DesignError(f"ports with roles outside a {width}-bit adder: {bad}")
    for r in need + ["SLEEP"]:
        have = [p for p, x in roles.items() if x == r]
        if len(have) > 1 and r not in ("VPWR", "VGND"):
            raise DesignError(f"role {r} given to several ports: {have}")
        if not have and r != "SLEEP":
            raise DesignError(f"no port of the netlist is {r} (ports: {ports})")
    return roles


def subckt_ports(netlist: Path, name: str) -> list[str]:
    """Port order of `.subckt name` (Magic's order, not alphabetical)."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise DesignError(f"netlist {netlist} not found")
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*?)\n(?!\+)", netlist.read_text(), re.S | re.M | re.I)
    if not m:
        raise DesignError(f"no .subckt {name} in {netlist}")
    return m.group(1).replace("\n+", " ").split()


def node(role: str) -> str:
    """Bench node suffix of a data role: a[3] -> a_3, ci -> ci."""
    return role.replace("[", "_").replace("]", "")
