"""Floorplan of the N-bit ripple-carry macro, and its four channels routed.

The macro is the slice description stacked N times at the bit pitch (even
slices N, odd slices FS, as slices/ draws and checks them), framed by four
channels that the project's channel router (route/channel.py) fills:

    +----------------------------------------------+  top channel: co to the macro's top edge
    | left |  slice N-1 (FS if N-1 is odd)  | right|
    | chan |  ...                           | chan |
    |      |  slice 1 (FS)                  |      |
    |      |  slice 0 (N)                   |      |
    +----------------------------------------------+  bottom channel: ci from the bottom edge

- left: a[i], b[i] enter on met3 at the same offsets in every bit (those of
  the even slice: a at +1.02, b at +1.70 um), on the kit's met3 track grid.
  The odd slices are mirrored, so there a and b arrive swapped: the router
  crosses them (a cyclic vertical constraint, broken by doglegs).
- right: s[i] leaves on met3, moved from the slice's 1.36 um onto the met3
  track grid (the nearest track, ties to the lower one).
- bottom / top: ci enters and co leaves on met2 at the same x, so macros
  cascade by abutment like slices; the SLEEP, VPWR and VGND met3 straps of
  the slices run on through both channels to the macro's edges (the router
  gets them as keep-outs and never touches them).

Left and right channels run vertically: they are routed as horizontal
channels and transposed (x <-> y), so their trunks are met2 (vertical, as in
the kit's hd routing) and their branches met3 (horizontal).  The slice's side
pins are met2, so where a met3 branch meets a slice pin an adapter (via2
with its met2 and met3 pads) sits in a strip ADAPT wide between channel and
slice.  Bottom and top channels keep their orientation: trunks met3
(horizontal), branches met2.

Every width and height is the smallest that routes, in steps that keep the
pins on the kit's hd track grid (met2: x = 0.23 + k 0.46 um; met3:
y = 0.34 + k 0.68 um; both derived from the tech table's site width and track
pitch).  Units: integer nm.
"""
from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

from ..primitives.canvas import Rect
from ..route.channel import Channel, ChannelError, ChannelRoute, Pin, route_channel
from ..slices import sleep
from ..slices.draw import CARRY_W
from ..slices.model import SliceDesc, nm
from ..tech import Tech, default_tech

MAX_WIDTH = 16
STRAP_PORTS = ("SLEEP", "VGND", "VPWR")     # met3 straps of the slice, full pitch
SIDE_LAYER = "met3"          # a, b, s at the macro's left / right edges
PIN_LEN = 400                # how far a boundary pin shape reaches into the macro
SEARCH_STEPS = 24            # sizes tried per channel before giving up


class MacroError(ValueError):
    """The macro cannot be built (message names the width, channel and nets)."""


def macro_name(desc: SliceDesc, n: int) -> str:
    return f"itsy_rca{n}" if desc.name == "itsy_fa_slice" else f"{desc.name}_rca{n}"


def met2_grid(t: Tech) -> tuple[int, int]:
    """(offset, pitch) of the hd met2 tracks: half a site, a site."""
    return t.site_width // 2, t.site_width


def met3_grid(t: Tech) -> tuple[int, int]:
    """(offset, pitch) of the hd met3 tracks: one and two li1/met1 track pitches."""
    return t.track_pitch, 2 * t.track_pitch


def snap(v: int, grid: tuple[int, int]) -> int:
    """The grid line nearest v (ties to the lower one)."""
    off, pitch = grid
    k = (v - off) // pitch
    lo, hi = off + k * pitch, off + (k + 1) * pitch
    return lo if v - lo <= hi - v else hi


def placed_port(desc: SliceDesc, name: str, variant: str) -> tuple[str, int]:
    """(edge, position nm) of a slice port as the slice sits in the stack:
    the odd slice is drawn with the carry ends exchanged and placed FS
    (mirrored about x), so its top and bottom swap and side pins move to
    pitch - y."""
    p = desc.port(name)
    edge, at = p.edge, nm(p.at)
    if variant == "odd":
        if name in desc.odd_carry:
            edge, at = desc.odd_carry[name][0], nm(desc.odd_carry[name][1])
        edge = {"top": "bottom", "bottom": "top"}.get(edge, edge)
        if edge in ("left", "right"):
            at = desc.pitch_nm - at
    return edge, at


