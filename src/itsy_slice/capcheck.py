"""Each capacitance counted once, for every cell and slice: the record behind the targets row.

    python -m itsy_slice.capcheck [--jobs N]     # writes reports/parasitics.json

For every row cell, sleep cell, slice (even, odd), the compared kit cells and the
8-bit macro: the rc netlist every bench uses (verify.magic_extract, mode rc)
against an independent C-only extraction of the same GDS (mode c, its own run),
net by net (verify.parasitics.compare_totals); beside it the same comparison for
Magic's extresist netlist as it is (the recipe before issue 24, coupling twice).
tests/test_parasitics.py runs the same check fresh in CI.
"""
from __future__ import annotations

import argparse
import json
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .library import BUILD, REPO, write_atomic
from .verify import magic_extract
from .verify.parasitics import net_totals, parse

WORK = BUILD / "parasitics"
RECORD = REPO / "reports" / "parasitics.json"
TOLERANCE = 0.02          # the target: every net's rc total within 2 % of the C-only total


def cases() -> list[tuple[str, str]]:
    """(kind, cell): every row cell, sleep cell, slice, compared kit cell, and the macro."""
    from .characterize.compare import kit_cells
    from .library import descriptions
    from .slices import sleep
    return ([("row", d.name) for d in descriptions()] + [("sleep", d.name) for d in sleep.cells()]
            + [("slice", "itsy_fa_slice"), ("slice", "itsy_fa_slice_odd")]
            + [("kit", n) for n in kit_cells()] + [("macro", "itsy_rca8")])


def gds_of(kind: str, name: str) -> Path:
    if kind == "row":
        from .signoff import cell_gds
        return cell_gds(name)
    if kind == "sleep":
        from .slices import build, sleep
        return build.sleep_cell_gds(next(d for d in sleep.cells() if d.name == name))
    if kind == "slice":
        from .slices.signoff import SLICE_BUILD
        return SLICE_BUILD / name / f"{name}.gds"
    if kind == "macro":
        from .macro.build import gds_path
        return gds_path(name)
    if kind == "kit":
        from .characterize.kitext import one_cell_gds
        return one_cell_gds(name, WORK / "kit" / name)
    raise ValueError(f"unknown kind {kind!r}: row, sleep, slice, kit or macro")


def extract_pair(kind: str, name: str, workdir: Path = WORK):
    """(rc netlist, independent C-only netlist, Magic's raw extresist netlist), parsed."""
    gds = gds_of(kind, name)
    if not gds.is_file():
        raise FileNotFoundError(f"{gds} missing: build it first (make lib slice macro)")
    wd = Path(workdir) / kind / name
    rc = parse(magic_extract(gds, name, wd / "rc", "rc").read_text(), "rc")
    c = parse(magic_extract(gds, name, wd / "c", "c").read_text(), "c")
    raw = parse((wd / "rc" / "rc_parts" / "extresist" / f"{name}.rc.spice").read_text(), "extresist")
    return rc, c, raw


def worst(reference, other) -> dict:
    """The net whose total differs most (relative) between `other` and `reference`."""
    nets = reference.nodes()
    ref, got = net_totals(reference, nets), net_totals(other, nets)
    rows = [(abs(got.get(n, 0.0) / r - 1), n, r, got.get(n, 0.0)) for n, r in ref.items() if r > 0]
    d, n, r, g = max(rows)
    return {"net": n, "c_only_fF": round(r * 1e15, 5), "fF": round(g * 1e15, 5), "deviation_pct": round(d * 100, 3),
            "nets": len(rows)}


def check(case: tuple[str, str]) -> dict:
    kind, name = case
    t0 = time.time()
    rc, c, raw = extract_pair(kind, name)
    return {"kind": kind, "cell": name, "rc": worst(c, rc), "extresist_as_is": worst(c, raw),
            "runtime_s": round(time.time() - t0, 2)}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m itsy_slice.capcheck", description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    todo = cases()
    out = []
    with ProcessPoolExecutor(max_workers=max(1, a.jobs)) as pool:
        for k, r in enumerate(pool.map(check, todo), 1):
            print(f"[{k}/{len(todo)}] {r['cell']}: worst net {r['rc']['net']} {r['rc']['deviation_pct']:+.3f} % "
                  f"(extresist as is: {r['extresist_as_is']['net']} {r['extresist_as_is']['deviation_pct']:.1f} %)",
                  flush=True)
            out.append(r)
    rec = {"written_by": "python -m itsy_slice.capcheck",
           "what": "per net, |rc total / C-only total - 1|: capacitance to substrate plus coupling, summed over "
                   "the net's resistor subnodes; C-only is an independent Magic run of the same GDS",
           "tolerance_pct": TOLERANCE * 100, "cells": out}
    write_atomic(RECORD, json.dumps(rec, indent=1) + "\n")
    bad = [r["cell"] for r in out if r["rc"]["deviation_pct"] > TOLERANCE * 100]
    print(f"wrote {RECORD.relative_to(REPO)}: {len(out)} cells, {len(bad)} beyond {TOLERANCE * 100:g} %: {bad}")
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())
