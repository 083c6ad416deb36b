"""Sizing sweep of every SDPL and CMOS gate: power-delay Pareto front, minimum-PDP size.

    python -m itsy_slice.characterize.sweep [--gates ...] [--jobs N]      # sweep (pre-layout)
    python -m itsy_slice.characterize.sweep --confirm                     # chosen sizes on the extraction

Each grid point is the gate's description with its transistor sizes replaced
(topology untouched), simulated on the paper's bench (measures.py: kit inv_1
drivers, one kit inv_1 load, tt, 1.80 V, 25 C) from its CDL netlist, pre-layout.
The CDL gets the source/drain areas and perimeters the extraction of our layouts
gives an unshared contacted diffusion (DIFF_EXT um beyond the gate), so wider
devices pay their junction capacitance; wiring capacitance is not modelled, which
is what --confirm measures on the Magic extraction.

Power of a point: Ptot = Pleak + ALPHA * F_CLK * Esw (Pleak: mean static power over
all 2^n vectors; Esw: mean cell switching energy over all 2^n(2^n-1) transitions).
Delay: the largest single-input 50-50 delay. PDP = Ptot * delay. The front is the
set of points no other point beats in both Ptot and delay; the default size is
the front's minimum-PDP point, and the fastest front point is offered as a second
drive when it is at least FAST_GAIN faster.

Outputs: reports/sweeps/<gate>.csv (every point, front and choice marked),
reports/sweeps/<gate>.png, reports/sweeps/summary.json, and with --confirm
reports/sweeps/confirm.csv.
"""
from __future__ import annotations

import argparse
import csv
import io
import itertools
import json
import os
import re
import time
from dataclasses import replace
from pathlib import Path

from . import bench
from .measures import ENERGY_SETTLE_FRACTION, measure_many
from .spec import CharacterizationError
from .ourlib import REPO, logic_cells, spec_for, truth_table

OUT = REPO / "reports" / "sweeps"
WORK = REPO / "build" / "sweep"
ALPHA, F_CLK = 0.1, 200e6            # switching activity and clock of the power figure (alpha*f = 20 MHz)
FAST_GAIN = 0.15                     # a second drive is offered when the front has a point this much faster
DIFF_EXT = 0.285                     # um of contacted diffusion beyond the gate (our extracted layouts)
CORNER, LOAD = "tt", "inv"
SLOW_HOLD = 3

# SDPL: one size per (role, polarity), the L of the lvt logic devices swept with the widths.
SDPL_L = (0.35, 0.5, 0.75, 1.0)
SDPL_LOGIC_W = ((0.42, 0.42), (0.42, 0.55), (0.5, 0.67))    # (WNL, WPL) um, all within ROW_FIT
SDPL_RESTORE_W = ((0.42, 0.42), (0.65, 0.65))        # (WNR, WPR) um, L 0.15
# CMOS: nfet_01v8 and pfet_01v8_hvt at L 0.15, W per finger (inv_2 keeps its 2 fingers).
CMOS_WN = (0.42, 0.65, 0.8)
# WP 1.12 um drew, but failed the kit's hvtp.3 and Magic's difftap.3 beside the tap cell: 1.0 is the
# widest single-finger pfet the row takes (more fingers would change the cell's column plan)
CMOS_WP = (0.42, 0.65, 0.84, 1.0)
# Widest single-finger device of each size parameter that the 2.72 um row takes (um). lvt: a wider
# nfet/pfet brings lvtn within reach of the flipped rows above and below (stacked-row DRC);
# 0.65 / 0.84 um lvt logic devices drew but failed it. More fingers would change the column plan.
ROW_FIT = {"WNL": 0.515, "WPL": 0.675, "WNR": 0.8, "WPR": 1.0, "WN": 0.8, "WP": 1.0}


