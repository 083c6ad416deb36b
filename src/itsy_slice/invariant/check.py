"""The SDPL source-input rule applied to a cell-level netlist."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .cdl import read_cdl
from .netlist import Netlist
from .roles import CellRoles, InvariantError, load_roles, parse_roles
from .verilog import read_verilog

VERILOG_SUFFIXES = {".v", ".sv", ".vg"}
CDL_SUFFIXES = {".cdl", ".sp", ".spi", ".spice", ".cir", ".ckt"}


@dataclass(frozen=True)
class Violation:
    kind: str    # sdpl-driver, non-cmos-driver, primary-input, undriven, constant, multiple-drivers
    driver: str  # "u2.Y (itsy_sdpl_inhibit_tg, sdpl)", "primary input ci", "undriven", "constant 1'b1", ...
    net: str
    load: str    # instance.pin of the source-connected input

    def __str__(self) -> str:
        why = {
            "sdpl-driver": "an SDPL output must not drive a source-connected SDPL input",
            "non-cmos-driver": "only a static CMOS gate may drive a source-connected input",
            "primary-input": "primary input not declared as driven by static CMOS",
            "undriven": "a source-connected input needs a static CMOS driver",
            "constant": "raw constant; tie it with a CMOS tie cell or declare it",
            "multiple-drivers": "a source-connected input needs exactly one static CMOS driver",
        }[self.kind]
        if self.kind == "undriven":
            return f"{self.load}: source-connected input on net {self.net!r} is {self.driver} ({why})"
        return f"{self.load}: source-connected input on net {self.net!r} driven by {self.driver} ({why})"


def read_netlist(path, top: str, roles: dict[str, CellRoles], cdl_libraries=()) -> Netlist:
    path = Path(path)
    suffix = path.suffix.lower()
    if suffix in VERILOG_SUFFIXES:
        return read_verilog(path, top, roles)
    if suffix in CDL_SUFFIXES:
        return read_cdl(path, top, roles, cdl_libraries)
    raise InvariantError(f"{path}: unknown netlist suffix {suffix!r}; Verilog {sorted(VERILOG_SUFFIXES)} "
                         f"or CDL/SPICE {sorted(CDL_SUFFIXES)}")


def _resolve_declared(netlist: Netlist, names) -> set[str]:
    """Caller-declared CMOS-driven inputs (port names or port bits) -> net names."""
    nets = set()
    for name in names:
        if name in netlist.port_bits:
            nets.update(netlist.port_bits[name])
        elif name in netlist.ports:
            nets.add(name)
        else:
            raise InvariantError(f"cmos-driven input {name!r} is not a port of {netlist.top!r} "
                                 f"(ports: {sorted(netlist.port_bits)})")
    return nets


def check_netlist(netlist: Netlist, roles: dict[str, CellRoles], cmos_driven_inputs=(),
                  constants_tied: bool = False) -> list[Violation]:
    declared = _resolve_declared(netlist, cmos_driven_inputs) | set(netlist.cmos_driven_ports)
    drivers: dict[str, list] = {}      # net -> [(label, family)]
    loads = []                         # (instance.pin, net or None)
    supply_nets = set()
    for inst in netlist.instances:
        cell = roles[inst.cell]
        for pin, net in inst.conns.items():
            role = cell.pins.get(pin)
            if role is None:
                raise InvariantError(f"{netlist.source}: instance {inst.name!r} connects pin {pin!r}, "
                                     f"which cell {inst.cell!r} does not have (pins {cell.order})")
            if role.direction == "supply":
                supply_nets.add(net)
            elif role.direction in ("output", "inout"):
                drivers.setdefault(net, []).append(
                    (f"{inst.name}.{pin} ({inst.cell}, {cell.family})", cell.family))
        for pin, role in cell.pins.items():
            if role.source_connected:
                loads.append((f"{inst.name}.{pin}", inst.conns.get(pin)))
    for net, direction in netlist.ports.items():
        # A CDL port without *.PININFO counts as a primary input when no cell drives it.
        if direction in ("input", "inout") or (direction == "" and net not in drivers):
            family = "cmos" if net in declared else "primary"
            drivers.setdefault(net, []).append((f"primary input {net}", family))

    violations = []
    for load, net in loads:
        if net is None:
            violations.append(Violation("undriven", "undriven (pin unconnected)", "-", load))
            continue
        if net in netlist.constants or net in supply_nets:
            if net in ("1'bx", "1'bz"):
                violations.append(Violation("undriven", f"undriven ({net})", net, load))
            elif not constants_tied:
                what = f"constant {net}" if net in netlist.constants else f"constant (supply net {net})"
                violations.append(Violation("constant", what, net, load))
            continue
        found = drivers.get(net, [])
        # A sleep clamp may share a net with the real driver: it is off in active mode.
        active = [d for d in found if d[1] != "sleep"] or found
        if not active:
            violations.append(Violation("undriven", "undriven", net, load))
        elif len(active) > 1:
            violations.append(Violation("multiple-drivers",
                                        "multiple drivers: " + ", ".join(d[0] for d in active), net, load))
        else:
            label, family = active[0]
            if family == "cmos":
                continue
            kind = {"sdpl": "sdpl-driver", "primary": "primary-input"}.get(family, "non-cmos-driver")
            violations.append(Violation(kind, label, net, load))
    return violations


def check(netlist, roles, top: str, cmos_driven_inputs=(), *, cdl_libraries=(),
          constants_tied: bool = False) -> list[Violation]:
    """Check one netlist file (Verilog or CDL) against the SDPL source-input rule.

    roles: a path to a roles JSON file, a raw roles dict, or parsed CellRoles.
    """
    if isinstance(roles, (str, Path)):
        roles = load_roles(roles)
    elif roles and not all(isinstance(v, CellRoles) for v in roles.values()):
        roles = parse_roles(roles)
    if not top or not top.replace("_", "a").replace("$", "a").isalnum():
        raise InvariantError(f"top {top!r} is not a plain identifier")
    parsed = read_netlist(netlist, top, roles, cdl_libraries)
    return check_netlist(parsed, roles, cmos_driven_inputs, constants_tied)
