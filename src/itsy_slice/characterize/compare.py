"""reports/gates.md and reports/gates.json: every gate of ours beside the kit cells, on one bench.

    python -m itsy_slice.characterize.compare [--jobs N] [--reuse-kit]

Our cells: the bench measures of their Magic rc extraction, written by
`python -m itsy_slice.characterize.ourlib` (lib/itsy_sc/liberty/bench/). The kit
cells (and2_1, or2_1, nand2_1, fa_1, and2b_1, or2b_1 and the kit cell of the same
function as each of our gates) are measured here on the same bench, corner and
load, from the Magic rc extraction of the kit's own GDS cell made by the same
script and mode as ours (kitext.py); every ratio is ours-extracted / kit-extracted.
The kit's schematic SPICE netlists are measured too, as a labelled extra. Input pin
capacitance is measured on both extractions the same way (nldm.py at one point: the
middle slew of the Liberty slew axis, the smallest load). The paper's 65 nm Table 1
is quoted only to set its savings beside ours.
"""
from __future__ import annotations

import argparse
import json
import os
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import bench
from .. import simsetup as sim
from .kit import kit_cell_spec
from .measures import measure_many
from .nldm import NldmSetup, characterize_many
from .ourlib import REPO, load_bench, logic_cells
from .spec import CellSpec
from .sweep import ALPHA, F_CLK, holds_default
from ..verify.parasitics import RECIPE

OUT = REPO / "reports"
WORK = REPO / "build" / "compare"
RUNS = (("tt", "inv"), ("ss", "inv"), ("ff", "inv"), ("tt", "fo4"))
PIN_CAP_CORNERS = ("tt", "ss", "ff")

REQUIRED = ["sky130_fd_sc_hd__and2_1", "sky130_fd_sc_hd__or2_1", "sky130_fd_sc_hd__nand2_1",
            "sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__and2b_1", "sky130_fd_sc_hd__or2b_1"]


def peers() -> dict[str, str]:
    """our cell -> kit cell of the same function (pins renamed)."""
    from ..reports import KIT_PEER, SDPL_PEER
    return {**{k: v for k, v in KIT_PEER.items() if "tap" not in k and "fill" not in k}, **SDPL_PEER}


# The paper's Table 1 (65 nm, minimum-PDP sizes): delay ps, Pleak nW, Esw fJ, Ptot nW; (CMOS, SDPL).
# Rows for the TG and Pull forms where the paper gives both.
PAPER = {
    "itsy_sc__sdpl_inhibit_tg_1": ("!A&B", (34.6, 9.56, 1.60, 648.1), (34.2, 5.99, 0.75, 305.2)),
    "itsy_sc__sdpl_inhibit_pull_1": ("!A&B", (34.6, 9.56, 1.60, 648.1), (37.0, 7.01, 0.81, 332.1)),
    "itsy_sc__sdpl_dual_tg_1": ("!A|B", (30.0, 11.33, 1.38, 561.6), (28.7, 6.19, 0.74, 302.8)),
    "itsy_sc__sdpl_dual_pull_1": ("!A|B", (30.0, 11.33, 1.38, 561.6), (28.4, 6.55, 0.80, 324.6)),
    "itsy_sc__sdpl_and2_1": ("A&B", (34.7, 6.63, 1.20, 486.6), (34.1, 5.97, 0.85, 345.8)),
    "itsy_sc__sdpl_or2_1": ("A|B", (33.3, 9.14, 1.38, 562.6), (34.6, 4.47, 0.83, 336.6)),
    "itsy_sc__sdpl_andn3_1": ("!A&!B&C", (46.4, 15.30, 1.70, 694.3), (59.5, 8.16, 0.69, 285.8)),
    "itsy_sc__sdpl_orn3_1": ("!A|!B|C", (40.5, 9.17, 1.00, 409.4), (40.4, 7.36, 0.64, 264.2)),
    "itsy_sc__sdpl_andp3_1": ("!(A&B)&C", (50.4, 14.33, 2.06, 839.8), (44.4, 9.34, 0.81, 331.6)),
    "itsy_sc__sdpl_orp3_1": ("!(A|B)|C", (46.2, 14.29, 2.10, 853.0), (36.9, 12.01, 0.72, 299.8)),
}
METRICS = ("delay", "leakage", "Esw", "Ptot")


def kit_cells() -> list[str]:
    """Every kit cell gates.md measures: REQUIRED and the same-function peer of each of our gates."""
    return sorted(set(REQUIRED) | set(peers().values()))


