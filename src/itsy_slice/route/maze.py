"""A small grid maze router for the inside of a cell (li1 and met1, mcon vias).

Wires are centre lines on a 5 nm grid; a point on a layer stands for a
square of the layer's wire width.  A point is free for a net when every
shape of *other* nets on that layer is at least the layer's spacing away
from the square (obstacles are painted into numpy masks grown by spacing +
half width, so the check is exact for Manhattan shapes and conservative at
corners).  Each net is grown as a tree: A* from the tree to the nearest
unconnected terminal, with costs for length, bends and vias.  A net that
cannot be routed raises RouteError naming it; nothing is half-drawn.
"""
from __future__ import annotations

import heapq
from dataclasses import dataclass

import numpy as np

from ..primitives.canvas import Rect
from ..tech import Tech

LAYERS = ("li1", "met1")


class RouteError(RuntimeError):
    pass


@dataclass(frozen=True)
class NetShape:
    net: str
    rect: Rect


class MazeRouter:
    def __init__(self, tech: Tech, area: tuple[int, int, int, int],
                 shapes: list[NetShape], edge_margin: dict[str, int] | None = None):
        """`area` (x0, y0, x1, y1) in nm bounds the routing; `shapes` are the
        drawn li1/met1/mcon shapes with their nets (obstacles and terminals).
        `edge_margin[layer]` keeps wires that far from the area's left/right edges."""
        r = tech.rule
        self.t = tech
        self.g = 2 * tech.grid          # 10 nm: a quarter of the nodes of the 5 nm grid
        self.area = area
        self.shapes = list(shapes)
        self.width = {"li1": r("li.1"), "met1": r("m1.1")}
        self.space = {"li1": r("li.3"), "met1": r("m1.2")}
        self.mcon = r("ct.1")
        self.mcon_space = r("ct.2")
        self.m1_pad = r("ct.1") + 2 * r("m1.5")
        self.edge_margin = edge_margin or {}
        self.reserved: list[tuple[str, Rect]] = []   # (net, met1 keep-out for the others)
        x0, y0, x1, y1 = area
        self.nx = (x1 - x0) // self.g + 1
        self.ny = (y1 - y0) // self.g + 1

    # -- masks --------------------------------------------------------------
    def _paint(self, mask: np.ndarray, rect: Rect, grow: int) -> None:
        """Mark the centre points whose distance to `rect` is < grow (open)."""
        x0, y0, _, _ = self.area
        g = self.g
        i0 = max(0, -(-(rect.x0 - grow - x0) // g) + (1 if (rect.x0 - grow - x0) % g == 0 else 0))
        i1 = min(self.nx - 1, (rect.x1 + grow - x0 - 1) // g)
        j0 = max(0, -(-(rect.y0 - grow - y0) // g) + (1 if (rect.y0 - grow - y0) % g == 0 else 0))
        j1 = min(self.ny - 1, (rect.y1 + grow - y0 - 1) // g)
        if i0 <= i1 and j0 <= j1:
            mask[i0:i1 + 1, j0:j1 + 1] = True

    def _blocked(self, net: str) -> dict[str, np.ndarray]:
        wire = {L: np.zeros((self.nx, self.ny), bool) for L in LAYERS}
        via = np.zeros((self.nx, self.ny), bool)
        for s in self.shapes:
            if s.net == net:
                continue
            L = s.rect.layer
            if L in LAYERS:
                self._paint(wire[L], s.rect, self.space[L] + self.width[L] // 2)
                if L == "li1":
                    self._paint(via, s.rect, self.space[L] + self.mcon // 2)
                else:
                    self._paint(via, s.rect, self.space[L] + self.m1_pad // 2)
            elif L == "mcon":
                self._paint(via, s.rect, self.mcon_space + self.mcon // 2)
        # keep clear of the left/right edges of the area
        for L in LAYERS:
            m = self.edge_margin.get(L, 0) + self.width[L] // 2
            k = -(-m // self.g)
            wire[L][:k, :] = True
            wire[L][self.nx - k:, :] = True
        m = self.edge_margin.get("met1", 0) + self.m1_pad // 2
        k = -(-m // self.g)
        via[:k, :] = True
        via[self.nx - k:, :] = True
        # pin access: met1 around another net's pin access point stays free,
        # so a block router can land a via on that pin
        for owner, rect in self.reserved:
            if owner != net:
                self._paint(wire["met1"], rect, self.width["met1"] // 2)
                self._paint(via, rect, self.m1_pad // 2)
        via |= wire["li1"] | wire["met1"]
        return {"li1": wire["li1"], "met1": wire["met1"], "via": via}

    def _points_in(self, rect: Rect) -> tuple[slice, slice]:
        """Centre points whose wire square lies inside `rect`."""
        x0, y0, _, _ = self.area
        g = self.g
        h = self.width[rect.layer] // 2 - (g - self.t.grid)   # a wire may overhang by < one step
        i0 = -(-(rect.x0 + h - x0) // g)
        i1 = (rect.x1 - h - x0) // g
        j0 = -(-(rect.y0 + h - y0) // g)
        j1 = (rect.y1 - h - y0) // g
        return slice(max(i0, 0), min(i1, self.nx - 1) + 1), slice(max(j0, 0), min(j1, self.ny - 1) + 1)

    # -- search -------------------------------------------------------------
    def route(self, net: str, terminals: list[Rect], via_cost: int = 30,
              bend_cost: int = 6, met1_cost: int = 2, keep_clear: list[Rect] = (),
              clear_cost: int = 6) -> list[Rect]:
        """Connect the terminals (li1/met1 rects of `net`); return new shapes.
        `keep_clear` are terminals of nets not yet routed: met1 over them
        costs `clear_cost` more per step, so their via access stays open."""
        if len(terminals) < 2:
            return []
        blk = self._blocked(net)
        pen = np.zeros((self.nx, self.ny), bool)
        for rect in keep_clear:
            self._paint(pen, rect, self.m1_pad // 2 + self.space["met1"] + self.width["met1"] // 2)
        self._pen = pen
        self._clear_cost = clear_cost
        lid = {L: k for k, L in enumerate(LAYERS)}
        term_masks = []
        for rect in terminals:
            if rect.layer not in LAYERS:
                raise RouteError(f"net {net}: terminal on {rect.layer} is not routable (li1/met1 only)")
            m = np.zeros((2, self.nx, self.ny), bool)
            si, sj = self._points_in(rect)
            m[lid[rect.layer], si, sj] = True
            m[lid[rect.layer]] &= ~blk[rect.layer] | True   # a net may always use its own pins
            if not m.any():
                raise RouteError(f"net {net}: terminal {rect} is narrower than a wire")
            term_masks.append(m)
        tree = term_masks[0].copy()
        left = list(range(1, len(terminals)))
        new_rects: list[Rect] = []
        while left:
            goal = np.zeros_like(tree)
            for k in left:
                goal |= term_masks[k]
            path = self._astar(net, tree, goal, blk, via_cost, bend_cost, met1_cost,
                               [terminals[k] for k in left])
            if path is None:
                names = ", ".join(str(terminals[k]) for k in left)
                raise RouteError(f"net {net}: no route to {names}")
            for (L, i, j) in path:
                tree[L, i, j] = True
            reached = [k for k in left if any(term_masks[k][L, i, j] for (L, i, j) in path[-1:])]
            if not reached:
                reached = [k for k in left if any(term_masks[k][p] for p in path)]
            left = [k for k in left if k not in reached]
            new_rects += self._rects(path)
        self.shapes += [NetShape(net, r) for r in new_rects]
        return new_rects

    # -- negotiated congestion (PathFinder) over all nets ----------------------
    def route_all(self, nets: dict[str, list[Rect]], order: list[str] | None = None,
                  max_iter: int = 12, via_cost: int = 30, bend_cost: int = 6,
                  met1_cost: int = 2) -> dict[str, list[Rect]]:
        """Route every net; wires of different nets may overlap while the
        negotiation runs (at a growing price), never in the result.  Raises
        RouteError naming the nets still in conflict after max_iter rounds."""
        order = order or sorted(nets, key=lambda n: (-len(nets[n]), n))
        order = [n for n in order if len(nets[n]) > 1]
        hard = {n: self._blocked(n) for n in order}
        hist = {L: np.zeros((self.nx, self.ny)) for L in ("li1", "met1", "via")}
        routes: dict[str, list[Rect]] = {n: [] for n in order}
        pres = 0.5
        for it in range(max_iter):
            for net in order:
                soft = self._soft(routes, net)
                self._soft_now = soft
                self._hist = hist
                self._pres = pres
                try:
                    routes[net] = self._route_net(net, nets[net], hard[net], via_cost,
                                                  bend_cost, met1_cost)
                finally:
                    self._soft_now = None
            bad = self._conflicts(routes)
            if not bad:
                for n in order:
                    self.shapes += [NetShape(n, r) for r in routes[n]]
                return routes
            for n in bad:
                soft = self._soft(routes, n)
                for L in hist:
                    own = np.zeros((self.nx, self.ny), bool)
                    for r in routes[n]:
                        if (L == "via" and r.layer == "mcon") or r.layer == L:
                            self._paint(own, r, 1)
                    hist[L] += 0.5 * (own & (soft[L] > 0))
            pres *= 1.6
        err = RouteError("nets " + ", ".join(sorted(bad)) + f" still conflict after {max_iter} rounds")
        err.routes = routes
        raise err

    def _soft(self, routes, net):
        """How many other nets' routed wires forbid each point (per layer)."""
        soft = {L: np.zeros((self.nx, self.ny), np.int16) for L in ("li1", "met1", "via")}
        for other, rects in routes.items():
            if other == net:
                continue
            m = {L: np.zeros((self.nx, self.ny), bool) for L in soft}
            for r in rects:
                if r.layer in LAYERS:
                    self._paint(m[r.layer], r, self.space[r.layer] + self.width[r.layer] // 2)
                    pad = self.mcon // 2 if r.layer == "li1" else self.m1_pad // 2
                    self._paint(m["via"], r, self.space[r.layer] + pad)
                elif r.layer == "mcon":
                    self._paint(m["via"], r, self.mcon_space + self.mcon // 2)
            for L in soft:
                soft[L] += m[L]
        return soft

    def _conflicts(self, routes) -> set[str]:
        bad = set()
        for net, rects in routes.items():
            soft = self._soft(routes, net)
            for r in rects:
                L = "via" if r.layer == "mcon" else r.layer
                if L not in soft:
                    continue
                # test the wire's centre points against the other nets' areas
                shrink = (self.mcon // 2) if L == "via" else self.width[L] // 2
                core = Rect(r.layer, r.x0 + shrink, r.y0 + shrink, r.x1 - shrink, r.y1 - shrink)
                m = np.zeros((self.nx, self.ny), bool)
                self._paint(m, core, 1)
                if (soft[L] & m).any() if soft[L].dtype == bool else (soft[L][m] > 0).any():
                    bad.add(net)
                    break
        return bad

    def _route_net(self, net, terminals, blk, via_cost, bend_cost, met1_cost) -> list[Rect]:
        lid = {L: k for k, L in enumerate(LAYERS)}
        masks = []
        for rect in terminals:
            if rect.layer not in LAYERS:
                raise RouteError(f"net {net}: terminal on {rect.layer} is not routable (li1/met1 only)")
            m = np.zeros((2, self.nx, self.ny), bool)
            si, sj = self._points_in(rect)
            m[lid[rect.layer], si, sj] = True
            if not m.any():
                raise RouteError(f"net {net}: terminal {rect} is narrower than a wire")
            masks.append(m)
        self._pen = np.zeros((self.nx, self.ny), bool)
        self._clear_cost = 0
        # the net's own mcons: a new via may sit on one, never beside one (ct.2)
        own = [s.rect for s in self.shapes if s.net == net and s.rect.layer == "mcon"]
        self._own_vias = own
        tree = masks[0].copy()
        left = list(range(1, len(terminals)))
        out: list[Rect] = []
        while left:
            goal = np.zeros_like(tree)
            for k in left:
                goal |= masks[k]
            path = self._astar(net, tree, goal, blk, via_cost, bend_cost, met1_cost,
                               [terminals[k] for k in left])
            if path is None:
                raise RouteError(f"net {net}: no route to " +
                                 ", ".join(str(terminals[k]) for k in left))
            for p in path:
                tree[p] = True
            left = [k for k in left if not any(masks[k][p] for p in path)]
            new_rects = self._rects(path)
            self._own_vias = self._own_vias + [x for x in new_rects if x.layer == "mcon"]
            out += new_rects
        return out

    def _astar(self, net, tree, goal, blk, via_cost, bend_cost, met1_cost, targets):
        """A* over (layer, i, j, direction); flat Python lists for speed."""
        x0, y0, _, _ = self.area
        g = self.g
        nx, ny = self.nx, self.ny
        pen = self._pen
        clear_cost = self._clear_cost
        soft = getattr(self, "_soft_now", None)
        free = np.stack([~blk["li1"], ~blk["met1"]])
        free |= tree | goal
        cost_arr = np.zeros((2, nx, ny), np.int64)
        cost_arr[0] += 1
        cost_arr[1] += met1_cost + clear_cost * pen
        via_arr = np.full((nx, ny), via_cost, np.int64)
        if soft is not None:
            pres, hist = self._pres, self._hist
            cost_arr[0] += (10 * (hist["li1"] + pres * soft["li1"])).astype(np.int64)
            cost_arr[1] += (10 * (hist["met1"] + pres * soft["met1"])).astype(np.int64)
            via_arr += (30 * (hist["via"] + pres * soft["via"])).astype(np.int64)
        via_ok = (~blk["via"]) | (tree[0] & tree[1])
        via_ok &= free[0] & free[1]
        near_own = np.zeros((nx, ny), bool)
        for m in getattr(self, "_own_vias", []):
            self._paint(near_own, m, self.mcon_space + self.mcon // 2)
        for m in getattr(self, "_own_vias", []):      # exactly on an own via is fine
            i, j = (m.cx - x0) // g, (m.cy - y0) // g
            if 0 <= i < nx and 0 <= j < ny and (m.cx - x0) % g == 0 and (m.cy - y0) % g == 0:
                near_own[i, j] = False
        via_ok &= ~near_own
        FREE = free.ravel().tolist()
        COST = cost_arr.ravel().tolist()
        VIA = np.where(via_ok, via_arr, -1).ravel().tolist()
        GOAL = (goal & ~tree).ravel().tolist()
        plane = nx * ny
        tb = [((t.x0 - x0) // g, (t.y0 - y0) // g, (t.x1 - x0) // g, (t.y1 - y0) // g) for t in targets]
        W = 1.5          # weighted A*: a little longer paths, far fewer expansions

        def h(i, j):
            best = 1 << 30
            for a, b, c, d in tb:
                dx = a - i if i < a else (i - c if i > c else 0)
                dy = b - j if j < b else (j - d if j > d else 0)
                if dx + dy < best:
                    best = dx + dy
            return W * best

        mc, msp = self.mcon, self.mcon_space

        def too_close_to_own_via(st, i, j, limit=80):
            """A via of this same path within ct.2 of (i, j)? Walk back the
            path (prev pointers) a bounded number of steps."""
            k = 0
            cur = st
            while cur in prev and k < limit:
                p = prev[cur]
                if (p // 5) // plane != (cur // 5) // plane:      # a layer change: a via
                    _, rem2 = divmod(p // 5, plane)
                    a, b = divmod(rem2, ny)
                    ex = max(abs(a - i) * g - mc, 0)
                    ey = max(abs(b - j) * g - mc, 0)
                    if (a, b) != (i, j) and ex * ex + ey * ey < msp * msp:
                        return True
                cur = p
                k += 1
            return False

        heappush, heappop = heapq.heappush, heapq.heappop
        openq = []
        best = {}
        prev = {}
        for L, i, j in np.argwhere(tree):
            idx = (int(L) * nx + int(i)) * ny + int(j)
            st = idx * 5 + 4
            best[st] = 0
            heappush(openq, (h(int(i), int(j)), 0, st))
        # neighbour offsets in the flat index, with the bounds they need
        while openq:
            f, c, st = heappop(openq)
            if best.get(st, 1 << 60) < c:
                continue
            idx, d = divmod(st, 5)
            if GOAL[idx]:
                path = []
                while True:
                    L, rem = divmod(idx, plane)
                    i, j = divmod(rem, ny)
                    path.append((L, i, j))
                    if st not in prev:
                        break
                    st = prev[st]
                    idx = st // 5
                path.reverse()
                while len(path) > 1 and tree[path[1]]:
                    path.pop(0)
                return path
            L, rem = divmod(idx, plane)
            i, j = divmod(rem, ny)
            for k, (a, b, nidx) in enumerate(((i + 1, j, idx + ny), (i - 1, j, idx - ny),
                                              (i, j + 1, idx + 1), (i, j - 1, idx - 1))):
                if 0 <= a < nx and 0 <= b < ny and FREE[nidx]:
                    nc = c + COST[nidx] + (bend_cost if d != 4 and d != k else 0)
                    ns = nidx * 5 + k
                    if nc < best.get(ns, 1 << 60):
                        best[ns] = nc
                        prev[ns] = st
                        heappush(openq, (nc + h(a, b), nc, ns))
            v = VIA[rem]
            if v >= 0 and too_close_to_own_via(st, i, j):
                v = -1
            if v >= 0:
                nidx = idx + plane if L == 0 else idx - plane
                nc = c + v
                ns = nidx * 5 + 4
                if nc < best.get(ns, 1 << 60):
                    best[ns] = nc
                    prev[ns] = st
                    heappush(openq, (nc + h(i, j), nc, ns))
        return None

    def _rects(self, path) -> list[Rect]:
        """Straight runs to rectangles; layer changes to mcon + pads."""
        x0, y0, _, _ = self.area
        g = self.g
        out: list[Rect] = []
        run = [path[0]]

        def flush(run):
            L = LAYERS[run[0][0]]
            h = self.width[L] // 2
            xs = [x0 + p[1] * g for p in run]
            ys = [y0 + p[2] * g for p in run]
            out.append(Rect(L, min(xs) - h, min(ys) - h, max(xs) + h, max(ys) + h))

        for p in path[1:]:
            q = run[-1]
            if p[0] != q[0]:                      # via at (q.i, q.j)
                flush(run)
                cx, cy = x0 + q[1] * g, y0 + q[2] * g
                m, pad = self.mcon // 2, self.m1_pad // 2
                out.append(Rect("mcon", cx - m, cy - m, cx + m, cy + m))
                out.append(Rect("li1", cx - m, cy - m, cx + m, cy + m))
                out.append(Rect("met1", cx - pad, cy - pad, cx + pad, cy + pad))
                run = [p]
                continue
            straight = len(run) < 2 or (run[-1][1] - run[-2][1], run[-1][2] - run[-2][2]) == (p[1] - q[1], p[2] - q[2])
            if straight:
                run.append(p)
            else:
                flush(run)
                run = [q, p]
        flush(run)
        return out
