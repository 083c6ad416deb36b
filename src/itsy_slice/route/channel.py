"""Channel router: horizontal trunks on one metal, vertical branches on the
other, via2 where they meet.

A channel is a rectangle x0..x1 by y_bottom..y_top.  Pins sit on its top and
bottom edges (on the branch layer, at a column x) and on its two ends (on the
trunk layer, on a given track).  Each net is cut into segments at its pin
columns (Deutsch's doglegs); a segment gets one horizontal track.  Tracks are
assigned by the constrained left-edge algorithm: track 0 is the top one, and
where a top pin of net a and a bottom pin of net b share a column (or sit
closer than a column pitch), every segment of a touching that column lies
`gap` tracks above every segment of b touching it (the vertical constraint
graph).  `gap` is the number of track pitches two branch ends facing each
other need (two via pads plus the branch spacing).

A cycle in that graph is broken by jogs: a segment (a, b) becomes (a, J) and
(J, b) with a branch-layer piece at column J joining the two tracks.  J may
lie inside the segment or beyond one of its ends (the trunk then runs past
the pin, jogs, and comes back on another track).  A jog near other nets'
pins adds constraints like a pin would.  Jogs are added greedily (one, or a
pair when no single jog helps) while they shrink the set of segments caught
in cycles.  Both plain left-edge order and critical-path-first order are
tried; the one with fewer tracks is kept.

Every dimension comes from the rule table.  A channel that cannot be routed
raises ChannelError naming the nets (a cycle of vertical constraints, more
tracks than the height holds, a pin or end pin that breaks a rule, a supply
strap in the way); no geometry is returned in that case.  Supply straps
(`keep_out`) are never touched: no shape of the router on a strap's layer
comes closer to it than that layer's spacing.  Crossing a strap on the other
layer is allowed (that is what the second layer is for).

CLI:  python -m itsy_slice.route.channel CASE.json OUT.gds
"""
from __future__ import annotations

import sys
from dataclasses import dataclass, field

from ..primitives.canvas import Rect
from ..tech import Tech, default_tech

SIDES = ("top", "bottom", "left", "right")
LAYERS = ("met2", "met3")
WIDTH = {"met2": "m2.1", "met3": "m3.1"}
SPACE = {"met2": "m2.2", "met3": "m3.2"}
AREA = {"met2": "m2.6", "met3": "m3.6"}
# via2 enclosure by each metal: (all sides, two opposite sides)
ENCLOSURE = {"met2": ("via2.4", "via2.5"), "met3": ("m3.4", "m3.5")}
CUT, CUT_SPACE = "via2.1a", "via2.2"


class ChannelError(ValueError):
    """The channel cannot be routed (message names the nets and the reason)."""


@dataclass(frozen=True)
class Pin:
    net: str
    side: str                  # top, bottom (column x) or left, right (track / y)
    x: int | None = None
    y: int | None = None       # end pins: y of a track centre ...
    track: int | None = None   # ... or the track index (negative: from the bottom)
    layer: str = ""            # default: branch layer on top/bottom, trunk layer on the ends


@dataclass
class Channel:
    x0: int
    x1: int
    y_bottom: int
    y_top: int
    pins: list[Pin]
    trunk_layer: str = "met2"
    branch_layer: str = "met3"
    keep_out: list[Rect] = field(default_factory=list)
    name: str = "channel"
    dogleg: bool = True


@dataclass(frozen=True)
class Geometry:
    """Wire sizes and pitches of a trunk/branch layer pair, from the rules."""
    trunk: str
    branch: str
    trunk_w: int          # trunk width (holds the via pad across the wire)
    trunk_space: int
    branch_w: int
    branch_space: int
    cut: int
    trunk_pad: int        # half length of the via pad along a trunk
    branch_pad: int       # half length of the via pad along a branch
    pitch: int            # track pitch
    gap: int              # tracks between facing branch ends of two nets
    col_pitch: int        # closest two pins of one side may be
    margin: int           # channel edge to the outer track centres
    x_margin: int         # channel end to the outermost pin column
    trunk_min_len: int    # shortest trunk that meets the min-area rule
    grid: int


Stop = tuple[int, int]    # where a trunk ends: a pin group x..x', a jog or an end (x, x)


@dataclass(frozen=True)
class Segment:
    """One trunk piece of a net, between two stops (all of them without doglegs)."""
    net: str
    l: int                # leftmost column it spans (x0 for a left end pin)
    r: int
    fixed: int | None     # track forced by an end pin
    xl: int               # drawn extent of the trunk
    xr: int
    stops: tuple[Stop, ...] = ()

    def touches(self, x: int) -> bool:
        """A branch or jog at column x connects to this segment."""
        return any(a <= x <= b for a, b in self.stops)


