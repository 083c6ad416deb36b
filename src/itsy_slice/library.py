"""Build the row-cell library: every cell from its description, every view.

Generated into build/ (GDS, PNG) and into lib/itsy_sc/ (the small committed
views: LEF, Verilog, CDL per cell and for the library, roles.json).  Cells
are drawn in parallel; each file is written to a temporary name and renamed,
so an interrupted build leaves no half-written view.
"""
from __future__ import annotations

import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import gdstk

from .cells import cmos, sdpl
from .cells.description import CellDesc
from .cells.rowcell import RowLayout, draw_row_cell
from .cells.special import draw_fill, draw_tap, fill_desc, tap_desc
from .views.lef import cell_lef, lef_library
from .views.roles import roles_json
from .views.verilog import verilog_library, verilog_model

LIB = "itsy_sc"
REPO = Path(__file__).resolve().parents[2]
BUILD = REPO / "build"
VIEWS = BUILD / "views" / LIB        # regenerated views; `make` copies them to COMMITTED
COMMITTED = REPO / "lib" / LIB


def descriptions() -> list[CellDesc]:
    """Every row cell of the library, logic cells first."""
    return cmos.cells() + sdpl.cells() + [tap_desc(), fill_desc(1), fill_desc(2)]


def draw(desc: CellDesc) -> RowLayout:
    if desc.family == "tap":
        return draw_tap()
    if desc.family == "fill":
        return draw_fill(int(desc.name.rsplit("_", 1)[1]))
    return draw_row_cell(desc)


def write_atomic(path: Path, text: str | bytes) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    if isinstance(text, bytes):
        tmp.write_bytes(text)
    else:
        tmp.write_text(text)
    tmp.replace(path)


def write_gds(path: Path, cells: list[gdstk.Cell], name: str = LIB) -> None:
    lib = gdstk.Library(name, unit=1e-6, precision=1e-9)
    for c in cells:
        lib.add(c)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    lib.write_gds(str(tmp))
    tmp.replace(path)


def cdl_of(desc: CellDesc) -> str:
    if desc.fets:
        return desc.cdl()
    pins = " ".join(desc.port_order())
    return (f"* {desc.name}: written by itsy-slice from the cell description (no devices)\n"
            f".subckt {desc.name} {pins}\n.ends\n")


def nets_json(lay: RowLayout, signal_pins=()) -> str:
    """The li1/met1 shapes of each net, and which of them the router drew
    (used by the sign-off tests to damage copies precisely)."""
    import json
    def rl(rs):
        return sorted([r.layer, r.x0, r.y0, r.x1, r.y1] for r in rs)
    nets = {n: {"shapes": rl(v), "routes": rl(lay.routes.get(n, []))}
            for n, v in sorted(lay.net_shapes.items())}
    gates = [[name, *rect] for name, rect in lay.gates]
    pins = {n: [r.layer, r.x0, r.y0, r.x1, r.y1] for n, rs in sorted(lay.canvas.ports.items())
            for r in rs[:1] if n in signal_pins}
    return json.dumps({"nets": nets, "gates": gates, "pins": pins}, indent=1) + "\n"


@dataclass
class Built:
    desc: CellDesc
    layout: RowLayout
    seconds: float


def _draw_job(desc: CellDesc) -> Built:
    t = time.time()
    lay = draw(desc)
    return Built(desc, lay, time.time() - t)


def build_cells(descs: list[CellDesc] | None = None, jobs: int | None = None,
                out: Path = BUILD / "cells", views: Path = VIEWS, pictures: bool = True,
                log=print) -> dict[str, Built]:
    descs = descs or descriptions()
    jobs = jobs or os.cpu_count() or 1
    built: dict[str, Built] = {}
    t0 = time.time()
    with ProcessPoolExecutor(max_workers=min(jobs, len(descs))) as pool:
        futs = {pool.submit(_draw_job, d): d.name for d in descs}
        for k, f in enumerate(as_completed(futs), 1):
            b = f.result()
            built[b.desc.name] = b
            log(f"[{k}/{len(descs)}] drew {b.desc.name}: {b.layout.width / 1000:.2f} x "
                f"{b.layout.height / 1000:.2f} um in {b.seconds:.1f} s")
    order = [d.name for d in descs]
    gcells = {}
    for name in order:
        b = built[name]
        d, lay = b.desc, b.layout
        cell = lay.canvas.to_cell(name)
        gcells[name] = cell
        cdir = out / name
        write_gds(cdir / f"{name}.gds", [cell], name)
        write_atomic(cdir / f"{name}.nets.json", nets_json(lay, d.inputs + d.outputs))
        write_atomic(views / "cells" / name / f"{name}.cdl", cdl_of(d))
        write_atomic(views / "cells" / name / f"{name}.lef",
                     lef_library([cell_lef(d, lay.canvas, lay.width, lay.height)]))
        write_atomic(views / "cells" / name / f"{name}.v", verilog_model(d))
    write_gds(BUILD / "lib" / f"{LIB}.gds", [gcells[n] for n in order])
    write_atomic(views / f"{LIB}.cdl", "".join(cdl_of(built[n].desc) for n in order))
    write_atomic(views / f"{LIB}.lef",
                 lef_library([cell_lef(built[n].desc, built[n].layout.canvas, built[n].layout.width,
                                       built[n].layout.height) for n in order]))
    write_atomic(views / f"{LIB}.v", verilog_library([built[n].desc for n in order]))
    logic = [built[n].desc for n in order if built[n].desc.outputs]
    write_atomic(views / "roles.json", roles_json(logic))
    if pictures:
        from .views.picture import write_png
        for name in order:
            write_png(out / name / f"{name}.gds", name, out / name / f"{name}.png")
    write_atomic(out / ".stamp", f"{len(order)} cells\n")
    log(f"library {LIB}: {len(order)} cells in {time.time() - t0:.1f} s")
    return built


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="itsy-slice build", description=__doc__)
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--no-pictures", action="store_true")
    ap.add_argument("--update-committed", action="store_true",
                    help="copy the regenerated LEF/Verilog/CDL/roles into lib/ (the committed views)")
    a = ap.parse_args(argv)
    build_cells(jobs=a.jobs, pictures=not a.no_pictures)
    if a.update_committed:
        import shutil
        for src in sorted(VIEWS.rglob("*")):
            if src.is_file():
                dst = COMMITTED / src.relative_to(VIEWS)
                dst.parent.mkdir(parents=True, exist_ok=True)
                shutil.copyfile(src, dst)
        print(f"committed views updated in {COMMITTED.relative_to(REPO)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
