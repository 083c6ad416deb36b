"""Geometric XOR of one of our cells against every cell of a kit library.

Purpose: prove we did not copy a kit cell.  Each kit cell is compared on
diff, tap, poly, li1 and met1 (flattened, merged): as placed, and with both
bboxes moved to (0,0) in all 8 orientations of the kit cell (a moved, rotated
or mirrored copy is still a copy).  A pair is EQUAL when every layer XOR is
empty.  This tests exact equality only.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .tools import input_file, kit_file

XOR_LAYERS = ((65, 20), (65, 44), (66, 20), (67, 20), (68, 20))   # diff tap poly li1 met1
KIT_GDS = ("libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")
# the 8 orientations: 4 rotations, each with and without mirroring
ORIENTATIONS = [kdb.Trans(rot, mirror, 0, 0) for mirror in (False, True) for rot in range(4)]


@dataclass
class XorReport:
    compared: int           # kit cells with shapes on the compared layers
    equal: list[str]        # kit cells found equal to ours
    cell: str = ""
    kit: Path | None = None
    layers: tuple = field(default=XOR_LAYERS)

    @property
    def ok(self) -> bool:
        return not self.equal

    def summary(self) -> str:
        verdict = "no copy found" if self.ok else "EQUAL to " + " ".join(self.equal)
        return (f"XOR {self.cell} vs {self.compared} cells of {self.kit} on "
                f"{' '.join(f'{l}/{d}' for l, d in self.layers)}: {verdict}")


def _regions(layout: kdb.Layout, cell: kdb.Cell, layers) -> dict:
    out = {}
    for ld in layers:
        index = layout.find_layer(*ld)
        region = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))
        out[ld] = region.merged()
    return out


def _to_origin(regions: dict) -> dict:
    box = kdb.Box()
    for r in regions.values():
        box += r.bbox()
    if box.empty():
        return regions
    t = kdb.Trans(-box.left, -box.bottom)
    return {k: r.transformed(t) for k, r in regions.items()}


def _same(a: dict, b: dict) -> bool:
    return all((a[k] ^ b[k]).is_empty() for k in a)


def _signature(regions: dict) -> tuple:
    """Per-layer area: the same under shift, rotation and mirroring."""
    return tuple(regions[k].area() for k in sorted(regions))


def _read(path: Path) -> kdb.Layout:
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as exc:
        raise ValueError(f"cannot read GDS {path}: {exc}") from None
    return layout


def xor_against_kit(gds: Path, cell: str, kit_gds: Path | None = None,
                    layers=XOR_LAYERS) -> XorReport:
    gds = input_file(gds, "GDS file")
    kit = input_file(kit_gds, "kit GDS") if kit_gds is not None else kit_file(*KIT_GDS)
    layers = tuple(tuple(ld) for ld in layers)
    mine, theirs = _read(gds), _read(kit)
    if not mine.has_cell(cell):
        raise ValueError(f"cell {cell} not found in {gds}")
    if abs(mine.dbu - theirs.dbu) > 1e-12:
        raise ValueError(f"database units differ: {gds} {mine.dbu} um, {kit} {theirs.dbu} um")
    ours = _regions(mine, mine.cell(cell), layers)
    if all(r.is_empty() for r in ours.values()):
        raise ValueError(f"cell {cell} has no shapes on the XOR layers {layers}")
    ours0 = _to_origin(ours)
    signature = _signature(ours)
    compared, equal = 0, []
    for kcell in theirs.each_cell():
        kregions = _regions(theirs, kcell, layers)
        if all(r.is_empty() for r in kregions.values()):
            continue
        compared += 1
        if _signature(kregions) != signature:   # different area: different in every orientation
            continue
        if _same(ours, kregions) or any(
                _same(ours0, _to_origin({k: r.transformed(t) for k, r in kregions.items()}))
                for t in ORIENTATIONS):
            equal.append(kcell.name)
    return XorReport(compared, equal, cell, kit, layers)