@dataclass
class ChannelRoute:
    channel: Channel
    geometry: Geometry
    rects: list[Rect]
    nets: dict[str, list[Rect]]
    tracks: int                    # tracks spanned (highest used index + 1)
    tracks_available: int
    density: int                   # max nets crossing one x: the lower bound on tracks
    density_x: int
    track_y: list[int]
    segments: dict[Segment, int]   # segment -> track
    straight: list[str]            # nets drawn as one straight branch (no track)
    jogs: dict[str, list[int]]     # net -> columns of the jogs added to break cycles

    @property
    def tracks_nonempty(self) -> int:
        return len(set(self.segments.values()))

    def summary(self) -> str:
        ratio = self.tracks / self.density if self.density else float("nan")
        return (f"{self.channel.name}: {len(self.nets)} nets, {len(self.segments)} segments, "
                f"{self.tracks} tracks of {self.tracks_available} (density {self.density} at "
                f"x={self.density_x}, ratio {ratio:.2f}), {len(self.straight)} straight, "
                f"{sum(map(len, self.jogs.values()))} jogs, "
                f"{sum(1 for r in self.rects if r.layer == 'via2')} vias")


# ---------------------------------------------------------------- geometry

def _up(v: int, step: int) -> int:
    return -(-v // step) * step


def geometry(tech: Tech, trunk: str = "met2", branch: str = "met3") -> Geometry:
    for name, lay in (("trunk", trunk), ("branch", branch)):
        if lay not in LAYERS:
            raise ChannelError(f"{name} layer {lay!r} is not routable here; use one of {LAYERS}")
    if trunk == branch:
        raise ChannelError(f"trunk and branch layer are both {trunk}: they must differ")
    r, g = tech.rule, tech.grid
    cut = r(CUT)
    if cut % (2 * g):
        raise ChannelError(f"via2 size {cut} nm ({CUT}) is not an even number of {g} nm grid steps")
    t_all, t_opp = (r(k) for k in ENCLOSURE[trunk])
    b_all, b_opp = (r(k) for k in ENCLOSURE[branch])
    trunk_w = _up(max(r(WIDTH[trunk]), cut + 2 * t_all), 2 * g)
    branch_w = _up(max(r(WIDTH[branch]), cut + 2 * b_all), 2 * g)
    trunk_pad = _up(cut // 2 + t_opp, g)
    branch_pad = _up(cut // 2 + b_opp, g)
    ts, bs = r(SPACE[trunk]), r(SPACE[branch])
    pitch = _up(max(trunk_w + ts, cut + r(CUT_SPACE)), g)
    gap = max(1, -(-(2 * branch_pad + bs) // pitch))
    col_pitch = max(branch_w + bs, cut + r(CUT_SPACE))
    # the shortest branch (edge to the outer track) must meet the min area on its own
    margin = _up(max(trunk_w // 2 + ts, branch_pad + bs,
                     -(-r(AREA[branch]) // branch_w) - branch_pad), g)
    x_margin = _up(max(trunk_pad + ts, branch_w // 2 + bs), g)
    trunk_min_len = _up(max(2 * trunk_pad, -(-r(AREA[trunk]) // trunk_w)), 2 * g)
    return Geometry(trunk, branch, trunk_w, ts, branch_w, bs, cut, trunk_pad, branch_pad, pitch,
                    gap, col_pitch, margin, x_margin, trunk_min_len, g)


def track_ys(ch: Channel, geo: Geometry) -> list[int]:
    """Centres of the tracks the channel holds, top first."""
    h = ch.y_top - ch.y_bottom - 2 * geo.margin
    n = h // geo.pitch + 1 if h >= 0 else 0
    return [ch.y_top - geo.margin - k * geo.pitch for k in range(n)]


def _track_y(ch: Channel, geo: Geometry, t: int) -> int:
    return ch.y_top - geo.margin - t * geo.pitch


# ---------------------------------------------------------------- input checks

def _check_channel(ch: Channel, tech: Tech, geo: Geometry, ys: list[int]) -> list[Pin]:
    """Validated pins with layers and end-pin tracks filled in."""
    g = tech.grid
    for nm, v in (("x0", ch.x0), ("x1", ch.x1), ("y_bottom", ch.y_bottom), ("y_top", ch.y_top)):
        if v % g:
            raise ChannelError(f"channel {ch.name}: {nm} = {v} nm is off the {g} nm grid")
    if ch.x1 <= ch.x0 or ch.y_top <= ch.y_bottom:
        raise ChannelError(f"channel {ch.name}: empty extent x {ch.x0}..{ch.x1}, "
                           f"y {ch.y_bottom}..{ch.y_top}")
    for k in ch.keep_out:
        if k.layer not in (geo.trunk, geo.branch):
            raise ChannelError(f"channel {ch.name}: keep-out {k} is on {k.layer}; only the routing "
                               f"layers {geo.trunk}/{geo.branch} can be kept out")
    pins: list[Pin] = []
    seen: dict[tuple, str] = {}
    for p in ch.pins:
        where = f"channel {ch.name}: pin of net {p.net!r} on the {p.side} side"
        if p.side not in SIDES:
            raise ChannelError(f"{where}: side must be one of {SIDES}")
        want = geo.branch if p.side in ("top", "bottom") else geo.trunk
        lay = p.layer or want
        if lay != want:
            raise ChannelError(f"{where} is on {lay}; {p.side} pins must be on the "
                               f"{'branch' if want == geo.branch else 'trunk'} layer {want}")
        if p.side in ("top", "bottom"):
            if p.x is None:
                raise ChannelError(f"{where} has no x")
            if p.x % g:
                raise ChannelError(f"{where}: x = {p.x} nm is off the {g} nm grid")
            lo, hi = ch.x0 + geo.x_margin, ch.x1 - geo.x_margin
            if not lo <= p.x <= hi:
                raise ChannelError(f"{where}: x = {p.x} nm is outside {lo}..{hi} (a pin column keeps "
                                   f"{geo.x_margin} nm from the channel ends)")
            key = (p.side, p.x)
            if key in seen:
                raise ChannelError(f"{where}: x = {p.x} already holds a pin of net {seen[key]!r}")
            seen[key] = p.net
            pins.append(Pin(p.net, p.side, x=p.x, layer=lay))
        else:
            t = p.track
            if t is None and p.y is None:
                raise ChannelError(f"{where} has neither y nor track")
            if t is None:
                if p.y not in ys:
                    near = min(ys, key=lambda y: abs(y - p.y)) if ys else None
                    raise ChannelError(f"{where}: y = {p.y} nm is not a track centre (nearest "
                                       f"{near}; tracks from y_top - {geo.margin} every {geo.pitch} nm)")
                t = ys.index(p.y)
            elif t < 0:
                t += len(ys)
            if not 0 <= t < len(ys):
                raise ChannelError(f"{where}: track {p.track} does not exist; the channel holds "
                                   f"{len(ys)} tracks")
            if p.y is not None and p.y != ys[t]:
                raise ChannelError(f"{where}: y = {p.y} disagrees with track {t} at y = {ys[t]}")
            key = (p.side, t)
            if key in seen:
                raise ChannelError(f"{where}: track {t} already holds a pin of net {seen[key]!r}")
            if (p.side, p.net) in seen:
                raise ChannelError(f"{where}: the net has two pins on the {p.side} end")
            seen[key] = seen[(p.side, p.net)] = p.net
            pins.append(Pin(p.net, p.side, y=ys[t], track=t, layer=lay))
    count: dict[str, int] = {}
    for p in pins:
        count[p.net] = count.get(p.net, 0) + 1
    single = sorted(n for n, c in count.items() if c < 2)
    if single:
        raise ChannelError(f"channel {ch.name}: nets with a single pin (nothing to connect): "
                           f"{', '.join(single)}")
    # pins of one side closer than a column pitch; a net's top and bottom pins near, not aligned
    cols = sorted((p for p in pins if p.x is not None), key=lambda p: p.x)
    for i, a in enumerate(cols):
        for b in cols[i + 1:]:
            if b.x - a.x >= geo.col_pitch:
                break
            if a.side == b.side:
                raise ChannelError(f"channel {ch.name}: {a.side} pins of nets {a.net!r} (x={a.x}) and "
                                   f"{b.net!r} (x={b.x}) are {b.x - a.x} nm apart; branches need "
                                   f"{geo.col_pitch} nm ({geo.branch} width + spacing)")
    return pins


# ---------------------------------------------------------------- constraints

@dataclass
class NetPlan:
    """Where a net's trunk may change track: its pin groups, end pins and jogs."""
    net: str
    groups: list[tuple[int, int]]          # pin columns; same-net pins nearer than a column
                                           # pitch (opposite sides) form one group x..x'
    ends: dict[str, int]                   # "left"/"right" -> fixed track
    jogs: list[int] = field(default_factory=list)
    edges: list[tuple[Stop, Stop]] = field(default_factory=list)   # the trunk pieces (doglegs)

    def stops(self, ch: Channel) -> list[Stop]:
        out = sorted(self.groups + [(x, x) for x in self.jogs])
        return ([(ch.x0, ch.x0)] if "left" in self.ends else []) + out + \
            ([(ch.x1, ch.x1)] if "right" in self.ends else [])


def _plans(ch: Channel, geo: Geometry, pins: list[Pin]) -> tuple[list[NetPlan], list[str]]:
    by_net: dict[str, list[Pin]] = {}
    for p in pins:
        by_net.setdefault(p.net, []).append(p)
    opposite = {"top": "bottom", "bottom": "top"}
    plans, straight = [], []
    for net, ps in sorted(by_net.items()):
        xs = sorted({p.x for p in ps if p.x is not None})
        ends = {p.side: p.track for p in ps if p.x is None}
        if (not ends and len(xs) == 1 and len(ps) == 2
                and not any(q.net != net and q.x is not None and abs(q.x - xs[0]) < geo.col_pitch
                            and q.side == opposite[p.side] for p in ps for q in pins)):
            straight.append(net)        # one top and one bottom pin in line: a straight branch
            continue
        groups: list[list[int]] = []
        for x in xs:
            if groups and x - groups[-1][1] < geo.col_pitch:
                groups[-1][1] = x
            else:
                groups.append([x, x])
        if not ch.dogleg and "left" in ends and "right" in ends and ends["left"] != ends["right"]:
            raise ChannelError(f"channel {ch.name}: net {net!r} enters on track {ends['left']} and "
                               f"leaves on track {ends['right']}, which needs a dogleg (doglegs are off)")
        if not xs and ends.get("left") != ends.get("right"):
            raise ChannelError(f"channel {ch.name}: net {net!r} enters on track {ends['left']} at the "
                               f"left end and leaves on track {ends['right']} at the right end with no "
                               f"pin column between to change track")
        plan = NetPlan(net, [tuple(g) for g in groups], ends)
        stops = plan.stops(ch)
        plan.edges = list(zip(stops, stops[1:]))   # doglegs at every stop, left to right
        plans.append(plan)
    return plans, straight


def _net_segments(ch: Channel, geo: Geometry, plan: NetPlan) -> list[Segment]:
    """A segment per edge of the plan (doglegs), or one through every stop without."""
    stops = plan.stops(ch)
    if len(stops) == 1:
        pieces = [(stops[0],)]
    elif ch.dogleg:
        pieces = plan.edges
    else:
        pieces = [tuple(stops)]
    left_end, right_end = (ch.x0, ch.x0), (ch.x1, ch.x1)
    out = []
    for piece in pieces:
        l, r = min(a for a, _ in piece), max(b for _, b in piece)
        left = left_end in piece and "left" in plan.ends
        right = right_end in piece and "right" in plan.ends
        if left and right and plan.ends["left"] != plan.ends["right"]:
            raise ChannelError(f"channel {ch.name}: net {plan.net!r}: end pins on tracks "
                               f"{plan.ends['left']} and {plan.ends['right']} and no dogleg between")
        fixed = plan.ends["left"] if left else plan.ends["right"] if right else None
        xl = ch.x0 if left else l - geo.trunk_pad
        xr = ch.x1 if right else r + geo.trunk_pad
        short = geo.trunk_min_len - (xr - xl)
        if short > 0:                   # a lone via pad below the min area: lengthen it
            xl -= _up(short // 2, geo.grid)
            xr += _up(short - short // 2, geo.grid)
            if xl < ch.x0 or xr > ch.x1:
                raise ChannelError(f"channel {ch.name}: net {plan.net!r}: trunk at x={l} needs "
                                   f"{geo.trunk_min_len} nm for the min area and leaves the channel")
        out.append(Segment(plan.net, l, r, fixed, xl, xr, tuple(piece)))
    return out


JOG_CANDIDATES = 16    # columns tried per segment when looking for a jog


def _jog_columns(ch: Channel, geo: Geometry, pins: list[Pin], plans: list[NetPlan],
                 s: Segment) -> list[int]:
    """Columns where a jog of s may stand, best first.  A jog splits the trunk
    piece s = (a, b) into (a, J) and (J, b).  J must keep a column pitch from
    the net's own pins, from every other jog and from branch-layer keep-outs.
    Best are columns inside s free of other pins; then columns inside s that
    share other nets' pins (the jog then sits between their branches, which
    adds vertical constraints); then columns outside s, nearest first: the
    trunk goes past b, jogs, and comes back to b on another track."""
    g = geo.grid
    lo, hi = ch.x0 + geo.x_margin, ch.x1 - geo.x_margin
    reach = geo.branch_space + geo.branch_w // 2
    cp = geo.col_pitch
    hard = [(x - cp, x + cp) for pl in plans for x in pl.jogs]
    hard += [(p.x - cp, p.x + cp) for p in pins if p.x is not None and p.net == s.net]
    hard += [(k.x0 - reach, k.x1 + reach) for k in ch.keep_out if k.layer == geo.branch]
    other = [p.x for p in pins if p.x is not None and p.net != s.net]
    near = [(x - cp, x + cp) for x in other]
    cands = {_up(lo, g), hi - hi % g, *other}
    for a, b in hard + near:
        cands.update((a - a % g, _up(b, g)))
    mid = (s.l + s.r) // 2

    def rank(x):
        extra = max(0, s.l - x, x - s.r)
        crowded = any(a < x < b for a, b in near)
        return (extra > 0, crowded, extra, abs(x - mid), x)

    ok = [x for x in cands if lo <= x <= hi and x % g == 0 and not any(a < x < b for a, b in hard)
          and (not any(a < x < b for a, b in near) or x in other)]
    return sorted(ok, key=rank)[:JOG_CANDIDATES]


JOG_TRIALS = 800       # bound on the constraint graphs built while looking for jogs


def _break_cycles(ch: Channel, geo: Geometry, pins: list[Pin], plans: list[NetPlan]
                  ) -> tuple[list[Segment], dict[Segment, set[Segment]]]:
    """Segments and their vertical constraints, with jogs added until no cycle is left.

    Each step adds the jog (or, when no single jog helps, the pair of jogs)
    that shrinks the segments caught in cycles; candidates are the columns
    inside the segments of each cycle (see _jog_columns)."""
    plan_of = {pl.net: pl for pl in plans}
    trials = 0

    def build():
        nonlocal trials
        trials += 1
        segs = [s for pl in plans for s in _net_segments(ch, geo, pl)]
        below = _vertical_constraints(geo, pins, plans, segs)
        return segs, below, _cycles(below)

    def moves(cyc):
        if not ch.dogleg:
            return []
        out = []
        for comp in cyc:
            for s in sorted(comp, key=lambda s: (s.l - s.r, _key(s))):
                if len(s.stops) == 2:
                    out += [(s, x) for x in _jog_columns(ch, geo, pins, plans, s)]
        return out

    def first_better(cyc, size, depth):
        for s, x in moves(cyc):
            if trials > JOG_TRIALS:
                return None
            plan = plan_of[s.net]
            i = plan.edges.index(s.stops)
            a, b = s.stops
            plan.edges[i:i + 1] = [(a, (x, x)), ((x, x), b)]
            plan.jogs.append(x)
            trial = build()
            if sum(map(len, trial[2])) < size:
                return trial
            if depth > 1 and trial[2]:
                deeper = first_better(trial[2], size, depth - 1)
                if deeper is not None:
                    return deeper
            plan.jogs.remove(x)
            plan.edges[i:i + 2] = [(a, b)]
        return None

    segs, below, cyc = build()
    while cyc:
        size = sum(map(len, cyc))
        found = first_better(cyc, size, 1) or first_better(cyc, size, 2)
        if found is None:
            parts = []
            for comp in cyc:
                cols = sorted({x for s in comp for x in (s.l, s.r)})
                parts.append(f"nets {_names(comp)} (columns x={', '.join(map(str, cols))})")
            raise ChannelError(f"channel {ch.name}: cyclic vertical constraint between "
                               + "; and between ".join(parts)
                               + (f": no jog column found that breaks it ({trials} tries)"
                                  if ch.dogleg else " (doglegs are off)"))
        segs, below, cyc = found
    return segs, below


def _vertical_constraints(geo: Geometry, pins: list[Pin], plans: list[NetPlan],
                          segs: list[Segment]) -> dict[Segment, set[Segment]]:
    """below[s] = segments that must lie `gap` tracks below s.

    A top pin's branch comes down to its net's segments at that column, a
    bottom pin's goes up to them, and a jog is a branch piece between the two
    tracks of its net: facing pieces of different nets closer than a column
    pitch must be `gap` tracks apart, the top one above."""
    below: dict[Segment, set[Segment]] = {s: set() for s in segs}

    def touching(net: str, x: int) -> list[Segment]:
        return [s for s in segs if s.net == net and s.touches(x)]

    tops = [(p.net, p.x) for p in pins if p.side == "top"]
    bots = [(p.net, p.x) for p in pins if p.side == "bottom"]
    jogs = [(pl.net, x) for pl in plans for x in pl.jogs]
    for upper, lower in ((tops, bots), (tops, jogs), (jogs, bots)):
        for na, xa in upper:
            for nb, xb in lower:
                if na != nb and abs(xa - xb) < geo.col_pitch:
                    for sa in touching(na, xa):
                        below[sa].update(touching(nb, xb))
    return below


def _cycles(below: dict[Segment, set[Segment]]) -> list[list[Segment]]:
    """Strongly connected components with more than one segment (Tarjan, iterative)."""
    index: dict[Segment, int] = {}
    low: dict[Segment, int] = {}
    stack: list[Segment] = []
    on: set[Segment] = set()
    out: list[list[Segment]] = []
    counter = 0
    for root in below:
        if root in index:
            continue
        work = [(root, iter(sorted(below[root], key=_key)))]
        index[root] = low[root] = counter
        counter += 1
        stack.append(root)
        on.add(root)
        while work:
            v, it = work[-1]
            for w in it:
                if w not in index:
                    index[w] = low[w] = counter
                    counter += 1
                    stack.append(w)
                    on.add(w)
                    work.append((w, iter(sorted(below[w], key=_key))))
                    break
                if w in on:
                    low[v] = min(low[v], index[w])
            else:
                work.pop()
                if work:
                    low[work[-1][0]] = min(low[work[-1][0]], low[v])
                if low[v] == index[v]:
                    comp = []
                    while True:
                        w = stack.pop()
                        on.discard(w)
                        comp.append(w)
                        if w == v:
                            break
                    if len(comp) > 1:
                        out.append(comp)
    return out


def _key(s: Segment) -> tuple:
    return (s.l, s.r, s.net)


def channel_density(ch: Channel, pins: list[Pin], skip: set[str] = frozenset()
                    ) -> tuple[int, int, list[str]]:
    """(density, x where it occurs, nets there): the most net spans over one x."""
    span: dict[str, list[int]] = {}
    for p in pins:
        if p.net in skip:
            continue
        x = p.x if p.x is not None else (ch.x0 if p.side == "left" else ch.x1)
        lo, hi = span.setdefault(p.net, [x, x])
        span[p.net] = [min(lo, x), max(hi, x)]
    best, bx, bnets = 0, ch.x0, []
    for x in sorted({v for s in span.values() for v in s}):
        nets = sorted(n for n, (lo, hi) in span.items() if lo <= x <= hi)
        if len(nets) > best:
            best, bx, bnets = len(nets), x, nets
    return best, bx, bnets


# ---------------------------------------------------------------- track assignment

def _segment_shapes(ch: Channel, geo: Geometry, pins_of: dict[str, list[Pin]],
                    groups_of: dict[str, list[tuple[int, int]]], s: Segment, y: int) -> list[Rect]:
    """Trunk and branches a segment draws on the track at y (for keep-out checks)."""
    hw = geo.trunk_w // 2
    out = [Rect(geo.trunk, s.xl, y - hw, s.xr, y + hw)]
    bw = geo.branch_w // 2
    for p in pins_of[s.net]:
        if p.x is not None and s.touches(p.x):
            if p.side == "top":
                out.append(Rect(geo.branch, p.x - bw, y - geo.branch_pad, p.x + bw, ch.y_top))
            else:
                out.append(Rect(geo.branch, p.x - bw, ch.y_bottom, p.x + bw, y + geo.branch_pad))
    for g0, g1 in groups_of.get(s.net, ()):
        if g1 > g0 and s.touches(g0):
            out.append(Rect(geo.branch, g0 - bw, y - geo.branch_pad, g1 + bw, y + geo.branch_pad))
    return out


def _hits(shape: Rect, keep: Rect, space: int) -> bool:
    return (shape.x0 < keep.x1 + space and keep.x0 - space < shape.x1
            and shape.y0 < keep.y1 + space and keep.y0 - space < shape.y1)


def _blocked(ch: Channel, geo: Geometry, pins_of, groups_of, s: Segment, y: int) -> Rect | None:
    """The keep-out this segment would touch on the track at y, or None."""
    for shape in _segment_shapes(ch, geo, pins_of, groups_of, s, y):
        space = geo.trunk_space if shape.layer == geo.trunk else geo.branch_space
        for k in ch.keep_out:
            if k.layer == shape.layer and _hits(shape, k, space):
                return k
    return None


def _fits(row: list[Segment], s: Segment, space: int) -> Segment | None:
    """The segment of the row that s would come too close to, or None."""
    for o in row:
        if o.net == s.net and o.xl <= s.xr and s.xl <= o.xr:
            continue                    # the same net's trunks touch or overlap: they merge
        if s.xl < o.xr + space and o.xl < s.xr + space:
            return o
    return None


def _assign(ch: Channel, geo: Geometry, pins: list[Pin], plans: list[NetPlan], segs: list[Segment],
            below: dict[Segment, set[Segment]], critical: bool = False) -> dict[Segment, int]:
    """Constrained left-edge.  Each track, top first, takes the segments whose
    upper neighbours are placed, in left-edge order (or, with `critical`,
    those with the longest chain of constraints below them first)."""
    groups_of = {pl.net: pl.groups for pl in plans}
    above: dict[Segment, set[Segment]] = {s: set() for s in segs}
    for s, bs in below.items():
        for b in bs:
            above[b].add(s)
    pins_of: dict[str, list[Pin]] = {}
    for p in pins:
        pins_of.setdefault(p.net, []).append(p)
    # deadline of a free segment: the last track it may take so that a fixed
    # (end-pin) segment below it still fits
    deadline: dict[Segment, float] = {s: float("inf") for s in segs}
    order = _topo(segs, below)
    depth: dict[Segment, int] = {}
    for s in reversed(order):
        depth[s] = max((depth[b] + geo.gap for b in below[s]), default=0)
        if s.fixed is not None:
            deadline[s] = s.fixed
        for b in below[s]:
            deadline[s] = min(deadline[s], deadline[b] - geo.gap)
    fixed_at: dict[int, list[Segment]] = {}
    for s in segs:
        if s.fixed is not None:
            fixed_at.setdefault(s.fixed, []).append(s)
    free = sorted((s for s in segs if s.fixed is None), key=_key)
    placed: dict[Segment, int] = {}
    limit = len(track_ys(ch, geo)) + geo.gap * (len(segs) + 1) + 1
    t = 0
    while len(placed) < len(segs) and t < limit:
        row: list[Segment] = []
        y = _track_y(ch, geo, t)
        for s in sorted(fixed_at.get(t, []), key=_key):
            late = [p for p in above[s] if placed.get(p, t) > t - geo.gap]
            if late:
                raise ChannelError(f"channel {ch.name}: net {s.net!r} is fixed to track {t} by its end "
                                   f"pin, but net(s) {_names(late)} must lie {geo.gap} track(s) above "
                                   f"it at shared columns and do not fit there")
            k = _blocked(ch, geo, pins_of, groups_of, s, y)
            if k is not None:
                raise ChannelError(f"channel {ch.name}: net {s.net!r} is fixed to track {t} by its end "
                                   f"pin, but that track runs into the keep-out {_kdesc(k)}")
            o = _fits(row, s, geo.trunk_space)
            if o is not None:
                raise ChannelError(f"channel {ch.name}: end pins fix nets {o.net!r} and {s.net!r} to "
                                   f"track {t} and their trunks overlap")
            row.append(s)
            placed[s] = t
        ready = [s for s in free if s not in placed
                 and all(placed.get(p, t) <= t - geo.gap for p in above[s])]
        ready.sort(key=lambda s: (deadline[s] > t, -depth[s] if critical else 0, _key(s)))
        for s in ready:
            if _fits(row, s, geo.trunk_space) is None and _blocked(ch, geo, pins_of, groups_of, s, y) is None:
                row.append(s)
                placed[s] = t
        t += 1
    left = [s for s in segs if s not in placed]
    if left:
        why = []
        for s in left:
            k = next((k for tt in range(limit) if (k := _blocked(ch, geo, pins_of, groups_of, s,
                                                                    _track_y(ch, geo, tt)))), None)
            why.append(f"{s.net} (x {s.l}..{s.r}" + (f", keep-out {_kdesc(k)}" if k else "") + ")")
        raise ChannelError(f"channel {ch.name}: no track for net segment(s) {', '.join(why)}")
    return placed


def _topo(segs: list[Segment], below: dict[Segment, set[Segment]]) -> list[Segment]:
    indeg = {s: 0 for s in segs}
    for s in segs:
        for b in below[s]:
            indeg[b] += 1
    queue = sorted((s for s in segs if indeg[s] == 0), key=_key)
    out = []
    while queue:
        s = queue.pop(0)
        out.append(s)
        for b in sorted(below[s], key=_key):
            indeg[b] -= 1
            if indeg[b] == 0:
                queue.append(b)
    return out


def _names(segs) -> str:
    return ", ".join(sorted({s.net for s in segs}))


def _kdesc(k: Rect) -> str:
    return f"{k.layer} ({k.x0}, {k.y0})-({k.x1}, {k.y1})"


# ---------------------------------------------------------------- drawing

def _draw(ch: Channel, geo: Geometry, pins: list[Pin], plans: list[NetPlan],
          placed: dict[Segment, int], straight: list[str]) -> dict[str, list[Rect]]:
    nets: dict[str, list[Rect]] = {}
    hw, bw, c2, bp = geo.trunk_w // 2, geo.branch_w // 2, geo.cut // 2, geo.branch_pad
    by_net: dict[str, list[Segment]] = {}
    for s in placed:
        by_net.setdefault(s.net, []).append(s)
    for net in straight:
        x = next(p.x for p in pins if p.net == net)
        nets[net] = [Rect(geo.branch, x - bw, ch.y_bottom, x + bw, ch.y_top)]

    def via(x: int, y: int) -> Rect:
        return Rect("via2", x - c2, y - c2, x + c2, y + c2)

    for plan in plans:
        net, segs = plan.net, by_net[plan.net]
        out: list[Rect] = []
        # trunks: the net's segments on one track, merged where they touch
        for t in sorted({placed[s] for s in segs}):
            y = _track_y(ch, geo, t)
            spans = sorted((s.xl, s.xr) for s in segs if placed[s] == t)
            merged = [list(spans[0])]
            for a, b in spans[1:]:
                if a <= merged[-1][1]:
                    merged[-1][1] = max(merged[-1][1], b)
                else:
                    merged.append([a, b])
            out += [Rect(geo.trunk, a, y - hw, b, y + hw) for a, b in merged]
        # each pin group: branches from the pins to the farthest track the group
        # serves, one via per track at the group's first column, and where the
        # group holds several columns a pad joining them at the tracks
        for g0, g1 in plan.groups:
            ys = sorted({_track_y(ch, geo, placed[s]) for s in segs if s.touches(g0)})
            for x in sorted({p.x for p in pins if p.net == net and p.x is not None and g0 <= p.x <= g1}):
                sides = {p.side for p in pins if p.net == net and p.x == x}
                lo = ch.y_bottom if "bottom" in sides else ys[0] - bp
                hi = ch.y_top if "top" in sides else ys[-1] + bp
                out.append(Rect(geo.branch, x - bw, lo, x + bw, hi))
            if g1 > g0:
                out.append(Rect(geo.branch, g0 - bw, ys[0] - bp, g1 + bw, ys[-1] + bp))
            out += [via(g0, y) for y in ys]
        # jogs: a branch-layer piece between the tracks of the two halves
        for x in plan.jogs:
            ys = sorted({_track_y(ch, geo, placed[s]) for s in segs if s.touches(x)})
            if len(ys) > 1:
                out.append(Rect(geo.branch, x - bw, ys[0] - bp, x + bw, ys[-1] + bp))
                out += [via(x, y) for y in ys]
        nets[net] = out
    return nets


def route_channel(channel: Channel, tech: Tech | None = None) -> ChannelRoute:
    """Route every net of the channel, or raise ChannelError (nothing drawn)."""
    tech = tech or default_tech()
    geo = geometry(tech, channel.trunk_layer, channel.branch_layer)
    ys = track_ys(channel, geo)
    pins = _check_channel(channel, tech, geo, ys)
    plans, straight = _plans(channel, geo, pins)
    for net in straight:
        x = next(p.x for p in pins if p.net == net)
        wire = Rect(geo.branch, x - geo.branch_w // 2, channel.y_bottom, x + geo.branch_w // 2,
                    channel.y_top)
        for k in channel.keep_out:
            if k.layer == geo.branch and _hits(wire, k, geo.branch_space):
                raise ChannelError(f"channel {channel.name}: net {net!r} runs straight at x={x} "
                                   f"through the keep-out {_kdesc(k)}")
    segs, below = _break_cycles(channel, geo, pins, plans)
    density, dx, dnets = channel_density(channel, pins, set(straight))
    # plain left-edge and critical-path-first; keep the one with fewer tracks
    results, first_error = [], None
    for critical in (False, True):
        try:
            placed = _assign(channel, geo, pins, plans, segs, below, critical)
        except ChannelError as exc:
            first_error = first_error or exc
            continue
        results.append((max(placed.values(), default=-1) + 1, len(set(placed.values())), critical, placed))
    if not results:
        raise first_error
    placed = min(results, key=lambda r: r[:3])[3]
    used = max(placed.values()) + 1 if placed else 0
    if used > len(ys):
        past = sorted({s.net for s, t in placed.items() if t >= len(ys)})
        raise ChannelError(
            f"channel {channel.name}: needs {used} tracks but holds {len(ys)} (height "
            f"{channel.y_top - channel.y_bottom} nm, pitch {geo.pitch} nm, margin {geo.margin} nm); "
            f"density {density} at x={dx} (nets {', '.join(dnets)}); nets past the last track: "
            f"{', '.join(past)}")
    nets = _draw(channel, geo, pins, plans, placed, straight)
    rects = [r for net in sorted(nets) for r in nets[net]]
    return ChannelRoute(channel, geo, rects, nets, used, len(ys), density, dx,
                        [_track_y(channel, geo, t) for t in range(used)], placed, straight,
                        {pl.net: sorted(pl.jogs) for pl in plans if pl.jogs})


# ---------------------------------------------------------------- JSON cases and CLI

def channel_from_json(data: dict) -> Channel:
    """A Channel from the dict form used by tests/cases/channel/*.json."""
    try:
        pins = [Pin(p["net"], p["side"], x=p.get("x"), y=p.get("y"), track=p.get("track"),
                    layer=p.get("layer", "")) for p in data["pins"]]
        keep = [Rect(k["layer"], k["x0"], k["y0"], k["x1"], k["y1"]) for k in data.get("keep_out", [])]
        return Channel(data["x0"], data["x1"], data["y_bottom"], data["y_top"], pins,
                       data.get("trunk_layer", "met2"), data.get("branch_layer", "met3"), keep,
                       data.get("name", "channel"), data.get("dogleg", True))
    except KeyError as exc:
        raise ChannelError(f"channel description lacks the field {exc}") from None


def main(argv: list[str] | None = None) -> int:
    import json
    from pathlib import Path

    from .channel_check import write_gds
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2:
        print("usage: python -m itsy_slice.route.channel CASE.json OUT.gds", file=sys.stderr)
        return 2
    try:
        data = json.loads(Path(args[0]).read_text())
    except (OSError, ValueError) as exc:
        print(f"error: cannot read channel description {args[0]}: {exc}", file=sys.stderr)
        return 2
    try:
        ch = channel_from_json(data)
        route = route_channel(ch)
    except ChannelError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    write_gds(route, Path(args[1]), data.get("keep_out", []))
    print(route.summary())
    print(f"wrote {args[1]} (cell {ch.name})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
