"""Reported figures re-measured: a fixed-seed sample of every record the unmet list reads.

The records, and the bench that wrote each figure (the re-measurement runs that bench again, with
its own conditions: corner, supply, temperature, driver, load, timing):

- reports/gates.json (`make reports`, characterize/compare.py), runs tt_inv, ss_inv, ff_inv (one inv_1
  load) and tt_fo4: "ours" are the bench records of `make characterize` (measures.measure_cell on the
  cell's rc extraction by ourlib.extract, default Timing), "kit" the same bench on the kit cell's rc
  extraction (kitext.kit_extracted_spec); both through compare._record. pin_cap_fF: nldm at the one
  point compare.pin_cap_setup() names. area_um2: the LEF SIZE.
- reports/slice.json (`make reports`, characterize/slicereport.py): "active" runs are measure_cell with
  slices.bench.ACTIVE_TIMING on the slice's rc extraction (awake, slices.liberty.awake_spec) and on
  fa_1's (kitext), through slicereport._summary; "sleep" is slices.bench.simulate_sleep.
- reports/comparison.json (`make compare`, compare/run.py and report.py): compare.bench.transient and
  .leakage on each design's extraction (compare.designs), through report.record.

The sample (drawn by `sample`, each draw from random.Random seeded with SEED and the draw's own name,
so one record's draw does not move when another record changes):

- gates.json: for every run, one of our cells and one kit cell. Of each: the worst delay (delay_ps),
  every delay_per_input_ps arc, Esw_fJ, Esw_all_fJ, leakage_nW and Ptot_nW (one bench run yields them
  all), area_um2 and, at the inv_1 runs, pin_cap_fF of one drawn input (one NLDM point). The
  kit_schematic entries are a labelled reference that no target reads: not sampled.
- slice.json: at every (corner, load) run, the slice and fa_1 (extracted): the worst arc (delay), every
  delay_per_arc, energy_avg, energy_all_avg, leakage_avg and one drawn vector's leakage_per_vector;
  area_um2 of both; at every sleep corner one drawn vector's awake and asleep leakage.
- comparison.json: every design at every corner: both delays and the worst, the input slews at its
  pins, the energies and leakages (mean, min, max), the areas, and ci_sample: the cell energy over the
  first CI_CHANGES random input changes and the power at the first CI_LEAK_VECTORS leakage vectors
  (compare/report.py writes it; the vector lists are fixed-seed prefixes of the long run's).

CI re-measures the figures marked `ci` (tests/test_remeasure.py): every run at a load of one inv_1 at
tt, ss and ff, and gates.json's FO4 run (a cell of ours and a kit cell take seconds); at every corner
that is at least one delay, one energy and one leakage figure per record. What is left to the make
target that writes the record (too long for CI): the slice's FO4 run and its sleep bench (1-1.5 CPU
minutes each, at corners the inv_1 runs already cover), the comparison's energies over 200 changes
and leakages over 256 vectors (the 39-minute make compare) and every figure of the reference blocks (they need
the ORFS build). `refuse_moved`, called by each writer before it writes, compares the whole sample of
the new record with the committed one and refuses the record (RecordRefused, a non-zero exit naming
every figure) when one is more than LIMIT off; the committed record is left as it is.
"""
from __future__ import annotations

import json
import math
import os
import random
import re
from dataclasses import dataclass
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
REPORTS = REPO / "reports"
REFUSED = REPO / "build" / "remeasure" / "refused"
LIMIT = 0.02            # relative: a re-measured or re-written figure within 2 % of the committed one
SEED = 20261225
RECORDS = ("gates.json", "slice.json", "comparison.json")
ACCEPT_ENV = "ITSY_ACCEPT_MOVED"    # record names, comma-separated: write them although their sample moved
KINDS = ("delay", "energy", "leakage")      # each corner of each record has one of each in CI


class FiguresDisagree(AssertionError):
    """Re-measured figures more than LIMIT from the committed record (CI)."""


class RecordRefused(SystemExit):
    """A make target's new record whose sample moved more than LIMIT from the committed one: the
    process ends non-zero with this message, before anything is written."""


