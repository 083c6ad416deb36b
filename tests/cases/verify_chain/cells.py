"""Tiny test layouts for the sign-off chain tests, drawn with gdstk.

Every cell here is drawn from scratch (no kit geometry).  Coordinates are in um
on the 0.005 um grid.  Run as a script to write them all:
    python3 cells.py OUTDIR
"""
import sys
from pathlib import Path

import gdstk

# (layer, datatype) pairs used by these test inputs (sky130A GDS map).
LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "poly_pin": (66, 16),
    "poly_label": (66, 5), "licon": (66, 44), "li": (67, 20), "li_pin": (67, 16),
    "li_label": (67, 5), "nsdm": (93, 44), "psdm": (94, 20),
}

LI_WIDTH = 0.17
NFET_W, NFET_L = 0.42, 0.15


def _rect(cell, name, x0, y0, x1, y1):
    layer, dtype = LAYERS[name]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=dtype))


def _pin(cell, kind, text, x0, y0, x1, y1):
    """A pin shape plus its label (kit convention: xx/16 shape + xx/5 text)."""
    _rect(cell, f"{kind}_pin", x0, y0, x1, y1)
    layer, dtype = LAYERS[f"{kind}_label"]
    cell.add(gdstk.Label(text, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer, texttype=dtype))


def _library():
    return gdstk.Library(unit=1e-6, precision=1e-9)


def li_pair(gap, name="li_pair"):
    """Two 0.17 x 1.0 li1 bars `gap` um apart (li.3 needs >= 0.17)."""
    lib = _library()
    cell = lib.new_cell(name)
    _rect(cell, "li", 0, 0, LI_WIDTH, 1.0)
    _rect(cell, "li", LI_WIDTH + gap, 0, 2 * LI_WIDTH + gap, 1.0)
    return lib


def nfet(drain_contact=True, endcap=0.13, name="nfet_test"):
    """One nfet_01v8 W=0.42 L=0.15 with its own p-tap tied to the source.

    Ports (pin shapes): D, S on li1, G on poly.  Body = tap = S.
    drain_contact=False leaves the drain li1 floating over the diffusion.
    endcap: poly extension beyond the diffusion (poly.8 needs >= 0.13).
    """
    lib = _library()
    cell = lib.new_cell(name)
    gate_x0 = 0.43
    gate_x1 = gate_x0 + NFET_L
    diff_x1 = gate_x1 + 0.43
    # diffusion and gate
    _rect(cell, "diff", 0, 0, diff_x1, NFET_W)
    _rect(cell, "nsdm", -0.125, -0.125, diff_x1 + 0.125, NFET_W + 0.125)
    _rect(cell, "poly", gate_x0, -endcap, gate_x1, NFET_W + 0.13)
    _pin(cell, "poly", "G", gate_x0, NFET_W + 0.03, gate_x1, NFET_W + 0.13)
    # p-tap below, tied to the source by one li1 strip
    tap_y0, tap_y1 = -0.75, -0.41
    _rect(cell, "tap", 0, tap_y0, diff_x1, tap_y1)
    _rect(cell, "psdm", -0.125, tap_y0 - 0.125, diff_x1 + 0.125, tap_y1 + 0.125)
    _rect(cell, "licon", 0.13, -0.665, 0.30, -0.495)
    # source contact + li1
    _rect(cell, "licon", 0.13, 0.125, 0.30, 0.295)
    _rect(cell, "li", 0.13, tap_y0, 0.30, NFET_W)
    _pin(cell, "li", "S", 0.13, 0.0, 0.30, NFET_W)
    # drain contact + li1
    dx0 = gate_x1 + 0.13
    if drain_contact:
        _rect(cell, "licon", dx0, 0.125, dx0 + 0.17, 0.295)
    _rect(cell, "li", dx0, 0, dx0 + 0.17, NFET_W)
    _pin(cell, "li", "D", dx0, 0, dx0 + 0.17, NFET_W)
    return lib


def write(lib, path):
    """Write a library to path via a temp file, so no half-written GDS is left."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp.gds")
    lib.write_gds(str(tmp))
    tmp.replace(path)
    return path


def main(outdir):
    out = Path(outdir)
    write(li_pair(0.17), out / "li_ok.gds")
    write(li_pair(0.13), out / "li_gap013.gds")
    write(nfet(True), out / "nfet_ok.gds")
    write(nfet(False), out / "nfet_nocont.gds")
    write(nfet(endcap=0.10), out / "nfet_endcap010.gds")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ".")