def slice_width(slice_gds: Path) -> int:
    """Width of the drawn slice (nm), from the drawing's nets file."""
    f = Path(slice_gds).with_suffix(".nets.json")
    if not f.is_file():
        raise MacroError(f"the slice is not built ({f} missing): run `python -m itsy_slice.slices`")
    return int(json.loads(f.read_text())["width"])


@dataclass
class Adapter:
    """met3 branch end -> via2 -> met2 neck to a slice side pin."""
    net: str
    rects: list[Rect]


@dataclass
class MacroPlan:
    desc: SliceDesc
    n: int
    name: str
    slice_w: int
    pitch: int
    left_w: int
    right_w: int
    bottom_h: int
    top_h: int
    adapt: int
    channels: dict[str, ChannelRoute] = field(default_factory=dict)
    transposed: tuple[str, ...] = ("left", "right")
    adapters: list[Adapter] = field(default_factory=list)
    straps: dict[str, list[Rect]] = field(default_factory=dict)     # strap extensions (met3)
    pins: dict[str, Rect] = field(default_factory=dict)             # macro pin -> shape

    @property
    def width(self) -> int:
        return self.left_w + self.slice_w + self.right_w

    @property
    def height(self) -> int:
        return self.bottom_h + self.n * self.pitch + self.top_h

    def variant(self, k: int) -> str:
        return "even" if k % 2 == 0 else "odd"

    def slice_y(self, k: int) -> int:
        """Bottom edge of slice k."""
        return self.bottom_h + k * self.pitch

    def bus(self, port: str, k: int) -> str:
        return f"{port}[{k}]"

    def routed(self, name: str) -> dict[str, list[Rect]]:
        """Net -> shapes of one channel in macro coordinates."""
        r = self.channels[name]
        if name in self.transposed:
            return {n: [transpose(x) for x in rs] for n, rs in r.nets.items()}
        return r.nets


def transpose(r: Rect) -> Rect:
    return Rect(r.layer, r.y0, r.x0, r.y1, r.x1)


# -- the pieces --------------------------------------------------------------------------
def side_ports(desc: SliceDesc, edge: str) -> list[str]:
    return [p.name for p in desc.ports if p.edge == edge and p.direction in ("input", "output")]


def edge_offsets(desc: SliceDesc, edge: str, t: Tech) -> dict[str, int]:
    """Macro pin offset within a bit for each side port: the even slice's
    position snapped to the met3 grid; two ports on one track is an error."""
    out = {p: snap(nm(desc.port(p).at), met3_grid(t)) for p in side_ports(desc, edge)}
    seen: dict[int, str] = {}
    for p, y in out.items():
        if y in seen:
            raise MacroError(f"{desc.name}: {edge} ports {seen[y]} and {p} snap to the same met3 "
                             f"track at {y / 1000:g} um in the bit")
        seen[y] = p
    return out


def adapter_size(t: Tech) -> tuple[int, int, int]:
    """(strip width, via2 centre from the channel edge, met2 pad half length)."""
    r = t.rule
    cut2 = r("via2.1a") // 2
    half = cut2 + max(r("via2.5"), r("m3.5"))        # pad half length along the branch
    strip = 2 * half + r("m2.2")                     # pad, then the met2 spacing to the slice
    return strip, half, half


def adapter(net: str, y: int, x_channel: int, x_slice: int, t: Tech) -> Adapter:
    """met3 pad from the channel edge over a via2, met2 pad and neck on to the slice edge."""
    r = t.rule
    _, c, half = adapter_size(t)
    cut2 = r("via2.1a") // 2
    d = 1 if x_slice > x_channel else -1
    vx = x_channel + d * c
    m2h = cut2 + r("via2.4")
    m3h = cut2 + r("m3.4")
    neck = r("m2.1") // 2

    def box(layer, xa, ya, xb, yb):
        return Rect(layer, min(xa, xb), min(ya, yb), max(xa, xb), max(ya, yb))
    return Adapter(net, [
        box("met3", x_channel, y - m3h, vx + d * half, y + m3h),
        box("via2", vx - cut2, y - cut2, vx + cut2, y + cut2),
        box("met2", vx - half, y - m2h, vx + half, y + m2h),
        box("met2", vx, y - neck, x_slice, y + neck),
    ])


