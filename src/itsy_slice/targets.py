"""The project's targets and the one list of figures not yet met: reports/targets.md.

    python -m itsy_slice.targets            # rewrite reports/targets.md from the committed records
    python -m itsy_slice.targets --check    # exit 1 if reports/targets.md differs from the records
    python -m itsy_slice.targets --unmet    # print the rows not met (CI prints them at the end)
    python -m itsy_slice.targets --release  # exit 1 while any row is unmet (make release)

Every measured value comes from a committed record written by a run (never typed in here):
reports/parasitics.json (python -m itsy_slice.capcheck: each capacitance counted once, every cell),
reports/gates.json (make reports: our gates and the kit's, both Magic-extracted), reports/slice.json
(make reports: the slice and fa_1, both extracted), reports/comparison.json (make compare: the macro
and the two ORFS reference blocks, all extracted by one script) and reports/ci_time.json (a clean-clone
CI run pinned to 2 cores). A row whose record is missing is unmet. Ratios are ours / kit.
"""
from __future__ import annotations

import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
REPORTS = REPO / "reports"
TARGETS_MD = REPORTS / "targets.md"
CORNERS = ("tt", "ss")
CORNER_TEXT = {"tt": "tt 1.80 V 25 C", "ss": "ss 1.60 V 100 C"}
GATE_BENCH = "inputs from inv_1 drivers fed by 20 ps edges, FO1 inv_1 load"

# The stated targets, one table: figure -> largest allowed ratio ours / kit.
CMOS_CELL = {"delay": 1.0, "switching energy": 1.0, "area": 1.0}        # against the kit cell of the same name
SDPL_GATE = {"delay": 0.8, "switching energy": 0.75, "area": 1.0}       # against the kit cell of the same function
FA_SLICE = {"worst delay": 0.8, "ci->co delay": 0.8, "switching energy": 0.8, "area": 1.5}   # against fa_1
MACRO = {"worst delay": 0.8, "energy per addition": 0.75, "area": 1.2,   # against the better reference block
         "sleep leakage": 0.1}                                           # against the references' active leakage
CI_MINUTES = 30.0                                                        # clean clone, pinned to 2 cores
CAP_ONCE_PCT = 2.0        # every net's rc total capacitance against an independent C-only extraction
CMOS_PIN_CAP = 1.1        # input capacitance of a CMOS row cell against the kit cell of the same name
PATH_CHECK_PCT = 10.0     # OpenSTA against ngspice on the routed chains: every stage's arrival and slew
ENERGY_GAP_PCT = 15.0     # OpenSTA report_power against ngspice, per SDPL cell
SECOND_BENCH_CORNERS = ("tt", "ss", "ff")   # every shipped Liberty corner (tolerances: secondbench/check.py)


@dataclass
class Row:
    figure: str
    condition: str
    target: str
    measured: str
    met: bool
    record: str

    def line(self) -> str:
        return (f"| {self.figure} | {self.condition} | {self.target} | {self.measured} | "
                f"{'met' if self.met else '**not met**'} | {self.record} |")


def _load(name: str) -> dict | None:
    p = REPORTS / name
    return json.loads(p.read_text()) if p.is_file() else None


def _ratio_row(figure, condition, limit, ours, kit, unit, record, fmt="{:.4g}") -> Row:
    if ours is None or kit is None or not kit:
        return Row(figure, condition, f"<= {limit:g}x", "no measurement in the record", False, record)
    r = ours / kit
    return Row(figure, condition, f"<= {limit:g}x", f"{r:.3f}x ({fmt.format(ours)} / {fmt.format(kit)} {unit})",
               r <= limit, record)


def _missing(what: str, record: str) -> list[Row]:
    return [Row(what, "all", "as stated in src/itsy_slice/targets.py", f"record {record} missing", False, record)]


GATE_FIGURES = {"delay": ("delay_ps", "ps"), "switching energy": ("Esw_fJ", "fJ"), "area": ("area_um2", "um^2")}


def _gate_condition(k: dict, c: str) -> str:
    """The bench conditions as the record states them."""
    if not k:
        return f"{CORNER_TEXT[c]}; {GATE_BENCH}; both extracted"
    return (f"{k['corner']} {k['vdd_V']:.2f} V {k['temp_C']:g} C; input: {k['input']}; load: {k['load_cells']}; "
            "both extracted")


