"""python -m itsy_slice.verify drc|kdrc|extract|lvs|xor ...

Prints the summary; the exit code is the error count (0 = clean, capped at 254);
255 means the check could not run (tool missing, bad input, tool crash).
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import (ToolFailed, ToolMissing, klayout_drc, magic_drc, magic_extract, netgen_lvs,
               xor_against_kit)
from .tools import safe_name


def _workdir(args, what: str) -> Path:
    return args.workdir or Path("build") / "verify" / f"{what}_{safe_name(args.cell)}"


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python -m itsy_slice.verify", description=__doc__,
                                formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = p.add_subparsers(dest="cmd", required=True)
    for cmd, text in (("drc", "Magic DRC, drc(full)"), ("kdrc", "KLayout DRC, both kit decks")):
        s = sub.add_parser(cmd, help=text)
        s.add_argument("gds", type=Path)
        s.add_argument("cell")
        s.add_argument("--workdir", type=Path)
    s = sub.add_parser("extract", help="Magic extraction to SPICE")
    s.add_argument("gds", type=Path)
    s.add_argument("cell")
    s.add_argument("--mode", choices=("lvs", "c", "rc"), default="lvs")
    s.add_argument("--workdir", type=Path)
    s = sub.add_parser("lvs", help="netgen LVS, layout netlist vs schematic netlist")
    s.add_argument("layout", type=Path)
    s.add_argument("schematic", type=Path)
    s.add_argument("cell")
    s.add_argument("--workdir", type=Path)
    s = sub.add_parser("xor", help="XOR against every cell of the kit library")
    s.add_argument("gds", type=Path)
    s.add_argument("cell")
    s.add_argument("--kit", type=Path, help="kit GDS (default: sky130_fd_sc_hd)")
    args = p.parse_args(argv)

    try:
        if args.cmd in ("drc", "kdrc"):
            check = magic_drc if args.cmd == "drc" else klayout_drc
            report = check(args.gds, args.cell, _workdir(args, args.cmd))
            print(report.summary())
            errors = report.count
        elif args.cmd == "extract":
            print(magic_extract(args.gds, args.cell, _workdir(args, "extract"), args.mode))
            errors = 0
        elif args.cmd == "lvs":
            report = netgen_lvs(args.layout, args.schematic, args.cell, _workdir(args, "lvs"))
            print(report.summary())
            errors = report.error_count
        else:
            report = xor_against_kit(args.gds, args.cell, args.kit)
            print(report.summary())
            errors = len(report.equal)
    except (ToolMissing, ToolFailed, ValueError, FileNotFoundError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 255
    return min(errors, 254)


if __name__ == "__main__":
    sys.exit(main())
