"""Liberty and bench measures of our own row cells, from their Magic extraction with parasitics.

    python -m itsy_slice.characterize.ourlib [--corners tt ss ff] [--jobs N]

1. Every logic cell of the library (build/cells/<cell>/<cell>.gds, `make lib`) is
   extracted with Magic (rc: devices, capacitances, resistor network).
2. NLDM tables (nldm.py: ideal ramps, capacitor loads, 7x7 slew x load) at tt, ss, ff;
   one JSON record per cell and corner goes to lib/itsy_sc/liberty/json/, and the
   Liberty files lib/itsy_sc/liberty/itsy_sc__<corner>.lib are written from those
   records only, so regenerating them from the committed JSON is cheap and exact.
3. The paper's bench (measures.py: inv_1 drivers, inv_1 / FO4 load) on the same
   extraction at tt, ss, ff (load inv) and tt (load fo4): every per-vector and
   per-transition number to lib/itsy_sc/liberty/bench/itsy_sc__<corner>_<load>.json,
   read by the datasheets and the comparison report.
4. OpenSTA reads every Liberty file (any warning is an error).
"""
from __future__ import annotations

import argparse
import itertools
import json
import os
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import replace
from pathlib import Path

from . import bench
from .liberty import library_full_name, regenerate, sta_check, write_liberty_file
from .measures import measure_many
from .nldm import NldmSetup, characterize_many, load_result, result_path
from .spec import CellSpec, CharacterizationError
from ..verify.parasitics import RECIPE as EXTRACTION

LIB = "itsy_sc"
REPO = Path(__file__).resolve().parents[3]
LIBERTY_DIR = REPO / "lib" / LIB / "liberty"
JSON_DIR = LIBERTY_DIR / "json"
BENCH_DIR = LIBERTY_DIR / "bench"
WORK = REPO / "build" / "ourlib"
CORNERS = ("tt", "ss", "ff")
# bench runs: (corner, load); the Liberty corners with one inv_1 load, and FO4 at tt
BENCH_RUNS = (("tt", "inv"), ("ss", "inv"), ("ff", "inv"), ("tt", "fo4"))
# Our x1 cells driving the largest load (0.167 pF) need more than the default 10 ns step for the
# energy window to close (output within 0.1 % of its rail): 20 ns at tt and ff, 40 ns at ss. Starting
# there saves the failed first runs (nldm doubles the hold when an output has not settled).
NLDM_SETUP = NldmSetup(hold_ns=20.0)
FIRST_HOLD_NS = {"ss": 40.0}


def logic_cells():
    """The descriptions of every cell with an output (CMOS and SDPL), library order."""
    from ..library import descriptions
    return [d for d in descriptions() if d.outputs]


def logic_cell(name: str):
    for d in logic_cells():
        if d.name == name:
            return d
    raise CharacterizationError(f"no logic cell {name!r} in {LIB}; known: {[d.name for d in logic_cells()]}")


def truth_table(desc) -> dict:
    """{input vector: {output: bit}} from the cell's Verilog model, evaluated by iverilog."""
    from ..views.verilog import evaluate_model
    vectors = [dict(zip(desc.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(desc.inputs))]
    table = {}
    for v, o in zip(vectors, evaluate_model(desc, vectors)):
        if any(o[k] not in (0, 1) for k in desc.outputs):
            raise CharacterizationError(f"{desc.name}: the Verilog model gives {o} for {v}")
        table[tuple(v[i] for i in desc.inputs)] = {k: int(o[k]) for k in desc.outputs}
    return table


def spec_for(desc, netlist: str | Path, table: dict | None = None, name: str | None = None) -> CellSpec:
    return CellSpec(subckt=desc.name, netlists=[str(netlist)], inputs=list(desc.inputs),
                    outputs=list(desc.outputs), function=table or truth_table(desc), name=name or desc.name)


def extract(desc, workdir: Path = WORK / "extract") -> Path:
    """Magic rc extraction (devices + parasitic C and R) of the built cell."""
    from ..signoff import cell_gds
    from ..verify import magic_extract
    return magic_extract(cell_gds(desc.name), desc.name, workdir / desc.name, "rc")


def _extract_job(name: str) -> tuple[str, str]:
    return name, str(extract(logic_cell(name)))


def extracted_specs(names: list[str], jobs: int, progress=print) -> dict[str, CellSpec]:
    """Extract the cells in parallel; {cell: CellSpec on its rc netlist}."""
    out, t0 = {}, time.time()
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(names)))) as pool:
        futs = [pool.submit(_extract_job, n) for n in names]
        for k, f in enumerate(as_completed(futs), 1):
            name, path = f.result()
            out[name] = spec_for(logic_cell(name), path)
            progress(f"[{k}/{len(names)}] extracted {name} ({time.time() - t0:.1f} s elapsed)")
    return out