def gate_rows() -> list[Row]:
    rec = _load("gates.json")
    if rec is None:
        return _missing("every CMOS row cell and SDPL gate against the kit", "reports/gates.json")
    rows = []
    for cell in sorted(rec["tt_inv"]["ours"]):
        peer = rec["peer"][cell]
        sdpl = "sdpl_" in cell
        table, against = (SDPL_GATE, "same function") if sdpl else (CMOS_CELL, "same name")
        for fig, limit in table.items():
            key, unit = GATE_FIGURES[fig]
            for c in (("tt",) if fig == "area" else CORNERS):
                run = rec.get(f"{c}_inv", {})
                ours = run.get("ours", {}).get(cell, {}).get(key)
                kit = run.get("kit", {}).get(peer, {}).get(key)
                cond = "layout (LEF SIZE)" if fig == "area" else _gate_condition(run.get("conditions", {}), c)
                rows.append(_ratio_row(f"{cell} {fig} / {peer} ({against})", cond, limit, ours, kit, unit,
                                       "reports/gates.json"))
    return rows


def pin_cap_rows() -> list[Row]:
    """Input capacitance of every CMOS row cell's pins against the kit cell of the same name."""
    rec = _load("gates.json")
    if rec is None:
        return _missing("CMOS row cell pin capacitance against the kit", "reports/gates.json")
    rows = []
    for cell in sorted(c for c in rec["tt_inv"]["ours"] if "sdpl_" not in c):
        peer = rec["peer"][cell]
        for c in CORNERS:
            run = rec.get(f"{c}_inv", {})
            ours = run.get("ours", {}).get(cell, {}).get("pin_cap_fF", {})
            kit = run.get("kit", {}).get(peer, {}).get("pin_cap_fF", {})
            k = run.get("conditions", {})
            p = k.get("pin_cap", {})
            cond = (f"{CORNER_TEXT[c]}; ideal ramp {p.get('slew_ns', '?')} ns ({p.get('slew_thresholds', '?')}), "
                    f"{p.get('load_fF', '?')} fF load, (rise + fall) / 2 as the Liberty capacitance; both extracted")
            for pin in sorted(ours) or ["?"]:
                rows.append(_ratio_row(f"{cell} pin {pin} capacitance / {peer} (same name)", cond, CMOS_PIN_CAP,
                                       ours.get(pin), kit.get(pin), "fF", "reports/gates.json"))
    return rows


def capacitance_rows() -> list[Row]:
    rec = _load("parasitics.json")
    if rec is None:
        return _missing("every net's rc capacitance counted once", "reports/parasitics.json")
    cells = rec["cells"]
    w = max(cells, key=lambda r: r["rc"]["deviation_pct"])
    nets = sum(r["rc"]["nets"] for r in cells)
    return [Row("rc total capacitance of every net / independent C-only extraction",
                f"{len(cells)} cells ({', '.join(sorted({r['kind'] for r in cells}))}), {nets} nets; substrate plus "
                "coupling, summed over each net's resistor subnodes", f"<= {CAP_ONCE_PCT:g} %",
                f"worst {w['rc']['deviation_pct']:.3g} % ({w['cell']} net {w['rc']['net']})",
                w["rc"]["deviation_pct"] <= CAP_ONCE_PCT and len(cells) > 0, "reports/parasitics.json")]


def slice_rows() -> list[Row]:
    rec = _load("slice.json")
    if rec is None:
        return _missing("FA slice against fa_1", "reports/slice.json")
    kit, pins = rec["kit"], rec["pin_map"]
    ci_co_kit = f"{pins['ci']}->{pins['co']}"
    rows = []
    for c in CORNERS:
        s, k = rec["active"].get(f"slice_{c}_inv", {}), rec["active"].get(f"kit_{c}_inv", {})
        cond = f"{CORNER_TEXT[c]}; {GATE_BENCH}; both extracted"
        pairs = {"worst delay": (s.get("delay"), k.get("delay"), 1e12, "ps"),
                 "ci->co delay": (s.get("delay_per_arc", {}).get("ci->co"),
                                  k.get("delay_per_arc", {}).get(ci_co_kit), 1e12, "ps"),
                 "switching energy": (s.get("energy_avg"), k.get("energy_avg"), 1e15, "fJ")}
        for fig, (a, b, scale, unit) in pairs.items():
            rows.append(_ratio_row(f"{rec['slice']} {fig} / {kit}", cond, FA_SLICE[fig],
                                   None if a is None else a * scale, None if b is None else b * scale, unit,
                                   "reports/slice.json"))
    rows.append(_ratio_row(f"{rec['slice']} area / {kit}", "layout (LEF SIZE)", FA_SLICE["area"],
                           rec["area_um2"].get("slice"), rec["area_um2"].get("kit"), "um^2", "reports/slice.json"))
    return rows


