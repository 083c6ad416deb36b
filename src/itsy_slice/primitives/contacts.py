"""Contacts, via stacks and well/substrate taps.

Each function returns a :class:`Canvas` centred on (0, 0) (taps: lower-left
at the origin) with its ports.  Every dimension is a rule of the table.
"""
from __future__ import annotations

from ..tech import Tech, default_tech
from .canvas import Canvas

METALS = ("li1", "met1", "met2", "met3")


def _square_pad(c: Canvas, layer: str, cut: int, enc: int, enc2: int, area: int,
                min_w: int, horizontal: bool = True) -> None:
    """A pad enclosing a centred square cut: enc on two edges, enc2 on the two
    opposite edges along `horizontal`, grown symmetrically to the min area."""
    t = c.tech
    w = cut + 2 * (enc2 if horizontal else enc)
    h = cut + 2 * (enc if horizontal else enc2)
    w, h = max(w, min_w), max(h, min_w)
    while w * h < area:            # grow the short side on the grid
        if w <= h:
            w += 2 * t.grid
        else:
            h += 2 * t.grid
    c.rect(layer, -w // 2, -h // 2, w - w // 2, h - h // 2)


def _center_cut(c: Canvas, layer: str, size: int) -> None:
    c.rect(layer, -size // 2, -size // 2, size - size // 2, size - size // 2)


def via_stack(bottom: str = "li1", top: str = "met3", tech: Tech | None = None) -> Canvas:
    """Stacked vias from `bottom` to `top` (any of li1, met1, met2, met3),
    centred at (0, 0). Ports: one per metal of the stack, named after it."""
    t = tech or default_tech()
    if bottom not in METALS or top not in METALS:
        raise ValueError(f"via_stack: layers must be among {METALS}, got {bottom!r}..{top!r}")
    i0, i1 = METALS.index(bottom), METALS.index(top)
    if i1 <= i0:
        raise ValueError(f"via_stack: top {top!r} must be above bottom {bottom!r}")
    c = Canvas(t)
    r = t.rule
    used = METALS[i0:i1 + 1]
    # the cuts between consecutive metals
    cuts = {("li1", "met1"): ("mcon", r("ct.1")), ("met1", "met2"): ("via", r("via.1a")),
            ("met2", "met3"): ("via2", r("via2.1a"))}
    for lo, hi in zip(used, used[1:]):
        lay, size = cuts[(lo, hi)]
        _center_cut(c, lay, size)
    # the metal pads: each encloses the cut below and the cut above it
    for m in used:
        below = {"met1": "mcon", "met2": "via", "met3": "via2"}.get(m) if m != bottom else None
        above = {"li1": "mcon", "met1": "via", "met2": "via2"}.get(m) if m != top else None
        need = []
        if m == "li1":
            need.append((r("ct.1"), r("ct.4"), r("ct.4")))
            pad = (r("li.6"), r("li.1"))
        elif m == "met1":
            if below == "mcon":
                need.append((r("ct.1"), r("m1.4"), r("m1.5")))
            if above == "via":
                need.append((r("via.1a"), r("via.4a"), r("via.5a")))
            pad = (r("m1.6"), r("m1.1"))
        elif m == "met2":
            if below == "via":
                need.append((r("via.1a"), r("m2.4"), r("m2.5")))
            if above == "via2":
                need.append((r("via2.1a"), r("via2.4"), r("via2.5")))
            pad = (r("m2.6"), r("m2.1"))
        else:
            need.append((r("via2.1a"), r("m3.4"), r("m3.5")))
            pad = (r("m3.6"), r("m3.1"))
        w = max(cut + 2 * e2 for cut, e, e2 in need)
        h = max(cut + 2 * e for cut, e, e2 in need)
        w, h = max(w, pad[1]), max(h, pad[1])
        while w * h < pad[0]:
            if w <= h:
                h += 2 * t.grid
            else:
                w += 2 * t.grid
        c.add_port(m, c.rect(m, -w // 2, -h // 2, w - w // 2, h - h // 2))
    return c


def poly_contact(tech: Tech | None = None) -> Canvas:
    """poly pad + licon + npc + li1 pad, centred. Ports: poly, li1."""
    t = tech or default_tech()
    r = t.rule
    c = Canvas(t)
    lc = r("licon.1")
    _center_cut(c, "licon", lc)
    pw, ph = lc + 2 * r("licon.8a"), lc + 2 * r("licon.8")
    c.add_port("poly", c.rect("poly", -pw // 2, -ph // 2, pw - pw // 2, ph - ph // 2))
    n = max(lc + 2 * r("licon.15"), r("npc.1"))
    c.rect("npc", -n // 2, -n // 2, n - n // 2, n - n // 2)
    lw = lc + 2 * r("li.5")
    c.add_port("li1", c.rect("li1", -lw // 2, -lc // 2, lw - lw // 2, lc - lc // 2))
    return c


def tap(kind: str, width: int, height: int | None = None, to_met1: bool = False,
        tech: Tech | None = None) -> Canvas:
    """A substrate tap ("ptap", p+ in p-substrate) or a well tap ("ntap", n+ in
    its own nwell), lower-left of the tap diffusion at (0, 0), `width` along x.
    Licons along x, a li1 bar over them, and with `to_met1` mcons and a met1
    bar. Ports: li1 (and met1)."""
    t = tech or default_tech()
    r = t.rule
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"tap kind must be 'ptap' or 'ntap', got {kind!r}")
    lc = r("licon.1")
    h = height if height is not None else lc + 2 * r("licon.5a")
    enc_end = r("licon.7")
    min_w = lc + 2 * enc_end
    if width < min_w:
        raise ValueError(f"{kind} width {width} nm < {min_w} nm (licon.1 + 2 x licon.7)")
    if h < lc + 2 * r("licon.5a"):
        raise ValueError(f"{kind} height {h} nm < {lc + 2 * r('licon.5a')} nm (licon.1 + 2 x licon.5a)")
    c = Canvas(t)
    c.rect("tap", 0, 0, width, h)
    imp = "psdm" if kind == "ptap" else "nsdm"
    e = r(f"{imp}.5a")
    iw = max(width + 2 * e, r(f"{imp}.1"))
    ih = max(h + 2 * e, r(f"{imp}.1"))
    c.rect(imp, (width - iw) // 2, (h - ih) // 2, (width + iw) // 2, (h + ih) // 2)
    if kind == "ntap":
        e = r("difftap.10")
        nw = max(width + 2 * e, r("nwell.1"))
        nh = max(h + 2 * e, r("nwell.1"))
        c.rect("nwell", (width - nw) // 2, (h - nh) // 2, (width + nw) // 2, (h + nh) // 2)
    # licons along x at the licon pitch, centred
    pitch = lc + r("licon.2")
    n = max(1, (width - 2 * enc_end + r("licon.2")) // pitch)
    span = n * lc + (n - 1) * r("licon.2")
    x = t.snap_up((width - span) // 2) if (width - span) // 2 % t.grid else (width - span) // 2
    y0 = (h - lc) // 2 - ((h - lc) // 2) % t.grid
    xs = [x + i * pitch for i in range(n)]
    for xi in xs:
        c.rect("licon", xi, y0, xi + lc, y0 + lc)
    lx0, lx1 = xs[0] - r("li.5"), xs[-1] + lc + r("li.5")
    c.add_port("li1", c.rect("li1", lx0, y0, lx1, y0 + lc))
    if to_met1:
        mc = r("ct.1")
        mp = mc + r("ct.2")
        m = max(1, (lx1 - lx0 + r("ct.2")) // mp)
        mspan = m * mc + (m - 1) * r("ct.2")
        mx = lx0 + ((lx1 - lx0 - mspan) // 2 // t.grid) * t.grid
        for i in range(m):
            c.rect("mcon", mx + i * mp, y0, mx + i * mp + mc, y0 + mc)
        c.add_port("met1", c.rect("met1", mx - r("m1.5"), y0 - r("m1.4"),
                                  mx + mspan + r("m1.5"), y0 + mc + r("m1.4")))
    return c
