"""What a cell under test is: netlist, pins and logic function.

A vector is a tuple of 0/1 in the order of `CellSpec.inputs`; its text key
(e.g. "01" for A=0, B=1) is used in reports.
"""
from __future__ import annotations

import itertools
import os
import re
from dataclasses import dataclass, field
from typing import Callable, Mapping

from ..simsetup import SimSetupError

PIN_NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


class CharacterizationError(SimSetupError):
    """Bad input, a failed simulation, or a cell that does not behave."""


class FunctionMismatch(CharacterizationError):
    """The simulated output differs from the stated logic function (or misses the swing)."""


def vector_key(vec: tuple[int, ...]) -> str:
    return "".join(str(b) for b in vec)


def all_vectors(n: int) -> list[tuple[int, ...]]:
    return list(itertools.product((0, 1), repeat=n))


def kit_spice_path() -> str:
    """The kit's sky130_fd_sc_hd SPICE file, resolved from $PDK_ROOT at run time."""
    from ..verify.tools import kit_file
    return str(kit_file("libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice"))


def read_subckt_ports(netlists: list[str], subckt: str) -> list[str]:
    """Port order of `subckt` as written on its .subckt line (continuation lines joined)."""
    pat = re.compile(rf"^\.subckt\s+{re.escape(subckt)}\s+(.*(?:\n\+.*)*)", re.M | re.I)
    for path in netlists:
        m = pat.search(open(os.path.expandvars(path)).read())
        if m:
            text = m.group(1).replace("\n+", " ")
            return [p for p in text.split() if "=" not in p]
    raise CharacterizationError(f"subckt {subckt} not found in {netlists}")


@dataclass
class CellSpec:
    """A combinational cell to characterise.

    function: either a callable {input: bit} -> {output: bit}, or a truth
    table {vector tuple (inputs order): {output: bit} or tuple (outputs order)}.
    It is turned into `table` at construction, so specs pickle for the
    process pool even when a lambda was given.
    ports: the subckt's port order; None reads it from the .subckt line.
    vpb/vnb: body pins, tied to the cell's VPWR/VGND rails (None if absent).
    swing: outputs must settle within swing*Vdd of the expected rail.
    """
    subckt: str
    netlists: list[str]
    inputs: list[str]
    outputs: list[str]
    function: Callable[[dict[str, int]], dict[str, int]] | Mapping | None = None
    ports: list[str] | None = None
    vpwr: str = "VPWR"
    vgnd: str = "VGND"
    vpb: str | None = "VPB"
    vnb: str | None = "VNB"
    swing: float = 0.10
    name: str = ""
    table: dict[tuple[int, ...], tuple[int, ...]] = field(default_factory=dict)

    def __post_init__(self):
        self.name = self.name or self.subckt
        if isinstance(self.netlists, str):
            self.netlists = [self.netlists]
        for pin in self.inputs + self.outputs:
            if not PIN_NAME.match(pin):
                raise CharacterizationError(f"{self.name}: pin name {pin!r} is not a plain identifier")
        if not self.inputs or not self.outputs:
            raise CharacterizationError(f"{self.name}: needs at least one input and one output")
        if len(set(p.lower() for p in self.inputs + self.outputs)) != len(self.inputs) + len(self.outputs):
            raise CharacterizationError(f"{self.name}: inputs {self.inputs} and outputs {self.outputs} repeat a pin")
        if self.ports is None:
            self.ports = read_subckt_ports(self.netlists, self.subckt)
        known = set(self.inputs + self.outputs + [self.vpwr, self.vgnd]
                    + [p for p in (self.vpb, self.vnb) if p])
        unknown = [p for p in self.ports if p not in known]
        missing = [p for p in known if p not in self.ports and p not in (self.vpb, self.vnb)]
        if unknown or missing:
            raise CharacterizationError(
                f"{self.name}: ports {self.ports} do not match the pins given "
                f"(unknown ports {unknown}, pins not among the ports {missing})")
        if self.vpb not in self.ports:
            self.vpb = None
        if self.vnb not in self.ports:
            self.vnb = None
        if not self.table:
            self.table = self._make_table()
        self.function = None  # the table is the truth from here on; keeps the spec picklable

    def _make_table(self) -> dict[tuple[int, ...], tuple[int, ...]]:
        if self.function is None:
            raise CharacterizationError(f"{self.name}: a logic function or truth table is required")
        table = {}
        for vec in all_vectors(len(self.inputs)):
            if callable(self.function):
                out = self.function(dict(zip(self.inputs, vec)))
            else:
                if vec not in self.function:
                    raise CharacterizationError(f"{self.name}: truth table has no row for vector {vector_key(vec)}")
                out = self.function[vec]
            if isinstance(out, Mapping):
                missing = [o for o in self.outputs if o not in out]
                if missing:
                    raise CharacterizationError(f"{self.name}: function gives no value for {missing} at {vector_key(vec)}")
                out = tuple(int(out[o]) for o in self.outputs)
            out = tuple(int(b) for b in out)
            if len(out) != len(self.outputs) or any(b not in (0, 1) for b in out):
                raise CharacterizationError(f"{self.name}: function value {out} at {vector_key(vec)} is not one bit per output")
            table[vec] = out
        return table