@dataclass(frozen=True)
class Figure:
    record: str
    path: tuple             # keys (and list indices) into the record
    kind: str               # delay, energy, power, leakage, capacitance, area, slew
    corner: str             # "" for layout figures
    bench: tuple            # the run that measures it (figures of one run share it)
    ci: bool = True         # re-measured in CI; False: checked only by the make target that writes it

    @property
    def name(self) -> str:
        return f"{self.record}:{'/'.join(str(p) for p in self.path)}"


@dataclass(frozen=True)
class Row:
    figure: Figure
    committed: float | None
    remeasured: float | None

    @property
    def error(self) -> float:
        """|re-measured - committed| / |committed|; inf where either is missing (0 where both are nan: not measured)."""
        a, b = self.committed, self.remeasured
        if isinstance(a, float) and isinstance(b, float) and math.isnan(a) and math.isnan(b):
            return 0.0
        if not _number(a) or not _number(b):
            return math.inf
        if a == 0:
            return 0.0 if b == 0 else math.inf
        return abs(b - a) / abs(a)

    @property
    def ok(self) -> bool:
        return self.error <= LIMIT

    def line(self) -> str:
        f = self.figure
        num = lambda x: f"{x:.6g}" if _number(x) else "missing"
        return (f"{f.name} [{f.kind}, {f.corner or 'layout'}]: committed {num(self.committed)}, "
                f"re-measured {num(self.remeasured)}, {self.error:.3%}")


