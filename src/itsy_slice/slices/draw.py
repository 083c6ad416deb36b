"""Draw a bit slice: row cells side by side, joined by the slice router.

Each gate is drawn by the row-cell builder (the same drawing the library
signs off) or, for the sleep cells, by slices/sleep.py, and placed left to
right in one row, so the met1 rails, wells and implant bands abut.  The
slice's own ports are drawn next: met2 side pins (a, b, s), met2 carry stubs
that touch the bottom / top edge at the stated x, and the met3 straps of the
tap cell, whose x must equal the stated positions.  Then route/maze3.py joins
every slice net over li1/met1/met2: it sees every shape of every cell with
its net (cell nets renamed to slice nets) as obstacle or terminal.

The result is one flat drawing (subcell labels and pin shapes are dropped;
the slice labels its own ports), which is what DRC, extraction and LVS read.
"""
from __future__ import annotations

import time
from dataclasses import dataclass, field

from ..cells.rowcell import RowLayout, draw_row_cell
from ..primitives.canvas import Canvas, Rect
from ..route.maze3 import Maze3, NetShape, RouteError, fill_notches, repair_same_net
from ..tech import Tech, default_tech
from . import sleep
from ..cells.special import draw_fill
from .model import RAIL_NETS, SliceDesc, nm

PIN_LEN = 400           # how far a side pin / carry stub reaches into the slice (nm)
CARRY_W = 140           # met2 width of a carry stub (m2.1)


class SliceError(ValueError):
    pass


@dataclass
class SliceLayout:
    desc: SliceDesc
    variant: str                     # "even" or "odd"
    canvas: Canvas
    width: int
    height: int
    offsets: dict[str, int]          # gate -> x of its left edge
    net_shapes: dict[str, list[Rect]] = field(default_factory=dict)
    routes: dict[str, list[Rect]] = field(default_factory=dict)
    gates: list = field(default_factory=list)     # (slice fet name, gate rect) per finger
    pins: dict[str, Rect] = field(default_factory=dict)
    seconds: float = 0.0

    @property
    def name(self) -> str:
        return cell_name(self.desc, self.variant)


def cell_name(desc: SliceDesc, variant: str) -> str:
    return desc.name if variant == "even" else f"{desc.name}_odd"


def draw_cell(desc, tech: Tech | None = None) -> RowLayout:
    if isinstance(desc, sleep.SleepDesc):
        return sleep.draw_sleep_cell(desc, tech)
    return draw_row_cell(desc, tech)


def _net_of_rect(lay: RowLayout, rc: Rect, H: int) -> str | None:
    """Cell net of a drawn li1/met1/met2/cut rect: exact or containing net shape."""
    for net, rs in lay.net_shapes.items():
        if rc in rs:
            return net
    probe = {"mcon": ("li1", "met1"), "via": ("met1", "met2"), "via2": ("met2",)}.get(rc.layer,
                                                                                   (rc.layer,))
    for net, rs in lay.net_shapes.items():
        for s in rs:
            if s.layer in probe and s.x0 <= rc.x0 and s.y0 <= rc.y0 and s.x1 >= rc.x1 and s.y1 >= rc.y1:
                return net
    if rc.layer in ("met1", "li1", "mcon"):       # the rails (drawn across the cell)
        if rc.y0 < 0 < rc.y1:
            return "VGND"
        if rc.y0 < H < rc.y1:
            return "VPWR"
    return None


