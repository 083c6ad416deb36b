"""reports/comparison.md and its PNGs, from the results of compare.run.

    python -m itsy_slice.compare.report     # re-render from build/compare/results (no new runs)
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from .. import reference as ref
from . import bench

OUT = ref.REPO / "reports"
# The paper (shared/references/000_*, 65 nm dual-Vt, predictive models): its
# circuit-level savings of SDPL substitution on ISCAS'85 relative to all-low-Vt
# CMOS, and Table 1's finding on gate delay.  Comparison only, never a pass mark.
PAPER = {
    "delay": "gate delay comparable to CMOS (Table 1)",
    "energy": "total power -44 % avg, up to -63 % (ISCAS'85)",
    "leak": "leakage -33 % avg, up to -49 % (ISCAS'85)",
    "sleep": "no sleep mode in the paper",
    "area": "not given",
    "edp": "not given",
}
# The part of each design's figures CI re-measures (itsy_slice.remeasure, tests/test_remeasure.py): the
# cell energy per addition over the first CI_CHANGES random input changes and the power at the first
# CI_LEAK_VECTORS leakage vectors (all-zeros, all-ones, ...); both vector lists of a short run are
# prefixes of the long run's (compare.vectors), and each change's energy is integrated over its own period.
CI_CHANGES = 4
CI_LEAK_VECTORS = 4


def _num(x, fmt="{:.3g}"):
    return "—" if x is None else fmt.format(x)


def figures(res: dict, name: str, corner: str, area: dict) -> dict:
    tr, lk = res.get(f"{name}_{corner}_tran"), res.get(f"{name}_{corner}_leak")
    if tr is None or lk is None:
        return {}
    arcs = tr["worst_delay_ns"]
    arc_a = next(a for a in arcs if a.startswith("a0->"))
    worst = max(arcs.values())
    e = tr["energy"]
    f = {"delay_ci_co_ns": arcs.get("ci->co"), "delay_a0_sN_ns": arcs.get(arc_a),
         "energy_cell_fj": e["cell_fj"], "energy_bench_fj": e["bench_fj"],
         "leak_active_nw": lk["awake"]["mean_w"] * 1e9,
         "leak_active_min_nw": lk["awake"]["min_w"] * 1e9, "leak_active_max_nw": lk["awake"]["max_w"] * 1e9,
         "edp_fj_ns": e["cell_fj"] * worst}
    s = lk.get("asleep", lk["awake"])
    f.update({"leak_sleep_nw": s["mean_w"] * 1e9, "leak_sleep_min_nw": s["min_w"] * 1e9,
              "leak_sleep_max_nw": s["max_w"] * 1e9, "has_sleep": "asleep" in lk})
    f["area_um2"] = area.get("outline_um2") or area.get("core_um2")
    f["cells_um2"] = area.get("cells_um2") or area.get("outline_um2")
    f["worst_delay_ns"] = worst
    f["pass"] = tr["pass"]
    return f


def ci_sample(tr: dict, lk: dict) -> dict:
    """One design's CI sample at one corner (see CI_CHANGES): fJ, nW."""
    out = {"random_changes": CI_CHANGES, "leakage_vectors": CI_LEAK_VECTORS}
    per = tr.get("energy", {}).get("per_change_cell_fj", [])[:CI_CHANGES]
    if len(per) == CI_CHANGES:
        out["energy_cell_fj"] = sum(per) / CI_CHANGES
    for m in lk["modes"]:
        out[f"leak_{m}_nw"] = [p * 1e9 for p in lk["power_w"][m][:CI_LEAK_VECTORS]]
    return out


def record(summary: dict, res: dict, fig: dict) -> dict:
    """The numbers of the report, machine-readable (reports/comparison.json: read by the targets)."""
    cond = {}
    for c in summary["corners"]:
        tr = next((res[f"{n}_{c}_tran"] for n in summary["designs"] if f"{n}_{c}_tran" in res), None)
        if tr:
            cond[c] = {"vdd": tr["vdd"], "temp_c": tr["temp_c"], "period_ns": tr["period_ns"],
                       "drivers": "sky130_fd_sc_hd__inv_1", "load": "one sky130_fd_sc_hd__inv_1 input",
                       "input_slew_ps": {n: res[f"{n}_{c}_tran"].get("input_slew_ps")
                                         for n in summary["designs"] if f"{n}_{c}_tran" in res}}
    return {"written_by": "make compare (python -m itsy_slice.compare)",
            "extraction": "every design flat, Magic, scripts/magic/extract.tcl via verify.magic_extract (rc: each capacitance once, with the extresist R network, for transients; "
                          "c for DC leakage)",
            "random_vectors": summary["random_vectors"], "leakage_vectors": summary["leakage_vectors"],
            "kinds": {n: d["kind"] for n, d in summary["designs"].items()},
            "conditions": cond, "figures": fig,
            "ci_sample": {c: {n: ci_sample(res[f"{n}_{c}_tran"], res[f"{n}_{c}_leak"]) for n in summary["designs"]
                              if f"{n}_{c}_tran" in res and f"{n}_{c}_leak" in res} for c in summary["corners"]}}


