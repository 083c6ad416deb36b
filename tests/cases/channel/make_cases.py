"""Write the channel-router test problems (tests/cases/channel/*.json).

Run from the repository root:  python tests/cases/channel/make_cases.py
Every case comes from a fixed seed, so the files are reproducible.  The
heldout_* cases were written before the router existed and were not looked at
while it was developed; dev_* cases are the ones the router was built on.
First run of the held-out cases (router with in-trunk jogs only):
heldout_plain and heldout_straps routed DRC- and connectivity-clean,
heldout_offset_ends failed with an unbroken vertical-constraint cycle.  The
router then learned jogs outside a trunk (found on dev_offset_dense and
random development seeds 1000-1199, not on the held-out cases), after which
all three route.

Coordinates are integer nm.  Pins sit on a column grid of 680 nm (2 x the
0.34 um bit-pitch unit).  Heights are given in nm; they were chosen from an
expected track pitch of 420 nm and a 545 nm margin at each side, with slack,
so the random cases are meant to fit (the unroutable one is made too low).
End pins give a track index (negative counts from the bottom track).
"""
from __future__ import annotations

import json
import random
from pathlib import Path

HERE = Path(__file__).resolve().parent
COL = 680          # column pitch of the pins
X_MARGIN = 1020    # first column from the channel's left end
PITCH_GUESS = 420
MARGIN_GUESS = 545


def height_for(tracks: int) -> int:
    return 2 * MARGIN_GUESS + (tracks - 1) * PITCH_GUESS


