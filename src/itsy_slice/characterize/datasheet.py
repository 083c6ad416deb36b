"""One datasheet page per cell: reports/datasheets/<cell>.md with its PNGs.

    python -m itsy_slice.characterize.datasheet

Every number comes from our own runs: the bench measures and NLDM records that
`python -m itsy_slice.characterize.ourlib` wrote to lib/itsy_sc/liberty/ (Magic rc
extraction of the drawn cell), the sweep summary (reports/sweeps/), the
description (schematic, pins, notes) and the LEF (area). The layout picture is
drawn by KLayout from the GDS in build/ (`make lib`, `make slice`). The slice and its
sleep cells get their pages from slicesheet.py (numbers: reports/slice.json).
"""
from __future__ import annotations

import argparse
import itertools
import time
from pathlib import Path

from . import bench
from .nldm import load_result, result_path
from .ourlib import CORNERS, JSON_DIR, REPO, cell_area, load_bench, logic_cells
from .spec import vector_key
from .sweep import holds_default

OUT = REPO / "reports" / "datasheets"
RUNS = (("tt", "inv"), ("ss", "inv"), ("ff", "inv"), ("tt", "fo4"))
ROLE_TEXT = {"input": "input (gates only)", "output": "output", "power": "power (VPWR)",
             "ground": "ground (VGND)", "nwell": "nwell bias (VPB)", "pwell": "pwell bias (VNB)"}
DEVICE_ROLE = {"logic": "logic (lvt)", "restore": "restoration", "driver": "CMOS driver",
               "header": "sleep header", "clamp": "clamp"}


def _corner_text(c: str) -> str:
    cc = bench.CORNERS[c]
    return f"{c} ({cc.vdd:.2f} V, {cc.temp:g} C)"


def truth_rows(desc, rec) -> list[str]:
    ins, outs = desc.inputs, desc.outputs
    L = ["| " + " | ".join(ins + outs) + " |", "|" + "---|" * (len(ins) + len(outs))]
    for key, val in sorted(rec["truth_table"].items()):
        L.append("| " + " | ".join(list(key) + list(val)) + " |")
    return L