def conditions(trs: dict, extra: str = "") -> str:
    """Corner, supply, temperature, the input slews each design's pins saw
    (10-90 %, inv_1 drivers) and the load."""
    tr = next(iter(trs.values()))
    slews = ", ".join(f"{n} {t['input_slew_ps'][0]:.0f}-{t['input_slew_ps'][1]:.0f} ps"
                      for n, t in trs.items() if t.get("input_slew_ps"))
    return (f"{tr['corner']} {tr['vdd']:.2f} V {tr['temp_c']:g} °C; inv_1 drivers, input slew at the pins "
            f"(10-90 %): {slews}; load 1× inv_1" + (f"; {extra}" if extra else ""))


def write(summary: dict, res: dict) -> Path:
    OUT.mkdir(parents=True, exist_ok=True)
    names = list(summary["designs"])
    refs = [n for n in names if summary["designs"][n]["kind"] == "reference"]
    macro = "macro" if "macro" in names else None
    corners = summary["corners"]
    fig = {c: {n: figures(res, n, c, summary["designs"][n]["area"]) for n in names} for c in corners}
    numbers = record(summary, res, fig)
    from ..remeasure import refuse_moved   # before anything is written: the committed record's sample must hold
    refuse_moved("comparison.json", numbers, OUT / "comparison.json")
    pngs = plots(fig, res, names, corners)
    L = ["# itsy-slice macro against the same RTL on sky130_fd_sc_hd", "",
         "Written by `make compare` (`python -m itsy_slice.compare`) from fresh runs; every number below "
         "comes from those runs. The paper's 65 nm figures stand beside ours as comparison only.", ""]
    if summary["macro_missing"]:
        L += [f"**INCOMPLETE: the macro column is empty.** {summary['macro_missing']}", ""]
    if summary.get("blocks_reused"):
        L += ["**Development run (`--reuse-build`): the ORFS blocks were not rebuilt for this table.**", ""]
    L += ["## Designs", "",
          "| design | what | sign-off | extraction (flat, Magic) | proof of function |", "|---|---|---|---|---|"]
    for n in names:
        d = summary["designs"][n]
        b = summary.get("reference_blocks", {}).get(n.replace("ref_", ""), {})
        so = (f"LVS: {b['lvs']}; Magic DRC (full): {b['drc_errors']} errors" if b else "(issue 7 sign-off)")
        px = (f"{b['pex']['resistors']} R, {b['pex']['capacitors']} C, {b['pex']['fets']} FETs" if b
              else "; ".join(d["notes"][1:]))
        eq = summary["equivalence"].get(n, {})
        proof = ("Yosys SAT: equal to rtl/rca.v for every input" if eq.get("proved") else "—")
        if eq.get("simulated_vectors"):
            proof += f"; iverilog: {eq['simulated_vectors']} vectors agree"
        L.append(f"| {n} | {d['notes'][0]} | {so} | {px} | {proof} |")
    L += ["", "## Bench (the same for every design)", "",
          f"- Inputs: {bench.DRIVER}. Outputs: {bench.LOAD}. Drivers and loads run on their own supply, so "
          "the cell figures are the design's own.",
          "- Cell power (the paper's measure): P = Vdd·Idd + Σ Vin·Iin − Σ Vout·Iout (+ V·I of SLEEP) at the "
          "design's pins; bench energy adds the drivers and loads (everything Vdd_cell and Vdd_bench deliver).",
          f"- Transient on the R+C extraction: {summary['random_vectors']} fixed-seed random "
          f"vectors after the carry-chain vectors (itsy_slice.compare.vectors); energy per addition = energy over "
          f"the {summary['random_vectors']} input changes into the random vectors / {summary['random_vectors']}, "
          "each change followed by one full period (leakage during it included). Every vector is checked "
          "against rtl/rca.v (each output within 10 % of Vdd) 0.1 ns before the next.",
          "- Worst delay: 50 %-50 % at the design's pins, rise and fall, on the carry-chain vectors "
          "(ci→co through a = 1…1 and through b = 1…1; a0→s7 with b = 01…1).",
          f"- Leakage: DC operating point per vector on the same extraction without its R network, "
          f"{summary['leakage_vectors']} vectors (fixed seed, all-zeros and all-ones among them), "
          "mean (min–max). The reference blocks have no sleep: their sleep row repeats their active leakage.",
          "- EDP = energy per addition (cell) × the worse of the two worst delays.", ""]
    for c in corners:
        anyt = next((res[f"{n}_{c}_tran"] for n in names if f"{n}_{c}_tran" in res), None)
        if anyt is None:
            continue
        L += [f"## {c}: {anyt['vdd']:.2f} V, {anyt['temp_c']:g} °C, vector period {anyt['period_ns']:g} ns", ""]
        hdr = ["figure", "conditions"] + names + ([f"macro / {r}" for r in refs] if macro else []) + \
              ["paper, 65 nm (comparison only)"]
        L += ["| " + " | ".join(hdr) + " |", "|" + "---|" * len(hdr)]
        F = fig[c]

        def row(label, key, cond, paper, fmt="{:.3g}", lo=None, hi=None):
            cells = []
            for n in names:
                v = F[n].get(key)
                txt = _num(v, fmt)
                if lo and v is not None:
                    txt += f" ({_num(F[n][lo], fmt)}–{_num(F[n][hi], fmt)})"
                if key.startswith("leak_sleep") and not F[n].get("has_sleep", True):
                    txt += " (no sleep: active)"
                cells.append(txt)
            rat = []
            if macro:
                for r in refs:
                    a, b = F[macro].get(key), F[r].get(key)
                    rat.append(f"{a / b:.3g}" if a is not None and b else "—")
            L.append("| " + " | ".join([label, cond] + cells + rat + [paper]) + " |")

        tr = {n: res[f"{n}_{c}_tran"] for n in names if f"{n}_{c}_tran" in res}
        cond = conditions(tr)
        row("area, µm² (macro outline; reference core)", "area_um2",
            "layout, corner-independent; the reference core is set by CORE_AREA in "
            "flows/reference/config.mk (kept above the PDN strap pitch), not by its cells", PAPER["area"])
        row("area, µm² (macro outline; reference logic cells only)", "cells_um2",
            "layout, corner-independent; the macro's outline holds its routing, the cells' area none",
            PAPER["area"])
        row("worst delay ci→co, ns", "delay_ci_co_ns", cond, PAPER["delay"])
        row("worst delay a0→s7, ns", "delay_a0_sN_ns", cond, PAPER["delay"])
        nch = anyt["energy"]["changes"]
        tog = "/".join(f"{tr[n]['energy']['mean_input_bits_toggled']:.2f}" for n in names[:1])
        row("energy per addition, cell, fJ", "energy_cell_fj",
            conditions(tr, f"{nch} changes, {tog} input bits toggled on average"), PAPER["energy"])
        row("energy per addition, bench (incl. drivers, loads), fJ", "energy_bench_fj", conditions(tr, f"{nch} changes"),
            PAPER["energy"])
        lc = f"{c} {anyt['vdd']:.2f} V {anyt['temp_c']:g} °C; DC; inv_1 drivers, 1× inv_1 load"
        row("active leakage, nW, mean (min–max)", "leak_active_nw", lc, PAPER["leak"], "{:.3g}",
            "leak_active_min_nw", "leak_active_max_nw")
        row("sleep leakage, nW, mean (min–max)", "leak_sleep_nw", lc + "; SLEEP = Vdd", PAPER["sleep"], "{:.3g}",
            "leak_sleep_min_nw", "leak_sleep_max_nw")
        row("energy × delay, fJ·ns", "edp_fj_ns", cond, PAPER["edp"])
        bad = [n for n in names if not F[n]["pass"]]
        L += ["", "Function: " + ("every vector of every design matches rtl/rca.v." if not bad
                                  else f"**MISMATCH** for {bad}: see build/compare/results."), ""]
    chk = summary["checks"]
    L += ["## Sleep-leakage assertion and planted fault", ""]
    if "sleep" in chk:
        for c, (ok, text) in chk["sleep"].items():
            L.append(f"- {c}: {'pass' if ok else '**FAIL**'}: {text}")
        h = chk["header_fault"]
        L.append(f"- planted fault, headers tied on ({', '.join(h['cells_replaced'])}): "
                 f"{'caught' if h['caught'] else '**NOT caught**'}: {h['detail']}")
    else:
        L.append("- not run: the macro is not built (the assertion and the fault hook are tested in CI on a "
                 "1-bit stand-in, tests/test_compare.py).")
    L += ["", "## Plots", ""] + [f"![{p.stem}]({p.name})" for p in pngs] + [""]
    import json
    rec = OUT / "comparison.json"
    tmp = rec.with_suffix(".tmp")
    tmp.write_text(json.dumps(numbers, indent=1, sort_keys=True) + "\n")
    tmp.replace(rec)
    path = OUT / "comparison.md"
    tmp = path.with_suffix(".tmp")
    tmp.write_text("\n".join(L) + "\n")
    tmp.replace(path)
    return path


