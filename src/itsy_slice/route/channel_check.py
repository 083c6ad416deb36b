"""Write a routed channel to GDS and check its connectivity.

The GDS holds the router's wires, a pin stub (drawing + pin shape + label)
outside the channel for every pin, and the supply straps (keep-outs) as
labelled shapes, so DRC sees the router next to what it must avoid.

Connectivity is read back from the GDS twice, by two independent extractors:
  * KLayout LayoutToNetlist (met2 - via2 - met3), probing every pin stub and
    strap: each net's pins must share one extracted net (no open) and no two
    nets or a strap may share one (no short);
  * Magic's extraction (.ext file and SPICE of the cell): a label naming two
    nodes is an open, a label left without a node of its own (and missing
    from the port list) is a short.
A wire-only layout has no devices, so netgen would compare empty netlists;
these two checks take its place.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import gdstk

from ..primitives.canvas import Canvas
from ..tech import Tech, default_tech
from .channel import ChannelRoute


@dataclass(frozen=True)
class Terminal:
    """A labelled shape of the GDS: a pin stub of a net or a strap."""
    name: str
    layer: str
    x: int          # a point inside the shape
    y: int
    strap: bool = False


def _up(v: int, step: int) -> int:
    return -(-v // step) * step


def to_canvas(route: ChannelRoute, strap_names: list[str] | None = None,
              tech: Tech | None = None) -> tuple[Canvas, list[Terminal]]:
    """The route, its pin stubs and straps on a Canvas, and the labelled terminals."""
    t = tech or default_tech()
    ch, geo = route.channel, route.geometry
    c = Canvas(t)
    for r in route.rects:
        c.rect(r.layer, r.x0, r.y0, r.x1, r.y1)
    terms: list[Terminal] = []
    area = {"met2": t.rule("m2.6"), "met3": t.rule("m3.6")}

    def stub(net: str, layer: str, x0: int, y0: int, x1: int, y1: int) -> None:
        c.rect(layer, x0, y0, x1, y1)
        c.rect(f"{layer}_pin", x0, y0, x1, y1)
        cx, cy = _up((x0 + x1) // 2 - t.grid + 1, t.grid), _up((y0 + y1) // 2 - t.grid + 1, t.grid)
        c.label(f"{layer}_label", net, cx, cy)
        terms.append(Terminal(net, layer, cx, cy))

    bw, hw = geo.branch_w // 2, geo.trunk_w // 2
    blen = _up(-(-area[geo.branch] // geo.branch_w), 2 * t.grid)
    tlen = _up(max(-(-area[geo.trunk] // geo.trunk_w), geo.trunk_space), 2 * t.grid)
    ys = {k: ch.y_top - geo.margin - k * geo.pitch for k in range(route.tracks_available)}
    for p in ch.pins:
        if p.side == "top":
            stub(p.net, geo.branch, p.x - bw, ch.y_top, p.x + bw, ch.y_top + blen)
        elif p.side == "bottom":
            stub(p.net, geo.branch, p.x - bw, ch.y_bottom - blen, p.x + bw, ch.y_bottom)
        else:
            y = p.y if p.y is not None else ys[p.track % route.tracks_available]
            if p.side == "left":
                stub(p.net, geo.trunk, ch.x0 - tlen, y - hw, ch.x0, y + hw)
            else:
                stub(p.net, geo.trunk, ch.x1, y - hw, ch.x1 + tlen, y + hw)
    names = strap_names or []
    for i, k in enumerate(ch.keep_out):
        name = names[i] if i < len(names) else f"STRAP{i}"
        c.rect(k.layer, k.x0, k.y0, k.x1, k.y1)
        c.rect(f"{k.layer}_pin", k.x0, k.y0, k.x1, k.y1)
        cx, cy = _up(k.cx - t.grid + 1, t.grid), _up(k.cy - t.grid + 1, t.grid)
        c.label(f"{k.layer}_label", name, cx, cy)
        terms.append(Terminal(name, k.layer, cx, cy, strap=True))
    return c, terms


def write_canvas(canvas: Canvas, path: Path, cell: str) -> Path:
    """Write one cell to GDS (through a temporary file, then renamed)."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(canvas.to_cell(cell))
    tmp = path.with_name(path.name + ".tmp")
    lib.write_gds(str(tmp))
    tmp.replace(path)
    return path


