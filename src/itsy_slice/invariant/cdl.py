"""Read a cell-level CDL/SPICE netlist: .subckt blocks of X instance lines.

Lines starting with '+' continue the previous line; '*' starts a comment,
except for two directives read inside the top .subckt:
  *.PININFO a:I b:I s:O      port directions (Calibre CDL convention, I/O/B)
  *.ITSY_CMOS_DRIVEN ci      ports declared as driven by static CMOS outside
Keywords and directives are case-insensitive; names are kept as written.
An X line is `Xname node... [/] cell [param=value...]`; its nodes are matched
to pins by the cell's positional order: from the roles "order" key if given,
otherwise from a .subckt line for the cell (in the netlist file itself or in
a library CDL such as the kit's sky130_fd_sc_hd.cdl), otherwise from the
order of the roles "pins" object. Transistors or other devices in the top
subckt are refused: the checker works on cell-level netlists.
Hierarchy is not flattened: every X instance in the top must be a roles cell.
"""
from __future__ import annotations

from pathlib import Path

from .netlist import Instance, Netlist
from .roles import CellRoles, InvariantError


def _logical_lines(path: Path):
    """(line number, text) with '+' continuations joined and blank lines dropped."""
    try:
        raw = path.read_text().splitlines()
    except OSError as exc:
        raise InvariantError(f"cannot read netlist {path}: {exc.strerror}") from None
    out = []
    for num, line in enumerate(raw, 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("+"):
            if not out or out[-1][1].startswith("*"):
                raise InvariantError(f"{path}:{num}: '+' continuation with no line to continue")
            out[-1] = (out[-1][0], out[-1][1] + " " + text[1:].strip())
        else:
            out.append((num, text))
    return out


def _subckts(path: Path):
    """name -> (line number, port list, body lines) for every .subckt in a file."""
    found = {}
    current = None
    for num, text in _logical_lines(path):
        words = text.split()
        key = words[0].lower()
        if key == ".subckt":
            if current is not None:
                raise InvariantError(f"{path}:{num}: .subckt inside .subckt {current[0]!r}")
            if len(words) < 2:
                raise InvariantError(f"{path}:{num}: .subckt with no name")
            ports = [w for w in words[2:] if "=" not in w]
            current = (words[1], num, ports, [])
        elif key == ".ends":
            if current is None:
                raise InvariantError(f"{path}:{num}: .ends with no open .subckt")
            found[current[0]] = current[1:]
            current = None
        elif current is not None:
            current[3].append((num, text))
    if current is not None:
        raise InvariantError(f"{path}: .subckt {current[0]!r} (line {current[1]}) has no .ends")
    return found


def _pin_order(cell: CellRoles, definitions: dict, where: str) -> list[str]:
    """Positional pin order for a cell, checking a .subckt definition against the roles."""
    defined = definitions.get(cell.name)
    if cell.order_kind == "explicit":
        if defined is not None and defined[1] != cell.order:
            raise InvariantError(f"{where}: cell {cell.name!r}: roles order {cell.order} differs from "
                                 f".subckt pins {defined[1]} ({defined[2]})")
        return cell.order
    if defined is not None:
        unknown = [p for p in defined[1] if p not in cell.pins]
        missing = [p for p in cell.pins if p not in defined[1]]
        if unknown or missing:
            raise InvariantError(f"{where}: cell {cell.name!r}: .subckt pins {defined[1]} "
                                 f"({defined[2]}) do not match roles pins {cell.order}")
        return defined[1]
    if cell.order_kind == "pins":
        return cell.order
    raise InvariantError(f"{where}: cell {cell.name!r}: no pin order known; give a library CDL "
                         "with its .subckt line or an 'order' in the roles")


def read_cdl(path, top: str, roles: dict[str, CellRoles], libraries=()) -> Netlist:
    path = Path(path)
    local = _subckts(path)
    definitions = {}  # cell -> (line, ports, "file:line")
    for lib in libraries:
        lib = Path(lib)
        for name, (num, ports, _body) in _subckts(lib).items():
            definitions.setdefault(name, (num, ports, f"{lib}:{num}"))
    for name, (num, ports, _body) in local.items():
        definitions[name] = (num, ports, f"{path}:{num}")
    if top not in local:
        raise InvariantError(f"{path}: no .subckt {top!r}; found {sorted(local) or 'none'}")
    _num, ports, body = local[top]
    netlist = Netlist(top=top, source=str(path))
    netlist.ports = {p: "" for p in ports}
    netlist.port_bits = {p: [p] for p in ports}
    orders = {}
    for num, text in body:
        words = text.split()
        head = words[0]
        if head.startswith("*"):
            directive = head.lower()
            if directive == "*.pininfo":
                for item in words[1:]:
                    name, _, kind = item.rpartition(":")
                    direction = {"i": "input", "o": "output", "b": "inout"}.get(kind.lower())
                    if name not in netlist.ports or direction is None:
                        raise InvariantError(f"{path}:{num}: bad *.PININFO item {item!r} "
                                             f"(ports: {ports})")
                    netlist.ports[name] = direction
            elif directive == "*.itsy_cmos_driven":
                for name in words[1:]:
                    if name not in netlist.ports:
                        raise InvariantError(f"{path}:{num}: *.ITSY_CMOS_DRIVEN names {name!r}, "
                                             f"which is not a port of {top!r}")
                    netlist.cmos_driven_ports.add(name)
            continue
        if head[0] in "xX":
            fields = [w for w in words[1:] if "=" not in w and w != "/"]
            if not fields:
                raise InvariantError(f"{path}:{num}: instance {head!r} names no cell")
            *nodes, cell = fields
            if cell not in roles:
                kind = "a subckt of this file (hierarchy is not flattened)" if cell in local else "unknown"
                raise InvariantError(f"{path}:{num}: instance {head!r} uses cell {cell!r}, which has "
                                     f"no entry in the roles ({kind})")
            if cell not in orders:
                orders[cell] = _pin_order(roles[cell], definitions, f"{path}:{num}")
            order = orders[cell]
            if len(nodes) != len(order):
                raise InvariantError(f"{path}:{num}: instance {head!r} of {cell!r} has {len(nodes)} "
                                     f"nodes, the cell has {len(order)} pins {order}")
            netlist.instances.append(Instance(head, cell, dict(zip(order, nodes))))
        elif head.startswith("."):
            continue  # .param and similar carry no connectivity
        else:
            raise InvariantError(f"{path}:{num}: {head!r} is a device line; the invariant checker "
                                 "reads cell-level netlists (X instances only)")
    return netlist
