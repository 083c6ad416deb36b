"""reports/slice.md: the full-adder slice beside sky130_fd_sc_hd__fa_1, from our own runs.

    python -m itsy_slice.characterize.slicereport [--jobs N] [--no-sweep]

Needs the slice built (`python -m itsy_slice.slices`, build/slice/). Runs:
1. the slice's Magic rc extraction (parasitic C and R) on the paper's bench
   (slices/bench.simulate_active: SLEEP tied low, inv_1 drivers and loads, all 8
   vectors, all 56 transitions) at tt, ss, ff with one inv_1 load and at tt with
   FO4; the kit's fa_1 on the same bench, corner, load and timing, from the Magic
   rc extraction of the kit's own GDS cell made by the same script and mode as the
   slice's (kitext.py; "kit_<corner>_<load>" in slice.json, every ratio uses it), and
   from its published SPICE netlist as a labelled reference
   ("kit_schematic_<corner>_<load>");
2. the sleep bench (slices/bench.simulate_sleep) on the same extraction at tt, ss,
   ff: active and sleep leakage per vector, clamp and wake-up times;
3. the stated DC tests of the header and clamp cells on their extractions;
4. the sleep-cell sizing sweep (slices/sweep.py, schematic, tt) unless --no-sweep,
   in which case its last table (reports/slice.json) is kept.
Writes reports/slice.json (the numbers, read by the datasheets), reports/slice.md
and its PNGs.
"""
from __future__ import annotations

import argparse
import json
import os
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import bench as cb
from .compare import kit_areas
from .kit import kit_cell_spec
from .kitext import kit_extracted_spec
from .measures import measure_cell
from .ourlib import REPO
from .spec import kit_spice_path
from .sweep import ALPHA, F_CLK
from ..verify.parasitics import RECIPE

OUT = REPO / "reports"
JSON_OUT = OUT / "slice.json"
WORK = REPO / "build" / "slicereport"
KIT_FA = "sky130_fd_sc_hd__fa_1"
# slice pin -> fa_1 pin
PIN_MAP = {"a": "A", "b": "B", "ci": "CIN", "s": "SUM", "co": "COUT"}
ACTIVE_RUNS = (("tt", "inv"), ("ss", "inv"), ("ff", "inv"), ("tt", "fo4"))
SLEEP_CORNERS = ("tt", "ss", "ff")


def _slice_gds() -> Path:
    from ..slices import fa
    from ..slices.signoff import SLICE_BUILD
    gds = SLICE_BUILD / fa.NAME / f"{fa.NAME}.gds"
    if not gds.exists():
        raise FileNotFoundError(f"{gds} is missing: build the slice (python -m itsy_slice.slices)")
    return gds


def _summary(m) -> dict:
    """The numbers of one bench record the report keeps (SI units)."""
    return {"corner": m.corner, "vdd": m.vdd, "temp": m.temp, "load": m.load,
            "delay_per_arc": m.delay_per_arc, "delay": m.delay, "delay_multi": m.delay_multi,
            "energy_avg": m.energy_avg, "energy_all_avg": m.energy_all_avg,
            "leakage_avg": m.leakage_avg, "leakage_per_vector": m.leakage_per_vector,
            "transitions": m.transitions_count}


def _active_slice(args):
    corner, load, rc = args
    from ..slices import bench as sb
    from ..slices.liberty import awake_spec
    wd = WORK / f"slice_{corner}_{load}"
    m = measure_cell(awake_spec(Path(rc), wd), corner, load, str(wd / "bench"), sb.ACTIVE_TIMING)
    return ("slice", corner, load), _summary(m)


def _active_kit(args):
    """fa_1 on the bench: who = "kit" (spec: its rc extraction) or "kit_schematic" (its SPICE netlist)."""
    who, spec, corner, load = args
    from ..slices import bench as sb
    m = measure_cell(spec, corner, load, str(WORK / f"{who}_fa_1_{corner}_{load}"), sb.ACTIVE_TIMING)
    return (who, corner, load), _summary(m)


def _sleep(args):
    corner, rc = args
    from ..slices import bench as sb, fa
    from ..slices.signoff import sleep_leakage_bound
    r = sb.simulate_sleep(fa.description(), Path(rc), fa.NAME, corner, WORK / f"sleep_{corner}")
    ok, text = sleep_leakage_bound(r)
    d = r.to_dict()
    d.update(bound_ok=ok, bound_text=text)
    return ("sleep", corner), d