def grid(desc) -> list[dict]:
    """The sweep points of a gate: dicts of size parameters (um), each within ROW_FIT."""
    if desc.family == "sdpl":
        pts = [{"LL": ll, "WNL": wn, "WPL": wp, "WNR": rn, "WPR": rp, "LR": 0.15}
               for (wn, wp), (rn, rp), ll in itertools.product(SDPL_LOGIC_W, SDPL_RESTORE_W, SDPL_L)]
    elif desc.family == "cmos":
        pts = [{"WN": wn, "WP": wp, "L": 0.15} for wn, wp in itertools.product(CMOS_WN, CMOS_WP)]
    else:
        raise ValueError(f"{desc.name}: no sweep grid for family {desc.family!r}")
    for pt in pts:
        bad = {k: v for k, v in pt.items() if k in ROW_FIT and v > ROW_FIT[k] + 1e-9}
        if bad:
            raise ValueError(f"{desc.name}: sweep point {pt} has {bad}, wider than the row takes {ROW_FIT}")
    return pts


def sizes_of(desc) -> dict:
    """The size parameters the description holds now (inverse of resized)."""
    out = {}
    for f in desc.fets:
        for key, val in _keys(desc, f).items():
            w = f.w if key.startswith("W") else f.l
            if key in out and abs(out[key] - w) > 1e-9:
                raise ValueError(f"{desc.name}: {f.name} has {key}={w}, another device {out[key]}: "
                                 "the sweep assumes one size per role and polarity")
            out[key] = w
    return out


def _keys(desc, f) -> dict:
    pol = "N" if f.device.startswith("nfet") else "P"
    if desc.family == "sdpl":
        tag = "L" if f.role == "logic" else "R"
        return {f"W{pol}{tag}": f.w, f"L{tag}": f.l}
    return {f"W{pol}": f.w, "L": f.l}


def resized(desc, point: dict):
    """`desc` with every transistor's W and L set from `point` by role and polarity."""
    fets = []
    for f in desc.fets:
        keys = list(_keys(desc, f))
        fets.append(replace(f, w=point[keys[0]], l=point[keys[1]]))
    new = replace(desc, fets=tuple(fets))
    new.validate()
    return new


def cdl_with_diffusion(desc) -> str:
    """desc.cdl() with as/ad/ps/pd of an unshared contacted diffusion on every device."""
    def add(m):
        w = float(m.group(1))
        a, p = w * DIFF_EXT, 2 * (w + DIFF_EXT)
        return f"{m.group(0)} ad={a:.5g} as={a:.5g} pd={p:.5g} ps={p:.5g}"
    return re.sub(r"w=([0-9.]+) l=[0-9.]+", add, desc.cdl())


def power(m) -> float:
    return m.leakage_avg + ALPHA * F_CLK * m.energy_avg


def pareto(rows: list[dict]) -> list[dict]:
    """Rows not dominated in (ptot, delay) by any other row."""
    return [r for r in rows if not any(
        (o["ptot_nw"] <= r["ptot_nw"] and o["delay_ps"] <= r["delay_ps"]) and
        (o["ptot_nw"] < r["ptot_nw"] or o["delay_ps"] < r["delay_ps"]) for o in rows)]


CACHE = WORK / "cache"


def _cache_key(spec) -> str:
    """Same netlist text, pins, function, corner, load and bench timing: same measurement."""
    import hashlib
    h = hashlib.sha1()
    for path in spec.netlists:
        h.update(Path(path).read_bytes())
    h.update(repr((spec.subckt, spec.inputs, spec.outputs, sorted(spec.table.items()), CORNER, LOAD,
                   bench.Timing(), SLOW_HOLD, bench.CORNERS[CORNER], ENERGY_SETTLE_FRACTION)).encode())
    return h.hexdigest()


def measure_cached(specs, jobs: int, workdir: str, progress=print) -> dict:
    """measure_slow_aware for the points not in build/sweep/cache; {(name, corner): CellMeasures}.

    A re-run of the sweep with unchanged netlists (e.g. `make` again) measures nothing."""
    from .measures import CellMeasures
    CACHE.mkdir(parents=True, exist_ok=True)
    res, todo = {}, []
    for s in specs:
        f = CACHE / f"{_cache_key(s)}.json"
        if f.exists():
            d = json.loads(f.read_text())
            d["cell"] = s.name
            res[(s.name, CORNER)] = CellMeasures(**d)
        else:
            todo.append(s)
    if len(res):
        progress(f"{len(res)} of {len(specs)} points from the cache (build/sweep/cache)")
    if todo:
        new = measure_slow_aware(todo, jobs, workdir, progress)
        for s in todo:
            m = new[(s.name, CORNER)]
            bench.write_atomic(str(CACHE / f"{_cache_key(s)}.json"), json.dumps(m.to_dict()))
        res.update(new)
    return res


