"""Build the full-adder slice and its sleep cells from source: GDS and views.

    python -m itsy_slice.slices [--update-committed] [--jobs N]

Writes build/slice/ (GDS of the even and odd slice, three stacked slices, the
sleep cells; never committed) and build/views/itsy_slice/ (CDL, LEF, Verilog
of each, roles.json for the invariant checker).  --update-committed copies
the views to lib/itsy_slice/, which the tests compare with a fresh build.
The even and odd slice are drawn in parallel; every file is written to a
temporary name and renamed.
"""
from __future__ import annotations

import argparse
import json
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from ..library import BUILD, REPO, write_atomic, write_gds
from ..views.lef import cell_lef, lef_library
from ..views.roles import roles_entry
from . import fa, sleep
from .draw import SliceLayout, draw_slice
from .signoff import SLICE_BUILD, slice_gds, stack_gds
from .views import slice_lef, slice_verilog

LIB = "itsy_slice"
VIEWS = BUILD / "views" / LIB
COMMITTED = REPO / "lib" / LIB
STACK = SLICE_BUILD / "stack3"


def sleep_cell_gds(desc) -> Path:
    return SLICE_BUILD / "cells" / desc.name / f"{desc.name}.gds"


def build_sleep_cells(log=print) -> dict:
    out = {}
    for d in sleep.cells():
        lay = sleep.draw_sleep_cell(d)
        write_gds(sleep_cell_gds(d), [lay.canvas.to_cell(d.name)], d.name)
        nets = {n: sorted([r.layer, r.x0, r.y0, r.x1, r.y1] for r in rs)
                for n, rs in sorted(lay.net_shapes.items())}
        write_atomic(sleep_cell_gds(d).with_suffix(".nets.json"),
                     json.dumps({"nets": nets, "gates": [[n, *r] for n, r in lay.gates]}, indent=1) + "\n")
        write_atomic(VIEWS / "cells" / d.name / f"{d.name}.cdl", d.cdl())
        write_atomic(VIEWS / "cells" / d.name / f"{d.name}.lef",
                     lef_library([cell_lef(d, lay.canvas, lay.width, lay.height)]))
        write_atomic(VIEWS / "cells" / d.name / f"{d.name}.v", sleep.sleep_verilog(d))
        out[d.name] = lay
        log(f"sleep cell {d.name}: {lay.width / 1000:.2f} x {lay.height / 1000:.2f} um")
    return out


def roles() -> dict:
    """Roles of the sleep cells (family sleep; the tap/strap cell has no output)."""
    data = {}
    for d in sleep.cells():
        if d.family != "sleep":
            continue
        e = roles_entry(d)
        if not d.outputs:     # the header drives its rail: the checker needs one output
            e["pins"]["VPWR"] = {"direction": "output"}
        data[d.name] = e
    return data


def _draw(variant: str) -> SliceLayout:
    return draw_slice(fa.description(), variant, log=lambda m: print(m, flush=True))


def build(jobs: int | None = None, log=print) -> dict[str, SliceLayout]:
    t0 = time.time()
    desc = fa.description()
    desc.validate()
    build_sleep_cells(log)
    with ProcessPoolExecutor(max_workers=min(2, jobs or 2)) as pool:
        futs = {v: pool.submit(_draw, v) for v in ("even", "odd")}
        lays = {v: f.result() for v, f in futs.items()}
    for v, lay in lays.items():
        gds = slice_gds(lay)
        write_atomic(VIEWS / f"{lay.name}.cdl", desc.cdl(name=lay.name))
        write_atomic(VIEWS / f"{lay.name}.lef", slice_lef(desc, lay))
        write_atomic(VIEWS / f"{lay.name}.v", slice_verilog(desc, name=lay.name))
        log(f"{lay.name}: {lay.width / 1000:.2f} x {lay.height / 1000:.2f} um -> {gds.relative_to(REPO)}")
    e, o = lays["even"], lays["odd"]
    stack_gds(slice_gds(e), slice_gds(o), e.name, o.name, e.height / 1000,
              STACK / f"{e.name}_x3.gds", 3)
    write_atomic(VIEWS / "roles.json", json.dumps(dict(sorted(roles().items())), indent=2) + "\n")
    write_atomic(SLICE_BUILD / ".stamp", f"{desc.name}: built in {time.time() - t0:.1f} s\n")
    log(f"slice build done in {time.time() - t0:.1f} s")
    return lays


def update_committed() -> None:
    for src in sorted(VIEWS.rglob("*")):
        if src.is_file():
            dst = COMMITTED / src.relative_to(VIEWS)
            dst.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(src, dst)


def slice_area_um2() -> float:
    """Width x pitch of the slice, from its committed LEF SIZE."""
    import re
    text = (COMMITTED / f"{fa.NAME}.lef").read_text()
    m = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text)
    if not m:
        raise ValueError(f"{COMMITTED / (fa.NAME + '.lef')}: no SIZE")
    return round(float(m.group(1)) * float(m.group(2)), 4)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m itsy_slice.slices", description=__doc__)
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--update-committed", action="store_true",
                    help="copy the regenerated views to lib/itsy_slice (the committed views)")
    a = ap.parse_args(argv)
    build(a.jobs)
    if a.update_committed:
        update_committed()
        print(f"committed views updated in {COMMITTED.relative_to(REPO)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

