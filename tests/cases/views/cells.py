"""Hand-made cell descriptions and one hand-drawn canvas for tests/test_views.py.

Not the project's cells: small stand-ins that exercise the view writers.
  - views_inv: a static inverter, drawn by hand (li1 pins, met1 rails, one
    met1 output port joined to the li1 output by an mcon, nwell body port;
    VNB has no port, so the LEF writer gives it the area outside the nwell).
  - views_inhibit: Y high only for A=0, B=1; B is source-connected.
  - views_sleepy: a function that mentions SLEEP.
  - views_redundant: Y = A | (A & B): B has no arc (absorption).
  - views_prec: operator precedence of & ^ | and ~ !, with constants.
  - views_tap: a tap cell (no logic, power pins only).
Regenerate the committed views with:  python tests/cases/views/cells.py --write
"""
from __future__ import annotations

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
try:
    import itsy_slice  # noqa: F401
except ModuleNotFoundError:
    sys.path.insert(0, str(HERE.parents[2] / "src"))

from itsy_slice.cells.description import CellDesc, Fet, Pin  # noqa: E402
from itsy_slice.primitives.canvas import Canvas  # noqa: E402
from itsy_slice.tech import default_tech  # noqa: E402

RAIL_PINS = (Pin("VGND", "ground"), Pin("VNB", "pwell"), Pin("VPB", "nwell"), Pin("VPWR", "power"))
INV_W, INV_H = 1380, 2720

INV = CellDesc(
    name="views_inv", family="cmos",
    pins=(Pin("A", "input"), Pin("Y", "output")) + RAIL_PINS,
    fets=(Fet("MN", "nfet_01v8_lvt", 0.42, 0.35, d="Y", g="A", s="VGND"),
          Fet("MP", "pfet_01v8_lvt", 0.84, 0.35, d="Y", g="A", s="VPWR")),
    function={"Y": "!A"})

INHIBIT = CellDesc(
    name="views_inhibit", family="sdpl",
    pins=(Pin("A", "input"), Pin("B", "input", source_connected=True), Pin("Y", "output")) + RAIL_PINS,
    fets=(Fet("MP", "pfet_01v8_lvt", 0.84, 0.35, d="Y", g="A", s="B", role="logic"),
          Fet("MN", "nfet_01v8_lvt", 0.42, 0.35, d="Y", g="A", s="VGND", role="logic")),
    function={"Y": "!A & B"})

SLEEPY = CellDesc(
    name="views_sleepy", family="sleep",
    pins=(Pin("A", "input"), Pin("B", "input"), Pin("SLEEP", "input"), Pin("Y", "output")) + RAIL_PINS,
    function={"Y": "~SLEEP & (A ^ B)"})

REDUNDANT = CellDesc(
    name="views_redundant", family="cmos",
    pins=(Pin("A", "input"), Pin("B", "input"), Pin("Y", "output")) + RAIL_PINS,
    function={"Y": "A | (A & B)"})

PREC = CellDesc(
    name="views_prec", family="cmos",
    pins=(Pin("A", "input"), Pin("B", "input"), Pin("C", "input"),
          Pin("X", "output"), Pin("Y", "output"), Pin("Z", "output")) + RAIL_PINS,
    function={"X": "A | B & C", "Y": "A ^ B & ~C | 1'b0", "Z": "!(A | B) ^ C & 1'b1"})

TAP = CellDesc(name="views_tap", family="tap", pins=RAIL_PINS)

ALL = (INV, INHIBIT, SLEEPY, REDUNDANT, PREC, TAP)


def inv_canvas() -> Canvas:
    """The inverter's metals, wells and labels (no devices: the LEF views need none)."""
    c = Canvas(default_tech())
    c.rect("prboundary", 0, 0, INV_W, INV_H)
    c.add_port("VPB", c.rect("nwell", -190, 1305, 1570, 2910))
    c.label("nwell_label", "VPB", 690, 2105)
    for name, y in (("VGND", 0), ("VPWR", INV_H)):
        c.rect("li1", 0, y - 85, INV_W, y + 85)
        for x in (145, 605, 1065):
            c.rect("mcon", x, y - 85, x + 170, y + 85)
        c.add_port(name, c.rect("met1", 0, y - 240, INV_W, y + 240))
        c.label("met1_label", name, 690, y)
    c.add_port("A", c.rect("li1", 320, 1075, 650, 1315))
    c.label("li1_label", "A", 485, 1195)
    # output: li1 column; the LEF port is its lower part and a met1 patch over an mcon
    c.rect("li1", 720, 255, 1050, 2465)
    c.add_port("Y", c.rect("li1", 720, 255, 1050, 885))
    c.label("li1_label", "Y", 885, 570)
    c.rect("mcon", 800, 1600, 970, 1770)
    c.add_port("Y", c.rect("met1", 740, 1540, 1030, 1830))
    # internal li1 (pull-up source strap, pull-down strap): OBS
    c.rect("li1", 340, 1495, 550, 2635)
    c.rect("li1", 320, 85, 550, 905)
    return c


def write_gds(canvas: Canvas, name: str, path: Path) -> Path:
    import gdstk
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(canvas.to_cell(name))
    lib.write_gds(str(path))
    return path


def views() -> dict[str, str]:
    """File name -> text of every committed view of these cells."""
    from itsy_slice.views.lef import cell_lef, lef_library
    from itsy_slice.views.roles import roles_json
    from itsy_slice.views.verilog import verilog_library
    return {"views_cells.v": verilog_library(ALL),
            "views_cells.lef": lef_library([cell_lef(INV, inv_canvas(), INV_W, INV_H)]),
            "views_roles.json": roles_json(ALL)}


if __name__ == "__main__":
    if sys.argv[1:] != ["--write"]:
        sys.exit("usage: python tests/cases/views/cells.py --write")
    for fname, text in views().items():
        tmp = HERE / (fname + ".tmp")
        tmp.write_text(text)
        tmp.replace(HERE / fname)
        print("wrote", HERE / fname)
