"""The abstract (LEF) view of a cell or macro, written from its description and drawing.

Conventions follow the kit's sky130_fd_sc_hd.lef (read for its conventions
only): CLASS CORE (CORE WELLTAP for taps, CORE SPACER for fills), ORIGIN 0 0,
SIZE in microns with 3 decimals, SYMMETRY X Y, SITE unithd; pins in the
subckt order; VPWR/VGND INOUT POWER/GROUND with SHAPE ABUTMENT on their met1
rails; VPB/VNB INOUT POWER/GROUND on nwell/pwell.

Pin shapes are the drawing's ports (``canvas.ports[pin]``).  A body pin
without a port gets the drawn nwell (VPB) or the cell area outside the nwell
(VNB: SKY130 draws no pwell), as the kit's abstracts carry one.  OBS is every
li1/met1/met2/met3 shape of the drawing (a row cell's mcon/via/via2 too) minus the pin shapes on the same
layer, merged with klayout.db and cut into rectangles, so a router neither
shorts to an internal net nor to the unexported part of a pin's net.

Everything is integer nm until printing; rectangles are sorted, so a
regenerated file equals the committed one byte for byte.
"""
from __future__ import annotations

import klayout.db as kdb

from ..cells.description import CellDesc
from ..primitives.canvas import Canvas, Rect
from ..tech import default_tech

LEF_LAYERS = ("nwell", "pwell", "li1", "mcon", "met1", "via", "met2", "via2", "met3")   # print order
OBS_LAYERS = ("li1", "met1", "met2", "met3")
# a row cell's contacts too (as the kit's abstracts): a block router that does
# not see them drops its own mcon partly over one (Magic: "can't partially overlap")
CELL_OBS_LAYERS = ("li1", "mcon", "met1", "via", "met2", "via2", "met3")
CLASS_BY_FAMILY = {"tap": "CORE WELLTAP", "fill": "CORE SPACER"}
DIRECTION = {"input": "INPUT", "output": "OUTPUT", "power": "INOUT", "ground": "INOUT",
             "nwell": "INOUT", "pwell": "INOUT"}
USE = {"input": "SIGNAL", "output": "SIGNAL", "power": "POWER", "ground": "GROUND",
       "nwell": "POWER", "pwell": "GROUND"}


def um(v: int) -> str:
    """Integer nm as microns with 3 decimals, without float rounding."""
    sign = "-" if v < 0 else ""
    a = abs(int(v))
    return f"{sign}{a // 1000}.{a % 1000:03d}"


def lef_layer(canvas_layer: str) -> str:
    """The LEF layer of a drawn or pin-purpose canvas layer (li1_pin -> li1)."""
    name = canvas_layer.removesuffix("_pin")
    if name not in LEF_LAYERS:
        raise ValueError(f"layer {canvas_layer!r} has no LEF layer; pins and OBS may use "
                         f"{', '.join(LEF_LAYERS)} (or their _pin purpose)")
    return name


def _region(boxes) -> kdb.Region:
    r = kdb.Region()
    for x0, y0, x1, y1 in boxes:
        r.insert(kdb.Box(x0, y0, x1, y1))
    return r


def _rects_of(region: kdb.Region) -> list[tuple[int, int, int, int]]:
    """A merged Manhattan region cut into horizontal slabs (rectangles), sorted."""
    out = []
    for poly in region.merged().decompose_trapezoids_to_region(
            kdb.Polygon.TD_htrapezoids).each():
        if not poly.is_box():
            raise ValueError(f"non-rectangular shape {poly} in a LEF view (only Manhattan "
                             "rectangles are drawn)")
        b = poly.bbox()
        out.append((b.left, b.bottom, b.right, b.top))
    return sorted(out, key=lambda b: (b[1], b[0], b[3], b[2]))


def _pin_shapes(desc: CellDesc, canvas: Canvas, width: int, height: int) -> dict:
    """pin -> {lef layer: sorted unique boxes}; a missing signal/rail port is an error."""
    shapes = {}
    for name in desc.port_order():
        pin = desc.pin(name)
        rects: list[Rect] = canvas.ports.get(name, [])
        by_layer: dict[str, set] = {}
        for r in rects:
            if r.x1 <= r.x0 or r.y1 <= r.y0:
                raise ValueError(f"{desc.name}: pin {name} has an empty rectangle "
                                 f"{r.layer} ({r.x0},{r.y0})-({r.x1},{r.y1}) nm")
            by_layer.setdefault(lef_layer(r.layer), set()).add((r.x0, r.y0, r.x1, r.y1))
        if not by_layer and pin.direction in ("nwell", "pwell"):
            nwell = _region((r.x0, r.y0, r.x1, r.y1) for r in canvas.rects if r.layer == "nwell")
            if pin.direction == "nwell":
                boxes = _rects_of(nwell)
            else:
                boxes = _rects_of(_region([(0, 0, width, height)]) - nwell)
            if not boxes:
                raise ValueError(f"{desc.name}: body pin {name} has no port and the drawing "
                                 f"gives no {'nwell' if pin.direction == 'nwell' else 'area outside the nwell'}")
            by_layer[pin.direction] = set(boxes)
        if not by_layer:
            raise ValueError(f"{desc.name}: pin {name} ({pin.direction}) has no port shape in the "
                             f"drawing; ports drawn: {sorted(canvas.ports)}")
        shapes[name] = {lay: sorted(b, key=lambda b: (b[1], b[0], b[3], b[2]))
                        for lay, b in by_layer.items()}
    return shapes