def write_gds(route: ChannelRoute, path: Path, keep_out_meta: list | None = None,
              tech: Tech | None = None) -> list[Terminal]:
    """GDS of the routed channel (cell named after the channel); returns its terminals."""
    names = [k.get("net", f"STRAP{i}") if isinstance(k, dict) else str(k)
             for i, k in enumerate(keep_out_meta or [])]
    canvas, terms = to_canvas(route, names, tech)
    write_canvas(canvas, path, route.channel.name)
    return terms


# ---------------------------------------------------------------- connectivity

def problems(groups: dict[str, set]) -> list[str]:
    """Opens and shorts from terminal name -> set of extracted node ids."""
    out = []
    for name, ids in sorted(groups.items()):
        if len(ids) > 1:
            out.append(f"open: {name} is split over {len(ids)} extracted nets")
    owner: dict = {}
    for name, ids in sorted(groups.items()):
        for i in ids:
            owner.setdefault(i, []).append(name)
    for i, names in owner.items():
        if len(names) > 1:
            out.append(f"short: {', '.join(sorted(names))} are one extracted net")
    return out


def klayout_problems(gds: Path, cell: str, terms: list[Terminal], tech: Tech | None = None
                     ) -> list[str]:
    """Opens, shorts and dangling pieces seen by KLayout's LayoutToNetlist."""
    groups, all_ids = klayout_groups(gds, cell, terms, tech)
    out = problems(groups)
    stray = all_ids - {i for ids in groups.values() for i in ids}
    if stray:
        out.append(f"dangling: {len(stray)} extracted net(s) reach no pin")
    return out


def klayout_groups(gds: Path, cell: str, terms: list[Terminal], tech: Tech | None = None
                   ) -> tuple[dict[str, set], set]:
    """(terminal name -> extracted net ids of its stubs, ids of all extracted nets)."""
    import klayout.db as kdb
    t = tech or default_tech()
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise ValueError(f"cell {cell} not in {gds}")
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))
    layers = {}
    for name in ("met2", "via2", "met3"):
        layers[name] = l2n.make_layer(ly.layer(*t.layer(name)), name)
        l2n.connect(layers[name])
    l2n.connect(layers["met2"], layers["via2"])
    l2n.connect(layers["via2"], layers["met3"])
    l2n.extract_netlist()
    dbu = ly.dbu
    groups: dict[str, set] = {}
    for term in terms:
        net = l2n.probe_net(layers[term.layer], kdb.DPoint(term.x / 1000, term.y / 1000))
        if net is None:
            raise ValueError(f"KLayout: no {term.layer} under terminal {term.name} at "
                             f"({term.x}, {term.y}) nm in {gds} (dbu {dbu})")
        groups.setdefault(term.name, set()).add(net.cluster_id)
    circuit = l2n.netlist().circuit_by_name(cell)
    all_ids = {n.cluster_id for n in circuit.each_net()} if circuit is not None else set()
    return groups, all_ids


_EXT_NODE = re.compile(r'^node "([^"]+)"', re.M)


def magic_problems(ext: Path, spice: Path, terms: list[Terminal]) -> list[str]:
    """Opens and shorts from Magic's extraction of the cell (.ext and its SPICE).

    Magic names each extracted node after a label on it.  A label whose
    shapes lie on two unconnected pieces names two nodes (an open); a label
    whose node was merged with another net's keeps no node of its own and
    drops out of the subcircuit's port list (a short).  A node named after
    no label is a wire piece that reaches no pin (a dangling piece).
    """
    text = Path(ext).read_text(errors="replace")
    nodes = _EXT_NODE.findall(text)
    names = sorted({t.name for t in terms})
    out = []
    for n in names:
        k = nodes.count(n)
        if k > 1:
            out.append(f"open: {n} names {k} separate extracted nodes")
        elif k == 0:
            out.append(f"short: {n} has no node of its own (merged into another net)")
    stray = sorted(set(nodes) - set(names))
    if stray:
        out.append(f"dangling: unlabelled node(s) {', '.join(stray[:10])}")
    head = re.search(r"^\.subckt\s+\S+(.*)$", Path(spice).read_text(errors="replace"), re.M)
    if head is None:
        raise ValueError(f"no .subckt line in {spice}")
    ports = set(head.group(1).split())
    lost = [n for n in names if n not in ports]
    if lost and not any(o.startswith("short") for o in out):
        out.append(f"short: port(s) {', '.join(lost)} missing from {spice.name}")
    return out
