"""The comparison from fresh runs: both reference blocks rebuilt (ORFS),
signed off (Magic DRC, netgen LVS), extracted; the macro extracted from its
build; every design proved equal to rtl/rca.v; then the same bench for every
design at every corner; the sleep-leakage assertion on the macro and on a
copy with its headers tied on (which it must fail).

    python -m itsy_slice.compare [--corner tt ...] [--random 200] [--leak-vectors 256]
        [--macro-name itsy_rca8] [--macro-gds F] [--macro-model F] [--macro-lef F]

Writes build/compare/results/*.json and reports/comparison.md with its PNGs.
Exit 0: complete and every check passed; 1: a check failed; 3: the macro is
not built, so the report holds the reference side only and says so.
"""
from __future__ import annotations

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import reference as ref
from . import bench, designs, equiv, report
from . import sleep as sl
from .design import DesignError
from .vectors import LEAKAGE_COUNT, carry_chain_vectors, leakage_vectors, sim_vectors

WORK = ref.REPO / "build" / "compare"
RESULTS = WORK / "results"
CORNERS = ("tt", "ss", "ff")
N_RANDOM = 200          # random vectors after the carry chain = input changes in the energy window


def log(msg: str) -> None:
    print(f"[compare {time.strftime('%H:%M:%S')}] {msg}", flush=True)


def reference_blocks(jobs: int, rebuild: bool = True) -> dict:
    """ORFS from scratch, then LVS, DRC, area, extraction; every check must pass."""
    out = {"build": ref.build(ref.VARIANTS) if rebuild else "reused"}
    with ThreadPoolExecutor(jobs) as pool:
        futs = {(s, v): pool.submit(fn, v) for v in ref.VARIANTS
                for s, fn in (("lvs", ref.lvs), ("drc", ref.drc), ("area", ref.area), ("pex", ref.pex))}
        for (s, v), f in futs.items():
            out.setdefault(s, {})[v] = f.result()
    bad = [f"{v}: LVS {r['verdict']} {r['problems']}" for v, r in out["lvs"].items() if not r["match"]]
    bad += [f"{v}: DRC {r['rules']}" for v, r in out["drc"].items() if not r["clean"]]
    if bad:
        raise ref.FlowError("reference blocks not clean, no comparison: " + "; ".join(bad))
    return out


def equivalence(macro: designs.MacroPaths | None) -> dict:
    out = {}
    for v in ref.VARIANTS:
        out[f"ref_{v}"] = equiv.prove_equivalent([ref.orfs_dirs(v)[1] / "6_final.v"], ref.TOP, liberty=True)
        log(f"ref_{v}: 6_final.v proved equal to rtl/rca.v (Yosys SAT)")
    if macro is not None:
        m = macro.resolved()
        out["macro"] = equiv.prove_equivalent([m.model], m.name, width=m.width, fixed={"SLEEP": 0})
        sim = equiv.simulate_against_rtl([m.model], m.name, width=m.width, fixed={"SLEEP": 0})
        if sim["mismatches"]:
            raise equiv.NotEquivalent(f"{m.model}: differs from rtl/rca.v on {sim['mismatches'][:3]}")
        out["macro"]["simulated_vectors"] = sim["vectors"]
        log(f"macro: {m.model.name} proved equal to rtl/rca.v (SLEEP=0) and {sim['vectors']} vectors agree")
    return out


def measure(ds: list, corners, n_random: int, n_leak: int, jobs: int) -> dict:
    tasks = []
    for d in ds:
        vec = sim_vectors(n_random, d.width)
        n_chain = len(carry_chain_vectors(d.width))
        leak_vec = leakage_vectors(d.width, n_leak)
        for c in corners:
            tasks.append((f"{d.name}_{c}_tran", bench.transient, (d, c, vec, WORK / d.name / f"tran_{c}"),
                          {"energy_from": n_chain, "log": log}, bench.PERIOD[c] * len(vec)))
            tasks.append((f"{d.name}_{c}_leak", bench.leakage, (d, c, leak_vec, WORK / d.name / f"leak_{c}"),
                          {"log": log}, 0.0))
    tasks.sort(key=lambda x: -x[4])       # longest transients first
    out = {}
    with ThreadPoolExecutor(jobs) as pool:
        futs = {key: pool.submit(fn, *args, **kw) for key, fn, args, kw, _ in tasks}
        for key, f in futs.items():
            out[key] = f.result()
            ref.write_json(RESULTS / f"{key}.json", out[key])
    return out