def macro_rows() -> list[Row]:
    rec = _load("comparison.json")
    if rec is None:
        return _missing("8-bit macro against the reference blocks", "reports/comparison.json")
    refs = sorted(n for n, k in rec["kinds"].items() if k == "reference")
    rows = []

    def best(c, key):
        vals = [(rec["figures"][c][r].get(key), r) for r in refs if rec["figures"][c][r].get(key) is not None]
        return min(vals) if vals else (None, "no reference")

    for c in CORNERS:
        f = rec["figures"].get(c, {})
        m = f.get("macro", {})
        k = rec.get("conditions", {}).get(c, {})
        slews = ", ".join(f"{n} {v[0]:.0f}-{v[1]:.0f} ps" for n, v in sorted(k.get("input_slew_ps", {}).items()) if v)
        cond = (f"{CORNER_TEXT[c]}; inputs from inv_1 drivers (input slew 10-90 % at the pins: {slews}), "
                "1x inv_1 load per output; both Magic-extracted by one script")
        for fig, key, mkey, unit in (("worst delay", "worst_delay_ns", "worst_delay_ns", "ns"),
                                     ("energy per addition", "energy_cell_fj", "energy_cell_fj", "fJ"),
                                     ("sleep leakage", "leak_active_nw", "leak_sleep_nw", "nW")):
            ref, who = best(c, key)
            what = "active leakage" if fig == "sleep leakage" else fig
            rows.append(_ratio_row(f"macro {fig} / {what} of the better reference ({who})", cond, MACRO[fig],
                                   m.get(mkey), ref, unit, "reports/comparison.json"))
    f = rec["figures"].get("tt", {})
    ref, who = min((f[r]["cells_um2"], r) for r in refs) if refs else (None, "no reference")
    rows.append(_ratio_row(f"macro area (outline) / placed cell area of the better reference ({who})",
                           "layout", MACRO["area"], f.get("macro", {}).get("area_um2"), ref, "um^2",
                           "reports/comparison.json"))
    return rows


def ci_rows() -> list[Row]:
    rec = _load("ci_time.json")
    if rec is None:
        return _missing("CI on a clean clone pinned to 2 cores", "reports/ci_time.json")
    m = rec["minutes"]
    return [Row("CI (.ci/run) wall time on a clean clone", f"{rec['cores']} cores: {rec['how']}",
                f"<= {CI_MINUTES:g} min", f"{m:.1f} min ({rec['date']}, {rec['commit']})",
                rec["cores"] <= 2 and m <= CI_MINUTES, "reports/ci_time.json")]


def pathcheck_rows() -> list[Row]:
    """The path check (reports/pathcheck.json, python -m itsy_slice.pathcheck): per corner every stage's
    arrival and slew and the worst path; per SDPL cell the energy gap. Verdicts from the record's numbers."""
    rec = _load("pathcheck.json")
    if rec is None:
        return _missing("path check: OpenSTA against ngspice on routed chains of our cells", "reports/pathcheck.json")
    tol, lim = PATH_CHECK_PCT / 100, ENERGY_GAP_PCT / 100
    rows = []
    for c in CORNERS:
        r = rec["corners"].get(c)
        cond = (f"{CORNER_TEXT[c]}; chains S (SDPL through the source input) and G (through A) over every logic row "
                "cell, OpenROAD-routed, OpenRCX SPEF; input slew 0.0531 ns")
        if r is None:
            rows.append(Row("path check: arrival and slew of every stage, OpenSTA / ngspice", cond,
                            f"within {PATH_CHECK_PCT:g} %", "no measurement in the record", False,
                            "reports/pathcheck.json"))
            continue
        errs = [(abs(s[e][f"{q}_err"]), s[e][f"{q}_err"], s["stage"], e, q)
                for s in r["stages"] for e in ("rise", "fall") for q in ("arrival", "slew")]
        worst = {q: max(x for x in errs if x[4] == q) for q in ("arrival", "slew")}
        over = sum(1 for x in errs if x[0] > tol)
        sw, tw = r["sim_worst"], r["sta_worst"]
        same = (sw["endpoint"], sw["edge"]) == (tw["endpoint"], tw["edge"])
        rows.append(Row("path check: arrival and slew of every stage (rise, fall) and the worst path, OpenSTA / ngspice",
                        cond, f"within {PATH_CHECK_PCT:g} %; worst path = ngspice's slowest",
                        "; ".join(f"worst {q} {100 * w[1]:+.1f} % ({w[2]} {w[3]})" for q, w in worst.items())
                        + f"; {over} of {len(errs)} past; worst path {tw['endpoint']} {tw['edge']} "
                        + ("= ngspice's" if same else f"!= ngspice's {sw['endpoint']} {sw['edge']}"),
                        over == 0 and same and len(errs) > 0, "reports/pathcheck.json"))
    for cell, d in sorted(rec["sdpl_energy"].items()):
        gaps = [(abs(g["gap"]), g["gap"], c, e) for c, per in d["corners"].items() for e, g in per.items()]
        w = max(gaps)
        rows.append(Row(f"{cell} energy, OpenSTA report_power / ngspice",
                        f"{', '.join(CORNER_TEXT[c] for c in sorted(d['corners']))}; bench inv_1 -> cell -> inv_1, "
                        "entered through the source input and through A; activity from the simulation (VCD); gap "
                        "over the cell's simulated share", f"gap within {ENERGY_GAP_PCT:g} %",
                        f"worst {100 * w[1]:+.1f} % ({w[2]}, through {w[3]})", w[0] <= lim, "reports/pathcheck.json"))
    return rows