def _number(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def lookup(rec, path):
    """The value at `path` in a nested record, None where any key is missing."""
    for p in path:
        if isinstance(rec, dict) and p in rec:
            rec = rec[p]
        elif isinstance(rec, list) and isinstance(p, int) and -len(rec) <= p < len(rec):
            rec = rec[p]
        else:
            return None
    return rec


def _rng(*key) -> random.Random:
    return random.Random(":".join(str(k) for k in (SEED,) + key))


def load(record: str, reports: Path = REPORTS) -> dict:
    return json.loads((reports / record).read_text())


# -- the sample ----------------------------------------------------------------------------------
GATE_FIGURES = (("delay_ps", "delay"), ("Esw_fJ", "energy"), ("Esw_all_fJ", "energy"),
                ("leakage_nW", "leakage"), ("Ptot_nW", "power"), ("area_um2", "area"))
GATE_WHO = ("ours", "kit")


def _gates_sample(rec: dict) -> list[Figure]:
    """Per kind of cell (ours, kit) a seeded order of the cells, the k-th run takes the k-th: each run
    another cell while there are more cells than runs."""
    out = []
    runs = sorted(k for k in rec if re.fullmatch(r"(tt|ss|ff)_(inv|fo4)", k))
    order = {}
    for who in GATE_WHO:
        order[who] = sorted(rec[runs[0]][who])
        _rng("gates.json", who).shuffle(order[who])
    for k, run in enumerate(runs):
        cond = rec[run]["conditions"]
        corner, load_ = cond["corner"], cond["load"]
        for who in GATE_WHO:
            rng = _rng("gates.json", run, who)
            cell = order[who][k % len(order[who])]
            entry = rec[run][who][cell]
            bench = ("gates", run, who, cell)
            at = (run, who, cell)
            out += [Figure("gates.json", at + (k,), kind, corner, bench) for k, kind in GATE_FIGURES]
            out += [Figure("gates.json", at + ("delay_per_input_ps", p), "delay", corner, bench)
                    for p in sorted(entry["delay_per_input_ps"])]
            if load_ == "inv":
                pin = rng.choice(sorted(entry["pin_cap_fF"]))
                out.append(Figure("gates.json", at + ("pin_cap_fF", pin), "capacitance", corner,
                                  ("gates_pin_cap", run, who, cell)))
    return out


SLICE_WHO = ("slice", "kit")
SLICE_FIGURES = (("delay", "delay"), ("energy_avg", "energy"), ("energy_all_avg", "energy"),
                 ("leakage_avg", "leakage"))


def _slice_sample(rec: dict) -> list[Figure]:
    out = [Figure("slice.json", ("area_um2", who), "area", "", ("slice_area",)) for who in SLICE_WHO]
    for key in sorted(rec["active"]):
        who, corner, load_ = key.rsplit("_", 2)
        if who not in SLICE_WHO:
            continue
        entry, bench, ci = rec["active"][key], ("slice", who, corner, load_), load_ == "inv"
        out += [Figure("slice.json", ("active", key, k), kind, corner, bench, ci) for k, kind in SLICE_FIGURES]
        out += [Figure("slice.json", ("active", key, "delay_per_arc", a), "delay", corner, bench, ci)
                for a in sorted(entry["delay_per_arc"])]
        vec = _rng("slice.json", key).choice(sorted(entry["leakage_per_vector"]))
        out.append(Figure("slice.json", ("active", key, "leakage_per_vector", vec), "leakage", corner, bench, ci))
    for corner in sorted(rec.get("sleep", {})):
        vec = _rng("slice.json", "sleep", corner).choice(sorted(rec["sleep"][corner]["leak_sleep"]))
        out += [Figure("slice.json", ("sleep", corner, k, vec), "leakage", corner, ("slice_sleep", corner), False)
                for k in ("leak_active", "leak_sleep")]
    return out


CI_DESIGNS = ("macro",)     # the reference blocks need the ORFS build: make compare re-measures them
COMPARE_DELAYS = ("delay_ci_co_ns", "delay_a0_sN_ns", "worst_delay_ns")
COMPARE_LONG = (("energy_cell_fj", "energy"), ("energy_bench_fj", "energy"), ("leak_active_nw", "leakage"),
                ("leak_active_min_nw", "leakage"), ("leak_active_max_nw", "leakage"), ("leak_sleep_nw", "leakage"),
                ("leak_sleep_min_nw", "leakage"), ("leak_sleep_max_nw", "leakage"))


def _comparison_sample(rec: dict) -> list[Figure]:
    from .compare.report import CI_LEAK_VECTORS
    out = []
    for corner in sorted(rec["figures"]):
        for d in sorted(rec["figures"][corner]):
            f, ci, bench = rec["figures"][corner][d], d in CI_DESIGNS, ("compare", d, corner)
            at = ("figures", corner, d)
            out += [Figure("comparison.json", at + (k,), "delay", corner, bench, ci) for k in COMPARE_DELAYS]
            out += [Figure("comparison.json", at + (k,), "area", corner, bench, ci) for k in ("area_um2", "cells_um2")]
            out += [Figure("comparison.json", ("conditions", corner, "input_slew_ps", d, k), "slew", corner, bench, ci)
                    for k in (0, 1)]
            out += [Figure("comparison.json", at + (k,), kind, corner, bench, False) for k, kind in COMPARE_LONG]
            cs = ("ci_sample", corner, d)
            out.append(Figure("comparison.json", cs + ("energy_cell_fj",), "energy", corner, bench, ci))
            modes = ("awake", "asleep") if f.get("has_sleep") else ("awake",)
            out += [Figure("comparison.json", cs + (f"leak_{m}_nw", k), "leakage", corner, bench, ci)
                    for m in modes for k in range(CI_LEAK_VECTORS)]
    return out


SAMPLERS = {"gates.json": _gates_sample, "slice.json": _slice_sample, "comparison.json": _comparison_sample}


def sample(record: str, rec: dict) -> list[Figure]:
    """The fixed-seed sample of `record` (its committed content `rec`), CI part and make-target part."""
    if record not in SAMPLERS:
        raise ValueError(f"no sample for {record!r}; records: {sorted(SAMPLERS)}")
    return SAMPLERS[record](rec)


def corners(record: str, rec: dict) -> list[str]:
    """The corners the record holds."""
    return sorted({f.corner for f in sample(record, rec) if f.corner})


# -- re-measuring ------------------------------------------------------------------------------------
def _gate_spec(who: str, cell: str, wd: Path, specs: dict):
    key = (who, cell)
    if key not in specs:
        if who == "ours":
            from .characterize.ourlib import extract, logic_cell, spec_for
            specs[key] = spec_for(logic_cell(cell), extract(logic_cell(cell), wd / "extract"))
        else:
            from .characterize.kitext import kit_extracted_spec
            specs[key] = kit_extracted_spec(cell, wd / "kitext")
    return specs[key]


def _run_gates(bench, wd: Path, specs: dict) -> dict:
    from .characterize.compare import _record, kit_areas
    from .characterize.measures import measure_cell
    from .characterize.ourlib import cell_area
    _, run, who, cell = bench
    corner, load_ = run.split("_")
    m = measure_cell(_gate_spec(who, cell, wd, specs), corner, load_, str(wd / f"bench_{who}_{cell}_{run}"))
    area = cell_area(cell) if who == "ours" else kit_areas([cell])[cell]
    return {run: {who: {cell: _record(dict(m.to_dict(), area_um2=area), None)}}}


def _run_gate_pin_cap(bench, wd: Path, specs: dict) -> dict:
    from .characterize.compare import pin_cap_setup
    from .characterize.nldm import characterize_cell
    _, run, who, cell = bench
    r = characterize_cell(_gate_spec(who, cell, wd, specs), run.split("_")[0], str(wd / f"pincap_{who}_{cell}_{run}"),
                          pin_cap_setup())
    return {run: {who: {cell: {"pin_cap_fF": {p: (v["rise"] + v["fall"]) / 2 * 1e3
                                              for p, v in r["input_cap_pf"].items()}}}}}


def _slice_spec(who: str, wd: Path, specs: dict):
    if who not in specs:
        from .characterize.slicereport import KIT_FA, _slice_gds
        if who == "slice":
            from .slices import fa
            from .slices.liberty import awake_spec
            from .verify import magic_extract
            specs[who] = awake_spec(magic_extract(_slice_gds(), fa.NAME, wd / "slice_rc", "rc"), wd / "slice_awake")
        else:
            from .characterize.kitext import kit_extracted_spec
            specs[who] = kit_extracted_spec(KIT_FA, wd / "kitext")
    return specs[who]


def _run_slice(bench, wd: Path, specs: dict) -> dict:
    from .characterize.measures import measure_cell
    from .characterize.slicereport import _rounded, _summary
    from .slices.bench import ACTIVE_TIMING
    _, who, corner, load_ = bench
    m = measure_cell(_slice_spec(who, wd, specs), corner, load_, str(wd / f"bench_{who}_{corner}_{load_}"),
                     ACTIVE_TIMING)
    return {"active": {f"{who}_{corner}_{load_}": _rounded(_summary(m))}}


def _run_slice_area(bench, wd: Path, specs: dict) -> dict:
    from .characterize.compare import kit_areas
    from .characterize.slicereport import KIT_FA
    from .slices.build import slice_area_um2
    return {"area_um2": {"slice": slice_area_um2(), "kit": kit_areas([KIT_FA])[KIT_FA]}}


def _run_compare(bench, wd: Path, specs: dict) -> dict:
    """The CI-sized part of make compare for one design at one corner: the carry chain and the first
    CI_CHANGES random changes (delays, slews, ci_sample energy), the first CI_LEAK_VECTORS leakage vectors;
    the record built by report.record from them (its long figures stand on these few vectors only)."""
    from .compare import bench as cbench, designs, report
    from .compare.vectors import carry_chain_vectors, leakage_vectors, sim_vectors
    _, name, corner = bench
    if name not in CI_DESIGNS:
        raise ValueError(f"{name}: only {CI_DESIGNS} are re-measured here; make compare re-measures the others")
    if "macro" not in specs:
        specs["macro"] = designs.macro_design(designs.MacroPaths(), wd / "macro")
    d = specs["macro"]
    quiet = lambda msg: None
    tr = cbench.transient(d, corner, sim_vectors(report.CI_CHANGES, d.width), wd / f"tran_{corner}",
                          energy_from=len(carry_chain_vectors(d.width)), log=quiet)
    lk = cbench.leakage(d, corner, leakage_vectors(d.width, report.CI_LEAK_VECTORS), wd / f"leak_{corner}", log=quiet)
    res = {f"{name}_{corner}_tran": {**tr, "design": name}, f"{name}_{corner}_leak": {**lk, "design": name}}
    summary = {"corners": [corner], "designs": {name: {"kind": d.kind}}, "random_vectors": report.CI_CHANGES,
               "leakage_vectors": report.CI_LEAK_VECTORS}
    return report.record(summary, res, {corner: {name: report.figures(res, name, corner, d.area)}})


RUNNERS = {"gates": _run_gates, "gates_pin_cap": _run_gate_pin_cap, "slice": _run_slice,
           "slice_area": _run_slice_area, "compare": _run_compare}


def _merge(into: dict, part: dict) -> dict:
    for k, v in part.items():
        if isinstance(v, dict) and isinstance(into.get(k), dict):
            _merge(into[k], v)
        else:
            into[k] = v
    return into


def measure(figures: list[Figure], workdir: Path, cache: dict | None = None) -> dict:
    """Run the bench of every CI figure once; a partial record of the same shape as the committed one.
    `cache` (bench -> partial record, and extractions) lets tests that share a bench run it once."""
    cache = {} if cache is None else cache
    specs = cache.setdefault("specs", {})
    out: dict = {}
    for bench in dict.fromkeys(f.bench for f in figures if f.ci):
        if bench not in cache:
            wd = Path(workdir) / "_".join(str(b) for b in bench)
            cache[bench] = RUNNERS[bench[0]](bench, wd, specs)
        _merge(out, json.loads(json.dumps(cache[bench])))
    return out


def rows(figures: list[Figure], committed: dict, new: dict) -> list[Row]:
    return [Row(f, lookup(committed, f.path), lookup(new, f.path)) for f in figures]


def check(rows_: list[Row], what: str = "re-measured") -> list[Row]:
    """Raise FiguresDisagree naming every figure more than LIMIT off (or missing on either side)."""
    bad = [r for r in rows_ if not r.ok]
    if bad:
        new = sorted({r.figure.record for r in bad if r.committed is None})
        raise FiguresDisagree(f"{len(bad)} of {len(rows_)} figures {what} more than {LIMIT:.0%} from the committed "
                              "record:\n  " + "\n  ".join(r.line() for r in bad)
                              + (f"\n(committed 'missing': {', '.join(new)} predates that part of its sample; the make "
                                 "target that writes it adds it on its next run)" if new else ""))
    return rows_


def remeasure(record: str, committed: dict, workdir: Path, figures: list[Figure] | None = None,
              cache: dict | None = None) -> list[Row]:
    """Re-measure the CI part of the record's sample (or `figures`) with the benches that wrote it;
    rows (figure, corner, committed, re-measured, relative error); FiguresDisagree if any is off."""
    figs = [f for f in (sample(record, committed) if figures is None else figures) if f.ci]
    return check(rows(figs, committed, measure(figs, workdir, cache)))


# -- the make targets ---------------------------------------------------------------------------------
def accepted(record: str) -> bool:
    return record in {x.strip() for x in os.environ.get(ACCEPT_ENV, "").split(",")}


def refuse_moved(record: str, new: dict, committed_path: Path, refused_dir: Path | None = None,
                 log=print) -> list[Row]:
    """Called by the make target that writes `record`, before it writes anything. The record's sample
    (drawn from the committed record, the long figures too) in `new` against the committed record:
    a figure more than LIMIT off, or gone from `new`, refuses the record (RecordRefused, naming every
    such figure; `new` is written to refused_dir to be looked at, the committed file is left as it is).
    A figure the committed record does not hold yet is new: nothing to compare. No committed record:
    nothing to compare. ITSY_ACCEPT_MOVED=<record> lets a run whose design changed on purpose write it."""
    committed_path = Path(committed_path)
    if not committed_path.is_file():
        return []
    old = json.loads(committed_path.read_text())
    figs = [f for f in sample(record, old) if lookup(old, f.path) is not None]
    rs = rows(figs, old, new)
    bad = [r for r in rs if not r.ok]
    if not bad:
        log(f"{record}: its sample ({len(rs)} figures) within {LIMIT:.0%} of the committed record")
        return rs
    text = "\n  ".join(r.line() for r in bad)
    if accepted(record):
        log(f"{record}: {len(bad)} sampled figures moved more than {LIMIT:.0%}; written anyway "
            f"({ACCEPT_ENV}={os.environ[ACCEPT_ENV]}):\n  {text}")
        return rs
    refused_dir = Path(REFUSED if refused_dir is None else refused_dir)
    refused_dir.mkdir(parents=True, exist_ok=True)
    kept = refused_dir / record
    kept.write_text(json.dumps(new, indent=1, sort_keys=True, default=float) + "\n")
    raise RecordRefused(
        f"refused to write {record}: {len(bad)} of {len(rs)} sampled figures are more than {LIMIT:.0%} from the "
        f"committed record (left as it is; the new one is in {kept}):\n  {text}\n"
        f"If the design changed on purpose, run again with {ACCEPT_ENV}={record} and say so in the commit.")
