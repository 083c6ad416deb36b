"""Measure the kit's reference cells on the bench and print the table.

    python -m itsy_slice.characterize [--cells ...] [--corners tt ss] [--load inv|fo4] [--jobs N]

Results (all per-vector / per-transition numbers) go to build/characterize/kit_<load>.json.
"""
import argparse
import json
import os

from .bench import CORNERS, LOADS, write_atomic
from .kit import KIT_CELLS, kit_cell_spec
from .measures import measure_many


def table(results) -> str:
    head = ("| cell | corner | Vdd V | T C | load | leakage avg pW | E cell avg fJ | E all supplies avg fJ "
            "| delay ps (per input, max over outputs) | delay ps | transitions | runtime s |")
    rows = [head, "|" + "---|" * 12]
    for (name, corner), m in sorted(results.items()):
        per = ", ".join(f"{i} {d * 1e12:.1f}" for i, d in m.delay_per_input.items())
        rows.append(f"| {name} | {corner} | {m.vdd:.2f} | {m.temp:g} | {m.load} | {m.leakage_avg * 1e12:.2f} "
                    f"| {m.energy_avg * 1e15:.2f} | {m.energy_all_avg * 1e15:.2f} | {per} | {m.delay * 1e12:.1f} "
                    f"| {m.transitions_count} | {m.runtime_s:.1f} |")
    return "\n".join(rows)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m itsy_slice.characterize", description=__doc__.splitlines()[0])
    ap.add_argument("--cells", nargs="+", default=list(KIT_CELLS), choices=list(KIT_CELLS))
    ap.add_argument("--corners", nargs="+", default=["tt"], choices=list(CORNERS))
    ap.add_argument("--load", default="inv", choices=list(LOADS))
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--workdir", default="build/characterize")
    a = ap.parse_args(argv)
    results = measure_many([kit_cell_spec(c) for c in a.cells], a.corners, a.jobs, a.load, a.workdir)
    out = os.path.join(a.workdir, f"kit_{a.load}.json")
    write_atomic(out, json.dumps({f"{k[0]}@{k[1]}": m.to_dict() for k, m in results.items()}, indent=1))
    print(table(results))
    print(f"details: {out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
