"""Pin roles: which family each cell belongs to and which inputs are source-connected.

A roles file is JSON mapping cell name to an entry::

    {"itsy_sdpl_inhibit_tg": {"family": "sdpl",
                              "pins": {"A": {"direction": "input", "source_connected": false},
                                       "B": {"direction": "input", "source_connected": true},
                                       "Y": {"direction": "output"}},
                              "order": ["A", "B", "Y"]}}

family is one of sdpl, cmos, sleep, other. direction is one of input, output,
inout, supply (supply pins are power/ground/well pins; they are no logic
driver or load, but a source-connected input tied to a net that touches one is
a raw constant). "order" is optional: the positional pin order used for
Verilog stubs and CDL instance lines. Without it the order of "pins" is used.
Every input pin of an sdpl cell must state source_connected explicitly, so
that the library, not a default, decides which inputs carry the restriction.
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass
from pathlib import Path

FAMILIES = ("sdpl", "cmos", "sleep", "other")
DIRECTIONS = ("input", "output", "inout", "supply")
_ENTRY_KEYS = {"family", "pins", "order", "comment"}
_PIN_KEYS = {"direction", "source_connected", "comment"}
# Names end up in Verilog stubs and CDL lines, so they must be plain identifiers.
_IDENT = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*\Z")


class InvariantError(Exception):
    """Bad input to the invariant checker (roles, netlist, tool failure)."""


class RolesError(InvariantError):
    """A roles entry is malformed; the message names the cell and pin."""


@dataclass(frozen=True)
class PinRole:
    direction: str
    source_connected: bool = False


@dataclass(frozen=True)
class CellRoles:
    name: str
    family: str
    pins: dict  # pin name -> PinRole, in positional order
    # Where the positional order comes from: "explicit" ("order" key), "pins"
    # (the order of the JSON "pins" object) or "none" (Liberty: order unknown).
    order_kind: str = "pins"

    @property
    def order(self) -> list[str]:
        return list(self.pins)

    def drives(self, pin: str) -> bool:
        return self.pins[pin].direction in ("output", "inout")


def parse_roles(data: dict, origin: str = "roles", order_known: bool = True) -> dict[str, CellRoles]:
    """Validate a roles mapping (as loaded from JSON) and return CellRoles by cell name."""
    if not isinstance(data, dict) or not data:
        raise RolesError(f"{origin}: expected a non-empty JSON object mapping cell name -> entry")
    roles = {}
    for cell, entry in data.items():
        where = f"{origin}: cell {cell!r}"
        if not isinstance(cell, str) or not _IDENT.match(cell):
            raise RolesError(f"{where}: cell name is not a plain identifier")
        if not isinstance(entry, dict):
            raise RolesError(f"{where}: entry must be an object, got {type(entry).__name__}")
        extra = set(entry) - _ENTRY_KEYS
        if extra:
            raise RolesError(f"{where}: unknown key(s) {sorted(extra)}; allowed {sorted(_ENTRY_KEYS)}")
        family = entry.get("family")
        if family not in FAMILIES:
            raise RolesError(f"{where}: family {family!r} is not one of {list(FAMILIES)}")
        pins_in = entry.get("pins")
        if not isinstance(pins_in, dict) or not pins_in:
            raise RolesError(f"{where}: 'pins' must be a non-empty object, got {pins_in!r}")
        pins = {}
        for pin, spec in pins_in.items():
            pwhere = f"{where} pin {pin!r}"
            if not isinstance(pin, str) or not _IDENT.match(pin):
                raise RolesError(f"{pwhere}: pin name is not a plain identifier")
            if not isinstance(spec, dict):
                raise RolesError(f"{pwhere}: pin entry must be an object, got {spec!r}")
            extra = set(spec) - _PIN_KEYS
            if extra:
                raise RolesError(f"{pwhere}: unknown key(s) {sorted(extra)}; allowed {sorted(_PIN_KEYS)}")
            direction = spec.get("direction")
            if direction not in DIRECTIONS:
                raise RolesError(f"{pwhere}: direction {direction!r} is not one of {list(DIRECTIONS)}")
            if "source_connected" in spec:
                sc = spec["source_connected"]
                if not isinstance(sc, bool):
                    raise RolesError(f"{pwhere}: source_connected must be true or false, got {sc!r}")
                if sc and direction != "input":
                    raise RolesError(f"{pwhere}: source_connected is only meaningful on an input, "
                                     f"but direction is {direction!r}")
            elif family == "sdpl" and direction == "input":
                raise RolesError(f"{pwhere}: sdpl input must state source_connected (true/false)")
            pins[pin] = PinRole(direction, bool(spec.get("source_connected", False)))
        if "order" in entry:
            order = entry["order"]
            if (not isinstance(order, list) or sorted(map(str, order)) != sorted(pins)
                    or len(set(order)) != len(order)):
                raise RolesError(f"{where}: 'order' {order!r} must list each pin exactly once "
                                 f"(pins: {sorted(pins)})")
            pins = {p: pins[p] for p in order}
            order_kind = "explicit"
        else:
            order_kind = "pins" if order_known else "none"
        if not any(p.direction in ("output", "inout") for p in pins.values()):
            raise RolesError(f"{where}: has no output or inout pin")
        roles[cell] = CellRoles(cell, family, pins, order_kind)
    return roles


def load_roles(path) -> dict[str, CellRoles]:
    """Read and validate a roles JSON file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise RolesError(f"cannot read roles file {path}: {exc.strerror}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as exc:
        raise RolesError(f"{path}: not valid JSON: {exc}") from None
    return parse_roles(data, str(path))


def roles_from_liberty(lib_path, prefix: str = "") -> dict[str, CellRoles]:
    """Roles for every cell of a Liberty file (e.g. the kit's sky130_fd_sc_hd), all family "cmos".

    Directions come from the Liberty pin groups, supply pins from pg_pin groups.
    No input is source-connected: kit cells are static CMOS. Only cells whose
    name starts with `prefix` are taken. Liberty carries no positional pin
    order, so CDL netlists need the kit's CDL (.subckt lines) for these cells.
    Uses the liberty-parser package.
    """
    try:
        from liberty.parser import parse_liberty
    except ImportError:
        raise InvariantError("roles_from_liberty needs the liberty-parser package "
                             "(pip install liberty-parser)") from None
    lib_path = Path(lib_path)
    try:
        text = lib_path.read_text()
    except OSError as exc:
        raise RolesError(f"cannot read Liberty file {lib_path}: {exc.strerror}") from None
    try:
        library = parse_liberty(text)
    except Exception as exc:  # the parser raises its own grammar errors
        raise RolesError(f"{lib_path}: Liberty parse failed: {exc}") from None
    data = {}
    for cell in library.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        if not name.startswith(prefix):
            continue
        pins = {}
        for pg in cell.get_groups("pg_pin"):
            pins[str(pg.args[0]).strip('"')] = {"direction": "supply"}
        for pin in cell.get_groups("pin"):
            direction = str(pin["direction"]).strip('"')
            if direction == "internal":
                continue  # not a port of the cell
            pins[str(pin.args[0]).strip('"')] = {"direction": direction, "source_connected": False}
        if any(p["direction"] in ("output", "inout") for p in pins.values()):
            data[name] = {"family": "cmos", "pins": pins}
    if not data:
        raise RolesError(f"{lib_path}: no cell with an output pin whose name starts with {prefix!r}")
    return parse_roles(data, str(lib_path), order_known=False)


def merge_roles(*role_sets: dict[str, CellRoles]) -> dict[str, CellRoles]:
    """Union of role sets; a cell defined differently in two sets is an error."""
    merged: dict[str, CellRoles] = {}
    for roles in role_sets:
        for name, cell in roles.items():
            if name in merged and merged[name] != cell:
                raise RolesError(f"cell {name!r} has conflicting roles in two role sets")
            merged[name] = cell
    return merged
