"""The primitive sweep: every primitive variant in its own test frame.

One framed cell per variant (the primitive above its own substrate/well tap,
pins labelled) and one top cell ``primitives_top`` holding them all on a
grid, so one Magic run and one KLayout run check the whole sweep.

    python -m itsy_slice.primitives.sweep [OUTDIR]      (default build/primitives)

writes OUTDIR/primitives.gds and one PNG per variant into OUTDIR/png/.

Every variant is drawn before anything is written, and the GDS goes to a
temporary file renamed into place: a variant that raises leaves no output.
"""
from __future__ import annotations

import argparse
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from ..tech import Tech, default_tech
from .canvas import Canvas
from .contacts import poly_contact, tap, via_stack
from .fet import Gate, fet, fet_row
from .frame import framed

TOP = "primitives_top"
DEVICES = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt")
WIDTHS = (420, 650, 1500, 5000)          # nm: minimum, odd, mid, 5 um
FINGERS = (1, 2, 4)
GATE_CONTACTS = ("top", "bottom")
VIA_STACKS = (("li1", "met1"), ("li1", "met2"), ("li1", "met3"),
              ("met1", "met2"), ("met1", "met3"), ("met2", "met3"))
GAP = 3000                               # nm between framed cells (> nwell.2a, any implant rule)
COLUMNS = 12


@dataclass(frozen=True)
class Variant:
    """One primitive of the sweep: kind + keyword arguments of its function."""
    name: str                            # the framed cell's name
    kind: str                            # fet | stack | via | poly_contact | tap
    args: dict = field(default_factory=dict, hash=False)


def fet_name(device: str, w: int, l: int, fingers: int, gate: str | None) -> str:
    """e.g. nfet_01v8_w0p42_l0p15_f2_top"""
    um = lambda v: f"{v / 1000:g}".replace(".", "p")
    return f"{device}_w{um(w)}_l{um(l)}_f{fingers}_{gate or 'nogate'}"


def default_variants(tech: Tech | None = None) -> list[Variant]:
    t = tech or default_tech()
    out = []
    for dev in DEVICES:
        lmin = t.device(dev).min_l
        for w in WIDTHS:
            for nf in FINGERS:
                for gc in GATE_CONTACTS:
                    out.append(Variant(fet_name(dev, w, lmin, nf, gc), "fet",
                                       dict(device=dev, w=w, l=lmin, fingers=nf, gate_contact=gc)))
        # a long-channel device and a gate without contact
        out.append(Variant(fet_name(dev, 1000, 1000, 2, "top"), "fet",
                           dict(device=dev, w=1000, l=1000, fingers=2, gate_contact="top")))
        out.append(Variant(fet_name(dev, 420, lmin, 1, None), "fet",
                           dict(device=dev, w=420, l=lmin, fingers=1, gate_contact=None)))
        # series stacks: shared, uncontacted diffusion between gates (fet_row)
        out.append(Variant(f"{dev}_stack3", "stack",
                           dict(device=dev, w=650, l=lmin, gates=(("GA", "top"), ("GB", "bottom"), ("GC", "top")),
                                nets=("X", "m1", "m2", "Y"), contacted=(True, False, False, True))))
        out.append(Variant(f"{dev}_stack2_mid", "stack",
                           dict(device=dev, w=1000, l=lmin, gates=(("GA", "top"), ("GB", "top")),
                                nets=("X", "M", "Y"), contacted=(True, True, True))))
        out.append(Variant(f"{dev}_pair_samegate", "stack",
                           dict(device=dev, w=420, l=lmin, gates=(("GA", "bottom"), ("GA", "bottom")),
                                nets=("X", "M", "Y"), contacted=(True, True, True))))
        out.append(Variant(f"{dev}_stack2_nogate", "stack",
                           dict(device=dev, w=420, l=lmin, gates=(("GA", None), ("GB", "top")),
                                nets=("X", "M", "Y"), contacted=(True, False, True))))
    for lo, hi in VIA_STACKS:
        out.append(Variant(f"via_{lo}_{hi}", "via", dict(bottom=lo, top=hi)))
    out.append(Variant("poly_contact", "poly_contact", {}))
    for kind in ("ptap", "ntap"):
        for width, m1 in ((410, False), (2000, False), (2000, True)):
            out.append(Variant(f"{kind}_w{width}{'_m1' if m1 else ''}", "tap",
                               dict(kind=kind, width=width, to_met1=m1)))
    return out