def port_rects(desc: SliceDesc, variant: str, W: int, H: int, tech: Tech) -> dict[str, Rect]:
    """met2 side pins and carry stubs of the slice (met3 straps come from the tap cell)."""
    w2 = tech.rule("m2.1")
    out = {}
    for p in desc.ports:
        edge, at = p.edge, p.at
        if variant == "odd" and p.name in desc.odd_carry:
            edge, at = desc.odd_carry[p.name]
        a = nm(at)
        if edge == "left":
            out[p.name] = Rect(p.layer, 0, a - w2 // 2, PIN_LEN, a + w2 // 2)
        elif edge == "right":
            out[p.name] = Rect(p.layer, W - PIN_LEN, a - w2 // 2, W, a + w2 // 2)
        elif edge == "bottom":
            out[p.name] = Rect(p.layer, a - CARRY_W // 2, 0, a + CARRY_W // 2, PIN_LEN)
        elif edge == "top":
            out[p.name] = Rect(p.layer, a - CARRY_W // 2, H - PIN_LEN, a + CARRY_W // 2, H)
        if p.name in out:
            r = out[p.name]
            if not (0 <= r.x0 and r.x1 <= W and 0 <= r.y0 and r.y1 <= H):
                raise SliceError(f"{desc.name}: port {p.name} at {at} um lies outside the "
                                 f"{W / 1000:g} x {H / 1000:g} um slice")
    return out


def draw_cells(descs: dict, tech: Tech, jobs: int | None = None) -> dict[str, RowLayout]:
    """Draw the distinct cells of a slice, in parallel processes."""
    import os
    from concurrent.futures import ProcessPoolExecutor
    jobs = jobs or min(len(descs), os.cpu_count() or 1)
    if jobs <= 1:
        return {n: draw_cell(d, tech) for n, d in descs.items()}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futs = {n: pool.submit(draw_cell, d, tech) for n, d in descs.items()}
        return {n: f.result() for n, f in futs.items()}


def draw_slice(desc: SliceDesc, variant: str = "even", tech: Tech | None = None,
               log=print, jobs: int | None = None) -> SliceLayout:
    t0 = time.time()
    t = tech or default_tech()
    if variant not in ("even", "odd"):
        raise SliceError(f"{desc.name}: variant must be 'even' or 'odd', not {variant!r}")
    desc.validate(t)
    H = t.row_height
    cells = draw_cells({g.cell.name: g.cell for g in desc.gates}, t, jobs)
    c = Canvas(t)
    offsets: dict[str, int] = {}
    x = 0
    shapes: list[NetShape] = []
    groups: dict[str, list[list[Rect]]] = {}
    gates = []
    tapg = [g for g in desc.gates if sleep.has_straps(g.cell)]
    if len(tapg) != 1:
        raise SliceError(f"{desc.name}: needs exactly one tap/strap cell, has {len(tapg)}")
    want_tap = nm(desc.port("VPWR").at) - sleep.STRAPS["KAPWR"]
    for g in desc.gates:
        lay = cells[g.cell.name]
        if g.name == tapg[0].name and x != want_tap:
            # the straps sit at stated positions: pad with fill, never move them
            gap = want_tap - x
            if gap < 0 or gap % t.site_width:
                raise SliceError(f"{desc.name}: the gates left of {g.name} end at {x / 1000:g} um; "
                                 f"the straps stated at VPWR = {desc.port('VPWR').at} um need the "
                                 f"tap cell at {want_tap / 1000:g} um (move the straps or the gates)")
            fill = draw_fill(gap // t.site_width, t)
            for rc in fill.canvas.rects:
                if rc.layer.endswith("_pin") or rc.layer == "prboundary":
                    continue
                m = rc.moved(x, 0)
                c.rects.append(m)
                if rc.layer in ("li1", "met1", "met2", "mcon", "via"):
                    cn = _net_of_rect(fill, rc, H)
                    shapes.append(NetShape(RAIL_NETS.get(cn, "") if cn else "", m))
            offsets["fill"] = x
            x += gap
        if lay.height != H:
            raise SliceError(f"{desc.name}: gate {g.name} ({g.cell.name}) is {lay.height} nm "
                             f"tall, the pitch is {H} nm")
        offsets[g.name] = x
        for rc in lay.canvas.rects:
            if rc.layer.endswith("_pin") or rc.layer == "prboundary":
                continue
            m = rc.moved(x, 0)
            c.rects.append(m)
            if rc.layer in ("li1", "met1", "met2", "mcon", "via"):
                cn = _net_of_rect(lay, rc, H)
                net = desc.net_of(g, cn) if cn is not None else ""
                shapes.append(NetShape(net, m))
        # every cell net that is a slice signal (or KAPWR) is one routing group
        for cn, rs in lay.net_shapes.items():
            net = desc.net_of(g, cn)
            if cn in g.conns or cn == "KAPWR":
                grp = [rc.moved(x, 0) for rc in rs if rc.layer in ("li1", "met1", "met2")]
                groups.setdefault(net, []).append(grp)
        for fname, (a, b, cc, d) in lay.gates:
            gates.append((f"{g.name}_{fname}", (a + x, b, cc + x, d)))
        x += lay.width
    W = x
    # the stated strap positions must be where the tap cell put its straps
    for pname, sname in (("SLEEP", "SLEEP"), ("VGND", "VGND"), ("VPWR", "KAPWR")):
        want = nm(desc.port(pname).at)
        have = offsets[tapg[0].name] + sleep.STRAPS[sname]
        if want != have:
            raise SliceError(f"{desc.name}: port {pname} is stated at {want / 1000:g} um, the "
                             f"strap is drawn at {have / 1000:g} um (tap cell at "
                             f"{offsets[tapg[0].name] / 1000:g} um)")
    pins = port_rects(desc, variant, W, H, t)
    for name, rc in pins.items():
        c.rects.append(rc)
        shapes.append(NetShape(name, rc))
        groups.setdefault(name, []).append([rc])
    # route
    m = t.rule
    margin = {"li1": (m("li.3") // 2, 0), "met1": (m("m1.2") // 2, 0),
              "met2": (m("m2.2") // 2, m("m2.2") // 2)}
    router = Maze3(t, (0, 0, W, H), shapes, margin)
    nets = {n: gs for n, gs in groups.items() if len(gs) > 1}
    for p in desc.ports:
        if p.name in groups and len(groups[p.name]) < 2 and p.edge not in ("strap", "rail"):
            raise SliceError(f"{desc.name}: port {p.name} reaches no gate pin")
    # long nets first: they cross the most cells, short ones find a way round them
    def span(n):
        rs = [rc for g in nets[n] for rc in g]
        return max(r.x1 for r in rs) - min(r.x0 for r in rs)
    order = sorted(nets, key=lambda n: (-span(n), n))
    log(f"{cell_name(desc, variant)}: {len(desc.gates)} gates placed, {W / 1000:.2f} x "
        f"{H / 1000:.2f} um; routing {len(nets)} nets")
    try:
        routes = router.route_all(nets, order, log=log)
    except RouteError as ex:
        raise SliceError(f"{cell_name(desc, variant)}: {ex}") from None
    by_net: dict[str, list[Rect]] = {}
    for s in shapes:
        by_net.setdefault(s.net, []).append(s.rect)
    for n, rs in routes.items():
        for rc in rs:
            c.rects.append(rc)
            by_net.setdefault(n, []).append(rc)
    for rc in fill_notches(by_net, t):
        c.rects.append(rc)
    try:
        for rc in repair_same_net(by_net, t):
            c.rects.append(rc)
    except RouteError as ex:
        raise SliceError(f"{cell_name(desc, variant)}: {ex}") from None
    _label_ports(c, desc, pins, W, H, offsets[tapg[0].name])
    c.rect("prboundary", 0, 0, W, H)
    lay = SliceLayout(desc, variant, c, W, H, offsets, by_net, routes, gates, pins,
                      time.time() - t0)
    log(f"{lay.name}: drawn in {lay.seconds:.1f} s")
    return lay


def _label_ports(c: Canvas, desc: SliceDesc, pins: dict[str, Rect], W: int, H: int,
                 tap_x: int) -> None:
    t = c.tech
    g = t.grid
    for name, rc in pins.items():
        c.rect(f"{rc.layer}_pin", rc.x0, rc.y0, rc.x1, rc.y1)
        c.label(f"{rc.layer}_label", name, rc.cx - rc.cx % g, rc.cy - rc.cy % g)
        c.add_port(name, rc)
    for pname, sname in (("SLEEP", "SLEEP"), ("VGND", "VGND"), ("VPWR", "KAPWR")):
        x = tap_x + sleep.STRAPS[sname]
        s = Rect("met3", x - sleep.STRAP_W // 2, 0, x + sleep.STRAP_W // 2, H)
        c.rect("met3_pin", s.x0, s.y0, s.x1, s.y1)
        c.label("met3_label", pname, x, H // 2)
        c.add_port(pname, s)
    rw = t.row["rail_width"]
    for name, y in (("VGND", 0), ("VVPWR", H)):
        r = Rect("met1", 0, y - rw // 2, W, y + rw // 2)
        c.rect("met1_pin", r.x0, r.y0, r.x1, r.y1)
        c.label("met1_label", name, W // 2 - (W // 2) % g, y)
        c.add_port(name, r)
