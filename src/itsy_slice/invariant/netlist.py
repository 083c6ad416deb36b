"""The cell-level netlist the checker works on, whatever format it was read from."""
from __future__ import annotations

from dataclasses import dataclass, field


@dataclass
class Instance:
    name: str
    cell: str
    conns: dict  # pin name -> net name (constants are named like "1'b0")


@dataclass
class Netlist:
    top: str
    source: str  # file the netlist came from, for messages
    instances: list = field(default_factory=list)
    # top-level port net -> direction ("input", "output", "inout" or "" when the
    # format does not say, as in CDL without *.PININFO)
    ports: dict = field(default_factory=dict)
    # port name -> its bit nets (a scalar port maps to [itself]); lets callers
    # declare a whole bus as CMOS-driven
    port_bits: dict = field(default_factory=dict)
    cmos_driven_ports: set = field(default_factory=set)  # declared in the netlist itself
    constants: set = field(default_factory=set)  # net names that are raw constants
