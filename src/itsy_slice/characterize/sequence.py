"""Input sequences: every ordered transition u -> v between distinct vectors.

The complete directed graph on the 2^n vectors has in-degree = out-degree,
so an Eulerian circuit exists: one walk that takes each ordered pair exactly
once, 2^n(2^n - 1) steps, and returns to its start. One transient run that
follows it measures every transition with no extra "return" steps.
"""
from __future__ import annotations

from .spec import all_vectors


def transitions(n: int) -> list[tuple[tuple[int, ...], tuple[int, ...]]]:
    """All ordered pairs (u, v), u != v, of n-bit input vectors: 12 for n=2, 56 for n=3."""
    vecs = all_vectors(n)
    return [(u, v) for u in vecs for v in vecs if u != v]


def euler_walk(n: int) -> list[tuple[int, ...]]:
    """Vectors to visit, start first, so that consecutive pairs are each ordered pair once.

    Hierholzer's algorithm; deterministic. Length is 2^n(2^n - 1) + 1.
    """
    vecs = all_vectors(n)
    if len(vecs) < 2:
        raise ValueError("need at least one input")
    unused = {u: [v for v in reversed(vecs) if v != u] for u in vecs}
    stack, walk = [vecs[0]], []
    while stack:
        u = stack[-1]
        if unused[u]:
            stack.append(unused[u].pop())
        else:
            walk.append(stack.pop())
    walk.reverse()
    steps = list(zip(walk, walk[1:]))
    assert len(steps) == len(set(steps)) == len(vecs) * (len(vecs) - 1), "Euler walk incomplete"
    return walk
