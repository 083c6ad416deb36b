"""python -m itsy_slice.secondbench: every cell of every committed Liberty file at every corner
through the second bench; writes reports/second_bench.json and .md (what agrees, what does not).

Exit status: the number of (cell, corner) pairs with an entry off its tolerance (0: all agree).
One line of progress per finished pair; runs side by side in --jobs processes (one ngspice
thread each).
"""
from __future__ import annotations

import argparse
import hashlib
import json
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from .. import simsetup as sim
from .check import LEAK_FLOOR_NW, TOLERANCE
from .libread import read
from .run import REPO, check_cell, corner_of

RECORD = REPO / "reports" / "second_bench.json"
REPORT = REPO / "reports" / "second_bench.md"
WORK = REPO / "build" / "second_bench" / "cli"
LEAKAGE = ("leakage_power", "cell_leakage_power")


def liberty_files() -> list[Path]:
    return sorted((REPO / "lib").glob("*/liberty/*.lib"))


def liberty_hash(path) -> str:
    """What a result was compared with: the Liberty file's text (a record for an older file is stale)."""
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def tasks(corners: list[str], cells: list[str] | None) -> list[tuple[Path, str]]:
    out = []
    for f in liberty_files():
        lib = read(f)
        if corner_of(lib) in corners:
            out += [(f, c) for c in lib.cells if not cells or c in cells]
    return out


def _one(task):
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    lib, cell = task
    t0 = time.time()
    res = check_cell(lib, cell, WORK / cell)
    worst, under_floor = {}, 0
    for r in res.rows:
        if not (isinstance(r.liberty, float) and r.measured):
            continue
        if r.entry in LEAKAGE and TOLERANCE[r.entry] * abs(r.measured) < LEAK_FLOOR_NW:
            under_floor += 1    # judged by the 1 pW floor: a relative error says nothing there
            continue
        worst[r.entry] = max(worst.get(r.entry, 0.0), abs(r.liberty - r.measured) / abs(r.measured))
    points = {f"{i}->{o}": {"slew_ns": p.slew_ns, "load_pf": p.load_pf, "rule": p.rule, "candidates": p.candidates}
              for (i, o), p in sorted(res.points.items())}
    return {"liberty": str(Path(lib).relative_to(REPO)), "liberty_sha256": liberty_hash(lib),
            "cell": cell, "corner": res.corner,
            "entries": len(res.rows), "off": [r.line() for r in res.bad], "points": points,
            "worst_rel_error": {k: round(v, 5) for k, v in sorted(worst.items())},
            "leakage_under_floor": under_floor,
            "seconds": round(time.time() - t0, 1)}


def markdown(rec: dict) -> str:
    rows = ["# Every Liberty entry against the second bench", "",
            "Written by `python -m itsy_slice.secondbench` (src/itsy_slice/secondbench: its own Liberty reader, "
            "deck, sources, loads and `.meas`; nothing of characterize/). Each cell's Magic rc extraction at the "
            "Liberty's corner; one point per arc drawn with a fixed seed where rise and fall differ by more than "
            "15 %. Tolerances: " + ", ".join(f"{k} {v:.0%}" for k, v in TOLERANCE.items()) + " (leakage: or 1 pW). "
            "Worst relative errors; leakage states whose 10 % is below 1 pW are judged by that floor and "
            "counted in the last column instead.",
            "", "| cell | corner | entries | off | worst delay/transition | worst power | worst capacitance | "
            "worst leakage | leakage states under 1 pW |", "|---|---|---|---|---|---|---|---|---|"]
    for r in rec["results"]:
        w = r["worst_rel_error"]

        def worst(*keys):
            vals = [w[k] for k in keys if k in w]
            return f"{100 * max(vals):.2f} %" if vals else "-"
        rows.append(f"| {r['cell']} | {r['corner']} | {r['entries']} | {len(r['off'])} | "
                    f"{worst('cell_rise', 'cell_fall', 'rise_transition', 'fall_transition')} | "
                    f"{worst('rise_power', 'fall_power')} | "
                    f"{worst('capacitance', 'rise_capacitance', 'fall_capacitance')} | "
                    f"{worst('leakage_power', 'cell_leakage_power')} | {r['leakage_under_floor']} |")
    off = [line for r in rec["results"] for line in r["off"]]
    rows += ["", f"Entries off their tolerance: {len(off)}."] + [f"- {line}" for line in off]
    other = [(r["cell"], r["corner"], arc, p) for r in rec["results"] for arc, p in r["points"].items()
             if not p["rule"].startswith("delays and transitions")]
    rows += ["", "Points: one per arc, drawn with a fixed seed from the table points where delays and transitions "
             "rise/fall differ by more than 15 % and both internal energies are at least 10 % of C Vdd^2/2. "
             f"Arcs where no point meets that, and the rule their point was drawn by ({len(other)}):"]
    rows += [f"- {c} {k} {arc}: slew {p['slew_ns']:g} ns, load {p['load_pf']:g} pF; {p['rule']} "
             f"({p['candidates']} candidates)" for c, k, arc, p in other] or ["- none"]
    return "\n".join(rows) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m itsy_slice.secondbench", description=__doc__.splitlines()[0])
    ap.add_argument("--corners", nargs="+", default=list(sim.CORNERS), choices=list(sim.CORNERS))
    ap.add_argument("--cells", nargs="+", default=None)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--no-record", action="store_true", help="print only; leave reports/ as it is")
    a = ap.parse_args(argv)
    todo = tasks(a.corners, a.cells)
    results, t0 = [], time.time()
    with ProcessPoolExecutor(max_workers=max(1, a.jobs)) as pool:
        futs = {pool.submit(_one, t): t for t in todo}
        for k, fut in enumerate(as_completed(futs), 1):
            r = fut.result()
            results.append(r)
            print(f"[{k}/{len(todo)}] {r['cell']} {r['corner']}: {r['entries']} entries, {len(r['off'])} off "
                  f"({r['seconds']} s; {time.time() - t0:.0f} s elapsed)", flush=True)
            for line in r["off"]:
                print("    " + line, flush=True)
    results.sort(key=lambda r: (r["liberty"], r["cell"]))
    if not a.no_record and a.cells is None and set(a.corners) == set(sim.CORNERS):
        rec = {"written_by": "python -m itsy_slice.secondbench", "results": results}
        RECORD.write_text(json.dumps(rec, indent=1) + "\n")
        REPORT.write_text(markdown(rec))
        print(f"wrote {RECORD.relative_to(REPO)}, {REPORT.relative_to(REPO)}")
    return sum(1 for r in results if r["off"])


if __name__ == "__main__":
    sys.exit(main())