def header_fault(macro: designs.MacroPaths, corner: str = "tt", n_leak: int = LEAKAGE_COUNT,
                 work: Path = WORK / "macro_header_on") -> dict:
    """The planted fault: a macro copy with its slice headers tied on must fail
    the sleep-leakage assertion."""
    m = designs.check_macro(macro)
    bad, cells = sl.header_on_copy(m.gds, m.name, work / f"{m.name}.gds", work / "cells")
    d = designs.macro_design(macro, work, gds=bad, tag="macro_header_on")
    leak = bench.leakage(d, corner, leakage_vectors(d.width, n_leak), work / f"leak_{corner}", log=log)
    ok, text = sl.sleep_leakage_check(leak)
    return {"cells_replaced": cells, "corner": corner, "assertion_passed": ok, "caught": not ok,
            "detail": text}


def run(corners=CORNERS, n_random=N_RANDOM, n_leak=LEAKAGE_COUNT, macro=designs.MacroPaths(),
        reuse_build=False, jobs=None) -> int:
    jobs = jobs or ref.jobs()
    t0 = time.monotonic()
    ref.require_tools("make", "yosys", "openroad", "klayout", "magic", "netgen", "ngspice", "iverilog", "vvp")
    if reuse_build:
        log("--reuse-build: the last ORFS build is checked and extracted again, not rebuilt")
    b = reference_blocks(jobs, rebuild=not reuse_build)
    blocks = {v: {"lvs": b["lvs"][v]["verdict"], "lvs_match": b["lvs"][v]["match"],
                  "drc_errors": b["drc"][v]["count_hier"] + b["drc"][v]["count_flat"],
                  "pex": {k: b["pex"][v][k] for k in ("resistors", "capacitors", "fets")},
                  "orfs": ({k: b["build"][v][k] for k in ("wall_s", "cpu_s", "num_cores")}
                           if isinstance(b["build"], dict) else "reused")} for v in ref.VARIANTS}
    missing = None
    try:
        designs.check_macro(macro)
    except designs.MacroMissing as e:
        missing = str(e)
        log(f"MACRO MISSING: {missing}")
    eq = equivalence(None if missing else macro)
    ds = [designs.reference_design(v) for v in ref.VARIANTS]
    if not missing:
        ds.append(designs.macro_design(macro, WORK / "macro"))
    res = measure(ds, corners, n_random, n_leak, jobs)
    checks = {"functional": {k: r["pass"] for k, r in res.items() if k.endswith("_tran")}}
    if not missing:
        checks["sleep"] = {c: sl.sleep_leakage_check(res[f"macro_{c}_leak"]) for c in corners}
        checks["header_fault"] = header_fault(macro, "tt", n_leak)
    summary = {"corners": list(corners), "random_vectors": n_random, "leakage_vectors": n_leak,
               "designs": {d.name: {"kind": d.kind, "area": d.area, "notes": d.notes, "netlist": str(d.netlist),
                                    "ports": d.ports} for d in ds},
               "reference_blocks": blocks, "equivalence": eq, "checks": checks, "macro_missing": missing, "blocks_reused": reuse_build,
               "wall_s": round(time.monotonic() - t0, 1), "jobs": jobs}
    ref.write_json(RESULTS / "summary.json", summary)
    report.write(summary, res)
    failed = [k for k, ok in checks["functional"].items() if not ok]
    if not missing:
        failed += [f"sleep {c}: {t}" for c, (ok, t) in checks["sleep"].items() if not ok]
        if not checks["header_fault"]["caught"]:
            failed.append(f"header tied on NOT caught: {checks['header_fault']['detail']}")
    for f in failed:
        log(f"FAIL {f}")
    log(f"done in {summary['wall_s']} s: reports/comparison.md")
    if failed:
        return 1
    if missing:
        log(f"INCOMPLETE: {missing}")
        return 3
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m itsy_slice.compare", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", action="append", choices=list(CORNERS), help="default: tt, ss, ff")
    ap.add_argument("--random", type=int, default=N_RANDOM, help="random vectors (input changes) for energy")
    ap.add_argument("--leak-vectors", type=int, default=LEAKAGE_COUNT)
    ap.add_argument("--macro-name", default=designs.MACRO_NAME)
    ap.add_argument("--macro-gds", type=Path)
    ap.add_argument("--macro-model", type=Path)
    ap.add_argument("--macro-lef", type=Path)
    ap.add_argument("--reuse-build", action="store_true",
                    help="re-extract the last ORFS build instead of rebuilding (development only; "
                         "the report says so)")
    a = ap.parse_args(argv)
    if a.random < 200 or a.leak_vectors < 256:
        print("note: the comparison asks for >= 200 input changes and >= 256 leakage vectors; "
              "the report states the counts used", file=sys.stderr)
    try:
        return run(tuple(a.corner or CORNERS), a.random, a.leak_vectors,
                   designs.MacroPaths(a.macro_name, a.macro_gds, a.macro_model, a.macro_lef), a.reuse_build)
    except (ref.ToolMissing, ref.FlowError, DesignError, bench.BenchError, equiv.NotEquivalent) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