def _save(fig, path: Path) -> Path:
    tmp = path.with_suffix(".tmp.png")
    fig.savefig(tmp, dpi=80, metadata={"Software": None})
    tmp.replace(path)
    return path


def _per_corner(corners: list, path: Path, draw) -> Path:
    """One panel per corner, draw(ax, corner) fills it; saved to path."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f, axes = plt.subplots(1, len(corners), figsize=(4.5 * len(corners), 3.6), squeeze=False)
    for ax, c in zip(axes[0], corners):
        draw(ax, c)
    axes[0][0].legend(fontsize=7)
    f.tight_layout()
    out = _save(f, path)
    plt.close(f)
    return out


def plots(fig: dict, res: dict, names: list, corners: list) -> list[Path]:
    keys = [("delay_ci_co_ns", "delay ci→co"), ("delay_a0_sN_ns", "delay a0→s7"), ("energy_cell_fj", "energy/add"),
            ("leak_active_nw", "active leak"), ("leak_sleep_nw", "sleep leak"), ("edp_fj_ns", "EDP")]
    base = names[0]

    def figures_(ax, c):
        x = np.arange(len(keys))
        for j, n in enumerate(names):
            vals = [fig[c][n].get(k) / fig[c][base][k] if fig[c][n].get(k) and fig[c][base].get(k) else 0
                    for k, _ in keys]
            ax.bar(x + (j - (len(names) - 1) / 2) * 0.8 / len(names), vals, 0.8 / len(names), label=n)
        ax.set_xticks(x, [lbl for _, lbl in keys], rotation=35, ha="right", fontsize=8)
        ax.set_yscale("log")
        ax.axhline(1, color="k", lw=0.5)
        ax.set_title(f"{c}: relative to {base}")

    def leakage_(ax, c):
        for n in names:
            lk = res.get(f"{n}_{c}_leak")
            for m in (lk or {}).get("modes", []):
                p = np.sort(np.array(lk["power_w"][m])) * 1e9
                ax.plot(np.arange(p.size), p, label=f"{n} {m}", ls="-" if m == "awake" else "--")
        ax.set_yscale("log")
        ax.set_xlabel("input vector (sorted)")
        ax.set_ylabel("leakage, nW")
        ax.set_title(f"{c}: leakage per vector")

    def energy_(ax, c):
        for n in names:
            tr = res.get(f"{n}_{c}_tran")
            if tr:
                ax.hist(tr["energy"]["per_change_cell_fj"], bins=30, histtype="step", label=n)
        ax.set_xlabel("cell energy of one addition, fJ")
        ax.set_title(f"{c}: energy per input change")

    return [_per_corner(corners, OUT / "comparison_figures.png", figures_),
            _per_corner(corners, OUT / "comparison_leakage.png", leakage_),
            _per_corner(corners, OUT / "comparison_energy.png", energy_)]


def main() -> int:
    import json
    from .run import RESULTS
    summary = json.loads((RESULTS / "summary.json").read_text())
    res = {}
    for name in summary["designs"]:
        for c in summary["corners"]:
            for kind in ("tran", "leak"):
                f = RESULTS / f"{name}_{c}_{kind}.json"
                if not f.is_file():
                    raise SystemExit(f"{f} missing: run `python -m itsy_slice.compare` first")
                res[f"{name}_{c}_{kind}"] = json.loads(f.read_text())
    print(write(summary, res))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
