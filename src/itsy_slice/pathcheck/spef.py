"""OpenRCX SPEF -> SPICE: every routed net's resistors and capacitors between named nodes.

Node names in SPICE: an instance pin `inst:pin` -> `inst__pin`, a port -> its name, an inner
node `net:k` -> `net__k`. Coupling capacitors stay capacitors between the two nets' nodes
(OpenSTA, reading the same SPEF, grounds them). Units from the header (*C_UNIT, *R_UNIT).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6, "OHM": 1.0, "KOHM": 1e3, "MOHM": 1e6}


class SpefError(RuntimeError):
    pass


@dataclass
class Net:
    name: str
    total_cap: float                                  # F, the *D_NET total
    conns: list = field(default_factory=list)         # (node, kind "I"|"P", direction)
    caps: list = field(default_factory=list)          # (node, node2 or None, F)
    res: list = field(default_factory=list)           # (node, node2, ohm)


def _unescape(name: str) -> str:
    return name.replace("\\", "")


def parse(path: Path) -> dict[str, Net]:
    """{net: Net} of a SPEF file, every name resolved through its *NAME_MAP."""
    text = Path(path).read_text()
    names: dict[str, str] = {}
    cunit = runit = None
    nets: dict[str, Net] = {}
    section, cur = None, None
    div, delim = "/", ":"

    def name(tok: str) -> str:
        if tok.startswith("*"):
            base, _, rest = tok.partition(delim)
            if base in names:
                tok = names[base] + (delim + rest if rest else "")
        return _unescape(tok)

    for raw in text.splitlines():
        line = raw.split("//")[0].strip()
        if not line:
            continue
        tok = line.split()
        head = tok[0]
        if head == "*DIVIDER":
            div = tok[1]
        elif head == "*DELIMITER":
            delim = tok[1]
        elif head == "*C_UNIT":
            cunit = float(tok[1]) * UNITS[tok[2].upper()]
        elif head == "*R_UNIT":
            runit = float(tok[1]) * UNITS[tok[2].upper()]
        elif head == "*NAME_MAP":
            section = "map"
        elif head in ("*PORTS", "*POWER_NETS", "*GROUND_NETS"):
            section = None
        elif head == "*D_NET":
            if cunit is None or runit is None:
                raise SpefError(f"{path}: *D_NET before *C_UNIT/*R_UNIT")
            cur = Net(name(tok[1]), float(tok[2]) * cunit)
            nets[cur.name] = cur
            section = "net"
        elif head in ("*CONN", "*CAP", "*RES"):
            section = head[1:].lower()
        elif head == "*END":
            cur, section = None, None
        elif head in ("*I", "*P") and section == "conn":
            cur.conns.append((name(tok[1]), head[1], tok[2]))
        elif section == "map" and re.fullmatch(r"\*\d+", head):
            names[head] = tok[1]
        elif section == "cap" and head.isdigit():
            if len(tok) == 3:
                cur.caps.append((name(tok[1]), None, float(tok[2]) * cunit))
            else:
                cur.caps.append((name(tok[1]), name(tok[2]), float(tok[3]) * cunit))
        elif section == "res" and head.isdigit():
            cur.res.append((name(tok[1]), name(tok[2]), float(tok[3]) * runit))
    if not nets:
        raise SpefError(f"{path}: no *D_NET")
    return nets


def node(n: str) -> str:
    """SPICE name of a SPEF node (module doc)."""
    return re.sub(r"[^A-Za-z0-9_]", "_", n.replace(":", "__"))


def spice_lines(nets: dict[str, Net], prefix: str = "") -> list[str]:
    """R and C elements of every net; coupling capacitors once (each appears in both nets' *CAP)."""
    L, seen = [], set()
    for net in sorted(nets.values(), key=lambda n: n.name):
        for k, (a, b, r) in enumerate(net.res):
            L.append(f"R{prefix}{node(net.name)}_{k} {node(a)} {node(b)} {r:.6g}")
        for k, (a, b, c) in enumerate(net.caps):
            if b is None:
                L.append(f"C{prefix}{node(net.name)}_{k} {node(a)} 0 {c:.6g}")
                continue
            key = tuple(sorted((a, b)))
            if key in seen:
                continue
            seen.add(key)
            L.append(f"C{prefix}{node(net.name)}_x{k} {node(a)} {node(b)} {c:.6g}")
    return L


def pin_node(nets: dict[str, Net], net: str, inst: str, pin: str) -> str:
    """SPICE node of instance pin `inst:pin` on `net`; SpefError if the SPEF does not connect it."""
    want = f"{inst}:{pin}"
    if net not in nets:
        raise SpefError(f"net {net} (pin {want}) has no *D_NET in the SPEF")
    if want not in {c[0] for c in nets[net].conns}:
        raise SpefError(f"the SPEF's net {net} does not connect {want}: {[c[0] for c in nets[net].conns]}")
    return node(want)


def port_node(nets: dict[str, Net], port: str) -> str:
    if port not in nets or port not in {c[0] for c in nets[port].conns}:
        raise SpefError(f"port {port} is not in the SPEF")
    return node(port)


def totals(nets: dict[str, Net]) -> dict[str, float]:
    """{net: total capacitance F} as the SPEF states it."""
    return {n.name: n.total_cap for n in nets.values()}