def kit_areas(names) -> dict[str, float]:
    from ..reports import lef_sizes
    from ..verify.tools import kit_file
    lef = kit_file("libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")
    return {n: round(w * h, 4) for n, (w, h) in lef_sizes(lef, names).items()}


def pin_cap_setup() -> NldmSetup:
    """One point of the Liberty bench: the middle slew of its slew axis and the smallest load,
    the point the Liberty `capacitance` comes from (nldm.py); no leakage runs."""
    s = NldmSetup()
    return NldmSetup(slews_ns=(s.slews_ns[len(s.slews_ns) // 2],), loads_pf=(s.loads_pf[0],), leakage=False)


def _kit_extract_job(name: str):
    from .kitext import kit_extracted_spec
    return name, kit_extracted_spec(name, WORK / "kitext")


def _ours_extract_job(name: str):
    """Our cell's rc extraction (the same script and mode as ourlib.extract), in this report's own folder."""
    from ..signoff import cell_gds
    from ..verify import magic_extract
    from .ourlib import logic_cell, spec_for
    return name, spec_for(logic_cell(name), magic_extract(cell_gds(name), name, WORK / "ours" / name, "rc"))


def _extract_all(job, names: list[str], jobs: int, progress, what: str) -> dict[str, CellSpec]:
    t0, out = time.time(), {}
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(names)))) as pool:
        for name, spec in pool.map(job, names):
            out[name] = spec
    progress(f"extracted {len(names)} {what} cells (rc) in {time.time() - t0:.1f} s")
    return out


def pin_caps(specs: dict[str, CellSpec], jobs: int, tag: str, progress=print) -> dict:
    """{corner: {cell: {input: fF}}}: (rise + fall) / 2, as the Liberty `capacitance`, at pin_cap_setup()."""
    res = characterize_many(list(specs.values()), list(PIN_CAP_CORNERS), jobs, str(WORK / "pincap" / tag),
                            pin_cap_setup(), progress=progress)
    return {c: {n: {p: (v["rise"] + v["fall"]) / 2 * 1e3 for p, v in res[(n, c)]["input_cap_pf"].items()}
                for n in specs} for c in PIN_CAP_CORNERS}


def measure_kit(jobs: int, progress=print) -> dict:
    """Every kit measure of the report (JSON cache build/compare/kit_measures.json):
    "kit": {(corner, load): {cell: bench record}} on the kit's extracted GDS cells,
    "kit_schematic": the same on the kit's SPICE netlists,
    "pin_cap": {"ours" | "kit": {corner: {cell: {input: fF}}}}, both from rc extractions."""
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    names = kit_cells()
    areas = kit_areas(names)
    ext = _extract_all(_kit_extract_job, names, jobs, progress, "kit")
    ours = _extract_all(_ours_extract_job, [d.name for d in logic_cells()], jobs, progress, "of our")
    out = {"kit": {}, "kit_schematic": {}}
    for corner, load in RUNS:
        for who, specs in (("kit", [ext[n] for n in names]), ("kit_schematic", [kit_cell_spec(n) for n in names])):
            m = measure_many(specs, [corner], jobs, load, str(WORK / who), progress=progress)
            out[who][(corner, load)] = {n: dict(m[(n, corner)].to_dict(), area_um2=areas[n]) for n in names}
    out["pin_cap"] = {"kit": pin_caps(ext, jobs, "kit", progress), "ours": pin_caps(ours, jobs, "ours", progress)}
    cache = {who: {f"{c}_{l}": v for (c, l), v in out[who].items()} for who in ("kit", "kit_schematic")}
    cache["pin_cap"] = out["pin_cap"]
    bench.write_atomic(str(WORK / "kit_measures.json"), json.dumps(cache, indent=1, sort_keys=True) + "\n")
    return out


def load_cached() -> dict:
    data = json.loads((WORK / "kit_measures.json").read_text())
    if "kit_schematic" not in data:
        raise SystemExit(f"{WORK / 'kit_measures.json'} is from an older run (no kit extraction): run without --reuse-kit")
    out = {who: {tuple(k.split("_")): v for k, v in data[who].items()} for who in ("kit", "kit_schematic")}
    out["pin_cap"] = data["pin_cap"]
    return out


