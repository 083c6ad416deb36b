"""FETs on one diffusion strip: fingered devices and series/parallel rows.

Geometry (x along the strip, y across it; the diffusion spans y = 0..W):

    gates are vertical poly fingers; between two gates lies a source/drain
    region, contacted (licon column + li1 column) or not (a shared,
    uncontacted node of a series stack).  A gate may carry a poly contact
    above ("top") or below ("bottom") the strip.

Every length comes from the technology table.  ``fet_row`` is the general
form; ``fet`` is the usual fingered transistor built on it.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..tech import RuleError, Tech, default_tech
from .canvas import Canvas, DeviceLine


@dataclass(frozen=True)
class Gate:
    net: str
    contact: str | None = "top"     # "top", "bottom" or None


def check_device(device: str, w: int, l: int, tech: Tech, who: str = "") -> None:
    """Raise ValueError naming the device, parameter, value and rule."""
    d = tech.device(device)
    tag = f"{who}: " if who else ""
    if w < d.min_w:
        raise ValueError(f"{tag}{d.model} W = {w / 1000:g} um is below the minimum "
                         f"{d.min_w / 1000:g} um ({d.min_w_rule})")
    if l < d.min_l:
        raise ValueError(f"{tag}{d.model} L = {l / 1000:g} um is below the minimum "
                         f"{d.min_l / 1000:g} um ({d.min_l_rule})")
    for name, v in (("W", w), ("L", l)):
        if v % tech.grid:
            raise ValueError(f"{tag}{d.model} {name} = {v / 1000:g} um is off the "
                             f"{tech.grid} nm grid (x.1)")


def _licon_ys(w: int, tech: Tech) -> list[int]:
    """y of the lower edge of each licon of a contacted S/D column."""
    r = tech.rule
    lc, sp, enc = r("licon.1"), r("licon.2"), r("licon.5a")
    n = max(1, (w - 2 * enc + sp) // (lc + sp))
    span = n * lc + (n - 1) * sp
    y0 = (w - span) // 2
    y0 -= y0 % tech.grid
    return [y0 + i * (lc + sp) for i in range(n)]


def fet_row(device: str, w: int, l: int, gates: list[Gate], nets: list[str],
            contacted: list[bool] | None = None, body: str = "B",
            tech: Tech | None = None, who: str = "",
            gate_x: list[int] | None = None, licon_window: tuple[int, int] | None = None) -> Canvas:
    """One diffusion strip with len(gates) gates and len(gates)+1 regions.

    `nets[i]` names region i (left to right); `contacted[i]` says whether it
    gets a licon column (the two end regions always do).  Ports: ``sd{i}``
    (li1 column of a contacted region), ``g{i}`` (li1 pad of a contacted gate).
    Devices are listed left to right, drain = the left region.

    `gate_x` (optional) fixes the left edge of each gate (nm, from the left
    diffusion edge, which stays at x = 0); a region shorter than its rule
    raises RuleError.  `licon_window` (y0, y1) keeps the S/D licons, and so
    their li1 columns, inside a band (nm, diffusion bottom at y = 0).
    """
    t = tech or default_tech()
    r = t.rule
    check_device(device, w, l, t, who)
    dev = t.device(device)
    ng = len(gates)
    if ng < 1:
        raise ValueError(f"{who or device}: a FET row needs at least one gate, got 0")
    if len(nets) != ng + 1:
        raise ValueError(f"{who or device}: {ng} gates need {ng + 1} region nets, got {len(nets)}")
    contacted = list(contacted) if contacted is not None else [True] * (ng + 1)
    if len(contacted) != ng + 1:
        raise ValueError(f"{who or device}: contacted needs {ng + 1} entries")
    contacted[0] = contacted[-1] = True
    for g in gates:
        if g.contact not in ("top", "bottom", None):
            raise ValueError(f"{who or device}: gate contact must be top, bottom or None, got {g.contact!r}")

    lc = r("licon.1")
    end_len = max(r("licon.5c") + lc + r("licon.11"), r("poly.7"))
    mid_len = max(2 * r("licon.11") + lc, r("poly.7"))
    pad_w = lc + 2 * r("licon.8a")                     # poly pad across x
    overhang = t.snap_up((pad_w - l) // 2 + 2 * t.grid)  # pad past a gate edge, with grid snapping
    # region lengths, widened where two neighbouring gate pads share a side
    lengths = []
    for i in range(ng + 1):
        if i in (0, ng):
            length = end_len
        else:
            length = mid_len if contacted[i] else r("poly.2")
            a, b = gates[i - 1], gates[i]
            if a.contact and a.contact == b.contact and a.net != b.net:
                length = max(length, pad_w + r("poly.2") - l)
            elif a.contact != b.contact:
                # one pad reaches sideways past its gate towards the other
                # gate's endcap, which ends only poly.8 beyond the strip
                # (just below the pad): keep poly.2 between them
                length = max(length, overhang + r("poly.2"))
        lengths.append(t.snap_up(length))
    if gate_x is None:
        xs_gate = []
        x = lengths[0]
        for i in range(ng):
            xs_gate.append(x)
            x += l + lengths[i + 1]
        total = x
    else:
        if len(gate_x) != ng:
            raise ValueError(f"{who or device}: gate_x needs {ng} entries, got {len(gate_x)}")
        xs_gate = list(gate_x)
        got = [xs_gate[0]] + [xs_gate[i + 1] - xs_gate[i] - l for i in range(ng - 1)]
        for i, (have, need) in enumerate(zip(got, lengths)):
            if have < need:
                raise RuleError(f"{who or device}: region {i} ({nets[i]}) is {have} nm long, "
                                f"needs {need} nm (poly.7 / licon.11 / poly.2)")
        total = xs_gate[-1] + l + lengths[-1]
        lengths = got + [lengths[-1]]
    c = Canvas(t)
    c.rect("diff", 0, 0, total, w)

    # source/drain contacts
    if licon_window is None:
        ys = _licon_ys(w, t)
    else:
        lo = max(licon_window[0], r("licon.5a"))
        hi = min(licon_window[1], w - r("licon.5a"))
        if hi - lo < lc:
            raise RuleError(f"{who or device}: no room for a licon between y={lo} and y={hi} nm "
                            f"on a {w} nm wide strip (licon.1, licon.5a)")
        ys = [lo + v for v in _licon_ys(hi - lo + 2 * r("licon.5a"), t)]
        ys = [y - r("licon.5a") for y in ys]
        ys = [min(max(y, lo), hi - lc) for y in ys]
    li_lo, li_hi = ys[0] - r("li.5"), ys[-1] + lc + r("li.5")
    region_x0 = [0] + [xg + l for xg in xs_gate]
    for i in range(ng + 1):
        if not contacted[i]:
            continue
        if i == 0:
            x0 = lengths[0] - r("licon.11") - lc
        else:
            x0 = region_x0[i] + (lengths[i] - lc) // 2
            x0 -= x0 % t.grid
            if i == ng:
                x0 = region_x0[i] + r("licon.11")
        for y in ys:
            c.rect("licon", x0, y, x0 + lc, y + lc)
        c.add_port(f"sd{i}", c.rect("li1", x0, li_lo, x0 + lc, li_hi))

    # gates, with poly pads and contacts above or below the strip
    endcap = r("poly.8")
    # poly licon to diff: licon.14, and to p+ diff the wider licon.9
    to_diff = max(r("licon.14"), r("licon.9")) if dev.polarity == "p" else r("licon.14")
    pad_y0_top = t.snap_up(max(w + to_diff, li_hi + r("li.3")))     # licon lower edge
    pad_y1_bot = -t.snap_up(max(to_diff, r("li.3") - li_lo))         # licon upper edge
    npc_top, npc_bot = [], []
    for g, xg in zip(gates, xs_gate):
        y_lo, y_hi = -endcap, w + endcap
        if g.contact == "top":
            y_hi = pad_y0_top + lc + r("licon.8")
        elif g.contact == "bottom":
            y_lo = pad_y1_bot - lc - r("licon.8")
        c.rect("poly", xg, y_lo, xg + l, y_hi)
    for i, (g, xg) in enumerate(zip(gates, xs_gate)):
        if not g.contact:
            continue
        cx = xg + l // 2
        cx -= cx % t.grid
        lx0 = cx - lc // 2
        lx0 -= lx0 % t.grid
        ly0 = pad_y0_top if g.contact == "top" else pad_y1_bot - lc
        c.rect("licon", lx0, ly0, lx0 + lc, ly0 + lc)
        c.add_port(f"gpoly{i}", c.rect("poly", lx0 - r("licon.8a"), ly0 - r("licon.8"),
                                       lx0 + lc + r("licon.8a"), ly0 + lc + r("licon.8")))
        c.add_port(f"g{i}", c.rect("li1", lx0 - r("li.5"), ly0, lx0 + lc + r("li.5"), ly0 + lc))
        (npc_top if g.contact == "top" else npc_bot).append((lx0, ly0))
    # neighbouring pads of one net on one side may sit closer than poly.2 / li.3
    # (their regions are not widened): bridge them in poly and li1
    for i in range(ng - 1):
        a, b = gates[i], gates[i + 1]
        if a.contact and a.contact == b.contact and a.net == b.net:
            for port in ("gpoly", "g"):
                pa, pb = c.port(f"{port}{i}"), c.port(f"{port}{i + 1}")
                if pb.x0 > pa.x1:
                    c.rect(pa.layer, pa.x1, pa.y0, pb.x0, pa.y1)
    for pads in (npc_top, npc_bot):
        if pads:   # one npc strip per side: separate npc shapes closer than npc.2 would fail
            e = r("licon.15")
            x0 = min(p[0] for p in pads) - e
            x1 = max(p[0] for p in pads) + lc + e
            y0 = pads[0][1] - e
            c.rect("npc", x0, y0, max(x1, x0 + r("npc.1")), y0 + max(lc + 2 * e, r("npc.1")))

    # implants, threshold layer and (for p devices) the device's own nwell
    imp = "nsdm" if dev.polarity == "n" else "psdm"
    e = r(f"{imp}.5a")
    c.rect(imp, -e, -e, total + e, max(w + e, r(f"{imp}.1") - e))
    if dev.vt_layer:
        enc = r("lvtn.4b") if dev.vt_layer == "lvtn" else r("hvtp.3")
        c.rect(dev.vt_layer, -enc, -enc, total + enc, w + enc)
    if dev.polarity == "p":
        e = r("difftap.8")
        c.rect("nwell", -e, -e, total + e, max(w + e, r("nwell.1") - e))

    for i, g in enumerate(gates):
        c.devices.append(DeviceLine(dev.model, nets[i], g.net, nets[i + 1], body, w, l))
    return c


def fet(device: str, w: int, l: int, fingers: int = 1, gate_contact: str | None = "top",
        d: str = "D", g: str = "G", s: str = "S", b: str = "B",
        tech: Tech | None = None) -> Canvas:
    """A fingered transistor. Regions alternate S, D, S, ...; with more than
    one finger the sources are joined by a li1 bar on the side away from the
    gate contacts, the drains by a met1 strap over mcons, and the gates by a
    poly strap carrying one contact per finger.
    Ports: S, D, G (plus sd{i}, g{i} of the row)."""
    t = tech or default_tech()
    r = t.rule
    if not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"{device}: fingers must be a whole number >= 1, got {fingers!r}")
    if gate_contact not in ("top", "bottom", None):
        raise ValueError(f"{device}: gate_contact must be 'top', 'bottom' or None, got {gate_contact!r}")
    nets = [s if i % 2 == 0 else d for i in range(fingers + 1)]
    row = fet_row(device, w, l, [Gate(g, gate_contact)] * fingers, nets, body=b, tech=t,
                  who=f"fet({device})")
    c = row
    if fingers == 1:
        c.add_port("S", c.port("sd0"))
        c.add_port("D", c.port("sd1"))
        if gate_contact:
            c.add_port("G", c.port("g0"))
        return c
    # join the gate pads into one poly strap and one li1 bar
    if gate_contact:
        pads = [c.port(f"g{i}") for i in range(fingers)]
        polys = [c.port(f"gpoly{i}") for i in range(fingers)]
        c.rect("poly", min(p.x0 for p in polys), polys[0].y0, max(p.x1 for p in polys), polys[0].y1)
        c.add_port("G", c.rect("li1", pads[0].x0, pads[0].y0, pads[-1].x1, pads[-1].y1))
    # sources: li1 bar on the side without gate contacts
    src = [c.port(f"sd{i}") for i in range(0, fingers + 1, 2)]
    sp = r("li.3")
    if gate_contact == "bottom":
        y0 = src[0].y1 + sp
        bar = (y0, y0 + r("li.1"))
        for p in src:
            c.rect("li1", p.x0, p.y1 - 5, p.x1, bar[1])
    else:
        y1 = src[0].y0 - sp
        bar = (y1 - r("li.1"), y1)
        for p in src:
            c.rect("li1", p.x0, bar[0], p.x1, p.y0 + 5)
    c.add_port("S", c.rect("li1", src[0].x0, bar[0], src[-1].x1, bar[1]))
    # drains: an mcon on each drain column and a met1 strap over them
    drn = [c.port(f"sd{i}") for i in range(1, fingers + 1, 2)]
    mc = r("ct.1")
    my0 = drn[0].cy - mc // 2
    my0 -= my0 % t.grid
    for p in drn:
        c.rect("mcon", p.x0, my0, p.x0 + mc, my0 + mc)
    mx0, mx1 = drn[0].x0 - r("m1.4"), drn[-1].x0 + mc + r("m1.4")
    if len(drn) == 1:
        mx0, mx1 = drn[0].x0 - r("m1.5"), drn[0].x0 + mc + r("m1.5")
        hy = r("m1.5")
        while (mx1 - mx0) * (mc + 2 * hy) < r("m1.6"):
            hy += t.grid
        c.add_port("D", c.rect("met1", mx0, my0 - hy, mx1, my0 + mc + hy))
    else:
        c.add_port("D", c.rect("met1", mx0, my0 - r("m1.5"), mx1, my0 + mc + r("m1.5")))
    return c
