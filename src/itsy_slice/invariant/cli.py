"""Command line: python -m itsy_slice.invariant --roles roles.json --top TOP netlist."""
from __future__ import annotations

import argparse
import sys

from .check import check
from .roles import InvariantError, load_roles, merge_roles, roles_from_liberty

INPUT_ERROR = 255
MAX_COUNT = 254


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"error: {message}", file=sys.stderr)
        raise SystemExit(INPUT_ERROR)


def main(argv=None) -> int:
    parser = _Parser(prog="python -m itsy_slice.invariant",
                     description="Check that every source-connected SDPL input is driven by static CMOS.")
    parser.add_argument("netlist", help="structural Verilog (.v) or CDL/SPICE (.cdl, .sp, ...)")
    parser.add_argument("--roles", required=True, action="append",
                        help="pin-roles JSON (repeatable)")
    parser.add_argument("--top", required=True, help="top module / subckt to check")
    parser.add_argument("--cmos-driven", default="",
                        help="comma-separated primary inputs driven by static CMOS outside the block")
    parser.add_argument("--liberty", action="append", default=[],
                        help="Liberty file whose cells are all static CMOS (e.g. the kit's)")
    parser.add_argument("--cdl-lib", action="append", default=[],
                        help="library CDL giving .subckt pin order (e.g. the kit's)")
    parser.add_argument("--constants-tied", action="store_true",
                        help="accept raw constants on source-connected inputs (they become tie cells)")
    try:
        args = parser.parse_args(argv)
    except SystemExit as exc:
        return INPUT_ERROR if exc.code else 0  # --help exits 0
    try:
        role_sets = [load_roles(p) for p in args.roles]
        role_sets += [roles_from_liberty(p) for p in args.liberty]
        roles = merge_roles(*role_sets)
        declared = [n.strip() for n in args.cmos_driven.split(",") if n.strip()]
        violations = check(args.netlist, roles, args.top, declared,
                           cdl_libraries=args.cdl_lib, constants_tied=args.constants_tied)
    except InvariantError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return INPUT_ERROR
    for v in violations:
        print(v)
    print(f"{len(violations)} violation(s) in {args.top} ({args.netlist})")
    return min(len(violations), MAX_COUNT)
