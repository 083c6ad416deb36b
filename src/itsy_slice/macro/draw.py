"""Draw the macro: the slice cells placed, the channels, adapters, straps, pins.

The top cell references the even and odd slice cells exactly as
slices/build.py wrote them (build/slice/...); it draws only what joins them
to the macro's edges: the four routed channels, the via2 adapters at the
slice side pins, the met3 strap extensions, the boundary pin shapes with
their labels, and the prBoundary.  A flat copy (slice labels dropped, so
that eight slices' "a" labels do not name one node) is what the parasitic
extraction reads.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import gdstk

from ..library import write_gds
from ..primitives.canvas import Canvas, Rect
from ..slices.draw import cell_name
from ..tech import Tech, default_tech
from .plan import MacroPlan

PRB = (235, 4)


@dataclass
class MacroLayout:
    plan: MacroPlan
    canvas: Canvas                 # the top cell's own shapes (no slice geometry)
    nets: dict[str, list[Rect]]    # top-cell metal by net (channels, adapters, straps)


def slice_gds_path(build_dir: Path, desc, variant: str) -> Path:
    n = cell_name(desc, variant)
    return Path(build_dir) / n / f"{n}.gds"


def top_canvas(mp: MacroPlan, tech: Tech | None = None) -> MacroLayout:
    t = tech or default_tech()
    c = Canvas(t)
    nets: dict[str, list[Rect]] = {}
    for ch in mp.channels:
        for net, rs in mp.routed(ch).items():
            nets.setdefault(net, []).extend(rs)
    for a in mp.adapters:
        nets.setdefault(a.net, []).extend(a.rects)
    for p, rs in mp.straps.items():
        nets.setdefault(p, []).extend(rs)
    for net in sorted(nets):
        for r in nets[net]:
            c.rect(r.layer, r.x0, r.y0, r.x1, r.y1)
    g = t.grid
    for name, r in sorted(mp.pins.items()):
        c.rect(f"{r.layer}_pin", r.x0, r.y0, r.x1, r.y1)
        c.add_port(name, r)
        # the label sits on top-cell metal: for a strap, on its bottom extension
        y = (r.y0 + min(r.y1, mp.bottom_h if r.y1 == mp.height and r.y0 == 0 else r.y1)) // 2
        c.label(f"{r.layer}_label", name, r.cx - r.cx % g, y - y % g)
    c.rect("prboundary", 0, 0, mp.width, mp.height)
    return MacroLayout(mp, c, nets)


def macro_cells(lay: MacroLayout, slice_build: Path, flat_copy: bool = False
                ) -> list[gdstk.Cell]:
    """[even slice, odd slice, top] as gdstk cells (slices read from their GDS).
    flat_copy: the slices without their labels and prBoundary (for the flat copy)."""
    mp = lay.plan
    cells = {}
    for v in ("even", "odd") if mp.n > 1 else ("even",):
        path = slice_gds_path(slice_build, mp.desc, v)
        if not path.is_file():
            raise FileNotFoundError(f"slice GDS {path} missing: run `python -m itsy_slice.slices`")
        name = cell_name(mp.desc, v)
        lib = gdstk.read_gds(str(path))
        found = [c for c in lib.cells if c.name == name]
        if not found:
            raise ValueError(f"{path}: no cell {name}")
        cell = found[0]
        if flat_copy:
            cell.remove(*cell.labels)
            cell.remove(*[p for p in cell.polygons if (p.layer, p.datatype) == PRB])
        cells[v] = cell
    top = lay.canvas.to_cell(mp.name)
    x = mp.left_w / 1000
    for k in range(mp.n):
        if mp.variant(k) == "even":
            top.add(gdstk.Reference(cells["even"], (x, mp.slice_y(k) / 1000)))
        else:
            top.add(gdstk.Reference(cells["odd"], (x, mp.slice_y(k + 1) / 1000), x_reflection=True))
    return [*cells.values(), top]


def write_macro_gds(lay: MacroLayout, slice_build: Path, out: Path) -> Path:
    write_gds(out, macro_cells(lay, slice_build), lay.plan.name)
    return out


def write_flat_gds(lay: MacroLayout, slice_build: Path, out: Path) -> Path:
    """One flat cell, named like the macro, with only the macro's own labels and
    prBoundary (eight slices' "a" labels would otherwise name one node)."""
    cells = macro_cells(lay, slice_build, flat_copy=True)
    top = cells[-1].copy(lay.plan.name)
    top.flatten()
    write_gds(out, [top], lay.plan.name)
    return out
