"""The sleep-leakage assertion of the comparison table, and the planted fault
it must catch: a copy of the macro whose slice headers are tied on.

The assertion is the slice's own (slices.signoff.sleep_leakage_bound): the
mean sleep leakage over the input vectors is at most 10 % of the mean active
leakage of the same design, corner and bench.  For the N-bit macro the
vectors are those of compare.vectors.leakage_vectors (256, fixed seed,
all-zeros and all-ones among them).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import gdstk

from ..slices import fa
from ..slices import signoff as so

SLEEP_FRACTION = 0.10


@dataclass
class _Leak:
    """The fields sleep_leakage_bound reads."""
    cell: str
    corner: str
    leak_active: dict
    leak_sleep: dict


def sleep_leakage_check(leak: dict, fraction: float = SLEEP_FRACTION) -> tuple[bool, str]:
    """leak: a compare.bench.leakage() result of a design with SLEEP."""
    if "asleep" not in leak.get("modes", []):
        raise ValueError(f"{leak.get('design')}: no sleep-mode leakage (the design has no SLEEP)")
    keys = [str(k) for k in range(leak["vectors"])]
    r = _Leak(leak["design"], leak["corner"], dict(zip(keys, leak["power_w"]["awake"])),
              dict(zip(keys, leak["power_w"]["asleep"])))
    return so.sleep_leakage_bound(r, fraction)


def slice_cells() -> dict[str, Path]:
    """The slice cells a macro instances, and their built GDS (build/slice)."""
    return {n: so.SLICE_BUILD / n / f"{n}.gds" for n in (fa.NAME, f"{fa.NAME}_odd")}


def header_on_copy(gds: Path, top: str, out: Path, work: Path) -> tuple[Path, list[str]]:
    """A copy of `gds` in which every slice cell it instances is replaced by a
    copy whose header gate is tied to VGND (slices.signoff.damaged_header_on).
    Returns the damaged GDS and the names of the cells replaced."""
    lib = gdstk.read_gds(str(gds))
    names = {c.name for c in lib.cells}
    if top not in names:
        raise ValueError(f"{gds}: no cell {top}")
    topcell = next(c for c in lib.cells if c.name == top)
    used = {c.name for c in topcell.dependencies(True)}
    hit = [n for n in slice_cells() if n in used]
    if not hit:
        raise ValueError(f"{gds}: {top} instances none of the slice cells {sorted(slice_cells())}; "
                         f"the header fault is planted in the slice cells by name")
    work.mkdir(parents=True, exist_ok=True)
    desc = fa.description()
    for n in hit:
        src = slice_cells()[n]
        if not src.is_file():
            raise FileNotFoundError(f"{src} missing: build the slice (python -m itsy_slice.slices)")
        bad = so.damaged_header_on(desc, src, n, work / f"{n}.header_on.gds")
        lib.replace(next(c for c in gdstk.read_gds(str(bad)).cells if c.name == n))
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp.gds")
    lib.write_gds(str(tmp))
    tmp.replace(out)
    return out, hit
