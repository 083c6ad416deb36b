"""A grid maze router over li1, met1 and met2 (mcon and via), for the slice.

The in-cell router (maze.py) joins the pieces of a net inside one row cell
on li1/met1.  A slice places several row cells side by side and joins their
pins, the carry stubs on its top/bottom edges and the strap drops; it needs
a third layer (met2) to cross the cells' own li1/met1 wiring.  This module
is that router; it shares the method of maze.py and none of its code, so the
signed-off cells are untouched.

Method.  Wire centre lines on a 10 nm grid.  A point on a layer stands for a
square of the layer's wire width; a via stands for its cut and a square pad
on each of its two metals.  Shapes of other nets are painted into numpy
masks grown by spacing + half the wire (or pad) size, so a free point is
free by the rule, exactly for Manhattan shapes and conservatively at
corners.  Cuts keep their own spacing from every other cut of the same kind
(own net included, unless they coincide).  Each net is a list of *groups*
(shapes already joined, e.g. all li1/met1 of one cell net); the net grows as
a tree by A* from the tree to the nearest group not yet reached.  All nets
are routed together with negotiated congestion (PathFinder): overlaps of
different nets are allowed while the negotiation runs, at a price that grows
each round, never in the result.  The A* of a net runs inside a window
around its groups (grown step by step if no path is found there), which
keeps the search small on a wide slice.  A net that cannot be routed raises
RouteError naming it; nothing is half-drawn.
"""
from __future__ import annotations

import heapq
from dataclasses import dataclass

import numpy as np

from ..primitives.canvas import Rect
from ..tech import Tech

LAYERS = ("li1", "met1", "met2")
CUTS = ("mcon", "via")           # CUTS[k] joins LAYERS[k] and LAYERS[k + 1]


class RouteError(RuntimeError):
    pass


@dataclass(frozen=True)
class NetShape:
    net: str
    rect: Rect


@dataclass(frozen=True)
class ViaKind:
    cut: str
    size: int          # cut edge
    space: int         # cut to cut of the same kind
    pad_lo: int        # square pad on the lower metal
    pad_hi: int        # square pad on the upper metal


def via_kinds(tech: Tech) -> list[ViaKind]:
    r = tech.rule
    # square pads: the larger of the two enclosures on all four sides, so
    # both the "all sides" and the "two opposite sides" rules hold
    mcon = ViaKind("mcon", r("ct.1"), r("ct.2"), r("ct.1") + 2 * r("ct.4"),
                   r("ct.1") + 2 * max(r("m1.4"), r("m1.5")))
    via = ViaKind("via", r("via.1a"), r("via.2"), r("via.1a") + 2 * max(r("via.4a"), r("via.5a")),
                  r("via.1a") + 2 * max(r("m2.4"), r("m2.5")))
    return [mcon, via]