def cell_area(name: str) -> float:
    """Area (um^2) from the SIZE line of the cell's regenerated LEF (falls back to the committed one)."""
    from ..library import COMMITTED, VIEWS
    for base in (VIEWS, COMMITTED):
        lef = base / "cells" / name / f"{name}.lef"
        if lef.exists():
            for line in lef.read_text().splitlines():
                tok = line.split()
                if tok[:1] == ["SIZE"]:
                    return round(float(tok[1]) * float(tok[3]), 4)
    raise CharacterizationError(f"no LEF with a SIZE for {name}: build the library (make lib)")


def lib_path(corner: str) -> Path:
    return LIBERTY_DIR / f"{library_full_name(LIB, corner)}.lib"


def json_paths(corner: str, names: list[str] | None = None) -> list[str]:
    names = names or [d.name for d in logic_cells()]
    return [result_path(str(JSON_DIR), n, corner) for n in names]


def regenerate_liberty(corner: str) -> str:
    """The Liberty text of `corner` from the committed JSON records (cheap, deterministic)."""
    paths = json_paths(corner)
    missing = [p for p in paths if not os.path.isfile(p)]
    if missing:
        raise CharacterizationError(f"measurement JSON missing for corner {corner}: {missing}")
    return regenerate(paths, LIB, corner)


def bench_path(corner: str, load: str) -> Path:
    return BENCH_DIR / f"{LIB}__{corner}_{load}.json"


def load_bench(corner: str, load: str = "inv") -> dict:
    p = bench_path(corner, load)
    if not p.exists():
        raise CharacterizationError(f"{p} is missing: run python -m itsy_slice.characterize.ourlib")
    return json.loads(p.read_text())


def _stable(record: dict) -> dict:
    """A JSON record without run-time facts (run time), so a re-run changes only what it measured."""
    return {k: v for k, v in record.items() if k not in ("runtime_s",)}


def _netlist_key(path: str) -> str:
    """sha1 of an extracted netlist with element names dropped and lines sorted: Magic numbers the
    parasitic capacitors in a different order from run to run, the circuit is the same."""
    import hashlib
    lines = sorted(" ".join(line.split()[1:]) for line in Path(path).read_text().splitlines()
                   if line.strip() and not line.startswith("*"))
    return hashlib.sha1("\n".join(lines).encode()).hexdigest()


