"""reports/pathcheck.json (the record the unmet list reads) and reports/pathcheck.md."""
from __future__ import annotations

import json
from . import chain as ch
from .check import CORNERS, ENERGY_LIMIT, REPO, TOLERANCE, timing_failures, within

FORMAT = "itsy_slice.pathcheck/1"
JSON = REPO / "reports" / "pathcheck.json"
MD = REPO / "reports" / "pathcheck.md"


def _stage_rows(t: dict) -> list:
    return [{k: r[k] for k in ("chain", "stage", "cell", "entry", "side", "rise", "fall")} for r in t["rows"]]


def max_err(t: dict, q: str) -> dict:
    """The largest |error| of quantity q ("arrival" | "slew") over every stage and edge."""
    best = max(((abs(r[e][f"{q}_err"]), r["stage"], e, r[e][f"{q}_err"]) for r in t["rows"] for e in ("rise", "fall")))
    return {"stage": best[1], "edge": best[2], "err": best[3]}


def energy_gaps(bench: dict, lib: str = "liberty") -> dict:
    """{cell: {entry: gap}} of the bench copies."""
    out: dict = {}
    for row in bench["copies"]:
        out.setdefault(row["cell"], {})[f"{row['entry']} ({row['kind']})"] = row[lib]["gap"]
    return out


def record(results: dict, built: dict) -> dict:
    corners = {}
    sdpl: dict = {}
    for c, r in results.items():
        t = r["timing"]
        corners[c] = {"hold_ns": r["hold_ns"], "stages": _stage_rows(t),
                      "max_arrival_err": max_err(t, "arrival"), "max_slew_err": max_err(t, "slew"),
                      "sim_worst": t["sim_worst"], "sta_worst": t["sta_worst"], "failures": r["timing_failures"],
                      "pass": not r["timing_failures"], "planted": r.get("planted"),
                      "chain_energy": r["chain_energy"], "bench": r["bench_energy"]}
        for row in r["bench_energy"]["copies"]:
            if row["kind"] in ("source", "gate"):
                sdpl.setdefault(row["cell"], {}).setdefault(c, {})[row["entry"]] = {
                    "gap": row["liberty"]["gap"], "gap_vpwr_only": row["vpwr_only"]["gap"]}
    cells = {}
    for cell, per in sorted(sdpl.items()):
        worst = max(((abs(g["gap"]), c, e, g["gap"]) for c, d in per.items() for e, g in d.items()))
        cells[cell] = {"corners": per, "worst": {"corner": worst[1], "entry": worst[2], "gap": worst[3]},
                       "met": within(worst[3], ENERGY_LIMIT)}
    pnr = built["pnr"]
    return {"format": FORMAT, "tolerance": TOLERANCE, "energy_limit": ENERGY_LIMIT,
            "chains": {tag: [{"stage": s.name, "cell": s.cell, "entry": s.entry, "side": s.side} for s in ss]
                       for tag, ss in built["stages"].items()},
            "pnr": {"die_um": pnr["die_um"], "drt_violations": pnr["drt_violations"],
                    "liberty": pnr["liberty_source"]},
            "corners": corners, "sdpl_energy": cells}


def write(rec: dict) -> None:
    JSON.write_text(json.dumps(rec, indent=1, sort_keys=True) + "\n")
    MD.write_text(markdown(rec))


def load() -> dict | None:
    return json.loads(JSON.read_text()) if JSON.is_file() else None


def _ordered(rec: dict) -> list:
    """The record's corners in the order of check.CORNERS."""
    return [(c, rec["corners"][c]) for c in CORNERS if c in rec["corners"]]


def _pct(x: float) -> str:
    return f"{100 * x:+.1f} %"