def figures(m: dict) -> dict:
    """The report's numbers of one bench record (units ps, nW, fJ, nW, aJ)."""
    leak = m["leakage_avg"] * 1e9
    esw = m["energy_avg"] * 1e15
    ptot = leak + ALPHA * F_CLK * esw * 1e-15 * 1e9
    d = m["delay"] * 1e12
    return {"area": m["area_um2"], "delay": d, "leakage": leak, "Esw": esw, "Esw_all": m["energy_all_avg"] * 1e15,
            "Ptot": ptot, "PDP": ptot * d * 1e-3}


def saving(kit: float, ours: float) -> float:
    return 100.0 * (kit - ours) / kit


def _caps_text(caps: dict[str, float] | None) -> str:
    return ", ".join(f"{p} {c:.2f}" for p, c in caps.items()) if caps else "-"


def _row(name, f, caps, peer=""):
    return (f"| {name} | {f['area']:.2f} | {f['delay']:.1f} | {_caps_text(caps)} | {f['leakage']:.4g} | "
            f"{f['Esw']:.2f} | {f['Esw_all']:.2f} | {f['Ptot']:.1f} | {f['PDP']:.2f} | {peer} |")


def table(ours: dict, kit: dict, corner: str, load: str, caps: dict) -> list[str]:
    """One run: our cells, then the kit's extracted cells; caps = {"ours"|"kit": {cell: {pin: fF}}} at `corner`."""
    pr = peers()
    head = ["| cell | area um^2 | delay ps | pin cap fF (per input) | leakage nW | Esw fJ (cell) | "
            "E fJ (all bench supplies) | Ptot nW | PDP aJ | same function in the kit |", "|" + "---|" * 10]
    rows = []
    for d in logic_cells():
        rows.append(_row(f"**{d.name}**", figures(ours[d.name]), caps["ours"][d.name], pr.get(d.name, "")))
    for k in sorted(kit):
        rows.append(_row(k, figures(kit[k]), caps["kit"][k], "(kit, extracted)"))
    return [f"### {corner} ({_corner_text(corner)}), load {_load_text(load)}", ""] + head + rows + [""]


def _ratio(a: float, b: float) -> str:
    return f"{a / b:.2f}"


def ratio_table(ours: dict, kit: dict, sch: dict, caps: dict) -> list[str]:
    """Ours / the kit peer (extracted) at tt and ss, inv_1 load; the schematic ratio only as a labelled extra."""
    pr = peers()
    tt, ss = ("tt", "inv"), ("ss", "inv")
    L = ["| our cell | kit peer | delay tt | delay ss | Esw tt | Esw ss | leakage tt | area | "
         "pin cap tt (largest input) | *delay tt vs kit schematic* | *Esw tt vs kit schematic* |", "|" + "---|" * 11]
    for d in logic_cells():
        if d.name not in pr:
            continue
        k = pr[d.name]
        fo = {r: figures(ours[r][d.name]) for r in (tt, ss)}
        fk = {r: figures(kit[r][k]) for r in (tt, ss)}
        fs = figures(sch[tt][k])
        co, ck = max(caps["ours"]["tt"][d.name].values()), max(caps["kit"]["tt"][k].values())
        L.append(f"| {d.name} | {k} | {_ratio(fo[tt]['delay'], fk[tt]['delay'])} | "
                 f"{_ratio(fo[ss]['delay'], fk[ss]['delay'])} | {_ratio(fo[tt]['Esw'], fk[tt]['Esw'])} | "
                 f"{_ratio(fo[ss]['Esw'], fk[ss]['Esw'])} | {_ratio(fo[tt]['leakage'], fk[tt]['leakage'])} | "
                 f"{_ratio(fo[tt]['area'], fk[tt]['area'])} | {_ratio(co, ck)} ({co:.2f} / {ck:.2f} fF) | "
                 f"*{_ratio(fo[tt]['delay'], fs['delay'])}* | *{_ratio(fo[tt]['Esw'], fs['Esw'])}* |")
    return L + [""]


def schematic_table(kit: dict, sch: dict) -> list[str]:
    """The kit's schematic netlists beside their extractions, every run (reference only, in no ratio)."""
    L = ["| run | kit cell | delay ps schematic / extracted | ext / sch | Esw fJ schematic / extracted | ext / sch "
         "| leakage nW schematic / extracted |", "|" + "---|" * 7]
    for run in RUNS:
        for k in sorted(kit[run]):
            fk, fs = figures(kit[run][k]), figures(sch[run][k])
            L.append(f"| {run[0]} {run[1]} | {k} | {fs['delay']:.1f} / {fk['delay']:.1f} | "
                     f"{_ratio(fk['delay'], fs['delay'])} | {fs['Esw']:.2f} / {fk['Esw']:.2f} | "
                     f"{_ratio(fk['Esw'], fs['Esw'])} | {fs['leakage']:.4g} / {fk['leakage']:.4g} |")
    return L + [""]