def characterize(corners=CORNERS, jobs: int = os.cpu_count() or 2, names: list[str] | None = None,
                 bench_runs=BENCH_RUNS, reuse: bool = False, progress=print) -> dict:
    """Steps 1-4 of the module doc; returns timings (s)."""
    os.environ.setdefault("OMP_NUM_THREADS", "1")   # one ngspice per core
    t0 = time.time()
    names = names or [d.name for d in logic_cells()]
    specs = extracted_specs(names, jobs, progress)
    t_ext = time.time() - t0
    areas = {n: cell_area(n) for n in names}
    nldm_work = WORK / "nldm"
    res, todo = {}, {c: [] for c in corners}
    for n in names:
        key = _netlist_key(specs[n].netlists[0])
        for c in corners:
            old = Path(result_path(str(nldm_work), n, c))
            stamp = old.with_suffix(".sha1")   # the netlist the record in `old` was measured on
            if reuse and old.exists() and stamp.exists() and stamp.read_text() == key:
                res[(n, c)] = load_result(str(old))
                progress(f"reusing {old.relative_to(REPO)}")
            else:   # a record appears here only once a job on this netlist has succeeded
                old.unlink(missing_ok=True)
                nldm_work.mkdir(parents=True, exist_ok=True)
                stamp.write_text(key)
                todo[c].append(n)
    for c in corners:   # one pool per corner, so a corner's records are all in place before the next
        if todo[c]:
            setup = replace(NLDM_SETUP, hold_ns=FIRST_HOLD_NS.get(c, NLDM_SETUP.hold_ns))
            res.update(characterize_many([specs[n] for n in todo[c]], [c], jobs, str(nldm_work), setup,
                                         areas=areas, progress=progress))
    t_nldm = time.time() - t0 - t_ext
    JSON_DIR.mkdir(parents=True, exist_ok=True)
    for (name, corner), r in res.items():   # compact: the committed records stay small
        bench.write_atomic(result_path(str(JSON_DIR), name, corner),
                           json.dumps(dict(_stable(r), extraction=EXTRACTION), sort_keys=True,
                                      separators=(",", ":")) + "\n")
    for c in corners:
        path = lib_path(c)
        write_liberty_file(str(path), regenerate_liberty(c))
        sta_check([str(path)], expect_cells=names, workdir=str(WORK / "sta"))
        progress(f"wrote {path.relative_to(REPO)}; OpenSTA reads it without warnings")
    t1 = time.time()
    for corner, load in bench_runs:
        if corner not in corners and corner != "tt":
            continue
        m = measure_many([specs[n] for n in names], [corner], jobs, load, str(WORK / "bench"), progress=progress)
        out = bench_path(corner, load)
        out.parent.mkdir(parents=True, exist_ok=True)
        # a run of some cells (--cells) replaces their records and keeps the others' records
        data = json.loads(out.read_text()) if out.exists() else {}
        known = {d.name for d in logic_cells()}
        data = {n: r for n, r in data.items() if n in known}
        for n in names:
            data[n] = dict(_stable(m[(n, corner)].to_dict()), area_um2=areas[n], extraction=EXTRACTION)
        data = dict(sorted(data.items()))
        bench.write_atomic(str(out), json.dumps(data, indent=1, sort_keys=True) + "\n")
        progress(f"wrote {out.relative_to(REPO)}")
    times = {"extract_s": round(t_ext, 1), "nldm_s": round(t_nldm, 1), "bench_s": round(time.time() - t1, 1),
             "total_s": round(time.time() - t0, 1), "cells": len(names), "corners": list(corners), "jobs": jobs}
    bench.write_atomic(str(WORK / "timings.json"), json.dumps(times, indent=1) + "\n")
    return times


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m itsy_slice.characterize.ourlib", description=__doc__.splitlines()[0])
    ap.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--cells", nargs="+", default=None, help="only these cells (default: every logic cell)")
    ap.add_argument("--reuse", action="store_true",
                    help="keep the NLDM records in build/ourlib/nldm whose extracted netlist is unchanged "
                         "(resume an interrupted run)")
    ap.add_argument("--check", action="store_true",
                    help="do not measure: regenerate every Liberty file from the committed JSON, "
                         "compare it with the committed file and run OpenSTA")
    a = ap.parse_args(argv)
    if a.check:
        bad = 0
        for c in a.corners:
            same = regenerate_liberty(c) == lib_path(c).read_text()
            sta_check([str(lib_path(c))], workdir=str(WORK / "sta"))
            print(f"{lib_path(c).relative_to(REPO)}: regenerated {'equal' if same else 'DIFFERS'}; OpenSTA clean")
            bad += not same
        return bad
    times = characterize(a.corners, a.jobs, a.cells, reuse=a.reuse)
    print(f"timings: {times}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