def markdown(rec: dict) -> str:
    L = ["# Path check: OpenSTA against ngspice on our cells", "",
         "Written by `python -m itsy_slice.pathcheck` (`make pathcheck`); method in `docs/pathcheck.md`. "
         "Two chains through every logic row cell, placed and routed by OpenROAD (the block's recipe), wires "
         "from OpenRCX (SPEF); ngspice of each cell's Magic rc extraction joined by the SPEF's wires; OpenSTA "
         "on the routed netlist with the same SPEF and our Liberty. Errors are (OpenSTA - ngspice) / ngspice.",
         "", f"Die {rec['pnr']['die_um'][0]:.1f} x {rec['pnr']['die_um'][1]:.1f} um, "
         f"{rec['pnr']['drt_violations']} routing violations.", ""]
    L += ["## Timing: every stage within " + f"{100 * rec['tolerance']:g} %", "",
          "| corner | stages x edges | worst arrival error | worst slew error | worst path OpenSTA | slowest in "
          "ngspice | verdict |", "|---|---|---|---|---|---|---|"]
    for c, r in _ordered(rec):
        a, s = r["max_arrival_err"], r["max_slew_err"]
        sw, tw = r["sim_worst"], r["sta_worst"]
        L.append(f"| {c} | {len(r['stages'])} x 2 | {_pct(a['err'])} ({a['stage']} {a['edge']}) | "
                 f"{_pct(s['err'])} ({s['stage']} {s['edge']}) | {tw['endpoint']} {tw['edge']} {tw['arrival']:.4f} ns | "
                 f"{sw['endpoint']} {sw['edge']} {sw['arrival_ns']:.4f} ns (next {_pct(sw['margin_to_next'])}) | "
                 f"{'pass' if r['pass'] else 'FAIL: ' + '; '.join(r['failures'][:3])} |")
    L += ["", "Per chain (S: every SDPL gate through its source input, each driven by a CMOS cell; G: through A):", "",
          "| corner | chain | worst arrival error | worst slew error | stages x edges past 10 % (arrival / slew) |",
          "|---|---|---|---|---|"]
    for c, r in _ordered(rec):
        for tag in ("S", "G"):
            t = {"rows": [s for s in r["stages"] if s["chain"] == tag]}
            a, s = max_err(t, "arrival"), max_err(t, "slew")
            n = {q: sum(not within(x[e][f"{q}_err"], rec["tolerance"]) for x in t["rows"] for e in ("rise", "fall"))
                 for q in ("arrival", "slew")}
            L.append(f"| {c} | {tag} | {_pct(a['err'])} ({a['stage']} {a['edge']}) | {_pct(s['err'])} ({s['stage']} "
                     f"{s['edge']}) | {n['arrival']} / {n['slew']} of {2 * len(t['rows'])} |")
    L += ["", "Planted min-for-max (each must fail the check):", ""]
    for c, r in _ordered(rec):
        p = r.get("planted") or {}
        if p:
            m, x = p["min_path"], p["rise_fall_swapped"]
            L.append(f"- {c}: OpenSTA's min path and min arrivals (worst {m['sta_worst']['endpoint']} "
                     f"{m['sta_worst']['edge']}): {m['new_failures']} failure(s) where the real run passes, "
                     f"{'caught' if m['caught'] else 'NOT caught'}; a Liberty copy with rise and fall tables "
                     f"confused: {x['new_failures']}, {'caught' if x['caught'] else 'NOT caught'}")
    for c, r in _ordered(rec):
        L += ["", f"### Stages at {c} (arrival ns ngspice / OpenSTA, error; slew likewise)", "",
              "| stage | entry | side | rise arrival | rise slew | fall arrival | fall slew |", "|---|---|---|---|---|---|---|"]
        for s in r["stages"]:
            cells = []
            for e in ("rise", "fall"):
                x = s[e]
                cells += [f"{x['sim_arrival_ns']:.4f} / {x['sta_arrival_ns']:.4f} ({_pct(x['arrival_err'])})",
                          f"{x['sim_slew_ns']:.4f} / {x['sta_slew_ns']:.4f} ({_pct(x['slew_err'])})"]
            side = " ".join(f"{p}={v}" for p, v in sorted(s["side"].items())) or "-"
            L.append(f"| {s['stage']} | {s['entry']} | {side} | " + " | ".join(cells) + " |")
    L += ["", "## Energy: OpenSTA report_power against the simulated energy", "",
          "Activity: a VCD of every net of the simulation (read_vcd). Simulated: every supply and every side-input "
          "source over the whole run; the chain inputs' ideal sources are not counted (a power tool gives a "
          "top-level port's net no driver).", "",
          "| corner | chain: ngspice fJ | OpenSTA fJ | gap | OpenSTA fJ, VPWR-only Liberty | gap | span ns | net toggles |",
          "|---|---|---|---|---|---|---|---|"]
    for c, r in _ordered(rec):
        e = r["chain_energy"]
        L.append(f"| {c} | {e['sim_fj']:.1f} | {e['liberty']['sta_fj']:.1f} | {_pct(e['liberty']['gap'])} | "
                 f"{e['vpwr_only']['sta_fj']:.1f} | {_pct(e['vpwr_only']['gap'])} | {e['span_ns']:.0f} | {e['toggles']} |")
    L += ["", "Per cell (bench inv_1 -> cell -> inv_1): gap = (OpenSTA - ngspice) / the cell's simulated share "
          "(the bench's simulated energy less OpenSTA's driver and load). `VPWR-only`: the same with the "
          "source-input energy of issue 25 taken out of the Liberty. Limit for an SDPL cell: "
          f"{100 * rec['energy_limit']:g} %.", "",
          "| cell | entry | corner | ngspice fJ (bench) | OpenSTA fJ | cell share ngspice / OpenSTA fJ | gap | "
          "gap VPWR-only |", "|---|---|---|---|---|---|---|---|"]
    for c, r in _ordered(rec):
        for row in r["bench"]["copies"]:
            lib, old = row["liberty"], row["vpwr_only"]
            L.append(f"| {row['cell']} | {row['entry']} ({row['kind']}) | {c} | {row['sim_fj']:.2f} | {lib['sta_fj']:.2f} | "
                     f"{lib['sim_cell_fj']:.2f} / {lib['sta_cell_fj']:.2f} | {_pct(lib['gap'])} | {_pct(old['gap'])} |")
    L += ["", "## SDPL cells: energy gap (worst over entries and corners)", "",
          "| cell | worst gap | where | within 15 % |", "|---|---|---|---|"]
    for cell, d in rec["sdpl_energy"].items():
        w = d["worst"]
        L.append(f"| {cell} | {_pct(w['gap'])} | {w['corner']}, {w['entry']} | {'yes' if d['met'] else '**no**'} |")
    L += ["", "## Left open", "", *left_open(rec)]
    return "\n".join(L) + "\n"