def measure_slow_aware(specs, jobs: int, workdir: str, progress=print) -> dict:
    """measure_many on the bench; points too slow to settle within the hold are re-run with
    a hold SLOW_HOLD times longer (long-L stacks), so every grid point gets measured."""
    os.environ.setdefault("OMP_NUM_THREADS", "1")   # one ngspice per core, no thread oversubscription
    try:
        return measure_many(specs, [CORNER], jobs, LOAD, workdir, progress=progress)
    except CharacterizationError as exc:
        res = getattr(exc, "results", None)
        if res is None:
            raise
        slow = [s for s in specs if (s.name, CORNER) not in res]
        bad = [line for line in str(exc).splitlines()[1:] if "not settled" not in line]
        if bad:
            raise
        progress(f"re-running {len(slow)} slow points with a {SLOW_HOLD}x longer hold")
        tm = bench.Timing(hold=SLOW_HOLD * bench.Timing().hold)
        res.update(measure_many(slow, [CORNER], jobs, LOAD, workdir, timing=tm, progress=progress))
        return res


def sweep(descs=None, jobs: int = os.cpu_count() or 2, progress=print) -> dict:
    descs = descs or [d for d in logic_cells() if d.family in ("sdpl", "cmos")]
    specs, points = [], {}
    for d in descs:
        table = truth_table(d)
        for k, pt in enumerate(grid(d)):
            rd = resized(d, pt)
            name = f"{d.name}__p{k:02d}"
            path = WORK / d.name / f"p{k:02d}.cdl"
            path.parent.mkdir(parents=True, exist_ok=True)
            bench.write_atomic(str(path), cdl_with_diffusion(rd))
            specs.append(spec_for(rd, path, table, name))
            points[name] = (d, k, pt)
    progress(f"sweep: {len(specs)} points of {len(descs)} gates at {CORNER}, load {LOAD}, {jobs} jobs")
    t0 = time.time()
    res = measure_cached(specs, jobs, str(WORK / "runs"), progress)
    summary = {"alpha": ALPHA, "f_clk_hz": F_CLK, "corner": CORNER, "load": LOAD, "diff_ext_um": DIFF_EXT,
               "points": len(specs), "seconds": round(time.time() - t0, 1), "gates": {}}
    OUT.mkdir(parents=True, exist_ok=True)
    for d in descs:
        rows = []
        for name, (dd, k, pt) in points.items():
            if dd.name != d.name:
                continue
            m = res[(name, CORNER)]
            rows.append({"point": k, **pt, "delay_ps": m.delay * 1e12, "leak_nw": m.leakage_avg * 1e9,
                         "esw_fj": m.energy_avg * 1e15, "esw_all_fj": m.energy_all_avg * 1e15,
                         "ptot_nw": power(m) * 1e9, "transitions": m.transitions_count})
        for r in rows:
            r["pdp_aj"] = r["ptot_nw"] * r["delay_ps"] * 1e-3   # nW * ps = 1e-21 J; aJ = 1e-18 J
        front = pareto(rows)
        best = min(front, key=lambda r: r["pdp_aj"])
        fastest = min(front, key=lambda r: r["delay_ps"])
        fast = fastest if fastest["delay_ps"] <= (1 - FAST_GAIN) * best["delay_ps"] else None
        for r in rows:
            r["front"] = int(r in front)
            r["chosen"] = "default" if r is best else "fast" if r is fast else ""
        current = sizes_of(d)
        in_desc = all(abs(current[k] - best[k]) < 1e-9 for k in current)
        write_csv(OUT / f"{d.name}.csv", rows)
        plot(d.name, rows, OUT / f"{d.name}.png")
        summary["gates"][d.name] = {
            "default": {k: best[k] for k in current}, "default_point": best["point"],
            "fast": {k: fast[k] for k in current} if fast else None,
            "fast_point": fast["point"] if fast else None,
            "front_points": sorted(r["point"] for r in front), "description_sizes": current,
            "description_is_default": in_desc,
            "default_measures": {k: round(best[k], 4) for k in ("delay_ps", "leak_nw", "esw_fj", "ptot_nw", "pdp_aj")},
        }
        progress(f"{d.name}: front {len(front)}/{len(rows)} points, min PDP at point {best['point']} "
                 f"{ {k: best[k] for k in current} } ({best['delay_ps']:.1f} ps, {best['ptot_nw']:.1f} nW); "
                 f"description {'holds it' if in_desc else 'DIFFERS: ' + str(current)}")
    old = OUT / "summary.json"
    if old.exists():   # a sweep of some gates keeps the others' results
        prev = json.loads(old.read_text())
        kept = {g: v for g, v in prev["gates"].items() if g not in summary["gates"]}
        if kept:
            summary["points"] += sum(len(grid(_desc(g))) for g in kept)
            summary["seconds"] += prev.get("seconds", 0)
            summary["gates"] = {**kept, **summary["gates"]}
    order = [d.name for d in logic_cells()]
    summary["gates"] = {g: summary["gates"][g] for g in order if g in summary["gates"]}
    bench.write_atomic(str(OUT / "summary.json"), json.dumps(summary, indent=1) + "\n")
    return summary


