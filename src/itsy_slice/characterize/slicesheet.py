"""Datasheet pages of the full-adder slice and its sleep cells (reports/datasheets/).

Numbers: reports/slice.json, written by `python -m itsy_slice.characterize.slicereport`
(our ngspice runs on the Magic rc extractions); areas from the committed LEF views;
schematics, pins and notes from the descriptions; layout pictures from build/slice.
Called by `python -m itsy_slice.characterize.datasheet`.
"""
from __future__ import annotations

import itertools
import json
from pathlib import Path

from . import bench as cb
from .ourlib import REPO
from .slicereport import ACTIVE_RUNS, ARCS, JSON_OUT, SLEEP_CORNERS, _ct, _lt

DEVICE_ROLE = {"logic": "logic (lvt)", "restore": "restoration", "driver": "CMOS driver",
               "header": "sleep header", "clamp": "clamp / rail discharge"}


def _fet_rows(fets, tech) -> list[str]:
    """fets: (instance, Fet, body net) triples."""
    L = ["| device | model | W um (per finger) | L um | fingers | drain | gate | source | body | role |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    for name, f, body in fets:
        L.append(f"| {name} | {tech.device(f.device).model} | {f.w:g} | {f.l:g} | {f.fingers} | {f.d} | {f.g} | "
                 f"{f.s} | {body} | {DEVICE_ROLE.get(f.role, f.role)} |")
    return L


def source_connected_ports(desc) -> dict[str, list[str]]:
    """Slice input port -> the SDPL gate pins (gate.pin) whose source/drain it reaches."""
    out: dict[str, list[str]] = {}
    for g in desc.gates:
        for p in g.cell.pins:
            if p.source_connected and g.conns.get(p.name) in {q.name for q in desc.ports}:
                out.setdefault(g.conns[p.name], []).append(f"{g.name}.{p.name} ({g.cell.name})")
    return out


def slice_page(data: dict) -> str:
    from ..slices import fa
    from ..slices.views import model_value
    from ..tech import default_tech
    desc = fa.description()
    t = default_tech()
    ins = desc.logic_inputs + [desc.sleep_pin]
    A = data["area_um2"]
    L = [f"# {desc.name}", "",
         "**Function:** " + "; ".join(f"{o} = {e}" for o, e in desc.function.items())
         + f"; while {desc.sleep_pin} = 1 every output is clamped to {desc.clamp_level} (0 V).  ",
         f"**Bit pitch:** {desc.pitch_nm / 1000:.2f} um = {desc.pitch_tracks} x {desc.track:g} um (one unithd row); "
         "slices stack N / FS / N and connect carry, SLEEP and supplies by abutment.  ",
         f"**Area:** {A['slice']:.2f} um^2 (LEF SIZE), beside {data['kit']} {A['kit']:.2f} um^2.  ",
         f"**Transistors:** {data['transistors']['slice']} (fa_1: {data['transistors']['kit']})", "",
         "Numbers: our ngspice runs on the Magic rc extraction of the drawn slice (reports/slice.json, "
         "[report](../slice.md)). Bench: inputs driven by sky130_fd_sc_hd__inv_1 (ideal 20 ps edges into the "
         "drivers), outputs loaded by one inv_1 (or FO4); P = Vdd*Idd + sum Vin*Iin - sum Vout*Iout at the "
         "slice's pins, the supply on the true VPWR (header included).", "",
         "## Truth table (Verilog model)", "",
         "| " + " | ".join(ins + desc.outputs) + " |", "|" + "---|" * (len(ins) + len(desc.outputs))]
    for bits in itertools.product((0, 1), repeat=len(ins)):
        v = model_value(desc, dict(zip(ins, bits)))
        L.append("| " + " | ".join(str(b) for b in bits) + " | " + " | ".join(str(v[o]) for o in desc.outputs) + " |")
    L += ["", "## Gates (left to right)", "", "| instance | cell | connections |", "|---|---|---|"]
    for g in desc.gates:
        conns = ", ".join(f"{p}={n}" for p, n in g.conns.items())
        link = f"[{g.cell.name}]({g.cell.name}.md)" if g.cell.name in _sheet_names() else g.cell.name
        L.append(f"| {g.name} | {link} | {conns} |")
    L += ["", "## Schematic (every transistor, from the description; LVS compares the layout with it)", ""]
    L += _fet_rows([(f.name, f, body) for _, f, body in desc.flat_fets(t)], t)
    L += ["", "## Layout", "", f"![layout]({desc.name}.png)", "", "## Ports", "",
          "| port | direction | layer | edge | at um | note |", "|---|---|---|---|---|---|"]
    sc = source_connected_ports(desc)
    for p in desc.ports:
        note = ""
        if p.name in sc:
            note = "**source-connected**: reaches " + ", ".join(sc[p.name]) + "; must be driven by static CMOS"
        elif p.name == desc.carry_out:
            note = "static CMOS (inv_1): may drive the next slice's source-connected ci"
        elif p.name == "VVPWR":
            note = "switched supply of the slice's logic (driven by the header)"
        L.append(f"| {p.name} | {p.direction} | {p.layer} | {p.edge} | {p.at:g} | {note} |")
    L += ["", "## Delay, energy and leakage per corner (awake, SLEEP = 0)", "",
          "| corner | load | " + " | ".join(f"{a} ps" for a in ARCS) + " | Esw fJ (cell) | E fJ (all supplies) "
          "| leakage nW |", "|" + "---|" * (2 + len(ARCS) + 3)]
    for c, load in ACTIVE_RUNS:
        m = data["active"][f"slice_{c}_{load}"]
        L.append(f"| {_ct(c)} | {_lt(load)} | " + " | ".join(f"{m['delay_per_arc'][a] * 1e12:.1f}" for a in ARCS)
                 + f" | {m['energy_avg'] * 1e15:.2f} | {m['energy_all_avg'] * 1e15:.2f} | {m['leakage_avg'] * 1e9:.4g} |")
    L += ["", "## Leakage per input vector, awake and asleep (pW, inv_1 bench)", "",
          "| a b ci |" + "".join(f" awake {c} | asleep {c} |" for c in SLEEP_CORNERS),
          "|---|" + "---|" * (2 * len(SLEEP_CORNERS))]
    for k in sorted(data["sleep"]["tt"]["leak_active"]):
        L.append(f"| {' '.join(k)} |" + "".join(
            f" {data['sleep'][c]['leak_active'][k] * 1e12:.1f} | {data['sleep'][c]['leak_sleep'][k] * 1e12:.2f} |"
            for c in SLEEP_CORNERS))
    L += ["", "![leakage](../slice_leakage.png)", "", "## Sleep timing", "",
          "| corner | worst clamp time ps | worst wake-up time ps |", "|---|---|---|"]
    for c in SLEEP_CORNERS:
        s = data["sleep"][c]
        L.append(f"| {_ct(c)} | {max(s['t_clamp'].values()) * 1e12:.0f} | {max(s['t_wake'].values()) * 1e12:.0f} |")
    L += ["", "Stated: outputs within 10 % of Vdd of 0 V within 0.5 ns of SLEEP rising, and back at their "
          "value within 2 ns of SLEEP falling (tt and ss, every vector; tests/test_slice.py).", "",
          "## Departures from the paper", ""]
    notes = list(desc.notes) + [
        "restoration pull-downs are nfet_01v8 (standard Vt): SKY130 has no high-threshold nfet",
        "SDPL logic devices are lvt at L >= 0.35 um (SKY130's minimum for lvt)",
        "power gating after reference 002 with a pfet_01v8_hvt header and nfet clamps; the header cell also "
        "holds an nfet that discharges VVPWR in sleep, and p is clamped too (docs/slice.md says why)"]
    L += [f"- {n}" for n in notes]
    return "\n".join(L) + "\n"


def sleep_cell_page(desc, data: dict) -> str:
    from ..tech import default_tech
    t = default_tech()
    area = data["area_um2"].get(desc.name)
    kind = {"sleep": "sleep cell", "tap": "tap / strap cell"}[desc.family]
    fn = "; ".join(f"{o} = {e}" for o, e in desc.function.items()) or "no logic output"
    if "sleephdr" in desc.name:
        fn = "VPWR (switched rail) = KAPWR while SLEEP = 0; VPWR discharged to VGND while SLEEP = 1"
    elif "sleepclamp" in desc.name:
        fn = "Y pulled to VGND (0 V) while SLEEP = 1; Y untouched (off) while SLEEP = 0"
    L = [f"# {desc.name}", "", f"**Kind:** {kind}  ", f"**Function:** {fn}  ",
         f"**Area:** {area:.3f} um^2 (LEF SIZE)  " if area else "",
         f"**Transistors:** {sum(f.fingers for f in desc.fets)}", "",
         "## Schematic (from the description)", ""]
    L += _fet_rows([(f.name, f, desc.body(f, t)) for f in desc.fets], t) if desc.fets else ["no transistors"]
    L += ["", "## Layout", "", f"![layout]({desc.name}.png)", "", "## Pins", "", "| pin | direction |", "|---|---|"]
    L += [f"| {p} | {next((q.direction for q in desc.pins if q.name == p), '')} |" for p in desc.port_order()]
    dc = [(c, cells[desc.name]) for c, cells in data["dc_cells"].items() if desc.name in cells]
    if dc:
        L += ["", "## Stated DC test on the Magic rc extraction", "", "| corner | result | measured |", "|---|---|---|"]
        L += [f"| {_ct(c)} | {'pass' if r['ok'] else 'FAIL'} | {r['detail']} |" for c, r in dc]
    sw = data.get("sleep_sweep")
    if sw and desc.family == "sleep":
        L += ["", "## Size", ""] + _size_text(desc, sw, data)
    L += ["", "## Notes and departures from the paper", ""]
    L += [f"- {n}" for n in desc.notes] or ["- none"]
    return "\n".join(x for x in L if x is not None) + "\n"


def _size_text(desc, sw: dict, data: dict) -> list[str]:
    """The sleep-cell sweep's choice beside this cell's size (they may differ: slices/fa.py sets the size)."""
    role = "header" if any(x.role == "header" for x in desc.fets) else "clamp"
    f = next(x for x in desc.fets if x.role == role)
    if f.role == "header":
        mine, pick = f"{f.fingers} x {f.w:g} um", f"{sw['header_choice'][0]} x {sw['header_choice'][1]:g} um"
        rule = (f"the narrowest header with an active-delay penalty <= {sw['rule']['max_penalty']:.0%} and a "
                f"wake-up <= {sw['rule']['max_wake_s'] * 1e9:g} ns")
    else:
        mine, pick = f"{f.w:g} um", f"{sw['clamp_choice']:g} um"
        rule = f"the narrowest clamp with a clamp time <= {sw['rule']['max_clamp_s'] * 1e9:g} ns"
    same = "this cell holds it" if mine == pick else f"**this cell ({mine}) differs**: slices/fa.py sets the size"
    return [f"Sleep-cell sweep on the slice's schematic at tt (1.80 V, 25 C; every point in "
            f"[reports/slice.md](../slice.md)): its rule ({rule}) picks {pick}; {same}. In the extracted slice "
            "with this cell, worst clamp / wake-up time: " + ", ".join(
                f"{_ct(c)} {max(data['sleep'][c]['t_clamp'].values()) * 1e12:.0f} / "
                f"{max(data['sleep'][c]['t_wake'].values()) * 1e12:.0f} ps" for c in SLEEP_CORNERS) + "."]


def _sheet_names() -> set[str]:
    from .ourlib import logic_cells
    from ..slices import sleep
    return {d.name for d in logic_cells()} | {d.name for d in sleep.cells()}


def write_pages(out: Path, pictures: bool, progress=print) -> list[tuple[str, str, Path]]:
    """The slice's and the sleep cells' pages; [(name, one-line summary, path)]."""
    from ..slices import build, fa, sleep
    from ..slices.signoff import SLICE_BUILD
    if not JSON_OUT.exists():
        raise FileNotFoundError(f"{JSON_OUT} is missing: run python -m itsy_slice.characterize.slicereport")
    data = json.loads(JSON_OUT.read_text())
    written = []
    if pictures:
        from ..views.picture import write_png
        write_png(SLICE_BUILD / fa.NAME / f"{fa.NAME}.gds", fa.NAME, out / f"{fa.NAME}.png", width=1200, height=300)
    p = out / f"{fa.NAME}.md"
    cb.write_atomic(str(p), slice_page(data))
    m = data["active"]["slice_tt_inv"]
    written.append((fa.NAME, f"full-adder bit slice | {data['area_um2']['slice']:.2f} | {m['delay'] * 1e12:.1f} "
                             f"| {m['energy_avg'] * 1e15:.2f} | {m['leakage_avg'] * 1e9:.4g}", p))
    for d in sleep.cells():
        if pictures:
            from ..views.picture import write_png
            write_png(build.sleep_cell_gds(d), d.name, out / f"{d.name}.png", width=600, height=500)
        p = out / f"{d.name}.md"
        cb.write_atomic(str(p), sleep_cell_page(d, data))
        written.append((d.name, f"{d.family} cell | {data['area_um2'].get(d.name, float('nan')):.2f} | - | - | -", p))
        progress(f"datasheet {d.name}")
    return written