def _dc_cells(args):
    """DC tests of the header and clamp cells on their rc extraction at one corner."""
    corner, = args
    from ..slices import build, sleep
    from ..slices import signoff as so
    from ..verify import magic_extract
    out = {}
    for d in sleep.cells():
        if d.family != "sleep":
            continue
        wd = WORK / "cells" / d.name
        rcn = magic_extract(build.sleep_cell_gds(d), d.name, wd / f"rc_{corner}", "rc")
        fn = so.dc_header if "sleephdr" in d.name else so.dc_clamp
        c = fn(rcn, d.name, corner, wd / f"dc_{corner}")
        out[d.name] = {"ok": c.ok, "detail": c.detail}
    return ("dc", corner), out


def run(jobs: int, sweep: bool, progress=print) -> dict:
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    from ..slices import fa
    from ..slices.build import slice_area_um2
    from ..verify import magic_extract
    t0 = time.time()
    rc = str(magic_extract(_slice_gds(), fa.NAME, WORK / "rc", "rc"))
    progress(f"extracted {fa.NAME} (rc) in {time.time() - t0:.1f} s")
    kit_ext = kit_extracted_spec(KIT_FA, WORK / "kitext")
    progress(f"extracted {KIT_FA} from the kit's GDS (rc) ({time.time() - t0:.1f} s elapsed)")
    kits = (("kit", kit_ext), ("kit_schematic", kit_cell_spec(KIT_FA)))
    tasks = ([(_active_slice, (c, l, rc)) for c, l in ACTIVE_RUNS]
             + [(_active_kit, (who, spec, c, l)) for who, spec in kits for c, l in ACTIVE_RUNS]
             + [(_sleep, (c, rc)) for c in SLEEP_CORNERS] + [(_dc_cells, (c,)) for c in ("tt", "ss")])
    res = {}
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        futs = [pool.submit(fn, a) for fn, a in tasks]
        for k, f in enumerate(futs, 1):
            key, val = f.result()
            res[key] = val
            progress(f"[{k}/{len(tasks)}] {' '.join(key)} ({time.time() - t0:.0f} s elapsed)")
    old = json.loads(JSON_OUT.read_text()) if JSON_OUT.exists() else {}
    if sweep:
        from ..slices.sweep import run as sweep_run
        sw = sweep_run(jobs, WORK / "sweep", log=progress)
        sw = {"points": sw["points"], "header_choice": sw["header_choice"], "clamp_choice": sw["clamp_choice"],
              "rule": sw["rule"]}
    else:
        sw = old.get("sleep_sweep")
    from ..slices import sleep
    areas = {d.name: _lef_area(d.name) for d in sleep.cells()}
    data = {
        "slice": fa.NAME, "kit": KIT_FA, "pin_map": PIN_MAP,
        "area_um2": {"slice": slice_area_um2(), "kit": kit_areas([KIT_FA])[KIT_FA], **areas},
        "transistors": {"slice": sum(f.fingers for _, f, _ in fa.description().flat_fets()),
                        "kit": _kit_transistors(KIT_FA)},
        "netlists": {"slice": f"{RECIPE}, of the drawn slice",
                     "kit": f"{RECIPE}, of the kit's GDS cell",
                     "kit_schematic": "the kit's published SPICE netlist (reference only)"},
        "active": {f"{who}_{c}_{l}": v for (who, c, l), v in
                   ((k, v) for k, v in res.items() if k[0] in ("slice", "kit", "kit_schematic"))},
        "sleep": {c: res[("sleep", c)] for c in SLEEP_CORNERS},
        "dc_cells": {c: res[("dc", c)] for c in ("tt", "ss")},
        "sleep_sweep": sw,
        "timing": {"active": vars(_active_timing()), "sleep": vars(_sleep_timing())},
        "seconds": round(time.time() - t0, 1),
    }
    from ..remeasure import refuse_moved   # before anything is written: the committed record's sample must hold
    refuse_moved("slice.json", _rounded(data), JSON_OUT)
    cb.write_atomic(str(JSON_OUT), json.dumps(_rounded(data), indent=1, sort_keys=True) + "\n")
    return data


def _active_timing():
    from ..slices.bench import ACTIVE_TIMING
    return ACTIVE_TIMING