def _corner_text(c):
    cc = bench.CORNERS[c]
    return f"{cc.vdd:.2f} V, {cc.temp:g} C"


def _load_text(load):
    return "one sky130_fd_sc_hd__inv_1" if load == "inv" else "four sky130_fd_sc_hd__inv_1 (FO4)"


def savings_rows(ours: dict, kit: dict) -> list[dict]:
    pr = peers()
    rows = []
    for cell, (fn, p_cmos, p_sdpl) in PAPER.items():
        fo, fk = figures(ours[cell]), figures(kit[pr[cell]])
        rows.append({"cell": cell, "function": fn, "peer": pr[cell],
                     "ours": {m: saving(fk[m], fo[m]) for m in METRICS},
                     "paper": {m: saving(a, b) for m, a, b in zip(METRICS, p_cmos, p_sdpl)},
                     "area": saving(fk["area"], fo["area"])})
    return rows


# off-state devices whose leakage explains the reversals: (device, L um); W = 1 um, |Vds| = Vdd, Vgs = 0
LEAK_DEVICES = (("pfet_01v8_lvt", 0.35), ("pfet_01v8_lvt", 0.5), ("pfet_01v8_lvt", 1.0),
                ("nfet_01v8_lvt", 0.35), ("nfet_01v8_lvt", 0.5), ("pfet_01v8_hvt", 0.15), ("pfet_01v8", 0.15),
                ("nfet_01v8", 0.15))