def draw_variant(v: Variant, tech: Tech | None = None) -> Canvas:
    """The framed canvas of one variant (raises on bad input, draws nothing)."""
    t = tech or default_tech()
    a = v.args
    if v.kind == "fet":
        prim = fet(a["device"], a["w"], a["l"], a["fingers"], a["gate_contact"], tech=t)
        pins = {"S": "S", "D": "D"} | ({"G": "G"} if a["gate_contact"] else {})
        return framed(prim, t.device(a["device"]).polarity, pins)
    if v.kind == "stack":
        gates = [Gate(net, gc) for net, gc in a["gates"]]
        prim = fet_row(a["device"], a["w"], a["l"], gates, list(a["nets"]), list(a["contacted"]),
                       tech=t, who=v.name)
        pins = {"sd0": a["nets"][0], f"sd{len(gates)}": a["nets"][-1]}
        pins |= {f"g{i}": g.net for i, g in enumerate(gates) if g.contact}
        return framed(prim, t.device(a["device"]).polarity, pins)
    if v.kind == "via":
        prim = via_stack(a["bottom"], a["top"], tech=t)
        return framed(prim, "n", {a["top"]: "V"})
    if v.kind == "poly_contact":
        return framed(poly_contact(tech=t), "n", {"li1": "P"})
    if v.kind == "tap":
        prim = tap(a["kind"], a["width"], to_met1=a["to_met1"], tech=t)
        return framed(prim, "n" if a["kind"] == "ptap" else "p", {"li1": "B"})
    raise ValueError(f"{v.name}: unknown primitive kind {v.kind!r}")


def build_library(variants: list[Variant] | None = None, tech: Tech | None = None,
                  columns: int = COLUMNS) -> gdstk.Library:
    """All variants as framed cells plus the top cell TOP placing them on a grid."""
    t = tech or default_tech()
    variants = default_variants(t) if variants is None else variants
    names = [v.name for v in variants]
    if len(set(names)) != len(names):
        raise ValueError("primitive sweep: duplicate variant names")
    canvases = [(v.name, draw_variant(v, t)) for v in variants]   # all errors raise here
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = gdstk.Cell(TOP)
    x = y = row_h = 0
    for i, (name, c) in enumerate(canvases):
        cell = c.to_cell(name)
        lib.add(cell)
        x0, y0, x1, y1 = c.bbox()
        if i and i % columns == 0:
            x, y, row_h = 0, y + row_h + GAP, 0
        top.add(gdstk.Reference(cell, ((x - x0) / 1000, (y - y0) / 1000)))
        x += x1 - x0 + GAP
        row_h = max(row_h, y1 - y0)
    lib.add(top)
    return lib


def write_gds(lib: gdstk.Library, path: Path) -> Path:
    """Write atomically: a temporary file in the same folder, then rename."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        lib.write_gds(str(tmp))
        tmp.replace(path)
    finally:
        tmp.unlink(missing_ok=True)
    return path


def write_sweep(path: Path, variants: list[Variant] | None = None, tech: Tech | None = None) -> Path:
    """Build the sweep library and write it to `path`; nothing is written on error."""
    return write_gds(build_library(variants, tech), path)


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python -m itsy_slice.primitives.sweep", description=__doc__,
                                formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("outdir", nargs="?", type=Path, default=Path("build") / "primitives")
    p.add_argument("--no-png", action="store_true", help="write the GDS only")
    args = p.parse_args(argv)
    t0 = time.monotonic()
    variants = default_variants()
    try:
        gds = write_sweep(args.outdir / "primitives.gds", variants)
    except ValueError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    print(f"wrote {gds}: {len(variants)} framed cells + {TOP} ({time.monotonic() - t0:.1f} s)")
    if not args.no_png:
        from ..views.picture import write_png   # klayout is only needed for pictures
        names = [v.name for v in variants] + [TOP]
        for i, name in enumerate(names, 1):
            write_png(gds, name, args.outdir / "png" / f"{name}.png")
            print(f"\r  png {i}/{len(names)}", end="", flush=True)
        print(f"\nwrote {len(names)} PNGs to {args.outdir / 'png'} ({time.monotonic() - t0:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
