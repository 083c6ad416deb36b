"""The input vectors every N-bit adder bench of the project uses (the
reference block and the itsy-slice macro alike): import them from here.

- carry_chain_vectors: single-input changes whose carry ripples through all
  N bits, rising and falling, through both operands (ci->co, a0->s[N-1]);
- random_vectors: a fixed-seed random sequence of (a, b, ci);
- sim_vectors: carry chain first, then the random sequence (its first k
  vectors are the same for every k, so a short CI run is a prefix of the
  long comparison run);
- leakage_vectors: DC input states for leakage: every state when there are
  at most `count`, else all-zeros, all-ones, then the fixed-seed random ones.
"""
from __future__ import annotations

import random

WIDTH = 8
RANDOM_SEED = 20261216
LEAKAGE_SEED = 20261217
LEAKAGE_COUNT = 256


def carry_chain_vectors(n: int = WIDTH) -> list[dict]:
    m, half = (1 << n) - 1, (1 << (n - 1)) - 1
    seq = [(m, 0, 0), (m, 0, 1), (m, 0, 0),          # ci -> co through a = 1..1
           (0, m, 0), (0, m, 1), (0, m, 0),          # ci -> co through b = 1..1
           (0, half, 0), (1, half, 0), (0, half, 0)]  # a[0] -> s[n-1], 0..01 + 01..1
    return [{"a": a, "b": b, "ci": c} for a, b, c in seq]


def random_vectors(count: int, n: int = WIDTH, seed: int = RANDOM_SEED) -> list[dict]:
    rng = random.Random(seed)
    return [{"a": rng.getrandbits(n), "b": rng.getrandbits(n), "ci": rng.getrandbits(1)}
            for _ in range(count)]


def sim_vectors(n_random: int, n: int = WIDTH) -> list[dict]:
    return carry_chain_vectors(n) + random_vectors(n_random, n)


def leakage_vectors(n: int = WIDTH, count: int = LEAKAGE_COUNT, seed: int = LEAKAGE_SEED) -> list[dict]:
    if count < 2:
        raise ValueError(f"leakage needs at least all-zeros and all-ones, not {count} vector(s)")
    total = 1 << (2 * n + 1)
    if total <= count:
        return [{"a": k & ((1 << n) - 1), "b": (k >> n) & ((1 << n) - 1), "ci": k >> (2 * n)}
                for k in range(total)]
    m = (1 << n) - 1
    out = [{"a": 0, "b": 0, "ci": 0}, {"a": m, "b": m, "ci": 1}]
    seen = {(0, 0, 0), (m, m, 1)}
    rng = random.Random(seed)
    while len(out) < count:
        v = (rng.getrandbits(n), rng.getrandbits(n), rng.getrandbits(1))
        if v not in seen:
            seen.add(v)
            out.append({"a": v[0], "b": v[1], "ci": v[2]})
    return out