def second_bench_rows() -> list[Row]:
    """Every Liberty entry of every cell at every corner against the second bench
    (reports/second_bench.json, python -m itsy_slice.secondbench): one row per corner."""
    rec = _load("second_bench.json")
    if rec is None:
        return _missing("every Liberty entry against the second bench", "reports/second_bench.json")
    rows = []
    for c in SECOND_BENCH_CORNERS:
        res = [r for r in rec["results"] if r["corner"] == c]
        off = [line for r in res for line in r["off"]]
        entries = sum(r["entries"] for r in res)
        rows.append(Row("every Liberty entry of every cell against the second bench",
                        f"{c}; {len(res)} cells of lib/*/liberty; rc extraction; one point per arc (fixed seed)",
                        "delays and transitions within 5 %, power and capacitance 10 %, leakage 10 % or 1 pW, "
                        "sense and type as the waveforms, transition at max_capacitance 5 %",
                        f"{entries - len(off)} of {entries} entries agree" + (f"; first off: {off[0]}" if off else ""),
                        bool(res) and not off, "reports/second_bench.json"))
    return rows


def all_rows() -> list[Row]:
    return (capacitance_rows() + gate_rows() + pin_cap_rows() + slice_rows() + macro_rows() + ci_rows()
            + pathcheck_rows() + second_bench_rows())


def unmet(rows: list[Row] | None = None) -> list[Row]:
    return [r for r in (all_rows() if rows is None else rows) if not r.met]


HEAD = ["| figure | condition | target | measured (ours / kit) | status | record |", "|---|---|---|---|---|---|"]


def markdown(rows: list[Row]) -> str:
    bad = unmet(rows)
    L = ["# Targets, and the one list of figures not yet met", "",
         "Written by `python -m itsy_slice.targets` from the committed measurement records; do not edit. "
         "CI checks this file against the records and prints the unmet rows at the end of every run; "
         "`make release` refuses while any row is unmet. Ratios are ours / kit, both sides Magic-extracted "
         "by the same script and measured on the same bench. The paper's 65 nm figures are never pass marks.", "",
         f"## Not yet met: {len(bad)} of {len(rows)}", ""] + HEAD + [r.line() for r in bad]
    L += ["", f"## Met: {len(rows) - len(bad)} of {len(rows)}", ""] + HEAD + [r.line() for r in rows if r.met]
    return "\n".join(L) + "\n"


def release_check(rows: list[Row] | None = None) -> tuple[bool, str]:
    bad = unmet(rows)
    if bad:
        return False, (f"release refused: {len(bad)} target rows are not met (reports/targets.md):\n"
                       + "\n".join(f"  {r.figure} [{r.condition}]: {r.measured}, target {r.target}" for r in bad))
    return True, "every target row is met"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m itsy_slice.targets", description=__doc__.splitlines()[0])
    g = ap.add_mutually_exclusive_group()
    g.add_argument("--check", action="store_true", help="exit 1 if reports/targets.md differs from the records")
    g.add_argument("--unmet", action="store_true", help="print the unmet rows")
    g.add_argument("--release", action="store_true", help="exit 1 while any row is unmet")
    a = ap.parse_args(argv)
    rows = all_rows()
    text = markdown(rows)
    if a.check:
        same = TARGETS_MD.is_file() and TARGETS_MD.read_text() == text
        print("reports/targets.md " + ("equals the records" if same else
                                       "DIFFERS from the records: run python -m itsy_slice.targets"))
        return 0 if same else 1
    if a.unmet:
        for r in unmet(rows):
            print(f"{r.figure} [{r.condition}]: {r.measured}, target {r.target}")
        return 0
    if a.release:
        ok, msg = release_check(rows)
        print(msg, file=sys.stdout if ok else sys.stderr)
        return 0 if ok else 1
    tmp = TARGETS_MD.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(TARGETS_MD)
    print(f"wrote reports/targets.md: {len(unmet(rows))} of {len(rows)} rows not met")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
