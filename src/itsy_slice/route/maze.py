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
        self.g = tech.grid
        self.area = area
        self.shapes = list(shapes)
        self.width = {"li1": r("li.1"), "met1": r("m1.1")}
        self.space = {"li1": r("li.3"), "met1": r("m1.2")}
        self.mcon = r("ct.1")
        self.mcon_space = r("ct.2")
        self.m1_pad = r("ct.1") + 2 * r("m1.5")
        self.edge_margin = edge_margin or {}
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
        via |= wire["li1"] | wire["met1"]
        return {"li1": wire["li1"], "met1": wire["met1"], "via": via}

    def _points_in(self, rect: Rect) -> tuple[slice, slice]:
        """Centre points whose wire square lies inside `rect`."""
        x0, y0, _, _ = self.area
        h = self.width[rect.layer] // 2
        g = self.g
        i0 = -(-(rect.x0 + h - x0) // g)
        i1 = (rect.x1 - h - x0) // g
        j0 = -(-(rect.y0 + h - y0) // g)
        j1 = (rect.y1 - h - y0) // g
        return slice(max(i0, 0), min(i1, self.nx - 1) + 1), slice(max(j0, 0), min(j1, self.ny - 1) + 1)

    # -- search -------------------------------------------------------------
    def route(self, net: str, terminals: list[Rect], via_cost: int = 60,
              bend_cost: int = 12, met1_cost: int = 2) -> list[Rect]:
        """Connect the terminals (li1/met1 rects of `net`); return new shapes."""
        if len(terminals) < 2:
            return []
        blk = self._blocked(net)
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

    def _astar(self, net, tree, goal, blk, via_cost, bend_cost, met1_cost, targets):
        x0, y0, _, _ = self.area
        g = self.g
        free = np.stack([~blk["li1"], ~blk["met1"]])
        free |= tree | goal
        via_ok = ~blk["via"]
        tb = [((t.x0 - x0) // g, (t.y0 - y0) // g, (t.x1 - x0) // g, (t.y1 - y0) // g) for t in targets]

        def h(i, j):
            best = None
            for a, b, c, d in tb:
                dx = a - i if i < a else (i - c if i > c else 0)
                dy = b - j if j < b else (j - d if j > d else 0)
                v = dx + dy
                best = v if best is None or v < best else best
            return best

        start = np.argwhere(tree)
        openq = []
        cost = {}
        prev = {}
        for L, i, j in start:
            s = (int(L), int(i), int(j), -1)
            cost[s] = 0
            heapq.heappush(openq, (h(i, j), 0, s))
        nx, ny = self.nx, self.ny
        steps = ((1, 0), (-1, 0), (0, 1), (0, -1))
        while openq:
            f, c, s = heapq.heappop(openq)
            if cost.get(s, 1 << 60) < c:
                continue
            L, i, j, d = s
            if goal[L, i, j] and not tree[L, i, j]:
                path = [(L, i, j)]
                while s in prev:
                    s = prev[s]
                    path.append((s[0], s[1], s[2]))
                path.reverse()
                # drop leading points that are already on the tree
                while len(path) > 1 and tree[path[1]]:
                    path.pop(0)
                return path
            unit = 1 if L == 0 else met1_cost
            for k, (di, dj) in enumerate(steps):
                a, b = i + di, j + dj
                if 0 <= a < nx and 0 <= b < ny and free[L, a, b]:
                    nc = c + unit + (bend_cost if d not in (-1, k) else 0)
                    ns = (L, a, b, k)
                    if nc < cost.get(ns, 1 << 60):
                        cost[ns] = nc
                        prev[ns] = s
                        heapq.heappush(openq, (nc + h(a, b), nc, ns))
            if via_ok[i, j] or (tree[0, i, j] and tree[1, i, j]):
                L2 = 1 - L
                if free[L2, i, j]:
                    nc = c + via_cost
                    ns = (L2, i, j, -1)
                    if nc < cost.get(ns, 1 << 60):
                        cost[ns] = nc
                        prev[ns] = s
                        heapq.heappush(openq, (nc + h(i, j), nc, ns))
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