def _sleep_timing():
    from ..slices.bench import SleepTiming
    return SleepTiming()


def _rounded(x):
    """6 significant digits: the committed JSON changes only where a number really moved."""
    if isinstance(x, float):
        return float(f"{x:.6g}")
    if isinstance(x, dict):
        return {k: _rounded(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [_rounded(v) for v in x]
    return x


def _lef_area(name: str) -> float:
    import re
    from ..slices.build import COMMITTED
    text = (COMMITTED / "cells" / name / f"{name}.lef").read_text()
    m = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text)
    return round(float(m.group(1)) * float(m.group(2)), 4)


def _kit_transistors(name: str) -> int:
    from .bench import extract_subckt
    text = extract_subckt(os.path.realpath(kit_spice_path()), name)
    return sum(1 for line in text.splitlines() if line[:1].upper() in "XM" and "sky130_fd_pr__" in line)


# -- the report ------------------------------------------------------------------------------------
def _ct(c: str) -> str:
    cc = cb.CORNERS[c]
    return f"{c} ({cc.vdd:.2f} V, {cc.temp:g} C)"


def _lt(load: str) -> str:
    return "one inv_1" if load == "inv" else "FO4 (four inv_1)"


ARCS = ("a->s", "b->s", "ci->s", "a->co", "b->co", "ci->co")
# row label of each bench record in the tables
WHO = {"slice": lambda d: d["slice"], "kit": lambda d: f"{d['kit']} (extracted)",
       "kit_schematic": lambda d: f"*{d['kit']} schematic (reference only)*"}
RATIO_CORNERS = ("tt", "ss")


def _kit_arc(arc: str) -> str:
    i, o = arc.split("->")
    return f"{PIN_MAP[i]}->{PIN_MAP[o]}"


def _ptot(m) -> float:
    return m["leakage_avg"] + ALPHA * F_CLK * m["energy_avg"]


def report(data: dict) -> str:
    A = data["area_um2"]
    act = data["active"]
    tm = data["timing"]["active"]
    L = ["# The full-adder slice beside sky130_fd_sc_hd__fa_1", "",
         "Generated by `python -m itsy_slice.characterize.slicereport` (`make reports`) from our own ngspice "
         "runs; do not edit. Numbers: reports/slice.json.", "",
         "**Netlists.** The slice: the Magic rc extraction (devices, parasitic capacitance and wire resistance) "
         "of the drawn even slice (build/slice), header, clamps and taps included, SLEEP tied to VGND for the "
         "active measures. The kit's fa_1: the Magic rc extraction of the kit's own GDS cell "
         "(`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds`, read at run time), made by the same script "
         "(`scripts/magic/extract.tcl`) and mode as the slice's (`characterize/kitext.py`; LVS-clean against the "
         "kit's SPICE netlist, tests/test_kit.py). Every ratio below is slice-extracted / fa_1-extracted. fa_1's "
         "published SPICE netlist (no junction areas, no wiring) is measured on the same bench as a labelled "
         "reference only (rows 'fa_1 schematic').", "",
         "**Bench (the paper's, section 3), identical for both.** Every input driven by a "
         "`sky130_fd_sc_hd__inv_1` fed by an ideal source with a "
         f"{tm['edge'] * 1e12:g} ps edge (the input slew at the cell pin is the inv_1's own output edge); "
         "every output loaded by one inv_1 (FO4: four); drivers and loads on their own supply. "
         "P = Vdd*Idd + sum Vin*Iin - sum Vout*Iout at the cell's pins (the slice's supply is its true VPWR, "
         "so the header's drop is inside the measure). **Delay** per arc: the largest 50-50 delay over the "
         "single-input transitions that switch that output. **Esw**: the cell's energy averaged over all 56 "
         "ordered transitions; beside it the energy every supply of the bench delivers over the same windows. "
         "**Leakage**: static P averaged over the 8 input vectors. "
         f"Ptot = leakage + {ALPHA:g} x {F_CLK / 1e6:g} MHz x Esw; PDP = Ptot x delay. "
         f"Each vector is held {tm['hold'] * 1e9:g} ns.", "",
         "## Area", "",
         "| | size source | area um^2 | transistors |", "|---|---|---|---|",
         f"| {data['slice']} (one 2.72 um bit pitch, with its header, 3 clamps, taps and straps) | LEF SIZE | "
         f"{A['slice']:.2f} | {data['transistors']['slice']} |",
         f"| {data['kit']} | kit LEF SIZE | {A['kit']:.2f} | {data['transistors']['kit']} |",
         f"| ratio slice / fa_1 | | {A['slice'] / A['kit']:.2f} | |", ""]
    L += _ratio_section(data)
    L += ["## Delay per arc, energy and active leakage", "",
          "| corner | load | cell | " + " | ".join(f"{a} ps" for a in ARCS)
          + " | delay ps | Esw fJ (cell) | E fJ (all supplies) | leakage nW | Ptot nW | PDP aJ |",
          "|" + "---|" * (3 + len(ARCS) + 6)]
    for c, l in ACTIVE_RUNS:
        for who in ("slice", "kit", "kit_schematic"):
            m = act[f"{who}_{c}_{l}"]
            arcs = [m["delay_per_arc"][a if who == "slice" else _kit_arc(a)] for a in ARCS]
            pt = _ptot(m)
            L.append(f"| {_ct(c)} | {_lt(l)} | {WHO[who](data)} | "
                     + " | ".join(f"{d * 1e12:.1f}" for d in arcs)
                     + f" | {m['delay'] * 1e12:.1f} | {m['energy_avg'] * 1e15:.2f} | {m['energy_all_avg'] * 1e15:.2f} "
                       f"| {m['leakage_avg'] * 1e9:.4g} | {pt * 1e9:.1f} | {pt * m['delay'] * 1e18:.2f} |")
    L += ["", "![delay per arc](slice_delay.png)", ""]
    L += _sleep_section(data)
    L += _sweep_section(data)
    L += _findings(data)
    return "\n".join(L) + "\n"


def ratios(data: dict, corner: str, who: str = "kit") -> dict[str, float]:
    """Slice / fa_1 at `corner`, one inv_1 load: worst delay, ci->co, Esw, leakage, area (who: kit | kit_schematic)."""
    s, k = data["active"][f"slice_{corner}_inv"], data["active"][f"{who}_{corner}_inv"]
    A = data["area_um2"]
    return {"worst delay": s["delay"] / k["delay"],
            "ci->co": s["delay_per_arc"]["ci->co"] / k["delay_per_arc"][_kit_arc("ci->co")],
            "Esw": s["energy_avg"] / k["energy_avg"], "leakage": s["leakage_avg"] / k["leakage_avg"],
            "area": A["slice"] / A["kit"]}


def _ratio_section(data: dict) -> list[str]:
    L = ["## Slice / fa_1 (both extracted)", "",
         "One inv_1 load; < 1 favours the slice. Italic: divided by fa_1's schematic netlist instead, a "
         "reference for how much the footing moves the ratio, used nowhere else.", "",
         "| corner | worst delay | ci->co | Esw (cell) | leakage awake | area (LEF) | *worst delay vs schematic* "
         "| *ci->co vs schematic* | *Esw vs schematic* |", "|" + "---|" * 9]
    for c in RATIO_CORNERS:
        r, rs = ratios(data, c), ratios(data, c, "kit_schematic")
        L.append(f"| {_ct(c)} | {r['worst delay']:.2f} | {r['ci->co']:.2f} | {r['Esw']:.2f} | {r['leakage']:.2f} | "
                 f"{r['area']:.2f} | *{rs['worst delay']:.2f}* | *{rs['ci->co']:.2f}* | *{rs['Esw']:.2f}* |")
    return L + [""]


def _sleep_section(data: dict) -> list[str]:
    act = data["active"]
    st = data["timing"]["sleep"]
    L = ["## Leakage per input vector: slice awake, slice asleep, fa_1 (extracted)", "",
         "Static P at the cell's pins at the DC point of each vector (inputs from the inv_1 drivers, one inv_1 "
         "load). Awake: SLEEP = 0; asleep: SLEEP = 1 (header off, outputs clamped to 0 V). fa_1 has no sleep "
         "mode. pW.", ""]
    head = "| a b ci |" + "".join(f" slice awake {c} | slice asleep {c} | fa_1 extracted {c} |" for c in SLEEP_CORNERS)
    L += [head, "|---|" + "---|" * (3 * len(SLEEP_CORNERS))]
    keys = sorted(data["sleep"]["tt"]["leak_active"])
    for k in keys:
        row = f"| {' '.join(k)} |"
        for c in SLEEP_CORNERS:
            s = data["sleep"][c]
            kit = act[f"kit_{c}_inv"]["leakage_per_vector"][k]
            row += f" {s['leak_active'][k] * 1e12:.1f} | {s['leak_sleep'][k] * 1e12:.2f} | {kit * 1e12:.1f} |"
        L.append(row)
    row = "| **mean** |"
    for c in SLEEP_CORNERS:
        s = data["sleep"][c]
        mean = lambda d: sum(d.values()) / len(d)
        row += (f" **{mean(s['leak_active']) * 1e12:.1f}** | **{mean(s['leak_sleep']) * 1e12:.2f}** | "
                f"**{act[f'kit_{c}_inv']['leakage_avg'] * 1e12:.1f}** |")
    L += [row, "", "![leakage per vector](slice_leakage.png)", "",
          "## Sleep: clamp and wake-up times, the sleep-leakage bound", "",
          f"Sleep bench: each vector is applied awake for {st['awake'] * 1e9:g} ns, SLEEP rises "
          f"({st['edge'] * 1e12:g} ps edge) and stays {st['sleep'] * 1e9:g} ns, then falls for {st['wake'] * 1e9:g} ns. "
          "t_clamp: from SLEEP crossing 50 % to every output staying within 10 % of Vdd of the clamp level "
          "(0 V); t_wake: from SLEEP falling through 50 % to every output staying within 10 % of Vdd of the "
          "Verilog model's value. Stated limits (tests/test_slice.py): t_clamp <= 0.5 ns, t_wake <= 2 ns at tt "
          "and ss; ff is reported here only.", "",
          "| corner | worst t_clamp ps (vector) | worst t_wake ps (vector) | VVPWR asleep, worst mV | "
          "outputs asleep, worst mV | sleep-leakage bound (mean sleep <= 10 % of mean active) |",
          "|---|---|---|---|---|---|"]
    for c in SLEEP_CORNERS:
        s = data["sleep"][c]
        kc = max(s["t_clamp"], key=s["t_clamp"].get)
        kw = max(s["t_wake"], key=s["t_wake"].get)
        vv = max(abs(v) for v in s["vvpwr_sleep"].values())
        vo = max(abs(v) for d in s["out_sleep"].values() for v in d.values())
        L.append(f"| {_ct(c)} | {s['t_clamp'][kc] * 1e12:.0f} ({kc}) | {s['t_wake'][kw] * 1e12:.0f} ({kw}) | "
                 f"{vv * 1e3:.2f} | {vo * 1e3:.2f} | {'met' if s['bound_ok'] else 'NOT MET'}: {s['bound_text']} |")
    L += ["", "Stated DC tests of the sleep cells on their own rc extraction:", "",
          "| cell | corner | result | measured |", "|---|---|---|---|"]
    for c, cells in data["dc_cells"].items():
        for n, r in cells.items():
            L.append(f"| {n} | {_ct(c)} | {'pass' if r['ok'] else 'FAIL'} | {r['detail']} |")
    return L + [""]


def _sweep_section(data: dict) -> list[str]:
    sw = data.get("sleep_sweep")
    L = ["## Sizing of the sleep cells (slices/sweep.py)", ""]
    if not sw:
        return L + ["Not run yet (`python -m itsy_slice.characterize.slicereport` runs it).", ""]
    r = sw["rule"]
    L += ["Schematic of the slice (CDL from the description, no layout) with each header / clamp size, "
          "tt (1.80 V, 25 C), the benches above. Rule: the narrowest header whose active-delay penalty "
          f"against the slice without a header is at most {r['max_penalty']:.0%} and whose wake-up is at most "
          f"{r['max_wake_s'] * 1e9:g} ns; the narrowest clamp whose clamp time is at most "
          f"{r['max_clamp_s'] * 1e9:g} ns.", "",
          "| point | header (fingers x W um) | clamp W um | delay ps | penalty | Esw fJ | active leakage pW "
          "| sleep leakage pW | t_wake ps | t_clamp ps | header cell width um |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    order = sorted(sw["points"].values(), key=lambda p: (p["header"] is not None, p["header"] or [0, 0], p["clamp_w"]))
    for p in order:
        h = f"{p['header'][0]} x {p['header'][1]:g}" if p["header"] else "none (rail tied to VPWR)"
        g = lambda k, s, f: f.format(p[k] * s) if k in p else "-"
        L.append(f"| {p['tag']} | {h} | {p['clamp_w']:g} | {p['delay'] * 1e12:.1f} | {p['penalty']:+.1%} | "
                 f"{p['energy'] * 1e15:.2f} | {p['leak_active'] * 1e12:.1f} | {g('leak_sleep', 1e12, '{:.2f}')} | "
                 f"{g('t_wake', 1e12, '{:.0f}')} | {g('t_clamp', 1e12, '{:.0f}')} | "
                 f"{g('header_width_um', 1, '{:.2f}')} |")
    from ..slices import fa
    hc, cc = sw["header_choice"], sw["clamp_choice"]
    held = (hc is not None and list(hc) == [fa.HEADER_FINGERS, fa.HEADER_W]) and cc == fa.CLAMP_W
    L += ["", f"Choice of the rule: header {hc[0]} x {hc[1]:g} um, clamp {cc:g} um. "
          + ("The slice description (slices/fa.py) holds it." if held else
             f"**The slice description differs** (header {fa.HEADER_FINGERS} x {fa.HEADER_W:g} um, clamp "
             f"{fa.CLAMP_W:g} um)."), ""]
    return L


def _findings(data: dict) -> list[str]:
    act = data["active"]
    s, k, ks = act["slice_tt_inv"], act["kit_tt_inv"], act["kit_schematic_tt_inv"]
    sl = data["sleep"]["tt"]
    mean = lambda d: sum(d.values()) / len(d)
    return [
        "## What the numbers say (tt, 1.80 V, 25 C, one inv_1 load; fa_1 extracted)", "",
        f"- Area: the slice is {data['area_um2']['slice'] / data['area_um2']['kit']:.2f} x fa_1's "
        f"({data['area_um2']['slice']:.1f} against {data['area_um2']['kit']:.1f} um^2). It carries what fa_1 "
        "does not: its own well taps and met3 straps, a header, three clamps, and lvt devices that may not "
        "share a diffusion with standard-Vt or hvt ones (lvtn.9, lvtn.3a/3b) and are at least 0.35 um long.",
        f"- Delay: worst arc {s['delay'] * 1e12:.0f} ps against {k['delay'] * 1e12:.0f} ps "
        f"({s['delay'] / k['delay']:.2f} x); carry ci->co {s['delay_per_arc']['ci->co'] * 1e12:.0f} ps against "
        f"CIN->COUT {k['delay_per_arc']['CIN->COUT'] * 1e12:.0f} ps "
        f"({s['delay_per_arc']['ci->co'] / k['delay_per_arc']['CIN->COUT']:.2f} x). fa_1's schematic netlist "
        f"alone would give {ks['delay'] * 1e12:.0f} ps worst and {ks['delay_per_arc']['CIN->COUT'] * 1e12:.0f} ps "
        "CIN->COUT; every ratio here uses its extraction. The sum goes through two static xor2 "
        "stages; the carry through an SDPL gate (L >= 0.35 um lvt pass devices), nor2 and inv."
        + _schematic_note(data, s),
        f"- Switching energy: {s['energy_avg'] * 1e15:.1f} fJ against {k['energy_avg'] * 1e15:.1f} fJ per "
        f"transition (cell only, {s['energy_avg'] / k['energy_avg']:.2f} x); {s['energy_all_avg'] * 1e15:.1f} "
        f"against {k['energy_all_avg'] * 1e15:.1f} fJ from all supplies of the bench (fa_1 schematic: "
        f"{ks['energy_avg'] * 1e15:.1f} fJ, cell only).",
        f"- Leakage awake: {s['leakage_avg'] * 1e9:.2f} nW against {k['leakage_avg'] * 1e9:.4g} nW. The slice's "
        "two SDPL gates account for it: on the same bench alone they leak " + _gate_leakage(data) + " (their "
        "pfet_01v8_lvt logic devices; [gates.md](gates.md) gives the off currents). "
        f"Asleep the slice leaks {mean(sl['leak_sleep']) * 1e12:.1f} pW on average, "
        f"{mean(sl['leak_sleep']) / k['leakage_avg']:.2f} x fa_1's active leakage: the header, not the logic, "
        "sets the slice's idle power.", ""]


def _schematic_note(data: dict, s: dict) -> str:
    """The schematic's delay at the slice's own header size (the sleep sweep), beside the extraction's."""
    from ..slices import fa
    sw = data.get("sleep_sweep") or {}
    pt = next((p for p in sw.get("points", {}).values() if p["header"] == [fa.HEADER_FINGERS, fa.HEADER_W]
               and p["clamp_w"] == fa.CLAMP_W), None)
    if pt is None:
        return ""
    return (f" The schematic of the same slice (CDL: no wiring and no diffusion areas, sweep point {pt['tag']}) has a worst delay of "
            f"{pt['delay'] * 1e12:.0f} ps; the extraction is {s['delay'] / pt['delay']:.2f} x slower.")


def _gate_leakage(data: dict) -> str:
    """Mean leakage of the slice's SDPL gates on their own (lib/itsy_sc/liberty/bench, tt, inv_1 load)."""
    from ..slices import fa
    from .ourlib import load_bench
    b = load_bench("tt", "inv")
    cells = sorted({g.cell.name for g in fa.description().gates if g.cell.family == "sdpl"})
    return ", ".join(f"{c} {b[c]['leakage_avg'] * 1e9:.2f} nW" for c in cells)


def plots(data: dict) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    from .compare import _save
    act = data["active"]
    fig, ax = plt.subplots(figsize=(7, 3.6))
    x = np.arange(len(ARCS))
    for k, (c, l) in enumerate((("tt", "inv"), ("ss", "inv"))):
        for j, who in enumerate(("slice", "kit")):
            m = act[f"{who}_{c}_{l}"]
            vals = [m["delay_per_arc"][a if who == "slice" else _kit_arc(a)] * 1e12 for a in ARCS]
            ax.bar(x + (2 * k + j - 1.5) * 0.2, vals, 0.2, color=[["tab:blue", "tab:gray"], ["navy", "k"]][k][j],
                   label=f"{'slice' if who == 'slice' else 'fa_1'} (extracted) {_ct(c)}")
    ax.set_xticks(x, ARCS)
    ax.set_ylabel("50-50 delay (ps)")
    ax.set_title("Delay per arc, inv_1 driven, one inv_1 load", fontsize=9)
    ax.set_ylim(top=ax.get_ylim()[1] * 1.3)
    ax.legend(fontsize=7, ncol=2, loc="upper center")
    ax.grid(axis="y", alpha=0.3)
    fig.tight_layout()
    _save(fig, OUT / "slice_delay.png")
    fig, ax = plt.subplots(figsize=(7, 3.6))
    keys = sorted(data["sleep"]["tt"]["leak_active"])
    x = np.arange(len(keys))
    s = data["sleep"]["tt"]
    for j, (lab, vals, col) in enumerate((
            ("slice awake", [s["leak_active"][k] for k in keys], "tab:blue"),
            ("slice asleep", [s["leak_sleep"][k] for k in keys], "tab:green"),
            ("fa_1 (extracted)", [act["kit_tt_inv"]["leakage_per_vector"][k] for k in keys], "tab:gray"))):
        ax.bar(x + (j - 1) * 0.27, [abs(v) * 1e12 for v in vals], 0.27, label=lab, color=col)
    ax.set_yscale("log")
    ax.set_xticks(x, keys)
    ax.set_xlabel("input vector a b ci")
    ax.set_ylabel("static power (pW)")
    ax.set_title("Leakage per vector, tt 1.80 V 25 C, inv_1 bench", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(axis="y", alpha=0.3)
    fig.tight_layout()
    _save(fig, OUT / "slice_leakage.png")


def write(data: dict) -> None:
    plots(data)
    cb.write_atomic(str(OUT / "slice.md"), report(data))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m itsy_slice.characterize.slicereport",
                                 description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--no-sweep", action="store_true", help="keep the sleep-cell sweep of reports/slice.json")
    ap.add_argument("--from-json", action="store_true", help="only rewrite reports/slice.md from reports/slice.json")
    a = ap.parse_args(argv)
    if not a.from_json:
        run(a.jobs, not a.no_sweep)
    # the report is written from the committed JSON only (rounded, lists not tuples), so that
    # --from-json reproduces it byte for byte
    write(json.loads(JSON_OUT.read_text()))
    print(f"wrote {(OUT / 'slice.md').relative_to(REPO)} and {JSON_OUT.relative_to(REPO)}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