def left_open(rec: dict) -> list[str]:
    """What the check shows the format cannot carry, with the record's numbers."""
    def chain_errs(tag):
        return [r[e]["arrival_err"] for _, c in _ordered(rec) for r in c["stages"] if r["chain"] == tag
                for e in ("rise", "fall")]

    def bench_gap(cell, entry):
        return [_pct(x["liberty"]["gap"]) for c, r in _ordered(rec) for x in r["bench"]["copies"]
                if x["cell"] == cell and x["entry"] == entry]

    s, g = chain_errs("S"), chain_errs("G")
    return [
        "- Timing through a source-connected input: the cell that drives an SDPL gate's B or C charges the gate's "
        "output load through the pass device, but the Liberty gives that pin its own capacitance only (2-4 fF; the "
        "format has no pin capacitance that depends on another pin's load), and the B->Y arc was measured from an "
        "ideal source. OpenSTA puts the driver's edge early and fast: chain S arrivals "
        f"{_pct(min(s))} to {_pct(max(s))}; chain G (gate inputs only) {_pct(min(g))} to {_pct(max(g))}. Slews are "
        "off on both chains (NLDM output slews from ideal-ramp inputs, pass-gate outputs).",
        "- Energy per input state: the Liberty's internal_power is the mean over an arc's sensitising cases (no "
        "`when` per case is written), so a bench whose side inputs hold one case sees that case's difference from the "
        "mean. The two largest gaps are on arcs with several cases, the likely reason (per-case energies are not "
        f"kept in the records to show it): xor2_1 (a CMOS reference, 2 cases, B=0 here) "
        f"{' / '.join(bench_gap('itsy_sc__xor2_1', 'A'))}, sdpl_orp3_1 through C (3 cases, A=1 B=0 here) "
        f"{' / '.join(bench_gap('itsy_sc__sdpl_orp3_1', 'C'))} (tt / ss).",
        "- The energy a source input's driver delivers is booked on the SDPL cell's internal power, not on the "
        "driver's rail: totals agree, a per-instance or per-rail report moves it from the driver to the SDPL cell; an "
        "input edge that switches no output has no arc, its energy is only in the pin capacitance.",
        "- The full-adder slice (lib/itsy_slice, slices/liberty.py) gets no source-input energy: its pins a and b "
        "feed SDPL source inputs inside, and its Liberty internal energy is still the VPWR-only figure, so a power "
        "tool misses what the a/b drivers deliver through it. Not measured here.",
    ]


def failures(rec: dict) -> list[str]:
    """Timing failures of every corner in a record (recomputed from its stages)."""
    out = []
    for c, r in _ordered(rec):
        t = {"rows": r["stages"], "sim_worst": r["sim_worst"], "sta_worst": r["sta_worst"], "path_delay": "max"}
        out += [f"{c}: {f}" for f in timing_failures(t)]
    return out


def sdpl_cells() -> list[str]:
    return sorted(n for n, d in ch.descriptions().items() if d.family == "sdpl")

