"""Draw a tap-less row cell from its description.

The row template (tech table, [row]) follows the hd rows: met1 VPWR/VGND
rails on the cell's top and bottom edges, the nwell band in the upper half,
full-width implant bands.  The n transistors stand in one strip hanging
from ``ndiff_top``, the p transistors in one strip standing on
``pdiff_bottom``; the placement plan (``desc.columns``) says which transistor
sits in which column.  Every gate column gets one poly contact in the
channel between the strips, so a column holds one gate net.  Region nets
follow from the transistors (an Euler path through each run of gates), and
the in-cell maze router joins region contacts, gate contacts and rails on
li1/met1.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ..primitives.canvas import Canvas, Rect
from ..primitives.fet import Gate, fet_row
from ..route.maze import MazeRouter, NetShape, RouteError
from ..tech import RuleError, Tech, default_tech
from .description import CellDesc, Fet


class LayoutError(ValueError):
    pass


@dataclass
class Run:
    """A maximal run of gates on one strip: one diffusion."""
    strip: str                     # "n" or "p"
    cols: list[int]                # column indices of its gates
    fets: list[Fet]
    nets: list[str] = field(default_factory=list)       # region nets, len = gates + 1
    contacted: list[bool] = field(default_factory=list)


def _chain(fets: list[Fet]) -> list[str] | None:
    """Region nets of a run, each inner region shared by its two gates."""
    for first in ((fets[0].d, fets[0].s), (fets[0].s, fets[0].d)):
        nets = [first[0], first[1]]
        for f in fets[1:]:
            if f.d == nets[-1]:
                nets.append(f.s)
            elif f.s == nets[-1]:
                nets.append(f.d)
            else:
                break
        else:
            return nets
    return None


def _orient(run: Run) -> list[Run]:
    """Orient a run; where neighbours share no source/drain, break the
    diffusion there (longest chains first, left to right)."""
    out: list[Run] = []
    k0 = 0
    n = len(run.fets)
    while k0 < n:
        k1 = n
        while k1 > k0 + 1 and _chain(run.fets[k0:k1]) is None:
            k1 -= 1
        nets = _chain(run.fets[k0:k1])
        out.append(Run(run.strip, run.cols[k0:k1], run.fets[k0:k1], nets))
        k0 = k1
    return out


def _runs(desc: CellDesc, strip: str) -> list[Run]:
    runs: list[Run] = []
    cur: Run | None = None
    k = 0 if strip == "n" else 1
    for ci, col in enumerate(desc.columns):
        name = col[k]
        if name is None:
            cur = None
            continue
        f = desc.fet(name)
        if cur is None or cur.fets[-1].device != f.device or cur.fets[-1].w_nm != f.w_nm \
                or cur.fets[-1].l_nm != f.l_nm:
            cur = Run(strip, [], [])
            runs.append(cur)
        cur.cols.append(ci)
        cur.fets.append(f)
    return runs


def _check_plan(desc: CellDesc, tech: Tech) -> None:
    count: dict[str, int] = {}
    for col in desc.columns:
        if len(col) != 2:
            raise LayoutError(f"{desc.name}: a column is (n transistor, p transistor), got {col!r}")
        for k, name in enumerate(col):
            if name is None:
                continue
            f = desc.fet(name)
            pol = tech.device(f.device).polarity
            if pol != "np"[k]:
                raise LayoutError(f"{desc.name}: {name} ({f.device}) placed in the "
                                  f"{'np'[k]} strip")
            count[name] = count.get(name, 0) + 1
        n, p = col
        if n and p and desc.fet(n).g != desc.fet(p).g:
            raise LayoutError(f"{desc.name}: column ({n}, {p}) has two gate nets "
                              f"{desc.fet(n).g} / {desc.fet(p).g}; one contact per column")
    for f in desc.fets:
        if count.get(f.name, 0) != f.fingers:
            raise LayoutError(f"{desc.name}: {f.name} has {f.fingers} finger(s) but the plan "
                              f"places it in {count.get(f.name, 0)} column(s)")


def _net_uses(desc: CellDesc) -> dict[str, int]:
    """How many transistor terminals and pins touch each net."""
    uses: dict[str, int] = {}
    for f in desc.fets:
        for n in (f.d, f.s):
            uses[n] = uses.get(n, 0) + f.fingers
        uses[f.g] = uses.get(f.g, 0) + 1
    for p in desc.pins:
        uses[p.name] = uses.get(p.name, 0) + 1
    return uses


VT_CLASS = {"lvtn": "lvt", "hvtp": "hvt", "": "svt"}


def _vt(f: Fet, tech: Tech) -> str:
    return VT_CLASS[tech.device(f.device).vt_layer]


def _diff_gap(c1: str, c2: str, same_strip: bool, tech: Tech) -> int | None:
    """Least gap between the diffusions of two runs of threshold classes c1, c2
    (None: no constraint).  Same strip: difftap.3; an lvt and an hvt device
    keep lvtn.9 (Magic: 0.74 um between the devices); a Vt layer (drawn 0.18
    around its diffusion, lvtn.4b / hvtp.3) stays off the other diffusion.
    Across the channel (the strips are 0.60 um apart) only lvt/hvt is close."""
    r = tech.rule
    row = tech.row
    if same_strip:
        if c1 == c2:
            return r("difftap.3")
        if {c1, c2} == {"lvt", "hvt"}:
            return r("lvtn.9.magic")
        return max(r("difftap.3"), 2 * r("lvtn.4b"))
    if {c1, c2} == {"lvt", "hvt"}:
        dy = row["pdiff_bottom"] - row["ndiff_top"]
        need = r("lvtn.9.magic") ** 2 - dy ** 2
        if need > 0:
            return tech.snap_up(int(need ** 0.5) + 1)
    return None


@dataclass
class RowLayout:
    canvas: Canvas
    width: int
    height: int
    net_shapes: dict[str, list[Rect]]      # li1/met1 shapes of every net (pins: LEF ports)
    routes: dict[str, list[Rect]] = field(default_factory=dict)   # what the router drew
    gates: list = field(default_factory=list)     # (transistor name, gate rect nm), one per finger


def draw_row_cell(desc: CellDesc, tech: Tech | None = None, max_spread: int = 4) -> RowLayout:
    """Draw the cell; if the router cannot finish, spread the columns by one
    routing step more per gap and try again (up to `max_spread` times), so a
    crowded cell grows rather than fails."""
    err = None
    for spread in range(max_spread + 1):
        try:
            return _draw_row_cell(desc, tech, spread)
        except LayoutError as ex:
            if not str(ex).endswith("rounds"):
                raise
            err = ex
    raise err


def _draw_row_cell(desc: CellDesc, tech: Tech | None, spread: int) -> RowLayout:
    t = tech or default_tech()
    r = t.rule
    row = t.row
    H = t.row_height
    desc.validate(t)
    _check_plan(desc, t)
    ncols = len(desc.columns)
    if ncols == 0:
        raise LayoutError(f"{desc.name}: empty placement plan")
    runs = _runs(desc, "n") + _runs(desc, "p")
    uses = _net_uses(desc)
    pins = {p.name for p in desc.pins}
    runs = [piece for run in runs for piece in _orient(run)]
    for run in runs:
        m = len(run.fets)
        run.contacted = [True] * (m + 1)
        for i in range(1, m):
            a, b = run.fets[i - 1], run.fets[i]
            net = run.nets[i]
            internal = (net not in pins and uses.get(net, 0) == 2 and a.name != b.name)
            run.contacted[i] = not internal
    # vertical placement of the strips and the channel contacts
    n_top, p_bot = row["ndiff_top"], row["pdiff_bottom"]
    lc = r("licon.1")
    pad_licon_y0 = n_top + r("licon.14")
    if pad_licon_y0 + lc > p_bot - max(r("licon.14"), r("licon.9")):
        raise RuleError(f"{desc.name}: the channel between the strips cannot hold a poly "
                        f"contact (licon.14 / licon.9)")
    li_rail = row["li_rail_width"]
    # S/D licon windows: li1 of a region clears the channel pads and the li1 rails by li.3
    n_win_hi = pad_licon_y0 - r("li.3") - r("li.5")
    n_win_lo = li_rail // 2 + r("li.3") + r("li.5")
    p_win_lo = pad_licon_y0 + lc + r("li.3") + r("li.5")
    p_win_hi = H - li_rail // 2 - r("li.3") - r("li.5")
    for run in runs:
        w = run.fets[0].w_nm
        if run.strip == "n" and w > n_top - (li_rail // 2):
            raise RuleError(f"{desc.name}: {run.fets[0].name} W={w / 1000:g} um is too wide for "
                            f"the n strip (max {(n_top - li_rail // 2) / 1000:g} um); use fingers")
        if run.strip == "p" and p_bot + w > H - li_rail // 2:
            raise RuleError(f"{desc.name}: {run.fets[0].name} W={w / 1000:g} um is too wide for "
                            f"the p strip (max {(H - li_rail // 2 - p_bot) / 1000:g} um); use fingers")

    # horizontal placement: gate centres, left to right
    end_len = max(r("licon.5c") + lc + r("licon.11"), r("poly.7"))
    mid_len = max(2 * r("licon.11") + lc, r("poly.7"))
    pad_w = lc + 2 * r("licon.8a")
    col_l = []
    for col in desc.columns:
        ls = [desc.fet(nm).l_nm for nm in col if nm]
        col_l.append(max(ls))
    centre = [0] * ncols
    run_of = {}
    for run in runs:
        for k, ci in enumerate(run.cols):
            run_of[(run.strip, ci)] = (run, k)
    diff_right = {"n": None, "p": None}     # right diffusion edge of the last run per strip
    edge = row["diff_edge"]
    vt_edge = row["vt_edge"] + r("lvtn.4b")  # lvt diffusion to the cell edge
    done: list[tuple[Run, int, int]] = []     # placed runs with their diffusion extents
    left_of: dict[int, int] = {}
    for ci in range(ncols):
        lo = 0
        if ci > 0:
            lo = centre[ci - 1] + pad_w + r("poly.2") + spread * 100   # contacts side by side
        for strip in "np":
            if (strip, ci) not in run_of:
                continue
            run, k = run_of[(strip, ci)]
            f = run.fets[k]
            half = f.l_nm // 2
            cls = _vt(f, t)
            if k == 0:      # a run starts: its diffusion begins end_len before the gate
                left = edge if diff_right[strip] is None else diff_right[strip] + r("difftap.3")
                if cls == "lvt":
                    left = max(left, vt_edge)
                for other, _, x1 in done:
                    gap = _diff_gap(_vt(other.fets[0], t), cls, other.strip == strip, t)
                    if gap is not None:
                        left = max(left, x1 + gap)
                lo = max(lo, left + end_len + half)
            else:
                prev = run.fets[k - 1]
                gap = mid_len if run.contacted[k] else r("poly.2")
                lo = max(lo, centre[run.cols[k - 1]] + prev.l_nm - prev.l_nm // 2 + gap + half
                         + spread * 100)
        step = 2 * t.grid                 # column centres on the router's 10 nm grid
        centre[ci] = -(-lo // step) * step
        for strip in "np":
            if (strip, ci) in run_of:
                run, k = run_of[(strip, ci)]
                f = run.fets[k]
                if k == 0:
                    left_of[id(run)] = centre[ci] - f.l_nm // 2 - end_len
                if k == len(run.fets) - 1:
                    diff_right[strip] = centre[ci] + f.l_nm - f.l_nm // 2 + end_len
                    done.append((run, left_of[id(run)], diff_right[strip]))
    # every pair of runs must keep its gap (a plan can interleave runs so that
    # no left-to-right packing satisfies it: then it is the plan that is wrong)
    for i, (ra, a0, a1) in enumerate(done):
        for rb, b0, b1 in done[i + 1:]:
            gap = _diff_gap(_vt(ra.fets[0], t), _vt(rb.fets[0], t), ra.strip == rb.strip, t)
            have = max(b0 - a1, a0 - b1)
            if gap is not None and have < gap:
                raise RuleError(f"{desc.name}: runs [{' '.join(f.name for f in ra.fets)}] and "
                                f"[{' '.join(f.name for f in rb.fets)}] are {have} nm apart, need "
                                f"{gap} nm (difftap.3 / lvtn.9 / lvtn.4b); change the column plan")
    used = max(x1 + (vt_edge if _vt(rr.fets[0], t) == "lvt" else edge) for rr, _, x1 in done)
    width = -(-used // t.site_width) * t.site_width
    shift = ((width - used) // 2) // (2 * t.grid) * (2 * t.grid)
    centre = [c + shift for c in centre]

    c = Canvas(t)
    shapes: list[NetShape] = []
    # bands and rails
    nx = row["nwell_x_ext"]
    c.rect("nwell", -nx, row["nwell_y"][0], width + nx, row["nwell_y"][1])
    c.rect("nsdm", 0, row["nsdm_y"][0], width, row["nsdm_y"][1])
    c.rect("psdm", 0, row["psdm_y"][0], width, row["psdm_y"][1])
    p_vts = {t.device(f.device).vt_layer for f in desc.fets if t.device(f.device).polarity == "p"}
    if p_vts == {"hvtp"}:
        c.rect("hvtp", 0, row["hvtp_y"][0], width, row["hvtp_y"][1])
    rw, lw = row["rail_width"], li_rail
    for net, y in (("VGND", 0), ("VPWR", H)):
        c.rect("met1", 0, y - rw // 2, width, y + rw // 2)
        li = c.rect("li1", 0, y - lw // 2, width, y + lw // 2)
        shapes.append(NetShape(net, li))
        shapes.append(NetShape(net, Rect("met1", 0, y - rw // 2, width, y + rw // 2)))
        mc = r("ct.1")
        for k in range(width // t.site_width):
            x = k * t.site_width + (t.site_width - mc) // 2
            x -= x % t.grid
            m = c.rect("mcon", x, y - mc // 2, x + mc, y + mc // 2 + mc % 2)
            shapes.append(NetShape(net, m))

    # strips
    gates: list[tuple[str, tuple[int, int, int, int]]] = []   # (transistor, gate rect)
    for run in runs:
        f0 = run.fets[0]
        w, l = f0.w_nm, f0.l_nm
        first = centre[run.cols[0]] - l // 2
        x0 = first - end_len
        gate_x = [centre[ci] - l // 2 - x0 for ci in run.cols]
        y0 = n_top - w if run.strip == "n" else p_bot
        win = (n_win_lo - y0, n_win_hi - y0) if run.strip == "n" else (p_win_lo - y0, p_win_hi - y0)
        body = "VNB" if run.strip == "n" else "VPB"
        for ci, gx, f in zip(run.cols, gate_x, run.fets):
            gates.append((f.name, (x0 + gx, y0, x0 + gx + l, y0 + w)))
        strip = fet_row(f0.device, w, l, [Gate(f.g, None) for f in run.fets], run.nets,
                        run.contacted, body=body, tech=t, who=f"{desc.name}/{f0.name}",
                        gate_x=gate_x, licon_window=win)
        strip.devices.clear()      # the netlist comes from the description, not from here
        # drop the strip's own implant/vt/nwell where the row bands cover them
        keep = []
        for rr in strip.rects:
            if rr.layer in ("nsdm", "psdm", "nwell"):
                continue
            if rr.layer == "hvtp" and p_vts == {"hvtp"}:
                continue
            keep.append(rr)
        strip.rects = keep
        c.place(strip, dx=x0, dy=y0, prefix=f"{run.strip}{run.cols[0]}.")
        for i, net in enumerate(run.nets):
            if run.contacted[i]:
                shapes.append(NetShape(net, c.port(f"{run.strip}{run.cols[0]}.sd{i}")))
    _merge_vt_layers(c, width, desc.name)
    # lvt layers must keep off the cell edges: a neighbour's hvtp may reach its
    # left/right edge and, in the flipped row above, the top edge (lvtn.9); in
    # the flipped row below only lvtn can come near, so half of lvtn.2 will do
    for rr in c.rects:
        if rr.layer != "lvtn":
            continue
        if rr.x0 < row["vt_edge"] or width - rr.x1 < row["vt_edge"]:
            raise RuleError(f"{desc.name}: lvtn comes {min(rr.x0, width - rr.x1)} nm from the "
                            f"cell edge, needs {row['vt_edge']} (lvtn.9 against a neighbour's hvtp)")
        if H - rr.y1 < row["vt_edge"]:
            raise RuleError(f"{desc.name}: lvtn comes {H - rr.y1} nm from the top edge, needs "
                            f"{row['vt_edge']} (lvtn.9 against the hvtp of a flipped row above): "
                            f"narrow the lvt pfet or split it into fingers")
        if rr.y0 < r("lvtn.2") // 2:
            raise RuleError(f"{desc.name}: lvtn comes {rr.y0} nm from the bottom edge, needs "
                            f"{r('lvtn.2') // 2} (lvtn.2 against the lvtn of a flipped row below): "
                            f"narrow the lvt nfet or split it into fingers")

    # gate columns: poly through the channel and one contact each
    endcap = r("poly.8")
    pads = []
    for ci, col in enumerate(desc.columns):
        n, p = col
        ls = [desc.fet(nm).l_nm for nm in col if nm]
        lmin = min(ls)
        cx = centre[ci]
        y_lo = n_top + endcap if n else pad_licon_y0 - r("licon.8")
        y_hi = p_bot - endcap if p else pad_licon_y0 + lc + r("licon.8")
        c.rect("poly", cx - lmin // 2, min(y_lo, pad_licon_y0 - r("licon.8")),
               cx - lmin // 2 + lmin, max(y_hi, pad_licon_y0 + lc + r("licon.8")))
        lx0 = cx - lc // 2
        lx0 -= lx0 % t.grid
        c.rect("licon", lx0, pad_licon_y0, lx0 + lc, pad_licon_y0 + lc)
        c.rect("poly", lx0 - r("licon.8a"), pad_licon_y0 - r("licon.8"),
               lx0 + lc + r("licon.8a"), pad_licon_y0 + lc + r("licon.8"))
        net = desc.fet(n or p).g
        li = c.rect("li1", lx0 - r("li.5"), pad_licon_y0, lx0 + lc + r("li.5"), pad_licon_y0 + lc)
        shapes.append(NetShape(net, li))
        pads.append(lx0)
    e = r("licon.15")
    c.rect("npc", min(pads) - e, pad_licon_y0 - e, max(pads) + lc + e, pad_licon_y0 + lc + e)

    # route every net with two or more pieces (negotiated congestion)
    base: dict[str, list[Rect]] = {}
    for s_ in shapes:
        if s_.rect.layer in ("li1", "met1"):
            base.setdefault(s_.net, []).append(s_.rect)
    for rail in ("VGND", "VPWR"):
        if rail in base:
            base[rail] = [x for x in base[rail] if x.layer == "li1"]
    # the router's grid passes through the centres of the channel contacts
    pad_cy = pad_licon_y0 + lc // 2
    gy0 = pad_cy - -(-(pad_cy + li_rail // 2) // (2 * t.grid)) * (2 * t.grid)
    router = MazeRouter(t, (0, gy0, width, H + li_rail // 2), list(shapes),
                        edge_margin={"li1": r("li.3") // 2, "met1": r("m1.2") // 2})
    # each signal pin gets one li1 shape as its port (inputs: a channel
    # contact; outputs: a source/drain column), with met1 kept clear around
    # its centre for the block router's via (mcon + m1.5 pad + m1.2)
    pin_shape = {}
    for p in desc.pins:
        if p.direction not in ("input", "output"):
            continue
        cands = [x for x in base.get(p.name, []) if x.layer == "li1"]
        if not cands:
            continue
        pads = [x for x in cands if x.y0 == pad_licon_y0]
        pick = max(pads or cands, key=lambda x: (x.w * x.h, -x.x0, -x.y0))
        pin_shape[p.name] = pick
        half = (r("ct.1") + 2 * r("m1.5")) // 2 + r("m1.2")
        cx, cy = pick.cx - pick.cx % t.grid, pick.cy - pick.cy % t.grid
        router.reserved.append((p.name, Rect("met1", cx - half, cy - half, cx + half, cy + half)))
    order = sorted(base, key=lambda n: (n not in ("VGND", "VPWR"), -len(base[n]), n))
    try:
        routes = router.route_all(base, order)
    except RouteError as ex:
        err = LayoutError(f"{desc.name} (spread {spread}): {ex}")
        for rs in getattr(ex, "routes", {}).values():
            for rr in rs:           # the last, conflicting, attempt: for a picture of the failure
                c.rect(rr.layer, rr.x0, rr.y0, rr.x1, rr.y1)
        err.canvas = c
        raise err from None
    by_net = {n: list(v) for n, v in base.items()}
    for n, rs in routes.items():
        for rr in rs:
            c.rect(rr.layer, rr.x0, rr.y0, rr.x1, rr.y1)
            if rr.layer in ("li1", "met1"):
                by_net[n].append(rr)
    for rr in fill_notches(by_net, t):
        c.rect(rr.layer, rr.x0, rr.y0, rr.x1, rr.y1)
    # every pin has at least one shape
    for p in desc.pins:
        if p.direction in ("input", "output") and p.name not in by_net:
            raise LayoutError(f"{desc.name}: pin {p.name} has no shape (no transistor uses it)")
    label_pins(c, desc, by_net, width, pin_shape)
    c.rect("prboundary", 0, 0, width, H)
    return RowLayout(c, width, H, by_net, {n: list(v) for n, v in routes.items()}, gates)


def _merge_vt_layers(c: Canvas, width: int, cell: str) -> None:
    """Join threshold-layer shapes closer than their spacing rule (lvtn.2,
    hvtp.2) into one shape, draw hvtp out to a cell edge it comes within
    vt_edge of (a neighbour's hvtp band may end there), and check that lvtn
    and hvtp keep lvtn.9 (0.38 um as layers) from each other."""
    import klayout.db as kdb
    from ..views.lef import _rects_of
    t = c.tech
    r = t.rule
    regions = {}
    for layer, space in (("lvtn", r("lvtn.2")), ("hvtp", r("hvtp.2"))):
        rs = [x for x in c.rects if x.layer == layer]
        if not rs:
            continue
        reg = kdb.Region()
        for x in rs:
            reg.insert(kdb.Box(x.x0, x.y0, x.x1, x.y1))
        reg.merge()
        h = space // 2
        closed = reg.sized(h).sized(-h) | reg          # gaps below `space` are filled
        if layer == "hvtp":
            edge = t.row["vt_edge"]
            grown = kdb.Region()
            for p in closed.each():
                b = p.bbox()
                x0 = 0 if b.left < edge else b.left
                x1 = width if width - b.right < edge else b.right
                grown.insert(kdb.Box(x0, b.bottom, x1, b.top))
            closed = (closed | grown).merged()
        regions[layer] = closed
        c.rects = [x for x in c.rects if x.layer != layer]
        for x0, y0, x1, y1 in _rects_of(closed):
            c.rect(layer, x0, y0, x1, y1)
    if "lvtn" in regions and "hvtp" in regions:
        bad = regions["lvtn"].separation_check(regions["hvtp"], r("lvtn.9"))
        touch = regions["lvtn"] & regions["hvtp"]
        if bad.count() or not touch.is_empty():
            raise RuleError(f"{cell}: lvtn and hvtp come closer than {r('lvtn.9')} nm "
                            f"(lvtn.9); change the column plan")


def fill_notches(by_net: dict[str, list[Rect]], tech: Tech) -> list[Rect]:
    """Fill gaps narrower than the spacing rule between shapes of one net.

    DRC spacing does not know nets: a wire that runs beside its own contact
    at less than the spacing leaves a notch.  The filler spans only the
    range where both shapes face each other, so it comes no nearer to any
    other net than the two shapes already are."""
    space = {"li1": tech.rule("li.3"), "met1": tech.rule("m1.2")}
    added: list[Rect] = []
    for net, rects in by_net.items():
        for _ in range(3):
            new = []
            for L in space:
                rs = [x for x in rects if x.layer == L]
                for i, a in enumerate(rs):
                    for b in rs[i + 1:]:
                        ox = min(a.x1, b.x1) - max(a.x0, b.x0)
                        oy = min(a.y1, b.y1) - max(a.y0, b.y0)
                        if oy > 0 and 0 < max(a.x0, b.x0) - min(a.x1, b.x1) < space[L]:
                            new.append(Rect(L, min(a.x1, b.x1), max(a.y0, b.y0),
                                            max(a.x0, b.x0), min(a.y1, b.y1)))
                        elif ox > 0 and 0 < max(a.y0, b.y0) - min(a.y1, b.y1) < space[L]:
                            new.append(Rect(L, max(a.x0, b.x0), min(a.y1, b.y1),
                                            min(a.x1, b.x1), max(a.y0, b.y0)))
            new = [x for x in new if x not in rects]
            if not new:
                break
            rects.extend(new)
            added.extend(new)
    return added


def label_pins(c: Canvas, desc: CellDesc, by_net: dict[str, list[Rect]], width: int,
               pin_shape: dict[str, Rect] | None = None) -> None:
    """Pin shapes and labels in the kit's manner: signals on li1, rails on
    met1, VPB on the nwell, VNB on the pwell (pin shapes, so a tap-less cell
    extracts with its six ports)."""
    t = c.tech
    H = t.row_height
    rw = t.row["rail_width"]
    for p in desc.pins:
        if p.direction in ("input", "output"):
            li = [x for x in by_net[p.name] if x.layer == "li1"] or by_net[p.name]
            best = (pin_shape or {}).get(p.name) or max(li, key=lambda x: (x.w * x.h, -x.x0, -x.y0))
            lay = best.layer
            c.rect(f"{lay}_pin", best.x0, best.y0, best.x1, best.y1)
            c.label(f"{lay}_label", p.name, best.cx - best.cx % t.grid, best.cy - best.cy % t.grid)
            c.add_port(p.name, best)
            # the rest of the pin's own li1/met1 is part of the port too (the
            # kit's abstracts do the same): as OBS it would block the block
            # router's via onto its own pin (DRT-0073); the first port stays
            # the labelled pin shape
            for x in by_net[p.name]:
                if x.layer in ("li1", "met1") and x != best:
                    c.add_port(p.name, x)
    s = t.rule("ct.1")
    x = (t.site_width - s) // 2
    x -= x % t.grid
    for name, y in (("VGND", 0), ("VPWR", H)):
        if any(p.name == name for p in desc.pins):
            rail = Rect("met1", 0, y - rw // 2, width, y + rw // 2)
            c.rect("met1_pin", rail.x0, rail.y0, rail.x1, rail.y1)
            c.label("met1_label", name, width // 2 - (width // 2) % t.grid, y)
            c.add_port(name, rail)
    for name, pin, lbl, y in (("VPB", "nwell_pin", "nwell_label", H),
                              ("VNB", "pwell_pin", "pwell_label", 0)):
        if any(p.name == name for p in desc.pins):
            c.rect(pin, x, y - s // 2, x + s, y + s // 2 + s % 2)
            c.label(lbl, name, x + s // 2 - (s // 2) % t.grid, y)
