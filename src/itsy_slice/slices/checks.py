"""The slice's layout invariants, each checked by its own code on the drawn GDS.

- pitch: the prBoundary height is the stated bit pitch, a whole multiple of
  0.34 um (8 x 0.34 = 2.72 um, one unithd row).
- edges: the only met2/met3 shapes that cross the top or bottom edge are the
  carry stubs (met2, at the stated x, on the carry nets) and the met3 straps
  (SLEEP, VPWR, VGND at their stated x); carry and SLEEP are nets of their
  own, never a supply net (they never run on a supply strap or rail).
- stack: in slices stacked N / FS / N ..., co of each slice and ci of the
  slice above are one net through the stub they meet at, the straps of all
  slices are one net each, and no carry net touches a supply net.
- taps: the slice holds n-taps and p-taps of its own; every n-tap is on the
  true supply VPWR (not the switched VVPWR), every p-tap on VGND.
(Device rules, every nfet >= 0.42 um and the SDPL Vt/L rules, are checked on
the extraction: slices/signoff.py device_rules.)

Connectivity comes from klayout.db (LayoutToNetlist) over tap/licon/li1/
mcon/met1/via/met2/via2/met3 with the GDS labels; every function returns a
list of errors naming the rule, the net or port, and where (um).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .model import SliceDesc, nm

METALS = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20)}
TEXTS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
CUTS = {"mcon": (67, 44), "via": (68, 44), "via2": (69, 44)}
STACK = (("li1", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3"))
TAP, NWELL, LICON, PRB = (65, 44), (64, 20), (66, 44), (235, 4)
SUPPLIES = ("VPWR", "VGND", "VVPWR")


@dataclass
class LabelAt:
    text: str
    layer: str
    x: int
    y: int
    net: int          # cluster id


class Conn:
    """Flat connectivity of one GDS cell, with its labels."""

    def __init__(self, gds: Path, cell: str):
        ly = kdb.Layout()
        ly.read(str(gds))
        top = ly.cell(cell)
        if top is None:
            raise ValueError(f"{gds}: no cell {cell}")
        top.flatten(True)
        self.ly, self.top = ly, top
        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))
        self.metal = {n: l2n.make_layer(ly.layer(*ld), n) for n, ld in METALS.items()}
        cut = {n: l2n.make_layer(ly.layer(*ld), n) for n, ld in CUTS.items()}
        tap = l2n.make_layer(ly.layer(*TAP), "tap")
        nwell = l2n.make_layer(ly.layer(*NWELL), "nwell")
        licon = l2n.make_layer(ly.layer(*LICON), "licon")
        self.ntap = tap & nwell
        self.ptap = tap - nwell
        l2n.register(self.ntap, "ntap")
        l2n.register(self.ptap, "ptap")
        for m in self.metal.values():
            l2n.connect(m)
        for lo, c, hi in STACK:
            l2n.connect(self.metal[lo], cut[c])
            l2n.connect(cut[c], self.metal[hi])
        for t in (self.ntap, self.ptap):
            l2n.connect(t)
            l2n.connect(t, licon)
        l2n.connect(licon, self.metal["li1"])
        l2n.extract_netlist()
        self.l2n = l2n
        self.labels: list[LabelAt] = []
        for n, ld in TEXTS.items():
            for sh in top.shapes(ly.layer(*ld)).each():
                if sh.is_text():
                    t = sh.text
                    net = l2n.probe_net(self.metal[n], kdb.Point(t.x, t.y))
                    self.labels.append(LabelAt(t.string, n, t.x, t.y,
                                               net.cluster_id if net else -1))

    def region(self, layer: str) -> kdb.Region:
        return kdb.Region(self.top.begin_shapes_rec(self.ly.layer(*METALS[layer]))).merged()

    def net_at(self, layer: str, x: int, y: int) -> int:
        net = self.l2n.probe_net(self.metal[layer], kdb.Point(x, y))
        return net.cluster_id if net else -1

    def names(self, net: int) -> set[str]:
        return {lb.text for lb in self.labels if lb.net == net and net != -1}

    def label_nets(self, text: str) -> set[int]:
        return {lb.net for lb in self.labels if lb.text == text}

    def boundary(self) -> kdb.Box:
        prb = kdb.Region(self.top.begin_shapes_rec(self.ly.layer(*PRB)))
        if prb.is_empty():
            raise ValueError(f"{self.top.name}: no prBoundary (235/4)")
        return prb.bbox()


def check_pitch(gds: Path, cell: str, desc: SliceDesc) -> list[str]:
    """prBoundary height == stated pitch, and the pitch a whole multiple of 0.34 um."""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        return [f"{gds}: no cell {cell}"]
    prb = kdb.Region(top.begin_shapes_rec(ly.layer(*PRB)))
    if prb.count() != 1:
        return [f"{cell}: needs exactly one prBoundary box, has {prb.count()}"]
    h = prb.bbox().height()
    errs = []
    track = 340
    if h % track:
        errs.append(f"{cell}: bit pitch {h / 1000:g} um is not a whole multiple of "
                    f"{track / 1000:g} um")
    if h != desc.pitch_nm:
        errs.append(f"{cell}: bit pitch {h / 1000:g} um differs from the stated "
                    f"{desc.pitch_tracks} x {desc.track} = {desc.pitch_nm / 1000:g} um")
    return errs


def _crossings(conn: Conn, y: int, x0: int, x1: int) -> list[tuple[str, int, int, int]]:
    """(layer, x_left, x_right, net) of every met2/met3 piece crossing or touching the line y."""
    out = []
    line = kdb.Region(kdb.Box(x0, y - 1, x1, y + 1))
    for L in ("met2", "met3"):
        for poly in (conn.region(L) & line).merged().each():
            b = poly.bbox()
            out.append((L, b.left, b.right, conn.net_at(L, b.center().x, y)))
    return out


def expected_crossings(desc: SliceDesc, variant: str) -> dict[str, list[tuple[str, str, int]]]:
    """edge ("bottom"/"top") -> [(port, layer, x nm)] that must cross it."""
    exp = {"bottom": [], "top": []}
    for p in desc.ports:
        edge, at = p.edge, p.at
        if variant == "odd" and p.name in desc.odd_carry:
            edge, at = desc.odd_carry[p.name]
        if edge in ("bottom", "top"):
            exp[edge].append((p.name, p.layer, nm(at)))
        elif edge == "strap":
            exp["bottom"].append((p.name, p.layer, nm(at)))
            exp["top"].append((p.name, p.layer, nm(at)))
    return exp


def check_edges(gds: Path, cell: str, desc: SliceDesc, variant: str = "even") -> list[str]:
    conn = Conn(gds, cell)
    box = conn.boundary()
    errs = []
    for edge, y in (("bottom", box.bottom), ("top", box.top)):
        found = _crossings(conn, y, box.left, box.right)
        want = expected_crossings(desc, variant)[edge]
        for name, layer, x in want:
            hits = [f for f in found if f[0] == layer and f[1] <= x <= f[2]]
            if not hits:
                errs.append(f"{cell}: {name} must cross the {edge} edge on {layer} at x = "
                            f"{x / 1000:g} um; nothing crosses there")
                continue
            L, a, b, net = hits[0]
            if (a + b) // 2 != x:
                errs.append(f"{cell}: {name} crosses the {edge} edge at x = {(a + b) / 2000:g} um, "
                            f"stated {x / 1000:g} um")
            names = conn.names(net)
            if name not in names:
                errs.append(f"{cell}: the {layer} shape crossing the {edge} edge at "
                            f"{x / 1000:g} um is not on net {name} (labels on it: {sorted(names)})")
        for L, a, b, net in found:
            if not any(L == layer and a <= x <= b for _, layer, x in want):
                errs.append(f"{cell}: unexpected {L} shape crossing the {edge} edge at "
                            f"{a / 1000:g}..{b / 1000:g} um (net {sorted(conn.names(net))})")
    for sig in (desc.carry_in, desc.carry_out, desc.sleep_pin):
        for net in conn.label_nets(sig):
            bad = conn.names(net) & set(SUPPLIES)
            if bad or net == -1:
                errs.append(f"{cell}: {sig} is on a supply net {sorted(bad)}: carry and sleep must "
                            f"run on their own met2/met3, never on a supply strap or rail")
    return errs


def check_stack(gds: Path, top: str, desc: SliceDesc, n: int) -> list[str]:
    """n slices stacked N/FS/N...: carries meet, straps join, no carry on a supply."""
    conn = Conn(gds, top)
    H = desc.pitch_nm
    errs = []
    for k in range(n - 1):
        y = (k + 1) * H
        # slice k is even (N) when k is even: its co leaves its top edge at the stated x
        p = desc.port(desc.carry_out)
        x = nm(p.at) if k % 2 == 0 else nm(desc.odd_carry[desc.carry_out][1])
        net = conn.net_at(p.layer, x, y)
        co = [lb for lb in conn.labels if lb.text == desc.carry_out and lb.net == net]
        ci = [lb for lb in conn.labels if lb.text == desc.carry_in and lb.net == net]
        if net == -1 or len(co) != 1 or len(ci) != 1:
            errs.append(f"{top}: at the edge y = {y / 1000:g} um, x = {x / 1000:g} um the carry "
                        f"net holds {len(co)} {desc.carry_out} and {len(ci)} {desc.carry_in} "
                        f"labels; co of slice {k} must meet ci of slice {k + 1} there")
        elif not (co[0].y < y < ci[0].y):
            errs.append(f"{top}: at y = {y / 1000:g} um the carry joins a co above a ci")
        other = conn.names(net) - {desc.carry_in, desc.carry_out}
        if other:
            errs.append(f"{top}: the carry net at y = {y / 1000:g} um also holds {sorted(other)}")
    for strap in (desc.sleep_pin, "VPWR", "VGND"):
        nets = {lb.net for lb in conn.labels if lb.text == strap and lb.layer == "met3"}
        if len(nets) != 1 or -1 in nets:
            errs.append(f"{top}: the {strap} straps of the {n} slices form {len(nets)} nets, "
                        f"must be one (abutment)")
        else:
            bad = conn.names(next(iter(nets))) - {strap}
            if bad:
                errs.append(f"{top}: the {strap} strap net also holds {sorted(bad)}")
    return errs


def check_taps(gds: Path, cell: str, supply: str = "VPWR", switched: str = "VVPWR") -> list[str]:
    """Own taps: n-taps on the true supply (not the switched one), p-taps on VGND.
    (The standalone tap/strap cell names them KAPWR and VPWR, kit lpflow style.)"""
    conn = Conn(gds, cell)
    errs = []
    for kind, region, want in (("n-tap", conn.ntap, supply), ("p-tap", conn.ptap, "VGND")):
        polys = list(region.dup().merged().each())
        if not polys:
            errs.append(f"{cell}: no {kind} of its own (every slice carries its own well taps)")
            continue
        for poly in polys:
            b = poly.bbox()
            net = conn.l2n.probe_net(region, b.center())
            names = conn.names(net.cluster_id) if net else set()
            where = f"({b.left / 1000:.3f}, {b.bottom / 1000:.3f}) um"
            if want not in names:
                errs.append(f"{cell}: {kind} at {where} is not on {want} (its net: "
                            f"{sorted(names) or 'unlabelled'})")
            if kind == "n-tap" and switched in names:
                errs.append(f"{cell}: n-tap at {where} is on the switched supply {switched}: the "
                            f"nwell must stay on the true supply {supply}")
    return errs
