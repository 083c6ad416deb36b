"""SDPL source-input invariant checker.

Rule (paper, section 2): an SDPL gate is prohibited from driving a signal
that is connected to the source of a transistor in another SDPL gate;
equivalently each source-connected SDPL input must be driven by a static
CMOS gate. This package checks it on a cell-level netlist.

Inputs
  roles    JSON (see roles.py) naming each cell's family (sdpl/cmos/sleep/other)
           and which inputs are source-connected. Every cell used in the netlist
           needs roles; there is no name-prefix guess for kit cells, because the
           checker needs their pin directions (and for CDL their pin order).
           Kit cells get roles with `roles_from_liberty(lib)` (all "cmos", pins
           and directions from the Liberty file, via liberty-parser) merged with
           the project's roles by `merge_roles` (CLI: --liberty).
  netlist  Verilog, read only through Yosys (blackbox stubs made from the roles,
           then hierarchy -top, flatten, write_json), or CDL/SPICE (see cdl.py;
           kit pin order from the kit CDL, CLI: --cdl-lib).

Policy, for each source-connected input (the load):
  - driven by one output of a "cmos" cell: clean. A kit tie cell
    (sky130_fd_sc_hd__conb_1 HI/LO) is a cmos cell, so a tied constant is clean.
  - driven by an "sdpl" output: violation sdpl-driver; by a "sleep" or "other"
    output: violation non-cmos-driver (only static CMOS is known to be safe).
  - driven by a primary input of the top: violation primary-input, unless the
    input is declared CMOS-driven: cmos_driven_inputs={"ci"} (CLI --cmos-driven),
    the Verilog port attribute (* itsy_cmos_driven *), or in CDL a
    `*.ITSY_CMOS_DRIVEN ci` line inside the top .subckt. A CDL port without
    *.PININFO direction is a primary input when no cell output drives it.
  - raw constant (Verilog 1'b0/1'b1, or a CDL net touching a cell's supply pin):
    violation constant, unless constants_tied=True (CLI --constants-tied), the
    caller's statement that these become kit tie cells. 1'bx/1'bz and
    unconnected pins are undriven.
  - no driver at all: violation undriven.
  - more than one driver: violation multiple-drivers, listing them. "sleep"
    outputs (clamps) sharing a net with a real driver are not counted; a
    sleep output as the only driver is non-cmos-driver.
Nets that feed no source-connected input are not checked here (multiple
drivers elsewhere is a different check).

Use
  check(netlist_path, roles, top, cmos_driven_inputs=()) -> list[Violation]
  python -m itsy_slice.invariant --roles roles.json --top TOP netlist.v|.cdl
        [--cmos-driven ci,a] [--liberty kit.lib] [--cdl-lib kit.cdl] [--constants-tied]
  Prints each violation; exit code = number of violations (capped at 254),
  255 on an input error (bad roles, netlist, missing yosys).
"""
from .check import Violation, check, check_netlist, read_netlist
from .roles import (CellRoles, InvariantError, PinRole, RolesError, load_roles, merge_roles,
                    parse_roles, roles_from_liberty)
from .cli import main

__all__ = ["CellRoles", "InvariantError", "PinRole", "RolesError", "Violation", "check",
           "check_netlist", "load_roles", "main", "merge_roles", "parse_roles", "read_netlist",
           "roles_from_liberty"]
