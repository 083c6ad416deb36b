"""A test frame: a primitive with its own substrate/well taps and pin labels.

Used by the primitive sweep (DRC) and by primitive LVS.  An n device gets a
p+ substrate tap below it; a p device sits in a frame nwell with an n+ well
tap below it.  Every port named in `pins` gets a pin shape and a label; the
tap carries the body label.
"""
from __future__ import annotations

from .canvas import Canvas
from .contacts import tap

PIN_LAYERS = {"li1": ("li1_pin", "li1_label"), "met1": ("met1_pin", "met1_label"),
              "met2": ("met2_pin", "met2_label"), "met3": ("met3_pin", "met3_label")}


def label_pin(c: Canvas, name: str, rect) -> None:
    pin, lbl = PIN_LAYERS[rect.layer]
    c.rect(pin, rect.x0, rect.y0, rect.x1, rect.y1)
    c.label(lbl, name, rect.cx - rect.cx % c.tech.grid, rect.cy - rect.cy % c.tech.grid)


def framed(prim: Canvas, polarity: str, pins: dict[str, str] | None = None,
           body: str = "B") -> Canvas:
    """Place `prim` above a tap of the right kind; label `pins`
    (port name -> label text) and the body."""
    t = prim.tech
    r = t.rule
    c = Canvas(t)
    c.place(prim, prefix="")
    x0, y0, x1, y1 = prim.bbox()
    kind = "ptap" if polarity == "n" else "ntap"
    # the tap implant must not touch the device implant: leave an implant width
    imp_gap = r("nsdm.2")
    enc = r("psdm.5a")
    tw = max(x1 - x0 - 2 * enc, r("licon.1") + 2 * r("licon.7"))
    tw -= tw % t.grid
    th = r("licon.1") + 2 * r("licon.5a")
    ty = y0 - imp_gap - enc - th
    ty -= ty % t.grid
    tp = tap(kind, tw, th, tech=t)
    c.place(tp, dx=x0 + enc, dy=ty, prefix="tap.")
    if polarity == "p":
        e = r("difftap.8")
        bx0, by0, bx1, by1 = c.bbox(("diff", "tap"))
        c.rect("nwell", bx0 - e - 200, by0 - e - 200, bx1 + e + 200, by1 + e + 200)
    for port, text in (pins or {}).items():
        label_pin(c, text, c.port(port))
    label_pin(c, body, c.port("tap.li1"))
    return c
