"""Build the N-bit ripple-carry macro from the slice: GDS and views.

    python -m itsy_slice.macro [--widths 8 [4 16 ...]] [--update-committed] [--png]

Needs the slice built (`python -m itsy_slice.slices`, GDS in build/slice).
For each width writes build/macro/<name>/ (the hierarchical GDS, a flat copy
for the parasitic extraction, the channel summary; never committed) and
build/views/itsy_macro/<name>.{cdl,v,lef} plus the structural netlist for
the invariant checker (<name>.nl.v).  --update-committed copies the views
of the default width (8) to lib/itsy_macro/, which the tests compare with
a fresh build.  Every file is written to a temporary name and renamed.
"""
from __future__ import annotations

import argparse
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from ..library import BUILD, REPO, write_atomic
from ..slices import fa
from ..slices.signoff import SLICE_BUILD
from .draw import MacroLayout, slice_gds_path, top_canvas, write_flat_gds, write_macro_gds
from .netlist import macro_cdl, macro_verilog_netlist
from .plan import MacroError, MacroPlan, plan, slice_width
from .views import macro_lef_text, macro_verilog

LIB = "itsy_macro"
DEFAULT_WIDTH = 8
MACRO_BUILD = BUILD / "macro"
VIEWS = BUILD / "views" / LIB
COMMITTED = REPO / "lib" / LIB


@dataclass
class Built:
    plan: MacroPlan
    layout: MacroLayout
    gds: Path
    flat_gds: Path

    @property
    def name(self) -> str:
        return self.plan.name


def gds_path(name: str) -> Path:
    return MACRO_BUILD / name / f"{name}.gds"


def view_path(name: str, ext: str) -> Path:
    return VIEWS / f"{name}.{ext}"


def make_plan(n: int, desc=None) -> MacroPlan:
    desc = desc or fa.description()
    return plan(desc, n, slice_width(slice_gds_path(SLICE_BUILD, desc, "even")))


def build(n: int, out_dir: Path | None = None, png: bool = False, log=print) -> Built:
    t0 = time.time()
    desc = fa.description()
    mp = make_plan(n, desc)
    lay = top_canvas(mp)
    d = Path(out_dir) if out_dir else MACRO_BUILD / mp.name
    gds = write_macro_gds(lay, SLICE_BUILD, d / f"{mp.name}.gds")
    flat = write_flat_gds(lay, SLICE_BUILD, d / "flat" / f"{mp.name}.gds")
    summary = [f"{mp.name}: {mp.width / 1000:.3f} x {mp.height / 1000:.3f} um = "
               f"{mp.width * mp.height / 1e6:.2f} um2; left {mp.left_w / 1000:g}, right "
               f"{mp.right_w / 1000:g}, bottom {mp.bottom_h / 1000:g}, top {mp.top_h / 1000:g} um"]
    summary += [r.summary() for r in mp.channels.values()]
    write_atomic(d / "channels.txt", "\n".join(summary) + "\n")
    if out_dir is None:
        write_atomic(view_path(mp.name, "cdl"), macro_cdl(desc, n, mp.name))
        write_atomic(view_path(mp.name, "v"), macro_verilog(desc, n, mp.name))
        write_atomic(view_path(mp.name, "lef"), macro_lef_text(desc, mp, lay.canvas, gds))
        write_atomic(view_path(mp.name, "nl.v"), macro_verilog_netlist(desc, n, mp.name))
    if png:
        from ..views.picture import write_png
        write_png(gds, mp.name, d / f"{mp.name}.png", 1400, 1000)
    for line in summary:
        log(line)
    log(f"{mp.name}: built in {time.time() - t0:.1f} s -> {gds}")
    return Built(mp, lay, gds, flat)


def update_committed(n: int = DEFAULT_WIDTH) -> None:
    name = make_plan(n).name
    COMMITTED.mkdir(parents=True, exist_ok=True)
    for ext in ("cdl", "v", "lef"):
        shutil.copyfile(view_path(name, ext), COMMITTED / f"{name}.{ext}")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m itsy_slice.macro", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--widths", type=int, nargs="+", default=[DEFAULT_WIDTH])
    ap.add_argument("--update-committed", action="store_true",
                    help=f"copy the {DEFAULT_WIDTH}-bit views to lib/{LIB} (the committed views)")
    ap.add_argument("--png", action="store_true", help="also write a PNG of each macro")
    a = ap.parse_args(argv)
    try:
        for n in a.widths:
            build(n, png=a.png)
        if a.update_committed:
            if DEFAULT_WIDTH not in a.widths:
                build(DEFAULT_WIDTH, png=a.png)
            update_committed()
            print(f"committed views updated in {COMMITTED.relative_to(REPO)}")
    except (MacroError, FileNotFoundError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