def _obs(canvas: Canvas, pins: dict, layers=OBS_LAYERS) -> dict:
    obs = {}
    for lay in layers:
        drawn = _region((r.x0, r.y0, r.x1, r.y1) for r in canvas.rects if r.layer == lay)
        if drawn.is_empty():
            continue
        pinned = _region(b for s in pins.values() for b in s.get(lay, ()))
        boxes = _rects_of(drawn - pinned)
        if boxes:
            obs[lay] = boxes
    return obs


def _rect_lines(layers: dict, indent: str) -> list[str]:
    lines = []
    for lay in LEF_LAYERS:
        if lay in layers:
            lines.append(f"{indent}LAYER {lay} ;")
            lines += [f"{indent}  RECT {um(x0)} {um(y0)} {um(x1)} {um(y1)} ;"
                      for x0, y0, x1, y1 in layers[lay]]
    return lines


def _macro(desc: CellDesc, canvas: Canvas, width_nm: int, height_nm: int, cls: str,
           site: str | None, obs_layers=OBS_LAYERS) -> str:
    if width_nm <= 0 or height_nm <= 0:
        raise ValueError(f"{desc.name}: size {width_nm} x {height_nm} nm must be positive")
    pins = _pin_shapes(desc, canvas, width_nm, height_nm)
    lines = [f"MACRO {desc.name}", f"  CLASS {cls} ;", f"  FOREIGN {desc.name} ;",
             "  ORIGIN 0.000 0.000 ;", f"  SIZE {um(width_nm)} BY {um(height_nm)} ;",
             "  SYMMETRY X Y ;"]
    if site:
        lines.append(f"  SITE {site} ;")
    for name in desc.port_order():
        pin = desc.pin(name)
        lines += [f"  PIN {name}", f"    DIRECTION {DIRECTION[pin.direction]} ;",
                  f"    USE {USE[pin.direction]} ;"]
        if pin.direction in ("power", "ground"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        lines += _rect_lines(pins[name], "      ")
        lines += ["    END", f"  END {name}"]
    obs = _obs(canvas, pins, obs_layers)
    if obs:
        lines.append("  OBS")
        lines += _rect_lines(obs, "      ")
        lines.append("  END")
    lines.append(f"END {desc.name}")
    return "\n".join(lines) + "\n"


def cell_lef(desc: CellDesc, canvas: Canvas, width_nm: int, height_nm: int,
             site: str = "unithd") -> str:
    """The MACRO block of a row cell (CLASS CORE / CORE WELLTAP / CORE SPACER)."""
    t = canvas.tech or default_tech()
    if site == "unithd":
        if width_nm % t.site_width or height_nm % t.row_height:
            raise ValueError(f"{desc.name}: size {width_nm} x {height_nm} nm is not a whole number "
                             f"of unithd sites ({t.site_width} x {t.row_height} nm)")
    return _macro(desc, canvas, width_nm, height_nm, CLASS_BY_FAMILY.get(desc.family, "CORE"), site,
                  CELL_OBS_LAYERS)


def macro_lef(desc: CellDesc, canvas: Canvas, width_nm: int, height_nm: int) -> str:
    """The MACRO block of a hard macro (CLASS BLOCK, no SITE); same pin and OBS rules."""
    return _macro(desc, canvas, width_nm, height_nm, "BLOCK", None)


def lef_library(macros) -> str:
    """A complete LEF file: header, the MACRO blocks sorted by name, END LIBRARY."""
    blocks = sorted(macros, key=lambda m: m.split(None, 2)[1])
    names = [m.split(None, 2)[1] for m in blocks]
    dup = sorted({n for n in names if names.count(n) > 1})
    if dup:
        raise ValueError(f"lef_library: macro(s) given twice: {dup}")
    head = ["VERSION 5.7 ;", "  NOWIREEXTENSIONATPIN ON ;", '  DIVIDERCHAR "/" ;',
            '  BUSBITCHARS "[]" ;']
    return "\n".join(head) + "\n" + "".join(blocks) + "END LIBRARY\n"
