"""Cells with no logic: the well-tap cell and the fill cells.

The tap cell ties the p substrate to VGND and the nwell band to VPWR, so
the tap-less logic cells of a row are biased through it.  Its lower half
swaps the row's nsdm band for psdm (p+ tap), its upper half the psdm band
for nsdm (n+ tap).  Fill cells carry the met1 rails and the wells and
implants across a gap (no li1: each logic cell ties its own li1 rail strip
to the met1 rail).
"""
from __future__ import annotations

from ..primitives.canvas import Canvas, Rect
from ..tech import Tech, default_tech
from .description import CellDesc, Pin
from .rowcell import RowLayout

LIB = "itsy_sc"


def tap_desc() -> CellDesc:
    return CellDesc(f"{LIB}__tap_1", "tap", (Pin("VGND", "ground"), Pin("VPWR", "power")))


def fill_desc(sites: int) -> CellDesc:
    return CellDesc(f"{LIB}__fill_{sites}", "fill",
                    (Pin("VGND", "ground"), Pin("VNB", "pwell"), Pin("VPB", "nwell"),
                     Pin("VPWR", "power")))


def _rails(c: Canvas, width: int, by_net: dict, li_strip: bool = True) -> None:
    t = c.tech
    r = t.rule
    row = t.row
    H = t.row_height
    rw, lw, mc = row["rail_width"], row["li_rail_width"], r("ct.1")
    for net, y in (("VGND", 0), ("VPWR", H)):
        m = c.rect("met1", 0, y - rw // 2, width, y + rw // 2)
        by_net.setdefault(net, []).append(m)
        if not li_strip:
            c.rect("met1_pin", 0, y - rw // 2, width, y + rw // 2)
            c.label("met1_label", net, width // 2 - (width // 2) % t.grid, y)
            c.add_port(net, m)
            continue
        li = c.rect("li1", 0, y - lw // 2, width, y + lw // 2)
        by_net[net].append(li)
        for k in range(width // t.site_width):
            x = k * t.site_width + (t.site_width - mc) // 2
            x -= x % t.grid
            c.rect("mcon", x, y - mc // 2, x + mc, y + mc // 2 + mc % 2)
        c.rect("met1_pin", 0, y - rw // 2, width, y + rw // 2)
        c.label("met1_label", net, width // 2 - (width // 2) % t.grid, y)
        c.add_port(net, m)


def draw_tap(tech: Tech | None = None) -> RowLayout:
    t = tech or default_tech()
    r = t.rule
    row = t.row
    H, W = t.row_height, t.site_width
    c = Canvas(t)
    by_net: dict[str, list[Rect]] = {}
    nx = row["nwell_x_ext"]
    c.rect("nwell", -nx, row["nwell_y"][0], W + nx, row["nwell_y"][1])
    c.rect("psdm", 0, row["tap_psdm_y"][0], W, row["tap_psdm_y"][1])   # p+ where the row has n+
    c.rect("nsdm", 0, row["tap_nsdm_y"][0], W, row["tap_nsdm_y"][1])   # n+ where the row has p+
    c.rect("nsdm", 0, row["tap_nsdm_edge_y"][0], W, row["tap_nsdm_edge_y"][1])
    c.rect("psdm", 0, row["tap_psdm_edge_y"][0], W, row["tap_psdm_edge_y"][1])
    lc = r("licon.1")
    x0 = row["tap_edge"]
    x1 = W - row["tap_edge"]
    for net, (y0, y1), rail_y in (("VGND", row["ptap_y"], 0), ("VPWR", row["ntap_y"], H)):
        c.rect("tap", x0, y0, x1, y1)
        enc = r("licon.7")
        pitch = lc + r("licon.2")
        n = max(1, (y1 - y0 - 2 * enc + r("licon.2")) // pitch)
        span = n * lc + (n - 1) * r("licon.2")
        ly = y0 + (y1 - y0 - span) // 2
        ly -= ly % t.grid
        lx = (x0 + x1 - lc) // 2
        lx -= lx % t.grid
        for k in range(n):
            c.rect("licon", lx, ly + k * pitch, lx + lc, ly + k * pitch + lc)
        # li1 over the licons (li.5 on the two ends), down/up into the li1 rail
        lo, hi = ly - r("li.5"), ly + span + r("li.5")
        lo, hi = (min(lo, rail_y), hi) if rail_y == 0 else (lo, max(hi, rail_y))
        by_net.setdefault(net, []).append(c.rect("li1", lx, lo, lx + lc, hi))
    _rails(c, W, by_net)
    c.rect("prboundary", 0, 0, W, H)
    return RowLayout(c, W, H, by_net)


def draw_fill(sites: int, tech: Tech | None = None) -> RowLayout:
    t = tech or default_tech()
    row = t.row
    H, W = t.row_height, sites * t.site_width
    c = Canvas(t)
    by_net: dict[str, list[Rect]] = {}
    nx = row["nwell_x_ext"]
    c.rect("nwell", -nx, row["nwell_y"][0], W + nx, row["nwell_y"][1])
    c.rect("nsdm", 0, row["nsdm_y"][0], W, row["nsdm_y"][1])
    c.rect("psdm", 0, row["psdm_y"][0], W, row["psdm_y"][1])
    # met1 rails only: the supply runs on met1, and every cell joins its own
    # li1 rail strip to it, so a fill needs no li1 (less capacitance)
    _rails(c, W, by_net, li_strip=False)
    s = t.rule("ct.1")
    x = (t.site_width - s) // 2
    x -= x % t.grid
    c.rect("nwell_pin", x, H - s // 2, x + s, H + s // 2 + s % 2)
    c.label("nwell_label", "VPB", x + s // 2 - (s // 2) % t.grid, H)
    c.rect("pwell_pin", x, -s // 2, x + s, s // 2 + s % 2)
    c.label("pwell_label", "VNB", x + s // 2 - (s // 2) % t.grid, 0)
    c.rect("prboundary", 0, 0, W, H)
    return RowLayout(c, W, H, by_net)