def device_leakage_deck(corner: str = "tt") -> str:
    """The deck of device_leakage (simsetup purpose default)."""
    c = bench.CORNERS[corner]
    lines = [f"* off current per um, {corner}", *sim.deck_lines(c, "default"), f"Vdd vdd 0 {c.vdd:g}"]
    for k, (dev, l) in enumerate(LEAK_DEVICES):
        if dev.startswith("nfet"):   # drain at Vdd, gate = source = body = 0
            lines += [f"Vm{k} vdd d{k} 0", f"X{k} d{k} 0 0 0 sky130_fd_pr__{dev} w=1 l={l:g}"]
        else:                        # drain at 0, gate = source = body = Vdd
            lines += [f"Vm{k} d{k} 0 0", f"X{k} d{k} vdd vdd vdd sky130_fd_pr__{dev} w=1 l={l:g}"]
    lines += [".control", "op", "print " + " ".join(f"i(vm{k})" for k in range(len(LEAK_DEVICES))), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def device_leakage(corner: str = "tt") -> dict[str, float]:
    """Off current per um of width (A/um) of LEAK_DEVICES at `corner`, one ngspice DC run."""
    import re
    import subprocess
    wd = WORK / "devleak"
    wd.mkdir(parents=True, exist_ok=True)
    deck = wd / "devleak.spice"
    bench.write_atomic(str(deck), device_leakage_deck(corner))
    p = subprocess.run(sim.batch_command(deck.name, wd), cwd=wd, capture_output=True, text=True, timeout=300)
    vals = dict(re.findall(r"i\(vm(\d+)\)\s*=\s*(\S+)", p.stdout))
    if len(vals) != len(LEAK_DEVICES):
        raise RuntimeError(f"device leakage run failed:\n{(p.stdout + p.stderr)[-1500:]}")
    return {f"{dev} L={l:g}": abs(float(vals[str(k)])) for k, (dev, l) in enumerate(LEAK_DEVICES)}


def _a(x: float) -> str:
    return f"{x * 1e9:.2f} nA/um" if x >= 1e-9 else f"{x * 1e12:.1f} pA/um"


def why(m: str, leak: dict[str, float]) -> str:
    g = lambda k: _a(leak[k])
    return {
        "leakage": ("SKY130's low-Vt pfet leaks far more than the devices of the kit's hd cells. Off current per "
                    f"um at tt (1.80 V, 25 C, |Vds| = 1.80 V, Vgs = 0, measured here): pfet_01v8_lvt "
                    f"{g('pfet_01v8_lvt L=0.35')} at L 0.35 um, {g('pfet_01v8_lvt L=0.5')} at 0.5 um, "
                    f"{g('pfet_01v8_lvt L=1')} at 1.0 um; against pfet_01v8_hvt {g('pfet_01v8_hvt L=0.15')} and "
                    f"nfet_01v8 {g('nfet_01v8 L=0.15')} at 0.15 um, what the kit's cells use (nfet_01v8_lvt: "
                    f"{g('nfet_01v8_lvt L=0.35')} at 0.35 um, no worse). Every SDPL gate has an lvt pfet in its "
                    "logic, and the sweep picked L = 0.35 um for speed, so its off current sets the gate's "
                    "leakage. In the paper's 65 nm process the low- and high-Vt devices were close enough that "
                    "fewer transistors won; here the logic pfet's Vt decides."),
        "delay": ("the lvt logic devices must be at least 0.35 um long (the kit's cells use 0.15 um), the pass "
                  "devices carry the source-connected input through a series resistance, and the restoration "
                  "devices are minimum size, so a SKY130 SDPL gate is slower than the kit's cell, whose output "
                  "stage drives the load directly."),
        "Esw": ("the SDPL gate charges its output through the pass transistor from the input driver, and its "
                "long-L (>= 0.35 um) lvt gates add gate capacitance the kit's 0.15 um devices do not have."),
        "Ptot": (f"Ptot follows Esw where alpha*f*Esw dominates (alpha*f = {ALPHA * F_CLK / 1e6:g} MHz) and "
                 "leakage where it does not."),
    }[m]


def pct(saving_pct: float) -> str:
    """A saving in %, or the cost ratio when ours is more than twice the kit's (-100 % and below)."""
    return f"{saving_pct:+.0f} %" if saving_pct > -100 else f"{1 - saving_pct / 100:.0f}x the kit's"


BETTER_HERE = {
    "delay": ("the kit peers here are multi-stage cells (their netlists: and2b_1 runs A_N through an "
              "inverter, a NAND2 and an output inverter; or2_1 is a NOR2 with two series 0.42 um hvt pfets, "
              "then an output inverter), while the SDPL gate is a single stage."),
}


def reversals(rows, leak: dict[str, float]) -> list[str]:
    out = []
    for m in METRICS:
        worse = [r for r in rows if r["paper"][m] > 0 >= r["ours"][m]]
        better = [r for r in rows if r["paper"][m] <= 0 < r["ours"][m]]
        if not worse and not better:
            out.append(f"- **{m}**: no reversal: every gate keeps the sign of the paper's saving.")
            continue
        fmt = lambda rs: ", ".join(f"{r['cell'].replace('itsy_sc__', '')} (paper {pct(r['paper'][m])}, "
                                   f"ours {pct(r['ours'][m])})" for r in rs)
        if worse:
            out.append(f"- **{m}**: SDPL saves in the paper but costs here for {len(worse)} of {len(rows)} gates: "
                       f"{fmt(worse)}. Why: {why(m, leak)}")
        if better:
            out.append(f"- **{m}**: SDPL costs in the paper but saves here for {len(better)} of {len(rows)} gates: "
                       f"{fmt(better)}." + (f" Why: {BETTER_HERE[m]}" if m in BETTER_HERE else ""))
    return out


def plots(ours: dict, kit: dict, rows, corner="tt") -> list[str]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    pr = peers()
    written = []
    # 1. ours beside the kit cell of the same function, four measures
    cells = [d.name for d in logic_cells()]
    fig, axes = plt.subplots(2, 2, figsize=(11, 7.5))
    for ax, (key, unit) in zip(axes.flat, (("delay", "ps"), ("leakage", "nW"), ("Esw", "fJ"), ("PDP", "aJ"))):
        x = np.arange(len(cells))
        a = [figures(ours[c])[key] for c in cells]
        b = [figures(kit[pr[c]])[key] for c in cells]
        ax.bar(x - 0.2, a, 0.4, label="ours (extracted)", color="tab:blue")
        ax.bar(x + 0.2, b, 0.4, label="kit cell, same function (extracted)", color="tab:gray")
        ax.set_xticks(x, [c.replace("itsy_sc__", "") for c in cells], rotation=70, fontsize=7)
        ax.set_ylabel(f"{key} ({unit})")
        if key == "leakage":
            ax.set_yscale("log")
        ax.grid(axis="y", alpha=0.3)
    axes[0, 0].legend(fontsize=8)
    fig.suptitle(f"Our gates beside the kit, {corner} {_corner_text(corner)}, inv_1 driven, inv_1 load", fontsize=10)
    fig.tight_layout()
    written.append(_save(fig, OUT / "gates_measures.png"))
    # 2. power-delay plane, every cell
    fig, ax = plt.subplots(figsize=(7.5, 5.5))
    for name, f, col in ([(c, figures(ours[c]), "tab:blue") for c in cells]
                         + [(k, figures(kit[k]), "tab:gray") for k in sorted(kit)]):
        ax.scatter(f["delay"], f["Ptot"], c=col, s=20)
        ax.annotate(name.replace("itsy_sc__", "").replace("sky130_fd_sc_hd__", "hd:"), (f["delay"], f["Ptot"]),
                    fontsize=6, xytext=(3, 2), textcoords="offset points")
    ax.set_xlabel("delay (ps)")
    ax.set_ylabel(f"Ptot = Pleak + {ALPHA:g} x {F_CLK / 1e6:g} MHz x Esw (nW)")
    ax.set_title(f"Power and delay, {corner}, inv_1 load (blue: ours, grey: kit; both extracted)", fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    written.append(_save(fig, OUT / "gates_power_delay.png"))
    # 3. savings: ours against the paper
    fig, axes = plt.subplots(1, 4, figsize=(13, 4.2), sharey=True)
    y = np.arange(len(rows))
    for ax, m in zip(axes, METRICS):
        if m == "leakage":   # ours is 100-1000x the kit's: a ratio on a log axis, 1 = equal
            val = lambda r, who: 1 - r[who][m] / 100
            ax.set_xscale("log")
            ax.axvline(1, c="k", lw=0.8)
            ax.set_title("leakage SDPL / CMOS (log; < 1 saves)", fontsize=9)
        else:
            val = lambda r, who: r[who][m]
            ax.axvline(0, c="k", lw=0.8)
            ax.set_title(f"{m} saving vs CMOS (%)", fontsize=9)
        ax.barh(y - 0.2, [val(r, "paper") for r in rows], 0.4, color="tab:orange", label="paper, 65 nm")
        ax.barh(y + 0.2, [val(r, "ours") for r in rows], 0.4, color="tab:blue", label="ours, SKY130")
        ax.grid(axis="x", alpha=0.3)
    axes[0].set_yticks(y, [r["cell"].replace("itsy_sc__sdpl_", "") for r in rows], fontsize=8)
    axes[0].legend(fontsize=7)
    fig.tight_layout()
    written.append(_save(fig, OUT / "gates_savings.png"))
    return written


def _save(fig, path: Path) -> Path:
    import matplotlib.pyplot as plt
    tmp = path.with_suffix(".tmp.png")
    fig.savefig(tmp, dpi=80, metadata={"Software": None})
    plt.close(fig)
    tmp.replace(path)
    return path


def report(meas: dict) -> str:
    kit, sch, caps = meas["kit"], meas["kit_schematic"], meas["pin_cap"]
    ours = {run: load_bench(*run) for run in RUNS}
    sweep = json.loads((REPO / "reports" / "sweeps" / "summary.json").read_text())
    rows = savings_rows(ours[("tt", "inv")], kit[("tt", "inv")])
    pngs = plots(ours[("tt", "inv")], kit[("tt", "inv")], rows)
    cp = pin_cap_setup()
    L = ["# Our gates beside sky130_fd_sc_hd", "",
         "Generated by `python -m itsy_slice.characterize.compare` (`make reports`) from our own ngspice runs; "
         "do not edit. The numbers: [gates.json](gates.json).", "",
         "**Bench (the paper's, section 3):** every input driven by a `sky130_fd_sc_hd__inv_1` (fed by an ideal "
         "20 ps edge), every output loaded by one `inv_1` (FO4: four). Drivers and loads sit on their own supply. "
         "P = Vdd*Idd + sum Vin*Iin - Vout*Iout at the cell's pins. **Leakage**: mean static P over all 2^n input "
         "vectors (each vector in the datasheets). **Esw**: mean of the cell's energy over all 2^n(2^n-1) ordered "
         "transitions (12 for 2 inputs, 56 for 3, 2 for the inverters); beside it the same transitions' energy "
         "delivered by every supply of the bench (drivers, loads, sources). **Delay**: per input the largest 50-50 "
         "delay over the single-input transitions that switch an output; the cell's delay is the largest. "
         f"**Ptot** = leakage + alpha*f*Esw with alpha = {ALPHA:g}, f = {F_CLK / 1e6:g} MHz (the paper's Table 1 "
         "implies alpha*f = 400 MHz; at 65 nm its delays are 3-5x shorter). **PDP** = Ptot * delay.", "",
         "**Netlists, the same footing for both:** ours are the Magic extractions with parasitics (rc: device, "
         "coupling and wire capacitance, wire resistance) of the drawn cells at the sizes the sweep chose "
         "([sweeps](sweeps/README.md)); the kit's are the Magic extractions of the kit's own GDS cells "
         "(`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds`, read at run time), made by the same script "
         "(`scripts/magic/extract.tcl`) in the same rc mode (`characterize/kitext.py`; each is LVS-clean against "
         "the kit's SPICE netlist, tests/test_kit.py). Every ratio and saving below is ours-extracted / "
         "kit-extracted. The kit's published SPICE netlists (no junction areas, no wiring) are measured on the "
         "same bench too, only as a labelled reference (last section). Areas from the LEF views.", "",
         f"**Pin capacitance** (per input, fF), ours and the kit's measured the same way on the rc extractions: "
         f"the Liberty bench (nldm.py) at one point, the middle slew of its slew axis ({cp.slews_ns[0]:g} ns "
         f"20-80 %, ideal ramp) and its smallest load ({cp.loads_pf[0] * 1e3:g} fF), the charge the pin draws over "
         "its own rising and falling ramps / Vdd, mean of rise and fall (the point and the definition of the "
         "Liberty `capacitance`), at the run's corner. A faster cell with a heavier input loads its driver more. "
         "An SDPL gate's source-connected input also carries the charge it passes through its pass device to "
         "the output node, so its figure is larger than its gate capacitance (as in our Liberty).",
         "", "## Every gate beside the kit", ""]
    for run in RUNS:
        L += table(ours[run], kit[run], *run, {who: caps[who][run[0]] for who in ("ours", "kit")})
    L += ["## Ours / the kit cell of the same function", "",
          "Ratios < 1 favour ours; inv_1 driven, one inv_1 load; both sides extracted. Pin cap: the largest "
          "input of each cell. The last two columns (italic) divide by the kit's schematic netlist instead: a "
          "reference for how much the footing moves the ratio, used nowhere else.", ""]
    L += ratio_table(ours, kit, sch, caps)
    L += ["![measures](gates_measures.png)", "", "![power-delay](gates_power_delay.png)", "",
          "## Savings against the kit cell of the same function, beside the paper's Table 1", "",
          "Saving = (CMOS - SDPL) / CMOS: positive means the SDPL gate is better. The paper's numbers "
          "(65 nm dual-Vt, its own minimum-PDP CMOS gate) are quoted for comparison only; they are not pass "
          "marks. Ours: tt, inv_1 load, against the kit's hd cell of the same function, both extracted (the kit cell "
          "inverts an input internally where the function needs it, as the paper's CMOS gates do).", "",
          "| SDPL gate | function | kit cell | area ours | delay ours / paper | leakage ours / paper "
          "| Esw ours / paper | Ptot ours / paper |", "|---|---|---|---|---|---|---|---|"]
    for r in rows:
        L.append(f"| {r['cell']} | {r['function'].replace('|', chr(92) + '|')} | {r['peer']} | {r['area']:+.0f} % | "
                 + " | ".join(f"{pct(r['ours'][m])} / {pct(r['paper'][m])}" for m in METRICS) + " |")
    L += ["", "![savings](gates_savings.png)", "", "## Where SKY130 reverses the paper, and why", ""]
    leak = device_leakage("tt")
    L += reversals(rows, leak)
    L += ["- **area**: the paper (section 2) finds each SDPL gate's layout the same area as the CMOS gate of the "
          "same function, because its 65 nm process permits adjacent low- and high-Vt transistors on one "
          "diffusion strip. SKY130 does not: an lvt device keeps 0.74 um from hvt implant (lvtn.9) and "
          "0.36 / 0.415 um from standard-Vt devices (lvtn.3a/3b), the lvt gates are 0.35 um or longer, and no "
          "standard-cell marker is drawn, so every nfet is at least 0.42 um wide. Every SDPL gate here is larger "
          "than its kit peer (column 'area ours').", "",
          "## The kit's schematic netlists beside their extractions (reference only)", "",
          "The same bench on the kit's published SPICE netlists, which carry no junction areas and no wiring; "
          "no ratio above uses them.", ""]
    L += schematic_table(kit, sch)
    L += ["## Sizes", "",
          f"Chosen by the sizing sweep (pre-layout CDL, tt, inv_1 load; {sweep['points']} points): "
          "the minimum-PDP point of each gate's power-delay Pareto front. Per-gate fronts, CSV and plots: "
          "[reports/sweeps/](sweeps/README.md).", ""]
    L += ["| gate | default sizes (um) | description holds it | a faster drive on the front |", "|---|---|---|---|"]
    for g, s in sweep["gates"].items():
        fast = ", ".join(f"{k}={v:g}" for k, v in s["fast"].items()) if s["fast"] else "none (< 15 % faster)"
        L.append(f"| {g} | {', '.join(f'{k}={v:g}' for k, v in s['default'].items())} | "
                 f"{'yes' if holds_default(g, s) else 'NO'} | {fast} |")
    return "\n".join(L) + "\n"


def _record(m: dict, caps: dict[str, float] | None) -> dict:
    """One cell of gates.json (rounded to 6 significant digits: a re-run changes only what really moved)."""
    f = figures(m)
    r = {"delay_ps": f["delay"], "Esw_fJ": f["Esw"], "leakage_nW": f["leakage"], "area_um2": f["area"],
         "Esw_all_fJ": f["Esw_all"], "Ptot_nW": f["Ptot"],
         "delay_per_input_ps": {p: d * 1e12 for p, d in m["delay_per_input"].items()}}
    if caps is not None:
        r["pin_cap_fF"] = dict(caps)
    return _sig6(r)


def _sig6(x):
    if isinstance(x, float):
        return float(f"{x:.6g}")
    if isinstance(x, dict):
        return {k: _sig6(v) for k, v in x.items()}
    return x


def conditions(corner: str, load: str) -> dict:
    c = bench.CORNERS[corner]
    tm = bench.Timing()
    cp = pin_cap_setup()
    return {"corner": corner, "model": c.model, "vdd_V": c.vdd, "temp_C": c.temp, "load": load,
            "load_cells": f"{bench.LOADS[load]} x {bench.BENCH_INV}",
            "input": f"{bench.BENCH_INV} driver fed by an ideal {tm.edge * 1e12:g} ps (0-100 %) edge",
            "source_edge_ps": tm.edge * 1e12,
            "pin_cap": {"slew_ns": cp.slews_ns[0], "slew_thresholds": "20-80 %", "load_fF": cp.loads_pf[0] * 1e3,
                        "value": "(rise + fall) / 2, as the Liberty capacitance", "corner": corner}}


def gates_record(meas: dict) -> dict:
    """reports/gates.json: per run the measures of ours, the kit (extracted) and the kit (schematic)."""
    out = {"written_by": "python -m itsy_slice.characterize.compare",
           "netlists": {"ours": f"{RECIPE}, of the drawn cell",
                        "kit": f"{RECIPE}, of the kit's GDS cell",
                        "kit_schematic": "the kit's published SPICE netlist (reference only)"},
           "peer": dict(sorted(peers().items()))}
    for corner, load in RUNS:
        run = (corner, load)
        ours = load_bench(corner, load)
        out[f"{corner}_{load}"] = {
            "conditions": conditions(corner, load),
            "ours": {d.name: _record(ours[d.name], meas["pin_cap"]["ours"][corner][d.name]) for d in logic_cells()},
            "kit": {k: _record(v, meas["pin_cap"]["kit"][corner][k]) for k, v in sorted(meas["kit"][run].items())},
            "kit_schematic": {k: _record(v, None) for k, v in sorted(meas["kit_schematic"][run].items())}}
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m itsy_slice.characterize.compare", description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--reuse-kit", action="store_true",
                    help="take the kit's measures and the pin caps from the last run (build/compare/kit_measures.json)")
    a = ap.parse_args(argv)
    t0 = time.time()
    meas = load_cached() if a.reuse_kit and (WORK / "kit_measures.json").exists() else measure_kit(a.jobs)
    rec = gates_record(meas)
    from ..remeasure import refuse_moved   # before anything is written: the committed record's sample must hold
    refuse_moved("gates.json", rec, OUT / "gates.json")
    bench.write_atomic(str(OUT / "gates.json"), json.dumps(rec, indent=1, sort_keys=True) + "\n")
    bench.write_atomic(str(OUT / "gates.md"), report(meas))
    print(f"wrote reports/gates.md, reports/gates.json and the plots in {time.time() - t0:.1f} s")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
