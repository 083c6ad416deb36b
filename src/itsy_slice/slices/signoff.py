"""Sign-off of the slice and its sleep cells: GDS files, DRC, LVS.

Everything is written below build/slice/ (git-ignored).  The slice is one
flat cell; "three stacked slices" places even, odd (mirrored, FS) and even
slices on top of each other, so each shared edge is checked as the macro
will build it: VGND rail between an odd slice and the even slice above it,
VVPWR rail between an even slice and the odd one above it, and the carry
stubs meeting at X_CO and X_CI.
"""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

import gdstk

from ..library import BUILD, write_atomic, write_gds
from ..verify import klayout_drc, magic_drc, magic_extract, netgen_lvs
from .draw import SliceLayout, cell_name

SLICE_BUILD = BUILD / "slice"


@dataclass
class Check:
    cell: str
    check: str
    ok: bool
    detail: str


def slice_gds(lay: SliceLayout, out: Path | None = None) -> Path:
    out = out or SLICE_BUILD / lay.name / f"{lay.name}.gds"
    write_gds(out, [lay.canvas.to_cell(lay.name)], lay.name)
    write_atomic(out.with_suffix(".nets.json"), nets_json(lay))
    return out


def nets_json(lay: SliceLayout) -> str:
    def rl(rs):
        return sorted([r.layer, r.x0, r.y0, r.x1, r.y1] for r in rs)
    data = {"width": lay.width, "height": lay.height, "offsets": lay.offsets,
            "routes": {n: rl(v) for n, v in sorted(lay.routes.items())},
            "pins": {n: [r.layer, r.x0, r.y0, r.x1, r.y1] for n, r in sorted(lay.pins.items())},
            "gates": [[n, *r] for n, r in lay.gates]}
    return json.dumps(data, indent=1) + "\n"


def read_nets(gds: Path) -> dict:
    return json.loads(gds.with_suffix(".nets.json").read_text())


def stack_gds(even: Path, odd: Path, even_name: str, odd_name: str, height_um: float,
              out: Path, n: int = 3) -> Path:
    """`n` slices stacked: even (N) at 0, odd mirrored (FS) above, even, ..."""
    le = gdstk.read_gds(str(even))
    lo = gdstk.read_gds(str(odd))
    ce = [c for c in le.cells if c.name == even_name][0]
    co = [c for c in lo.cells if c.name == odd_name][0]
    top = gdstk.Cell(f"{even_name}_x{n}")
    H = height_um
    for k in range(n):
        if k % 2 == 0:
            top.add(gdstk.Reference(ce, (0, round(k * H, 3))))
        else:
            top.add(gdstk.Reference(co, (0, round((k + 1) * H, 3)), x_reflection=True))
    write_gds(out, [ce, co, top], top.name)
    return out


def drc(gds: Path, cell: str, workdir: Path) -> list[Check]:
    m = magic_drc(gds, cell, workdir / "magic")
    k = klayout_drc(gds, cell, workdir / "klayout")
    return [Check(cell, "drc magic (full)", m.ok, m.summary()),
            Check(cell, "drc klayout (mr + lydrc FEOL)", k.ok, k.summary())]


def lvs(gds: Path, cell: str, cdl_text: str, workdir: Path) -> Check:
    sch = workdir / f"{cell}.cdl"
    write_atomic(sch, cdl_text)
    lay = magic_extract(gds, cell, workdir, "lvs")
    r = netgen_lvs(lay, sch, cell, workdir)
    return Check(cell, "lvs", r.ok, r.summary())
