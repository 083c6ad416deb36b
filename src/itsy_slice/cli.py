"""itsy-slice command line: `itsy-slice <command> [options]` (or python -m itsy_slice)."""
from __future__ import annotations

import sys

COMMANDS = {
    "build": ("itsy_slice.library", "draw every row cell and write its views"),
    "primitives": ("itsy_slice.primitives.sweep", "draw the primitive sweep (GDS + PNGs)"),
    "reports": ("itsy_slice.reports", "write the short reports in reports/"),
    "verify": ("itsy_slice.verify.__main__", "one sign-off tool on one GDS cell: drc|kdrc|extract|lvs|xor"),
    "invariant": ("itsy_slice.invariant.cli", "check the SDPL source-input rule on a netlist"),
    "characterize": ("itsy_slice.characterize.__main__", "the paper's measures on kit cells"),
    "liberty": ("itsy_slice.characterize.liberty", "NLDM characterisation and Liberty writing"),
    "reference": ("itsy_slice.reference", "the reference adder on sky130_fd_sc_hd (ORFS)"),
}


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] in ("-h", "--help") or argv[0] not in COMMANDS:
        print("usage: itsy-slice <command> [options]\n\ncommands:")
        for name, (_, what) in COMMANDS.items():
            print(f"  {name:13s} {what}")
        return 0 if argv and argv[0] in ("-h", "--help") else 2
    import importlib
    mod = importlib.import_module(COMMANDS[argv[0]][0])
    rc = mod.main(argv[1:])
    return int(rc or 0)


if __name__ == "__main__":
    raise SystemExit(main())