def refresh_descriptions() -> None:
    """Restate in summary.json which sizes each description holds now (they change when a gate is
    re-sized after the sweep; the sweep's own numbers stay as measured)."""
    path = OUT / "summary.json"
    summary = json.loads(path.read_text())
    for g, e in summary["gates"].items():
        e["description_sizes"] = sizes_of(_desc(g))
        e["description_is_default"] = holds_default(g, e)
    bench.write_atomic(str(path), json.dumps(summary, indent=1) + "\n")


def _desc(name):
    return next(d for d in logic_cells() if d.name == name)


def holds_default(gate: str, entry: dict) -> bool:
    """Does the gate's description (as it is now) hold the sweep's default sizes?"""
    current = sizes_of(_desc(gate))
    return all(abs(current[k] - entry["default"][k]) < 1e-9 for k in current)


COLUMNS_FMT = {"delay_ps": "{:.2f}", "leak_nw": "{:.4f}", "esw_fj": "{:.3f}", "esw_all_fj": "{:.3f}",
               "ptot_nw": "{:.2f}", "pdp_aj": "{:.3f}"}


def write_csv(path: Path, rows: list[dict]) -> None:
    buf = io.StringIO()
    w = csv.writer(buf, lineterminator="\n")
    cols = list(rows[0])
    w.writerow(cols)
    for r in rows:
        w.writerow([COLUMNS_FMT.get(c, "{}").format(r[c]) for c in cols])
    bench.write_atomic(str(path), buf.getvalue())