def schematic_rows(desc) -> list[str]:
    from ..tech import default_tech
    t = default_tech()
    L = ["| device | model | W um (per finger) | L um | fingers | drain | gate | source | body | role |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    for f in desc.fets:
        L.append(f"| {f.name} | {t.device(f.device).model} | {f.w:g} | {f.l:g} | {f.fingers} | {f.d} | {f.g} | "
                 f"{f.s} | {desc.body(f, t)} | {DEVICE_ROLE.get(f.role, f.role)} |")
    return L


def pin_rows(desc, rec_tt) -> list[str]:
    L = ["| pin | direction | role | input capacitance tt, pF (rise / fall) |", "|---|---|---|---|"]
    for p in sorted(desc.pins, key=lambda p: desc.port_order().index(p.name)):
        role = ROLE_TEXT[p.direction]
        if p.source_connected:
            role = "**source-connected input**: reaches a transistor source/drain; must be driven by static CMOS"
        cap = ""
        if p.direction == "input":
            c = rec_tt["input_cap_pf"][p.name]
            cap = f"{c['rise']:.5f} / {c['fall']:.5f}"
        L.append(f"| {p.name} | {p.direction} | {role} | {cap} |")
    return L


def measure_rows(name: str, benches: dict) -> list[str]:
    L = ["| corner | load | delay ps (per input) | delay ps | Esw fJ (cell) | E fJ (all supplies) | "
         "leakage nW (mean) | transitions |", "|---|---|---|---|---|---|---|---|"]
    for (corner, load), data in benches.items():
        m = data[name]
        per = ", ".join(f"{i} {d * 1e12:.1f}" for i, d in m["delay_per_input"].items())
        L.append(f"| {_corner_text(corner)} | {'inv_1' if load == 'inv' else 'FO4 (4 inv_1)'} | {per} | "
                 f"{m['delay'] * 1e12:.1f} | {m['energy_avg'] * 1e15:.2f} | {m['energy_all_avg'] * 1e15:.2f} | "
                 f"{m['leakage_avg'] * 1e9:.4g} | {m['transitions_count']} |")
    return L


def leakage_rows(desc, benches: dict) -> list[str]:
    runs = [(c, l) for c, l in benches if l == "inv"]
    L = ["| " + " ".join(desc.inputs) + " | " + " | ".join(f"{c} pW" for c, _ in runs) + " |",
         "|" + "---|" * (len(runs) + 1)]
    for bits in itertools.product((0, 1), repeat=len(desc.inputs)):
        key = vector_key(bits)
        L.append(f"| {' '.join(key)} | " + " | ".join(
            f"{benches[r][desc.name]['leakage_per_vector'][key] * 1e12:.3g}" for r in runs) + " |")
    return L


def leakage_png(desc, benches: dict, path: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    runs = [(c, l) for c, l in benches if l == "inv"]
    keys = [vector_key(b) for b in itertools.product((0, 1), repeat=len(desc.inputs))]
    fig, ax = plt.subplots(figsize=(5.5, 3.2))
    x = np.arange(len(keys))
    wbar = 0.8 / len(runs)
    for k, r in enumerate(runs):
        ax.bar(x + (k - (len(runs) - 1) / 2) * wbar,
               [benches[r][desc.name]["leakage_per_vector"][key] * 1e12 for key in keys], wbar, label=_corner_text(r[0]))
    ax.set_xticks(x, keys)
    ax.set_xlabel("input vector " + "".join(desc.inputs))
    ax.set_ylabel("static power (pW)")
    ax.set_yscale("log")
    ax.set_title(f"{desc.name}: leakage per input vector (extracted, inv_1 bench)", fontsize=8)
    ax.legend(fontsize=7)
    ax.grid(axis="y", alpha=0.3)
    fig.tight_layout()
    tmp = path.with_suffix(".tmp.png")
    fig.savefig(tmp, dpi=80, metadata={"Software": None})
    plt.close(fig)
    tmp.replace(path)
    return path


LOADS_SHOWN = (2, 4)     # table loads shown in the source-energy table (3.47 and 24.0 fF)


def source_energy_rows(desc, recs: dict, pathcheck: dict | None) -> list[str]:
    """An SDPL gate's energy through its source-connected input: what the Liberty adds (records) and
    the gap left against a simulation (reports/pathcheck.json)."""
    src = [p.name for p in desc.pins if p.source_connected]
    if not src:
        return []
    rule = recs["tt"].get("source_energy", {}).get("rule")
    L = ["## Energy through the source-connected input", "",
         f"{', '.join(src)} reaches a transistor source: when Y follows it, the load is charged from that input's "
         "driver, not from VPWR, so a VPWR-only internal energy misses it. The Liberty's internal_power adds it "
         f"(docs/characterisation.md): {rule or 'not in the records: re-characterise'}. The format books it on "
         "this cell, not on the driver's rail; an input edge that switches no output has no arc, its energy is "
         "only in the pin capacitance.", "",
         "Internal energy (rise_power / fall_power, fJ) at the middle slew of each corner's table: the VPWR-only "
         "part + the added part = the Liberty's figure.", "",
         "| corner | arc | edge | " + " | ".join(f"load {recs['tt']['loads_pf'][li] * 1e3:.3g} fF" for li in LOADS_SHOWN)
         + " |", "|---|---|---|---|---|"]
    for c in CORNERS:
        r = recs[c]
        si = len(r["slews_ns"]) // 2
        for a in r["arcs"]:
            for edge in ("rise", "fall"):
                add = a.get(f"{edge}_power_source")
                if add is None:
                    continue
                cells = []
                for li in LOADS_SHOWN:
                    tot, s = a[f"{edge}_power"][si][li] * 1e3, add[si][li] * 1e3
                    cells.append(f"{tot - s:.2f} {s:+.2f} = {tot:.2f}")
                L.append(f"| {_corner_text(c)} | {a['input']}->{a['output']} | {edge} | " + " | ".join(cells) + " |")
    L += ["", "Gap left, OpenSTA report_power against ngspice on a bench inv_1 -> cell -> inv_1 (reports/pathcheck.md; "
          "(OpenSTA - ngspice) over the cell's simulated share; beyond 15 % the cell is on the unmet list):", ""]
    cell = (pathcheck or {}).get("sdpl_energy", {}).get(desc.name)
    if cell is None:
        L.append("not measured: run `python -m itsy_slice.pathcheck` (reports/pathcheck.json has no row for it).")
        return L + [""]
    L += ["| corner | entered through | gap | gap with the VPWR-only Liberty |", "|---|---|---|---|"]
    for c in [c for c in CORNERS if c in cell["corners"]]:
        per = cell["corners"][c]
        for entry, g in sorted(per.items()):
            kind = "source input" if entry in src else "gate input"
            L.append(f"| {_corner_text(c)} | {entry} ({kind}) | {100 * g['gap']:+.1f} % | {100 * g['gap_vpwr_only']:+.1f} % |")
    w = cell["worst"]
    L += ["", f"Worst: {100 * w['gap']:+.1f} % ({w['corner']}, {w['entry']}): "
          + ("within 15 %." if cell["met"] else "over 15 %: a row of the unmet list (reports/targets.md)."), ""]
    return L


def page(desc, benches: dict, sweep: dict | None, pathcheck: dict | None = None) -> str:
    name = desc.name
    recs = {c: load_result(result_path(str(JSON_DIR), name, c)) for c in CORNERS}
    fn = "; ".join(f"{o} = {e}" for o, e in desc.function.items())
    L = [f"# {name}", "", f"**Function:** {fn}  ", f"**Family:** {desc.family}  ",
         f"**Area:** {cell_area(name):.3f} um^2 (LEF SIZE, unithd site rows 2.72 um)  ",
         f"**Transistors:** {sum(f.fingers for f in desc.fets)}", "",
         "Numbers: our ngspice runs on the Magic rc extraction (parasitic C and R) of the drawn cell. "
         "Bench: the paper's (section 3): inputs driven by sky130_fd_sc_hd__inv_1, output loaded by one "
         "inv_1 (or four: FO4); P = Vdd*Idd + sum Vin*Iin - Vout*Iout at the cell's pins. Liberty tables: "
         f"`lib/itsy_sc/liberty/` (ideal ramps and capacitor loads, 7x7).", "",
         "## Truth table", ""] + truth_rows(desc, recs["tt"])
    L += ["", "## Schematic (transistor netlist, from the description; LVS compares the layout with it)", ""]
    L += schematic_rows(desc)
    L += ["", "## Layout", "", f"![layout]({name}.png)", "", "## Pins", ""] + pin_rows(desc, recs["tt"])
    L += ["", "## Delay, switching energy and leakage per corner", "",
          "Delay: per input the largest 50-50 delay over single-input transitions that switch the output. "
          "Esw: mean over all 2^n(2^n-1) ordered input transitions of the cell's own energy; beside it the "
          "energy delivered by every supply of the bench over the same windows.", ""]
    L += measure_rows(name, benches)
    L += ["", "## Leakage per input vector (static power at the cell's pins)", ""] + leakage_rows(desc, benches)
    L += ["", f"![leakage]({name}_leakage.png)", "",
          "Liberty `leakage_power` per state (tt, ideal inputs at the rails; nW): "
          + ", ".join(f"{k} {v:.4f}" for k, v in sorted(recs["tt"]["leakage_nw"].items())), ""]
    L += source_energy_rows(desc, recs, pathcheck)
    L += ["## Size", ""]
    if sweep and name in sweep["gates"]:
        s = sweep["gates"][name]
        L.append("Minimum power-delay-product point of the sizing sweep (pre-layout, tt, inv_1 load): "
                 + ", ".join(f"{k} = {v:g} um" for k, v in s["default"].items())
                 + (f"; the description holds it." if holds_default(name, s) else "; **the description differs**.")
                 + (" A faster point on the front: " + ", ".join(f"{k} = {v:g}" for k, v in s["fast"].items())
                    if s["fast"] else " No front point is 15 % faster, so no second drive is offered.")
                 + f" Front: [CSV](../sweeps/{name}.csv), [plot](../sweeps/{name}.png).")
    else:
        L.append("Not swept.")
    L += ["", "## Departures from the paper", ""]
    notes = list(desc.notes)
    if desc.family == "sdpl":
        notes += ["logic devices are nfet_01v8_lvt / pfet_01v8_lvt at L >= 0.35 um (SKY130's minimum for lvt; "
                  "the paper used minimum-length 65 nm devices); restoration pull-ups are pfet_01v8_hvt",
                  "sized by a grid sweep (Pareto front, minimum PDP), not by SPEA2"]
    L += [f"- {n}" for n in notes] or ["- none"]
    return "\n".join(L) + "\n"


def write_all(pictures: bool = True, progress=print) -> list[Path]:
    import json
    from ..signoff import cell_gds
    t0 = time.time()
    benches = {run: load_bench(*run) for run in RUNS}
    sp = REPO / "reports" / "sweeps" / "summary.json"
    sweep = json.loads(sp.read_text()) if sp.exists() else None
    pp = REPO / "reports" / "pathcheck.json"
    pathcheck = json.loads(pp.read_text()) if pp.exists() else None
    OUT.mkdir(parents=True, exist_ok=True)
    written, index = [], ["# Datasheets: the itsy_sc cells, the full-adder slice and its sleep cells", "",
                          "Generated by `python -m itsy_slice.characterize.datasheet` (`make datasheets`). "
                          "Figures in this index: tt (1.80 V, 25 C), Magic rc extraction, inputs driven by "
                          "sky130_fd_sc_hd__inv_1, one inv_1 load; delay = largest single-input 50-50 delay, "
                          "Esw = mean cell energy over all ordered input transitions, leakage = mean over the "
                          "input vectors. Every corner on each page.", "",
                          "| cell | function | area um^2 | delay ps | Esw fJ | leakage nW |", "|---|---|---|---|---|---|"]
    for desc in logic_cells():
        name = desc.name
        if pictures:
            from ..views.picture import write_png
            write_png(cell_gds(name), name, OUT / f"{name}.png", width=800, height=500)
        leakage_png(desc, benches, OUT / f"{name}_leakage.png")
        p = OUT / f"{name}.md"
        bench.write_atomic(str(p), page(desc, benches, sweep, pathcheck))
        written.append(p)
        m = benches[("tt", "inv")][name]
        fn = "; ".join(f"{o} = {e}" for o, e in desc.function.items()).replace("|", "\\|")
        index.append(f"| [{name}]({name}.md) | {fn} | "
                     f"{cell_area(name):.2f} | {m['delay'] * 1e12:.1f} | {m['energy_avg'] * 1e15:.2f} | "
                     f"{m['leakage_avg'] * 1e9:.4g} |")
        progress(f"[{len(written)}] datasheet {name}")
    from .slicesheet import write_pages
    for name, summary, p in write_pages(OUT, pictures, progress):
        index.append(f"| [{name}]({name}.md) | {summary} |")
        written.append(p)
    bench.write_atomic(str(OUT / "README.md"), "\n".join(index) + "\n")
    progress(f"{len(written)} datasheets in {time.time() - t0:.1f} s")
    return written


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m itsy_slice.characterize.datasheet", description=__doc__.splitlines()[0])
    ap.add_argument("--no-pictures", action="store_true", help="keep the layout PNGs as they are")
    a = ap.parse_args(argv)
    write_all(pictures=not a.no_pictures)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