class Maze3:
    def __init__(self, tech: Tech, area: tuple[int, int, int, int], shapes: list[NetShape],
                 margin: dict[str, tuple[int, int]] | None = None, window: int = 2500):
        """`area` (x0, y0, x1, y1) nm bounds the routing.  `shapes` are all
        drawn li1/met1/met2 and mcon/via shapes with their nets (obstacles and
        terminals; a net named "" is an obstacle to every net).
        `margin[layer] = (mx, my)`: no wire edge of that layer comes nearer
        than mx to the left/right and my to the bottom/top of the area
        (terminals excepted).  `window`: first search margin around a net (nm)."""
        r = tech.rule
        self.t = tech
        self.g = 2 * tech.grid
        self.area = area
        self.shapes = list(shapes)
        self.width = {"li1": r("li.1"), "met1": r("m1.1"), "met2": r("m2.1")}
        self.space = {"li1": r("li.3"), "met1": r("m1.2"), "met2": r("m2.2")}
        self.vias = via_kinds(tech)
        self.margin = margin or {}
        self.window = window
        x0, y0, x1, y1 = area
        self.nx = (x1 - x0) // self.g + 1
        self.ny = (y1 - y0) // self.g + 1

    # -- painting -------------------------------------------------------------
    def _paint(self, mask: np.ndarray, rect: Rect, grow: int) -> None:
        """Mark centre points whose square distance to `rect` is < grow."""
        x0, y0, _, _ = self.area
        g = self.g
        a = rect.x0 - grow - x0
        i0 = max(0, a // g + 1)
        i1 = min(self.nx - 1, (rect.x1 + grow - x0 - 1) // g)
        b = rect.y0 - grow - y0
        j0 = max(0, b // g + 1)
        j1 = min(self.ny - 1, (rect.y1 + grow - y0 - 1) // g)
        if i0 <= i1 and j0 <= j1:
            mask[i0:i1 + 1, j0:j1 + 1] = True

    def _edge_block(self, mask: np.ndarray, half: int, layer: str) -> None:
        mx, my = self.margin.get(layer, (0, 0))
        kx, ky = -(-(mx + half) // self.g), -(-(my + half) // self.g)
        if kx:
            mask[:kx, :] = True
            mask[self.nx - kx:, :] = True
        if ky:
            mask[:, :ky] = True
            mask[:, self.ny - ky:] = True

    def _masks(self, rects_by_net, net: str):
        """Hard obstacles of `net`: wire masks per layer, via masks per cut."""
        nx, ny = self.nx, self.ny
        wire = {L: np.zeros((nx, ny), bool) for L in LAYERS}
        pad = [[np.zeros((nx, ny), bool), np.zeros((nx, ny), bool)] for _ in self.vias]
        cut = [np.zeros((nx, ny), bool) for _ in self.vias]
        for other, rects in rects_by_net.items():
            for rc in rects:
                L = rc.layer
                if other == net and other != "":
                    continue
                if L in LAYERS:
                    k = LAYERS.index(L)
                    self._paint(wire[L], rc, self.space[L] + self.width[L] // 2)
                    for v, vk in enumerate(self.vias):
                        if v == k:
                            self._paint(pad[v][0], rc, self.space[L] + vk.pad_lo // 2)
                        if v + 1 == k:
                            self._paint(pad[v][1], rc, self.space[L] + vk.pad_hi // 2)
        for other, rects in rects_by_net.items():
            if other == net and other != "":
                continue            # own cuts: see _own_cut_ok
            for rc in rects:
                for v, vk in enumerate(self.vias):
                    if rc.layer == vk.cut:
                        self._paint(cut[v], rc, vk.space + vk.size // 2)
        for L in LAYERS:
            self._edge_block(wire[L], self.width[L] // 2, L)
        via = []
        for v, vk in enumerate(self.vias):
            lo, hi = LAYERS[v], LAYERS[v + 1]
            self._edge_block(pad[v][0], vk.pad_lo // 2, lo)
            self._edge_block(pad[v][1], vk.pad_hi // 2, hi)
            via.append(pad[v][0] | pad[v][1] | wire[lo] | wire[hi])
        return wire, via, cut

    def _own_cut_ok(self, rects, v: int) -> np.ndarray:
        """Points where a cut of kind v keeps its spacing from the net's own
        cuts of that kind (or sits exactly on one)."""
        vk = self.vias[v]
        near = np.zeros((self.nx, self.ny), bool)
        exact = []
        x0, y0, _, _ = self.area
        for rc in rects:
            if rc.layer == vk.cut:
                self._paint(near, rc, vk.space + vk.size // 2)
                if (rc.cx - x0) % self.g == 0 and (rc.cy - y0) % self.g == 0:
                    exact.append(((rc.cx - x0) // self.g, (rc.cy - y0) // self.g))
        for i, j in exact:
            if 0 <= i < self.nx and 0 <= j < self.ny:
                near[i, j] = False
        return ~near

    def _points_in(self, rect: Rect) -> tuple[slice, slice]:
        """Centre points whose wire square lies inside `rect` (a wire may
        overhang by less than one grid step, 5 nm, on the 10 nm grid)."""
        x0, y0, _, _ = self.area
        g = self.g
        h = self.width[rect.layer] // 2 - (g - self.t.grid)
        i0 = -(-(rect.x0 + h - x0) // g)
        i1 = (rect.x1 - h - x0) // g
        j0 = -(-(rect.y0 + h - y0) // g)
        j1 = (rect.y1 - h - y0) // g
        return slice(max(i0, 0), min(i1, self.nx - 1) + 1), slice(max(j0, 0), min(j1, self.ny - 1) + 1)

    def _group_mask(self, net: str, group: list[Rect]) -> np.ndarray:
        m = np.zeros((len(LAYERS), self.nx, self.ny), bool)
        for rc in group:
            if rc.layer not in LAYERS:
                continue
            si, sj = self._points_in(rc)
            m[LAYERS.index(rc.layer), si, sj] = True
        if not m.any():
            raise RouteError(f"net {net}: terminal group {group} holds no point a wire can use "
                             f"(each needs a li1/met1/met2 shape at least one wire wide)")
        return m

    # -- one net ------------------------------------------------------------------
    def _route_net(self, net, groups, hard, soft, hist, pres, costs):
        wire, via, cut = hard
        masks = [self._group_mask(net, g) for g in groups]
        tree = masks[0].copy()
        left = list(range(1, len(groups)))
        own = [rc for g in groups for rc in g] + self._base.get(net, [])
        out: list[Rect] = []
        while left:
            goal = np.zeros_like(tree)
            for k in left:
                goal |= masks[k]
            path = None
            win = self.window
            while path is None:
                box = self._box(tree | goal, win)
                path = self._astar(box, tree, goal, wire, via, cut, own + out, soft, hist, pres,
                                   costs)
                if path is None:
                    if box == (0, 0, self.nx, self.ny):
                        break
                    win = 1 << 40       # the whole area next
            if path is None:
                raise RouteError(f"net {net}: no route to its group(s) " +
                                 "; ".join(str(groups[k][0]) for k in left))
            for p in path:
                tree[p] = True
            left = [k for k in left if not any(masks[k][p] for p in path)]
            out += self._rects(path)
        return out

    def _box(self, m: np.ndarray, win: int):
        any_ij = m.any(axis=0)
        ii = np.nonzero(any_ij.any(axis=1))[0]
        jj = np.nonzero(any_ij.any(axis=0))[0]
        k = win // self.g
        return (max(0, int(ii[0]) - k), max(0, int(jj[0]) - k),
                min(self.nx, int(ii[-1]) + k + 1), min(self.ny, int(jj[-1]) + k + 1))

    def _astar(self, box, tree, goal, wire, via, cut, own_rects, soft, hist, pres, costs):
        """A* over (layer, i, j, orientation of the last step: along x, along y,
        or none after a via) inside `box`."""
        i0, j0, i1, j1 = box
        w, h = i1 - i0, j1 - j0
        nl = len(LAYERS)
        sl = (slice(i0, i1), slice(j0, j1))
        tr = tree[:, i0:i1, j0:j1]
        go = goal[:, i0:i1, j0:j1]
        free = np.stack([~wire[L][sl] for L in LAYERS]) | tr | go
        cost = np.zeros((nl, w, h), np.int64)
        for k, L in enumerate(LAYERS):
            cost[k] += costs["layer"][L]
            extra = hist[L][sl] + (pres * soft[L][sl] if soft is not None else 0)
            cost[k] += (3 * extra).astype(np.int64)
        vias = []
        via_ok = []
        for v in range(len(self.vias)):
            ok = (~via[v][sl] | (tr[v] & tr[v + 1])) & free[v] & free[v + 1]
            ok &= ~cut[v][sl] | (tr[v] & tr[v + 1])
            ok &= self._own_cut_ok(own_rects, v)[sl]
            vc = np.full((w, h), costs["via"], np.int64)
            extra = hist[CUTS[v]][sl] + (pres * soft[CUTS[v]][sl] if soft is not None else 0)
            vc += (10 * extra).astype(np.int64)
            vias.append(np.where(ok, vc, -1).ravel().tolist())
            via_ok.append(ok)
        # heuristic: distance to the goal on a coarse grid that sees the hard
        # obstacles (a block is open if any of its points is); where the coarse
        # grid cannot reach the goal, no fine path can either, so those states
        # are never expanded, and a net with no path fails at once
        hc = coarse_distance(free, via_ok, go, COARSE, costs["via"] // COARSE)
        if not np.isfinite(hc[tr]).any():
            return None
        HL = np.where(np.isfinite(hc), 2.0 * hc, -1.0).ravel().tolist()
        FREE = free.ravel().tolist()
        COST = cost.ravel().tolist()
        GOAL = (go & ~tr).ravel().tolist()
        plane = w * h
        bend = costs["bend"]

        openq = []
        best = {}
        prev = {}
        for L, i, j in np.argwhere(tr):
            idx = (int(L) * w + int(i)) * h + int(j)
            if HL[idx] < 0:
                continue
            st = idx * 3 + 2
            best[st] = 0
            heapq.heappush(openq, (HL[idx], 0, st))
        push, pop = heapq.heappush, heapq.heappop
        while openq:
            f, c, st = pop(openq)
            if best.get(st, 1 << 60) < c:
                continue
            idx, d = divmod(st, 3)
            if GOAL[idx]:
                path = []
                while True:
                    L, rem = divmod(idx, plane)
                    i, j = divmod(rem, h)
                    path.append((L, i + i0, j + j0))
                    if st not in prev:
                        break
                    st = prev[st]
                    idx = st // 3
                path.reverse()
                while len(path) > 1 and tree[path[1]]:
                    path.pop(0)
                return path
            L, rem = divmod(idx, plane)
            i, j = divmod(rem, h)
            for k, a, b, nidx in ((0, i + 1, j, idx + h), (0, i - 1, j, idx - h),
                                  (1, i, j + 1, idx + 1), (1, i, j - 1, idx - 1)):
                if 0 <= a < w and 0 <= b < h and FREE[nidx] and HL[nidx] >= 0:
                    nc = c + COST[nidx] + (bend if d != 2 and d != k else 0)
                    ns = nidx * 3 + k
                    if nc < best.get(ns, 1 << 60):
                        best[ns] = nc
                        prev[ns] = st
                        push(openq, (nc + HL[nidx], nc, ns))
            for v, up in ((L, True), (L - 1, False)):
                if v < 0 or v >= len(self.vias):
                    continue
                vc = vias[v][rem]
                if vc < 0:
                    continue
                nidx = idx + plane if up else idx - plane
                if HL[nidx] < 0:
                    continue
                nc = c + vc
                ns = nidx * 3 + 2
                if nc < best.get(ns, 1 << 60):
                    best[ns] = nc
                    prev[ns] = st
                    push(openq, (nc + HL[nidx], nc, ns))
        return None

    def _rects(self, path) -> list[Rect]:
        """Straight runs to wire rectangles; layer changes to cut + two pads."""
        x0, y0, _, _ = self.area
        g = self.g
        out: list[Rect] = []

        def flush(run):
            L = LAYERS[run[0][0]]
            hw = self.width[L] // 2
            xs = [x0 + p[1] * g for p in run]
            ys = [y0 + p[2] * g for p in run]
            out.append(Rect(L, min(xs) - hw, min(ys) - hw, max(xs) + hw, max(ys) + hw))

        run = [path[0]]
        for p in path[1:]:
            q = run[-1]
            if p[0] != q[0]:
                flush(run)
                v = min(p[0], q[0])
                vk = self.vias[v]
                cx, cy = x0 + q[1] * g, y0 + q[2] * g
                s, a, b = vk.size // 2, vk.pad_lo // 2, vk.pad_hi // 2
                out.append(Rect(vk.cut, cx - s, cy - s, cx + s, cy + s))
                out.append(Rect(LAYERS[v], cx - a, cy - a, cx + a, cy + a))
                out.append(Rect(LAYERS[v + 1], cx - b, cy - b, cx + b, cy + b))
                run = [p]
                continue
            if len(run) < 2 or (run[-1][1] - run[-2][1], run[-1][2] - run[-2][2]) == \
                    (p[1] - q[1], p[2] - q[2]):
                run.append(p)
            else:
                flush(run)
                run = [q, p]
        flush(run)
        return out

    # -- all nets (negotiated congestion) ------------------------------------------
    def _soft(self, routes: dict, net: str) -> dict:
        """For each point, how many other nets' current routes forbid it."""
        keys = list(LAYERS) + list(CUTS)
        soft = {k: np.zeros((self.nx, self.ny), np.int16) for k in keys}
        for other, rects in routes.items():
            if other == net:
                continue
            m = {k: np.zeros((self.nx, self.ny), bool) for k in keys}
            for rc in rects:
                if rc.layer in LAYERS:
                    k = LAYERS.index(rc.layer)
                    self._paint(m[rc.layer], rc, self.space[rc.layer] + self.width[rc.layer] // 2)
                    for v, vk in enumerate(self.vias):
                        if v == k:
                            self._paint(m[vk.cut], rc, self.space[rc.layer] + vk.pad_lo // 2)
                        if v + 1 == k:
                            self._paint(m[vk.cut], rc, self.space[rc.layer] + vk.pad_hi // 2)
                for vk in self.vias:
                    if rc.layer == vk.cut:
                        self._paint(m[vk.cut], rc, vk.space + vk.size // 2)
            for k in keys:
                soft[k] += m[k]
        return soft

    def _conflicts(self, routes: dict) -> set[str]:
        bad = set()
        for net, rects in routes.items():
            soft = self._soft(routes, net)
            for rc in rects:
                if rc.layer in LAYERS:
                    s = self.width[rc.layer] // 2
                    key = rc.layer
                elif rc.layer in CUTS:
                    s = self.vias[CUTS.index(rc.layer)].size // 2
                    key = rc.layer
                else:
                    continue
                core = Rect(rc.layer, rc.x0 + s, rc.y0 + s, rc.x1 - s, rc.y1 - s)
                m = np.zeros((self.nx, self.ny), bool)
                self._paint(m, core, 1)
                if (soft[key][m] > 0).any():
                    bad.add(net)
                    break
        return bad

    def route_all(self, nets: dict[str, list[list[Rect]]], order: list[str] | None = None,
                  max_iter: int = 12, via_cost: int = 30, bend_cost: int = 6,
                  layer_cost: dict[str, int] | None = None, log=None) -> dict[str, list[Rect]]:
        """Route every net given as groups of already-joined shapes; return the
        new shapes per net.

        Nets are routed one after the other, each with the nets already routed
        as hard obstacles.  A net that finds no path is routed once more with
        the routed nets as a price instead of a wall; the nets its path runs
        over are ripped up and queued after it (rip-up and reroute).  Raises
        RouteError naming the nets left unrouted after max_iter passes."""
        costs = {"via": via_cost, "bend": bend_cost,
                 "layer": layer_cost or {"li1": 3, "met1": 2, "met2": 1}}
        order = [n for n in (order or sorted(nets)) if len(nets[n]) > 1]
        base: dict[str, list[Rect]] = {}
        for s in self.shapes:
            base.setdefault(s.net, []).append(s.rect)
        self._base = base
        keys = list(LAYERS) + list(CUTS)
        hist = {k: np.zeros((self.nx, self.ny)) for k in keys}
        routes: dict[str, list[Rect]] = {}
        queue = list(order)
        for it in range(max_iter):
            failed = []
            for net in queue:
                obst = {n: list(rs) for n, rs in base.items()}
                for other, rs in routes.items():
                    if other != net:
                        obst.setdefault(other, []).extend(rs)
                groups = [list(g) for g in nets[net]]
                try:
                    routes[net] = self._route_net(net, groups, self._masks(obst, net), None,
                                                  hist, 0, costs)
                except RouteError:
                    failed.append(net)
            if log:
                log(f"  router pass {it + 1}: {len(queue) - len(failed)}/{len(queue)} routed"
                    + (f", blocked: {failed}" if failed else ""))
            if not failed:
                self.shapes += [NetShape(n, rc) for n in order for rc in routes[n]]
                return {n: routes[n] for n in order}
            # rip up whatever the blocked nets would have to cross
            queue = []
            for net in failed:
                soft = self._soft(routes, net)
                groups = [list(g) for g in nets[net]]
                path = self._route_net(net, groups, self._masks(base, net), soft, hist, 4, costs)
                rip = set()
                for other, rs in routes.items():
                    probe = {other: rs, net: path}
                    if net in self._conflicts(probe):
                        rip.add(other)
                for other in sorted(rip):
                    del routes[other]
                for k in keys:                    # remember where the fight was
                    m = np.zeros((self.nx, self.ny), bool)
                    for rc in path:
                        if rc.layer == k:
                            self._paint(m, rc, 1)
                    hist[k] += m
                queue += [net] + sorted(rip)
            queue = list(dict.fromkeys(queue + [n for n in order if n not in routes]))
        err = RouteError("nets " + ", ".join(sorted(set(queue))) +
                         f" still unrouted after {max_iter} passes")
        err.routes = routes
        raise err


COARSE = 8          # grid points per coarse block of the heuristic (80 nm)


def coarse_distance(free: np.ndarray, via_ok: list[np.ndarray], goal: np.ndarray, k: int,
                    via_steps: int) -> np.ndarray:
    """Fine-grid lower bound (in steps) of the distance to `goal`, from a
    Dijkstra on blocks of k x k points: a block is open on a layer if any of
    its points is, a via may change layer in a block if it may at any of its
    points.  inf where the goal cannot be reached.  Shapes (layers, w, h)."""
    nl, w, h = free.shape
    W2, H2 = -(-w // k), -(-h // k)

    def blocks(a):
        p = np.zeros(a.shape[:-2] + (W2 * k, H2 * k), bool)
        p[..., :w, :h] = a
        return p.reshape(a.shape[:-2] + (W2, k, H2, k)).any(axis=(-3, -1))

    cf = blocks(free)
    cv = [blocks(v) for v in via_ok]
    cg = blocks(goal)
    dist = np.full((nl, W2, H2), np.inf)
    heap = []
    for L, I, J in np.argwhere(cg & cf):
        dist[L, I, J] = 0
        heap.append((0, int(L), int(I), int(J)))
    heapq.heapify(heap)
    CF = cf.tolist()
    CV = [v.tolist() for v in cv]
    D = dist.tolist()
    while heap:
        d, L, I, J = heapq.heappop(heap)
        if d > D[L][I][J]:
            continue
        nb = [(L, I + 1, J, 1), (L, I - 1, J, 1), (L, I, J + 1, 1), (L, I, J - 1, 1)]
        if L > 0 and CV[L - 1][I][J]:
            nb.append((L - 1, I, J, via_steps))
        if L < nl - 1 and CV[L][I][J]:
            nb.append((L + 1, I, J, via_steps))
        for L2, I2, J2, c in nb:
            if 0 <= I2 < W2 and 0 <= J2 < H2 and CF[L2][I2][J2] and d + c < D[L2][I2][J2]:
                D[L2][I2][J2] = d + c
                heapq.heappush(heap, (d + c, L2, I2, J2))
    dist = np.array(D)
    # one block less than the block distance, in fine steps: a lower bound
    fine = np.maximum(dist - 1, 0) * k
    return np.repeat(np.repeat(fine, k, axis=1), k, axis=2)[:, :w, :h]


def l1_distance(goal: np.ndarray) -> np.ndarray:
    """L1 distance (grid steps) of every point to the nearest True point of
    `goal` (2D), by one pass along each axis in each direction."""
    w, h = goal.shape
    d = np.where(goal, 0, 1 << 28).astype(np.int64)
    for i in range(1, w):
        np.minimum(d[i], d[i - 1] + 1, out=d[i])
    for i in range(w - 2, -1, -1):
        np.minimum(d[i], d[i + 1] + 1, out=d[i])
    for j in range(1, h):
        np.minimum(d[:, j], d[:, j - 1] + 1, out=d[:, j])
    for j in range(h - 2, -1, -1):
        np.minimum(d[:, j], d[:, j + 1] + 1, out=d[:, j])
    return d


def fill_notches(by_net: dict[str, list[Rect]], tech: Tech) -> list[Rect]:
    """Fill gaps narrower than the spacing rule between facing shapes of one
    net on li1/met1/met2 (DRC spacing does not know nets).  The filler spans
    only where the two shapes face each other."""
    space = {"li1": tech.rule("li.3"), "met1": tech.rule("m1.2"), "met2": tech.rule("m2.2")}
    added: list[Rect] = []
    for net, rects in by_net.items():
        if net == "":
            continue
        for _ in range(4):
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
            new = [x for x in set(new) if x not in rects]
            if not new:
                break
            rects.extend(new)
            added.extend(new)
    return added


def repair_same_net(by_net: dict[str, list[Rect]], tech: Tech, rounds: int = 3) -> list[Rect]:
    """Mend what joining shapes of one net can leave on li1/met1/met2: a neck
    narrower than the width rule where two shapes overlap at a corner, or a
    gap narrower than the spacing rule between them (corner to corner).
    A neck gets a square of the rule width centred on it; a gap is filled.
    A patch that would come within spacing of another net is not drawn and
    is reported in the RouteError, never waived."""
    import klayout.db as kdb
    r = tech.rule
    rules = {"li1": (r("li.1"), r("li.3")), "met1": (r("m1.1"), r("m1.2")),
             "met2": (r("m2.1"), r("m2.2"))}
    g = tech.grid
    added: list[Rect] = []

    def region(rects):
        reg = kdb.Region()
        for x in rects:
            reg.insert(kdb.Box(x.x0, x.y0, x.x1, x.y1))
        return reg.merged()

    for _ in range(rounds):
        new = []
        for L, (wmin, smin) in rules.items():
            for net, rects in by_net.items():
                if net == "":
                    continue
                own = [x for x in rects if x.layer == L]
                if not own:
                    continue
                reg = region(own)
                others = region([x for n, rs in by_net.items() if n != net for x in rs if x.layer == L])
                patches = []
                for ep in reg.width_check(wmin).each():
                    b = ep.bbox()
                    cx, cy = (b.left + b.right) // 2, (b.bottom + b.top) // 2
                    h = wmin // 2
                    x0, y0 = (cx - h) // g * g, (cy - h) // g * g
                    patches.append(Rect(L, x0, y0, x0 + 2 * h, y0 + 2 * h))
                for ep in reg.space_check(smin).each():
                    b = ep.bbox()
                    if b.width() > 0 and b.height() > 0:
                        patches.append(Rect(L, b.left // g * g, b.bottom // g * g,
                                            -(-b.right // g) * g, -(-b.top // g) * g))
                for p in patches:
                    pr = region([p])
                    if not pr.separation_check(others, smin).is_empty() or not (pr & others).is_empty():
                        raise RouteError(f"net {net}: a {L} {'neck' if p.w == wmin else 'gap'} at "
                                         f"({p.x0 / 1000:.3f}, {p.y0 / 1000:.3f}) um cannot be mended "
                                         f"without coming within {smin} nm of another net")
                    if p not in rects:
                        rects.append(p)
                        new.append(p)
        if not new:
            break
        added += new
    return added