def random_case(name: str, seed: int, n_cols: int, n_nets: int, *, bottom_offset: int = 0,
                ends: int = 0, straps: bool = False, tracks: int | None = None,
                layers: tuple[str, str] = ("met2", "met3"), note: str = "") -> dict:
    rng = random.Random(seed)
    trunk, branch = layers
    cols = list(range(n_cols))
    skip: set[int] = set()
    strap_cols: list[int] = []
    if straps:                       # a vertical branch-layer strap across the channel
        mid = n_cols // 2
        skip = {mid - 1, mid, mid + 1}
        strap_cols = [mid]
    slots = [(s, c) for s in ("top", "bottom") for c in cols if c not in skip]
    rng.shuffle(slots)
    nets = [f"n{i}" for i in range(n_nets)]
    pins: list[dict] = []
    for net in nets:
        k = rng.choice((2, 2, 3, 3, 4))
        for _ in range(k):
            if not slots:
                break
            side, c = slots.pop()
            x = X_MARGIN + c * COL + (bottom_offset if side == "bottom" else 0)
            pins.append({"net": net, "side": side, "x": x, "layer": branch})
    # nets that got fewer than two pins are dropped (the pool ran dry)
    count = {}
    for p in pins:
        count[p["net"]] = count.get(p["net"], 0) + 1
    pins = [p for p in pins if count[p["net"]] >= 2]
    # end pins: nets with only bottom pins take bottom tracks, only top pins top tracks,
    # so a fixed track never fights the vertical constraints
    if ends:
        sides = {}
        for p in pins:
            sides.setdefault(p["net"], set()).add(p["side"])
        bottom_only = sorted(n for n, s in sides.items() if s == {"bottom"})
        top_only = sorted(n for n, s in sides.items() if s == {"top"})
        used_tracks = []
        for i in range(ends):
            pool, track = (bottom_only, -1 - len([t for t in used_tracks if t < 0])) if i % 2 == 0 \
                else (top_only, len([t for t in used_tracks if t >= 0]))
            if not pool:
                continue
            net = pool.pop(rng.randrange(len(pool)))
            used_tracks.append(track)
            end = rng.choice(("left", "right"))
            pins.append({"net": net, "side": end, "track": track, "layer": trunk})
    x1 = X_MARGIN * 2 + (n_cols - 1) * COL + bottom_offset
    n_tracks = tracks if tracks is not None else 3 * len({p["net"] for p in pins})
    h = height_for(n_tracks)
    keep_out = []
    if straps:
        # a horizontal trunk-layer strap along the middle, and a vertical branch-layer one
        ym = (h // 2) // 10 * 10
        keep_out.append({"net": "VPWR", "layer": trunk, "x0": 0, "y0": ym - 240, "x1": x1, "y1": ym + 240})
        for c in strap_cols:
            xc = X_MARGIN + c * COL
            keep_out.append({"net": "VGND", "layer": branch, "x0": xc - 240, "y0": 0, "x1": xc + 240, "y1": h})
    return {"name": name, "note": note, "seed": seed, "x0": 0, "x1": x1, "y_bottom": 0, "y_top": h,
            "trunk_layer": trunk, "branch_layer": branch, "pins": pins, "keep_out": keep_out,
            "expect": "routed"}


def cycle_case() -> dict:
    """a over b at the first column, b over c at the second, c over a at the
    third, in a channel with no room beside the three columns: no jog can
    break the cycle (every column is within a column pitch of the net's own
    pins), so the router must name a, b and c."""
    def p(net, side, c):
        return {"net": net, "side": side, "x": X_MARGIN + c * COL, "layer": "met3"}
    pins = [p("a", "top", 0), p("b", "bottom", 0), p("b", "top", 1), p("c", "bottom", 1),
            p("c", "top", 2), p("a", "bottom", 2)]
    return {"name": "dev_cycle", "note": "vertical-constraint cycle a-b-c with no room for a jog",
            "x0": 0, "x1": 2 * X_MARGIN + 2 * COL, "y_bottom": 0, "y_top": height_for(12),
            "trunk_layer": "met2", "branch_layer": "met3", "pins": pins, "keep_out": [],
            "expect": "error", "error_words": ["cyclic vertical constraint between nets a, b, c"]}


def unroutable_case() -> dict:
    """Eight nets that all cross the middle (density 8), top pins only (no
    vertical constraint), in a channel three tracks high."""
    pins = []
    for i in range(8):
        for c in (i, i + 8):
            pins.append({"net": f"w{i}", "side": "top", "x": X_MARGIN + c * COL, "layer": "met3"})
    return {"name": "dev_unroutable", "note": "density 8 in a channel of three tracks",
            "x0": 0, "x1": 2 * X_MARGIN + 15 * COL, "y_bottom": 0, "y_top": height_for(3),
            "trunk_layer": "met2", "branch_layer": "met3", "pins": pins, "keep_out": [],
            "expect": "error", "error_words": ["needs", "tracks", "holds 3", "density 8"]}


def write(case: dict) -> None:
    path = HERE / f"{case['name']}.json"
    tmp = path.with_suffix(".json.tmp")
    tmp.write_text(json.dumps(case, indent=1) + "\n")
    tmp.replace(path)


def cases() -> list[dict]:
    return [
        # held out: written before the router, not looked at during its development
        random_case("heldout_plain", 9101, 22, 14, note="held out: plain two-sided channel"),
        random_case("heldout_offset_ends", 9202, 18, 12, bottom_offset=340, ends=4,
                    note="held out: bottom pins offset by half a column, end pins"),
        random_case("heldout_straps", 9303, 20, 11, straps=True, ends=2,
                    note="held out: met2 strap along the middle, met3 strap across, end pins"),
        # development cases
        random_case("dev_plain", 17, 16, 10, note="development: plain two-sided channel"),
        random_case("dev_ends", 23, 14, 9, bottom_offset=340, ends=4,
                    note="development: offset bottom pins and end pins"),
        random_case("dev_straps", 31, 15, 8, straps=True,
                    note="development: supply straps on both routing layers"),
        random_case("dev_swapped_layers", 41, 12, 7, layers=("met3", "met2"),
                    note="development: trunks on met3, branches on met2"),
        random_case("dev_offset_dense", 1015, 17, 9, bottom_offset=340,
                    note="development: offset pins whose cycles need jogs outside a trunk"),
        unroutable_case(),
        cycle_case(),
    ]


def main() -> None:
    for case in cases():
        write(case)


if __name__ == "__main__":
    main()