def plot(name: str, rows: list[dict], path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.5, 4))
    ax.scatter([r["delay_ps"] for r in rows], [r["ptot_nw"] for r in rows], c="0.7", s=18, label="grid point")
    front = sorted((r for r in rows if r["front"]), key=lambda r: r["delay_ps"])
    ax.plot([r["delay_ps"] for r in front], [r["ptot_nw"] for r in front], "o-", c="k", ms=4, label="Pareto front")
    for r in rows:
        if r["chosen"]:
            ax.scatter([r["delay_ps"]], [r["ptot_nw"]], s=90, facecolors="none",
                       edgecolors="r" if r["chosen"] == "default" else "b", label=f"{r['chosen']} (min PDP)"
                       if r["chosen"] == "default" else "faster drive")
    ax.set_xlabel("delay (ps), largest single-input 50-50")
    ax.set_ylabel(f"Ptot = Pleak + {ALPHA:g} x {F_CLK / 1e6:g} MHz x Esw (nW)")
    ax.set_title(f"{name}\npre-layout CDL, tt 1.80 V 25 C, inv_1 driven, inv_1 load", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    tmp = path.with_suffix(".tmp.png")
    fig.savefig(tmp, dpi=90, metadata={"Software": None})
    plt.close(fig)
    tmp.replace(path)


def confirm(jobs: int = os.cpu_count() or 2, progress=print) -> list[dict]:
    """The description's sizes on the Magic extraction beside the same sizes pre-layout (same bench)."""
    from .ourlib import extracted_specs
    descs = [d for d in logic_cells() if d.family in ("sdpl", "cmos")]
    specs_x = extracted_specs([d.name for d in descs], jobs, progress)
    specs_c = []
    for d in descs:
        path = WORK / "confirm" / f"{d.name}.cdl"
        path.parent.mkdir(parents=True, exist_ok=True)
        bench.write_atomic(str(path), cdl_with_diffusion(d))
        specs_c.append(spec_for(d, path, specs_x[d.name].table, f"{d.name}__cdl"))
    rx = measure_slow_aware(list(specs_x.values()), jobs, str(WORK / "confirm_x"), progress)
    rc = measure_slow_aware(specs_c, jobs, str(WORK / "confirm_c"), progress)
    rows = []
    for d in descs:
        mx, mc = rx[(d.name, CORNER)], rc[(f"{d.name}__cdl", CORNER)]
        rows.append({"gate": d.name, "delay_cdl_ps": mc.delay * 1e12, "delay_ext_ps": mx.delay * 1e12,
                     "esw_cdl_fj": mc.energy_avg * 1e15, "esw_ext_fj": mx.energy_avg * 1e15,
                     "leak_cdl_nw": mc.leakage_avg * 1e9, "leak_ext_nw": mx.leakage_avg * 1e9,
                     "ptot_cdl_nw": power(mc) * 1e9, "ptot_ext_nw": power(mx) * 1e9})
    buf = io.StringIO()
    w = csv.writer(buf, lineterminator="\n")
    w.writerow(list(rows[0]))
    for r in rows:
        w.writerow([r["gate"]] + [f"{r[c]:.3f}" for c in list(r)[1:]])
    OUT.mkdir(parents=True, exist_ok=True)
    bench.write_atomic(str(OUT / "confirm.csv"), buf.getvalue())
    refresh_descriptions()
    progress(f"wrote {(OUT / 'confirm.csv').relative_to(REPO)}")
    return rows


def write_readme() -> Path:
    """reports/sweeps/README.md: the grid, the chosen sizes, and the extraction check if it ran."""
    summary = json.loads((OUT / "summary.json").read_text())
    L = ["# Sizing sweep of the SDPL and CMOS gates", "",
         "Generated by `python -m itsy_slice.characterize.sweep` (and `--confirm`); `make sweep` runs both.", "",
         f"Bench: the paper's (kit inv_1 drivers, one inv_1 load), {CORNER} (1.80 V, 25 C), every input "
         "vector (leakage) and every ordered transition (switching energy). Netlist: the CDL written from "
         "the gate's description with its sizes replaced, **pre-layout**, with the source/drain area and "
         f"perimeter of an unshared contacted diffusion ({DIFF_EXT} um beyond the gate, as our extracted "
         "layouts have); no wiring capacitance. The chosen sizes are then drawn and checked on the Magic "
         "extraction (below).", "",
         f"Power: Ptot = Pleak + alpha*f*Esw, alpha = {ALPHA:g}, f = {F_CLK / 1e6:g} MHz. Delay: the largest "
         "single-input 50-50 delay. PDP = Ptot * delay (aJ). Front: points no other point beats in both Ptot "
         "and delay. Default size: the front's minimum PDP; a faster drive is offered when the front's "
         f"fastest point is at least {FAST_GAIN:.0%} faster.", "",
         "Grid (um): SDPL gates: L of the lvt logic devices in " + ", ".join(f"{x:g}" for x in SDPL_L)
         + "; logic (WNL, WPL) in " + ", ".join(f"({a:g}, {b:g})" for a, b in SDPL_LOGIC_W)
         + "; restoration (WNR, WPR) in " + ", ".join(f"({a:g}, {b:g})" for a, b in SDPL_RESTORE_W)
         + " at L 0.15: 24 points. CMOS gates (nfet_01v8, pfet_01v8_hvt, L 0.15, W per finger; inv_2 keeps "
         "its two fingers): WN in " + ", ".join(f"{x:g}" for x in CMOS_WN) + ", WP in "
         + ", ".join(f"{x:g}" for x in CMOS_WP) + ": 12 points. Widths stay within one finger of the "
         "2.72 um row (ROW_FIT): standard-Vt nfet <= 0.8 um, hvt pfet <= 1.0 um (1.12 um drew but failed "
         "hvtp.3 / difftap.3 beside the tap cell), lvt nfet <= 0.515 um and lvt pfet <= 0.675 um (wider "
         "ones bring lvtn within reach of the flipped rows above and below).", "",
         "Every grid point fits the row, so every gate's description (cells/sdpl.py, cells/cmos.py) takes "
         "its minimum-PDP point; the last column restates it from the description as it is now, and "
         "tests/test_ourlib.py fails when a description and its sweep disagree.", "",
         f"{summary['points']} points in {summary['seconds']:.0f} s.", "",
         "| gate | default (min PDP) | delay ps | Pleak nW | Esw fJ | Ptot nW | PDP aJ | front points "
         "| faster drive | description holds the default |", "|---|---|---|---|---|---|---|---|---|---|"]
    for g, s in summary["gates"].items():
        m = s["default_measures"]
        fast = ", ".join(f"{k}={v:g}" for k, v in s["fast"].items()) if s["fast"] else "none"
        L.append(f"| [{g}]({g}.csv) ([plot]({g}.png)) | {', '.join(f'{k}={v:g}' for k, v in s['default'].items())} "
                 f"| {m['delay_ps']:.1f} | {m['leak_nw']:.3f} | {m['esw_fj']:.2f} | {m['ptot_nw']:.1f} | "
                 f"{m['pdp_aj']:.2f} | {len(s['front_points'])} | {fast} | "
                 f"{'yes' if holds_default(g, s) else 'NO'} |")
    conf = OUT / "confirm.csv"
    if conf.exists():
        rows = list(csv.DictReader(conf.open()))
        L += ["", "## The description's sizes on the extraction", "",
              "Same bench, tt, inv_1 load: the pre-layout CDL (as in the sweep) against the Magic rc "
              "extraction of the drawn cell.", "",
              "| gate | delay ps CDL / extracted | Esw fJ CDL / extracted | Pleak nW CDL / extracted |",
              "|---|---|---|---|"]
        for r in rows:
            L.append(f"| {r['gate']} | {float(r['delay_cdl_ps']):.1f} / {float(r['delay_ext_ps']):.1f} | "
                     f"{float(r['esw_cdl_fj']):.2f} / {float(r['esw_ext_fj']):.2f} | "
                     f"{float(r['leak_cdl_nw']):.3f} / {float(r['leak_ext_nw']):.3f} |")
    path = OUT / "README.md"
    bench.write_atomic(str(path), "\n".join(L) + "\n")
    return path


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m itsy_slice.characterize.sweep", description=__doc__.splitlines()[0])
    ap.add_argument("--gates", nargs="+", default=None, help="only these gates (default: every SDPL and CMOS gate)")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--confirm", action="store_true", help="only confirm the description sizes on the extraction")
    a = ap.parse_args(argv)
    if a.confirm:
        confirm(a.jobs)
        write_readme()
        return 0
    descs = [d for d in logic_cells() if d.family in ("sdpl", "cmos")]
    if a.gates:
        unknown = set(a.gates) - {d.name for d in descs}
        if unknown:
            ap.error(f"unknown gates {sorted(unknown)}")
        descs = [d for d in descs if d.name in a.gates]
    summary = sweep(descs, a.jobs)
    write_readme()
    differ = [g for g, s in summary["gates"].items() if not s["description_is_default"]]
    if differ:
        print(f"NOTE: the descriptions of {differ} do not hold their minimum-PDP sizes")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