def _try(make, sizes, what: str, n: int):
    last = None
    for s in sizes:
        try:
            return s, make(s)
        except ChannelError as exc:
            last = exc
    raise MacroError(f"{n}-bit macro: the {what} channel does not route in any of the sizes "
                     f"{sizes[0] / 1000:g}..{sizes[-1] / 1000:g} um: {last}")


def plan(desc: SliceDesc, n: int, slice_w: int, tech: Tech | None = None) -> MacroPlan:
    """Floorplan and route the n-bit macro (n = 1..MAX_WIDTH)."""
    t = tech or default_tech()
    if not isinstance(n, int) or not 1 <= n <= MAX_WIDTH:
        raise MacroError(f"adder width {n!r}: the macro is built for 1..{MAX_WIDTH} bits")
    desc.validate(t)
    H = desc.pitch_nm
    ci, co = desc.carry_in, desc.carry_out
    for name, want in ((ci, "bottom"), (co, "top")):
        if desc.port(name).edge != want:
            raise MacroError(f"{desc.name}: {name} must cross the {want} edge of the even slice, "
                             f"it is on {desc.port(name).edge}")
    adapt, _, _ = adapter_size(t)
    g2, g3 = met2_grid(t), met3_grid(t)
    name = macro_name(desc, n)
    # bottom and top: room for what the slices draw past their edges (rails)
    # and a routed channel; multiples of the met3 pitch keep the side pins on grid
    overhang = t.row["rail_width"] // 2
    hsteps = [g3[1] * k for k in range(1, SEARCH_STEPS + 1) if g3[1] * k >= overhang]
    wsteps = [g2[1] * k for k in range(1, SEARCH_STEPS + 1) if g2[1] * k > adapt]
    mp = MacroPlan(desc, n, name, slice_w, H, 0, 0, 0, 0, adapt)
    straps_x = {p: nm(desc.port(p).at) for p in STRAP_PORTS}

    # left and right: side pins per bit (channel x = macro y)
    def side(edge: str, channel_w: int) -> ChannelRoute:
        offs = edge_offsets(desc, edge, t)
        pins = []
        macro_side, slice_side = ("bottom", "top") if edge == "left" else ("top", "bottom")
        for k in range(n):
            y0 = mp.bottom_h + k * H
            for p, off in offs.items():
                _, at = placed_port(desc, p, mp.variant(k))
                pins += [Pin(mp.bus(p, k), macro_side, x=y0 + off), Pin(mp.bus(p, k), slice_side, x=y0 + at)]
        height = mp.bottom_h + n * H + mp.top_h
        if edge == "left":
            ch = Channel(0, height, 0, channel_w, pins, "met2", SIDE_LAYER, name=f"{name}_left")
        else:
            x = mp.left_w + slice_w + adapt
            ch = Channel(0, height, x, x + channel_w, pins, "met2", SIDE_LAYER, name=f"{name}_right")
        return route_channel(ch, t)

    # bottom and top: carry pins and the strap keep-outs
    def end(which: str, h: int) -> ChannelRoute:
        x0 = mp.left_w
        if which == "bottom":
            yb, yt = 0, h
            _, at = placed_port(desc, ci, "even")
            pins = [Pin(ci, "bottom", x=x0 + nm(desc.port(ci).at)), Pin(ci, "top", x=x0 + at)]
        else:
            yb = mp.bottom_h + n * H
            yt = yb + h
            _, at = placed_port(desc, co, mp.variant(n - 1))
            pins = [Pin(co, "bottom", x=x0 + at), Pin(co, "top", x=x0 + nm(desc.port(ci).at))]
        keep = [Rect("met3", x0 + x - sleep.STRAP_W // 2, yb, x0 + x + sleep.STRAP_W // 2, yt)
                for x in straps_x.values()]
        ch = Channel(x0, x0 + slice_w, yb, yt, pins, "met3", "met2", keep, name=f"{name}_{which}")
        return route_channel(ch, t)

    # the side channels span the whole height, so bottom/top are sized first
    # with a provisional left width, then the sides, then bottom/top again at
    # their final x (x does not change their size: only the left offset moves)
    mp.left_w = wsteps[0]
    mp.bottom_h, _ = _try(lambda h: end("bottom", h), hsteps, "bottom", n)
    mp.top_h, _ = _try(lambda h: end("top", h), hsteps, "top", n)
    mp.left_w, left = _try(lambda w: side("left", w - adapt), wsteps, "left", n)
    mp.right_w, right = _try(lambda w: side("right", w - adapt), wsteps, "right", n)
    mp.channels = {"left": left, "right": right, "bottom": end("bottom", mp.bottom_h),
                   "top": end("top", mp.top_h)}
    _neck(mp.channels["bottom"], ci, mp.bottom_h, t)
    _neck(mp.channels["top"], co, mp.slice_y(n), t)
    _finish(mp, t, straps_x)
    return mp


def _neck(route: ChannelRoute, net: str, y_slice: int, t: Tech) -> None:
    """Where the channel's carry branch meets the slice's carry stub, its first
    met2 spacing (m2.2) is drawn at the stub's width (CARRY_W) on the stub's
    centre line.  A branch of full width (it holds a via pad) ending on the
    narrower stub leaves a notch beside the stub, and slice metal of the same
    net running along the edge inside that notch is then closer than m2.2 to
    the branch (found by Magic and KLayout DRC on the macro, never on the
    slice stack, where stub meets stub)."""
    neck = t.rule("m2.2")
    out = []
    for r in route.nets[net]:
        if r.layer == "met2" and y_slice in (r.y0, r.y1) and r.x1 - r.x0 > CARRY_W:
            cx = (r.x0 + r.x1) // 2
            a, b = cx - CARRY_W // 2, cx + CARRY_W // 2
            if r.y0 == y_slice:
                out += [Rect("met2", a, r.y0, b, r.y0 + neck), Rect("met2", r.x0, r.y0 + neck, r.x1, r.y1)]
            else:
                out += [Rect("met2", r.x0, r.y0, r.x1, r.y1 - neck), Rect("met2", a, r.y1 - neck, b, r.y1)]
        else:
            out.append(r)
    route.nets[net] = out


def _finish(mp: MacroPlan, t: Tech, straps_x: dict[str, int]) -> None:
    """Adapters, strap extensions and the macro's pin shapes."""
    desc, H, n = mp.desc, mp.pitch, mp.n
    xs_l, xs_r = mp.left_w, mp.left_w + mp.slice_w
    for edge, x_ch, x_sl in (("left", xs_l - mp.adapt, xs_l), ("right", xs_r + mp.adapt, xs_r)):
        for k in range(n):
            for p in side_ports(desc, edge):
                _, at = placed_port(desc, p, mp.variant(k))
                mp.adapters.append(adapter(mp.bus(p, k), mp.slice_y(k) + at, x_ch, x_sl, t))
    top0 = mp.slice_y(n)
    for p, x in straps_x.items():
        a, b = xs_l + x - sleep.STRAP_W // 2, xs_l + x + sleep.STRAP_W // 2
        mp.straps[p] = [Rect("met3", a, 0, b, mp.bottom_h), Rect("met3", a, top0, b, mp.height)]
        mp.pins[p] = Rect("met3", a, 0, b, mp.height)
    # boundary pins: the piece of the routed net at the edge
    for ch, edge in (("left", "left"), ("right", "right"), ("bottom", "bottom"), ("top", "top")):
        for net, rs in mp.routed(ch).items():
            mp.pins[net] = _edge_piece(net, rs, edge, mp)


def _edge_piece(net: str, rs: list[Rect], edge: str, mp: MacroPlan) -> Rect:
    W, Hm = mp.width, mp.height
    for r in rs:
        if edge == "left" and r.x0 == 0:
            return Rect(r.layer, 0, r.y0, PIN_LEN, r.y1)
        if edge == "right" and r.x1 == W:
            return Rect(r.layer, W - PIN_LEN, r.y0, W, r.y1)
        if edge == "bottom" and r.y0 == 0:
            return Rect(r.layer, r.x0, 0, r.x1, PIN_LEN)
        if edge == "top" and r.y1 == Hm:
            return Rect(r.layer, r.x0, Hm - PIN_LEN, r.x1, Hm)
    raise MacroError(f"{mp.name}: net {net} routed in the {edge} channel reaches no {edge} edge")
