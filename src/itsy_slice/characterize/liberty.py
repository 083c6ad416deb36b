"""Liberty from our own ngspice measurements (nldm.py), and its checks.

    results = characterize_many(specs, ["tt"], workdir="build/nldm")   # measure -> JSON per cell/corner
    text = write_liberty("itsy_slice", "tt", [results[k] for k in ...])  # JSON records -> Liberty text
    sta_check([lib_path])                                             # OpenSTA reads it clean
    resim_check(lib_path, cell, spec, "tt", seed=1)                   # one arc point re-simulated

The writer is deterministic: numbers are printed with 6 significant digits, cells
sorted by name, no dates; the same JSON gives byte-identical text. Measuring and
writing are separate, so "committed Liberty == regenerated from the stored
measurement" is a cheap check, and re-measuring is the slow one.

    python -m itsy_slice.characterize.liberty --kit sky130_fd_sc_hd__nand2_1 --corners tt ss ff
    python -m itsy_slice.characterize.liberty --from-json build/nldm --corners tt --out build/lib

Output limits, the kit's convention (sky130_fd_sc_hd: max_capacitance is the load at
which the cell's worst output transition at the 1.5 ns input slew reaches 1.5 ns):
max_transition of every pin is the largest input slew of the cell's table;
max_capacitance of an output pin is the load at which the worst output transition
(rise or fall, any arc into the pin) at that slowest slew reaches max_transition,
each arc's transition taken linear in load between the two bracketing table points
(as an STA tool reads the table). Nothing is extrapolated: where no arc reaches
max_transition inside the table, the table's largest load is the limit. A pass-gate
output whose edge at the slowest slew is slower than max_transition at any load is
read at the next faster slew that fits (output_limits; a comment in the pin says so).
"""
from __future__ import annotations

import argparse
import glob
import os
import random
import re
import subprocess
from dataclasses import replace

import numpy as np

from . import bench
from .nldm import NldmSetup, characterize_cell, characterize_many, load_result, result_path
from .spec import CellSpec, CharacterizationError

DIGITS = 6
STA_SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "sta_read_liberty.tcl")


class LibertyCheckError(CharacterizationError):
    """OpenSTA complained, or a re-simulated arc is off its table."""


def fmt(x: float) -> str:
    s = f"{float(x):.{DIGITS}g}"
    if s in ("-0", "nan", "inf", "-inf"):
        if s == "-0":
            return "0"
        raise CharacterizationError(f"value {x} cannot be written to Liberty")
    return s


def corner_suffix(corner) -> str:
    """tt_025C_1v80 / ss_100C_1v60 / ff_n40C_1v95: model, temperature, voltage."""
    c = bench.get_corner(corner)
    temp = f"n{abs(round(c.temp)):02d}" if c.temp < 0 else f"{round(c.temp):03d}"
    volt = f"{c.vdd:.2f}".replace(".", "v")
    return f"{c.model}_{temp}C_{volt}"


def library_full_name(library_name: str, corner) -> str:
    return f"{library_name}__{corner_suffix(corner)}"


def _term(inputs, key: str) -> str:
    return "&".join(p if b == "1" else f"!{p}" for p, b in zip(inputs, key))


def when_condition(inputs: list[str], key: str) -> str:
    return _term(inputs, key)


def output_function(inputs: list[str], truth_table: dict[str, str], j: int) -> str:
    """Liberty function of output j from the truth table: the shorter of SOP(ones) and !SOP(zeros)."""
    ones = sorted(k for k, v in truth_table.items() if v[j] == "1")
    zeros = sorted(k for k, v in truth_table.items() if v[j] == "0")
    if not zeros:
        return "1"
    if not ones:
        return "0"

    def sop(keys):
        terms = [_term(inputs, k) for k in keys]
        return terms[0] if len(terms) == 1 else " | ".join(f"({t})" for t in terms)

    if len(ones) <= len(zeros):
        return sop(ones)
    inner = sop(zeros)
    return f"!{inner}" if len(zeros) == 1 and len(inputs) == 1 else f"!({inner})"


def _values(rows, indent: str) -> list[str]:
    rows = [", ".join(fmt(x) for x in row) for row in rows]
    out = [f'{indent}values ("{rows[0]}"' + (", \\" if len(rows) > 1 else ");")]
    for k, r in enumerate(rows[1:], 1):
        out.append(f'{indent}  "{r}"' + (", \\" if k < len(rows) - 1 else ");"))
    return out


def _table(name: str, template: str, slews, loads, values, indent: str) -> list[str]:
    arr = np.asarray(values, dtype=float)
    if arr.shape != (len(slews), len(loads)):
        raise CharacterizationError(f"table {name} has shape {arr.shape}, expected {(len(slews), len(loads))}")
    return ([f'{indent}{name} ("{template}") {{',
             f'{indent}  index_1 ("{", ".join(fmt(s) for s in slews)}");',
             f'{indent}  index_2 ("{", ".join(fmt(c) for c in loads)}");']
            + _values(arr.tolist(), indent + "  ") + [f"{indent}}}"])


def _check_result(res: dict, corner: bench.Corner) -> None:
    where = f"{res.get('cell')} ({res.get('corner')})"
    if res.get("corner") != corner.name or abs(res["vdd"] - corner.vdd) > 1e-9 or abs(res["temp"] - corner.temp) > 1e-9:
        raise CharacterizationError(f"measurement {where} is not of corner {corner.name} "
                                    f"({corner.vdd} V, {corner.temp} C): got {res['vdd']} V, {res['temp']} C")
    for key, p in res["leakage_nw"].items():
        if not p > 0:
            raise CharacterizationError(f"{where}: leakage at {'/'.join(res['inputs'])}={key} is {p} nW; "
                                        "a leakage state must be a positive number")


class MaxCapacitanceError(CharacterizationError):
    """An output's transition table does not cross max_transition inside its load range."""


def output_limits(r: dict, output: str) -> dict:
    """max_transition and max_capacitance of output pin `output` of the measurement record `r`.

    max_transition = the largest input slew of the table. max_capacitance is read in one slew row,
    the slowest slew at which every arc into the pin is below max_transition at the smallest load:
    that is the slowest slew of the table, the kit's convention, except for an output whose arc
    passes its input edge through a pass gate (an SDPL TG input: at a 1.5 ns input the output edge
    is slower than 1.5 ns at any load), where it is the next faster slew that lets a load fit.
    In that row, max_capacitance = the smallest load at which one arc's rise_transition or
    fall_transition reaches max_transition, each arc linear in load between the two bracketing
    table loads (as an STA tool reads the table); if no arc reaches it inside the table, the
    largest table load (the table's edge is then the limit: nothing is extrapolated).
    Returns {"max_transition", "max_capacitance", "slew", "limited_by" ("transition" | "table"),
    "transition" (the worst arc's transition there), "input", "edge", "passes" (inputs whose arc is
    above max_transition at the slowest slew and smallest load)}. MaxCapacitanceError if even
    the fastest slew leaves no load below max_transition.
    """
    where = f"{r['cell']} pin {output} ({r['corner']})"
    slews = np.asarray(r["slews_ns"], dtype=float)
    loads = np.asarray(r["loads_pf"], dtype=float)
    if not (np.all(np.diff(slews) > 0) and np.all(np.diff(loads) > 0)):
        raise CharacterizationError(f"{where}: table indices are not increasing: {slews}, {loads}")
    mt = float(slews[-1])
    arcs = [a for a in r["arcs"] if a["output"] == output]
    if not arcs:
        raise MaxCapacitanceError(f"{where}: no timing arc into the pin")
    rows = {(a["input"], edge): np.asarray(a[f"{edge}_transition"], dtype=float) for a in arcs
            for edge in ("rise", "fall")}
    fits = [si for si in range(len(slews)) if all(t[si][0] < mt for t in rows.values())]
    if not fits:
        raise MaxCapacitanceError(
            f"{where}: the output transition is above max_transition {fmt(mt)} ns at the smallest table load "
            f"{fmt(loads[0])} pF at every input slew: no load fits")
    si = fits[-1]
    passes = sorted({inp for (inp, _), t in rows.items() if t[-1][0] >= mt})

    def at(row: np.ndarray, c: float) -> float:
        return float(np.interp(c, loads, row))

    best = None
    for (inp, edge), t in rows.items():
        row = t[si]
        hit = np.nonzero(row >= mt)[0]
        if hit.size:
            k = int(hit[0])
            c = float(loads[k - 1] + (mt - row[k - 1]) * (loads[k] - loads[k - 1]) / (row[k] - row[k - 1]))
            if best is None or c < best[0]:
                best = (c, inp, edge)
    if best is None:
        c = float(loads[-1])
        inp, edge = max(rows, key=lambda key: rows[key][si][-1])
        limited = "table"
    else:
        c, inp, edge = best
        limited = "transition"
    worst = max(at(t[si], c) for t in rows.values())
    return {"max_transition": mt, "max_capacitance": c, "slew": float(slews[si]), "limited_by": limited,
            "transition": worst, "input": inp, "edge": edge, "passes": passes}


def all_output_limits(cells_results: list[dict]) -> dict:
    """{(cell, output): output_limits} of every output of every record; one MaxCapacitanceError
    listing every failing (cell, pin, corner)."""
    out, errors = {}, []
    for r in cells_results:
        for o in r["outputs"]:
            try:
                out[(r["cell"], o)] = output_limits(r, o)
            except MaxCapacitanceError as e:
                errors.append(str(e))
    if errors:
        raise MaxCapacitanceError(f"{len(errors)} output(s) without a max_capacitance inside their table:\n"
                                  + "\n".join(errors))
    return out


def write_liberty(library_name: str, corner, cells_results: list[dict]) -> str:
    """Liberty text of one corner from the JSON records of nldm.characterize_cell."""
    corner = bench.get_corner(corner)
    cells = sorted(cells_results, key=lambda r: r["cell"])
    names = [r["cell"] for r in cells]
    if len(set(names)) != len(names):
        raise CharacterizationError(f"cell given twice: {sorted(n for n in names if names.count(n) > 1)}")
    for r in cells:
        _check_result(r, corner)
    limits = all_output_limits(cells)   # every failing output named at once, before any text
    oc = corner_suffix(corner)
    templates = {}  # (slews, loads) -> suffix, in order of first use
    for r in cells:
        key = (tuple(r["slews_ns"]), tuple(r["loads_pf"]))
        templates.setdefault(key, f"{len(key[0])}x{len(key[1])}_{len(templates) + 1}")
    th = cells[0]["thresholds"] if cells else {"delay": [0.5, 0.5], "slew": [0.2, 0.8], "slew_derate": 1.0,
                                                 "ramp_0_100_per_slew": 1 / 0.6}
    for r in cells:
        if r["thresholds"] != th:
            raise CharacterizationError(f"{r['cell']}: thresholds {r['thresholds']} differ from {th}")
    pg_names = sorted({n for r in cells for n in r["pg_pins"].values() if n})
    rails = {"power": corner.vdd, "nwell": corner.vdd, "ground": 0.0, "pwell": 0.0}
    volts = {}
    for r in cells:
        for kind, n in r["pg_pins"].items():
            if n and volts.setdefault(n, rails[kind]) != rails[kind]:
                raise CharacterizationError(f"{r['cell']}: pin {n} is {kind} here but another cell uses it otherwise")
    d_in, d_out = (100 * x for x in th["delay"])
    s_lo, s_hi = (100 * x for x in th["slew"])
    L = [
        "/* Liberty of our own cells, written by itsy_slice.characterize.liberty from ngspice",
        f"   measurements (itsy_slice.characterize.nldm). Corner {corner.name}: section {corner.model} of",
        *bench.sim.liberty_lines(corner, "nldm"),
        "   Inputs: ideal linear ramps, 0-100 % in slew/" + fmt(1 / th["ramp_0_100_per_slew"])
        + "; loads: ideal capacitors on every output.",
        f"   Delay {fmt(d_in)} %-{fmt(d_out)} %; transition {fmt(s_lo)} %-{fmt(s_hi)} % of Vdd, "
        f"slew_derate_from_library {fmt(th['slew_derate'])}.",
        "   An arc with several sensitising conditions gets the worst case of them (delay, transition);",
        "   internal energy (rise_power/fall_power, pJ) = supply energy over a window that ends when every output",
        "   is within 0.1 % of Vdd of its DC level, less the end state's DC supply current x window, less",
        "   C_load*Vdd^2/2; their mean.",
        *_source_energy_lines(cells),
        "   Output pins: max_transition = the largest input slew of the table; max_capacitance = the load",
        "   at which the worst output transition (any arc, rise or fall) at that slew reaches max_transition,",
        "   each arc's transition linear in load between the two bracketing table loads, or the largest",
        "   table load if none reaches it there (a comment in the pin gives the slew and the reason).",
        "   Leakage per input state at the DC point; cell_leakage_power is their equal-weight mean.",
        *[f"   Netlist: {x}." for x in sorted({r["extraction"] for r in cells if r.get("extraction")})],
        "*/",
        f'library ("{library_full_name(library_name, corner)}") {{',
        '  technology ("cmos");',
        '  delay_model : "table_lookup";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1nW";',
        '  capacitive_load_unit (1, "pf");',
        f"  nom_process : 1;",
        f"  nom_voltage : {fmt(corner.vdd)};",
        f"  nom_temperature : {fmt(corner.temp)};",
        f"  input_threshold_pct_rise : {fmt(d_in)};",
        f"  input_threshold_pct_fall : {fmt(d_in)};",
        f"  output_threshold_pct_rise : {fmt(d_out)};",
        f"  output_threshold_pct_fall : {fmt(d_out)};",
        f"  slew_lower_threshold_pct_rise : {fmt(s_lo)};",
        f"  slew_lower_threshold_pct_fall : {fmt(s_lo)};",
        f"  slew_upper_threshold_pct_rise : {fmt(s_hi)};",
        f"  slew_upper_threshold_pct_fall : {fmt(s_hi)};",
        f"  slew_derate_from_library : {fmt(th['slew_derate'])};",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
    ]
    L += [f'  voltage_map ("{n}", {fmt(volts[n])});' for n in pg_names]
    L += [f'  operating_conditions ("{oc}") {{', "    process : 1;", f"    voltage : {fmt(corner.vdd)};",
          f"    temperature : {fmt(corner.temp)};", "  }", f'  default_operating_conditions : "{oc}";']
    for (slews, loads), sfx in templates.items():
        i1 = ", ".join(fmt(s) for s in slews)
        i2 = ", ".join(fmt(c) for c in loads)
        for kind in ("lu_table_template", "power_lut_template"):
            name = ("delay_" if kind == "lu_table_template" else "power_") + sfx
            L += [f'  {kind} ("{name}") {{', "    variable_1 : input_transition_time;" if kind == "power_lut_template"
                  else "    variable_1 : input_net_transition;", "    variable_2 : total_output_net_capacitance;",
                  f'    index_1 ("{i1}");', f'    index_2 ("{i2}");', "  }"]
    for r in cells:
        L += _cell(r, templates[(tuple(r["slews_ns"]), tuple(r["loads_pf"]))], limits)
    L.append("}")
    return "\n".join(L) + "\n"


def _source_energy_lines(cells: list[dict]) -> list[str]:
    """Header lines stating the energy booked for source-connected inputs (nldm.SOURCE_ENERGY_RULE),
    with the cells and pins it applies to; none when no record has such an input."""
    import textwrap
    have = [(r["cell"], r["source_energy"]) for r in cells if r.get("source_energy")]
    if not have:
        return []
    rules = sorted({s["rule"] for _, s in have})
    pins = ", ".join(f"{c} {'/'.join(s['inputs'])}" for c, s in have)
    text = (f"Source-connected inputs (the pin reaches a transistor source, so the load is charged from "
            f"that input's driver, not from VPWR): {pins}. Their energy is added to the cell's internal "
            f"energy (the format cannot book it on the driver's rail): {'; '.join(rules)}. An input edge "
            f"that switches no output has no arc: its energy is only in the pin capacitance.")
    return ["   " + ln for ln in textwrap.wrap(text, 100)]


def _cell(r: dict, sfx: str, limits: dict) -> list[str]:
    pg = r["pg_pins"]
    ins, outs = r["inputs"], r["outputs"]
    slews, loads = r["slews_ns"], r["loads_pf"]
    leak = r["leakage_nw"]
    L = [f'  cell ("{r["cell"]}") {{']
    if r.get("area") is not None:
        L.append(f"    area : {fmt(r['area'])};")
    L.append(f"    cell_leakage_power : {fmt(np.mean([leak[k] for k in sorted(leak)]))};")
    for key in sorted(leak):
        L += ["    leakage_power () {", f'      when : "{when_condition(ins, key)}";',
              f"      value : {fmt(leak[key])};", "    }"]
    bias = [b for b in (pg["nwell"], pg["pwell"]) if b]
    for kind, pg_type in (("power", "primary_power"), ("ground", "primary_ground"),
                          ("nwell", "nwell"), ("pwell", "pwell")):
        n = pg[kind]
        if not n:
            continue
        L += [f'    pg_pin ("{n}") {{', f'      voltage_name : "{n}";', f"      pg_type : {pg_type};"]
        if kind in ("nwell", "pwell"):
            L.append("      physical_connection : device_layer;")
        elif pg["nwell" if kind == "power" else "pwell"]:
            L.append(f'      related_bias_pin : "{pg["nwell" if kind == "power" else "pwell"]}";')
        L.append("    }")
    related = [f'      related_power_pin : "{pg["power"]}";', f'      related_ground_pin : "{pg["ground"]}";']
    if bias:
        related.append(f'      related_bias_pin : "{" ".join(bias)}";')
    for p in ins:
        c = r["input_cap_pf"][p]
        L += [f'    pin ("{p}") {{', "      direction : input;",
              f"      capacitance : {fmt((c['rise'] + c['fall']) / 2)};",
              f"      rise_capacitance : {fmt(c['rise'])};", f"      fall_capacitance : {fmt(c['fall'])};",
              f"      max_transition : {fmt(max(slews))};"] + related + ["    }"]
    for j, o in enumerate(outs):
        lim = limits[(r["cell"], o)]
        L += [f'    pin ("{o}") {{', "      direction : output;",
              f"      /* max_capacitance at input slew {fmt(lim['slew'])} ns, limited by the "
              + ("output transition reaching max_transition" if lim["limited_by"] == "transition"
                 else "table's largest load (the transition is " + fmt(round(lim["transition"], 6)) + " ns there)")
              + (f"; the slowest slew where a load fits: at {fmt(lim['max_transition'])} ns the edge of "
                 f"{', '.join(lim['passes'])} passes through slower than max_transition at any load"
                 if lim["passes"] else "") + " */",
              f'      function : "{output_function(ins, r["truth_table"], j)}";',
              f"      max_capacitance : {fmt(lim['max_capacitance'])};",
              f"      max_transition : {fmt(lim['max_transition'])};"] + related
        arcs = [a for a in r["arcs"] if a["output"] == o]
        for a in sorted(arcs, key=lambda a: ins.index(a["input"])):
            L += ["      timing () {", f'        related_pin : "{a["input"]}";',
                  f"        timing_sense : {a['timing_sense']};", "        timing_type : combinational;"]
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                L += _table(name, f"delay_{sfx}", slews, loads, a[name], "        ")
            L.append("      }")
        for a in sorted(arcs, key=lambda a: ins.index(a["input"])):
            L += ["      internal_power () {", f'        related_pin : "{a["input"]}";']
            for name in ("rise_power", "fall_power"):
                L += _table(name, f"power_{sfx}", slews, loads, a[name], "        ")
            L.append("      }")
        L.append("    }")
    L.append("  }")
    return L


def regenerate(json_paths: list[str], library_name: str, corner) -> str:
    """Liberty text from stored JSON measurement records (the cheap path)."""
    return write_liberty(library_name, corner, [load_result(p) for p in json_paths])


def write_liberty_file(path: str, text: str) -> None:
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    bench.write_atomic(path, text)


# --- checks -------------------------------------------------------------------------------------------

def sta_check(lib_paths: list[str], expect_cells: list[str] | None = None, workdir: str = "build/sta_liberty") -> str:
    """OpenSTA reads every file; raise LibertyCheckError on any Warning/Error line, a non-zero exit,
    or a missing expected cell. Returns sta's output."""
    paths = [os.path.abspath(p) for p in lib_paths]
    for p in paths:
        if not os.path.isfile(p):
            raise LibertyCheckError(f"Liberty file not found: {p}")
        if re.search(r"\s", p):
            raise LibertyCheckError(f"Liberty path contains white space (not supported by the sta script): {p!r}")
    os.makedirs(workdir, exist_ok=True)
    env = dict(os.environ, LIBERTY_FILES=" ".join(paths))
    try:
        proc = subprocess.run(["sta", "-no_splash", "-exit", STA_SCRIPT], cwd=workdir, env=env,
                              capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise LibertyCheckError("OpenSTA (sta) is not installed or not on PATH") from None
    log = proc.stdout + proc.stderr
    bad = [l for l in log.splitlines() if re.search(r"\b(warning|error)\b", l, re.I)]
    loaded = {l.split()[2] for l in log.splitlines() if l.startswith("cell ") and len(l.split()) == 3}
    missing = sorted(set(expect_cells or []) - loaded)
    if proc.returncode != 0 or bad or missing:
        raise LibertyCheckError(f"OpenSTA on {', '.join(lib_paths)}: exit {proc.returncode}, "
                                f"{len(bad)} warning/error lines, cells not loaded {missing}:\n"
                                + "\n".join((bad or log.splitlines())[:30]))
    return log


def read_library(path: str):
    """The Liberty file parsed with liberty-parser (the reference reader, not our writer's inverse)."""
    from liberty.parser import parse_liberty
    with open(path) as f:
        return parse_liberty(f.read())


def delay_tables(library, cell: str, kind: str = "cell") -> list[dict]:
    """Every cell_rise/cell_fall table of `cell` (kind "cell"), or rise/fall_transition (kind
    "transition"): output, input, edge, slews, loads, values."""
    from liberty.types import select_cell
    out = []
    for pin in select_cell(library, cell).get_groups("pin"):
        for timing in pin.get_groups("timing"):
            for edge in ("rise", "fall"):
                for tab in timing.get_groups(f"cell_{edge}" if kind == "cell" else f"{edge}_transition"):
                    out.append({"output": str(pin.args[0]).strip('"'),
                                "input": str(timing["related_pin"]).strip('"'), "edge": edge,
                                "slews": tab.get_array("index_1")[0].tolist(),
                                "loads": tab.get_array("index_2")[0].tolist(),
                                "values": tab.get_array("values")})
    if not out:
        raise LibertyCheckError(f"cell {cell} has no cell_rise/cell_fall table")
    return out


def resim_check(lib_path: str, cell: str, spec: CellSpec, corner, seed: int, tolerance: float = 0.10,
                workdir: str = "build/resim", setup: NldmSetup | None = None) -> dict:
    """Re-simulate one delay of `cell`'s table (arc, edge and slew x load point drawn with `seed`).

    The point is simulated alone (one cell copy, same bench and thresholds as nldm.py).
    Raises LibertyCheckError if |table - simulated| > tolerance * |simulated|; returns the details.
    """
    tables = delay_tables(read_library(lib_path), cell)
    rng = random.Random(seed)
    tab = rng.choice(tables)
    i, j = rng.randrange(len(tab["slews"])), rng.randrange(len(tab["loads"]))
    slew, load = tab["slews"][i], tab["loads"][j]
    setup = replace(setup or NldmSetup(), slews_ns=(slew,), loads_pf=(load,), leakage=False)
    res = characterize_cell(spec, corner, os.path.join(workdir, f"{cell}__{bench.get_corner(corner).name}"), setup)
    arc = next((a for a in res["arcs"] if a["input"] == tab["input"] and a["output"] == tab["output"]), None)
    if arc is None:
        raise LibertyCheckError(f"{cell}: Liberty arc {tab['input']}->{tab['output']} does not exist in the cell's function")
    sim = arc[f"cell_{tab['edge']}"][0][0]
    table = float(tab["values"][i][j])
    err = abs(table - sim) / abs(sim)
    info = {"cell": cell, "arc": f"{tab['input']}->{tab['output']}", "edge": tab["edge"], "slew_ns": slew,
            "load_pf": load, "table_ns": table, "simulated_ns": sim, "rel_error": err, "tolerance": tolerance}
    if not err <= tolerance:
        raise LibertyCheckError(
            f"{cell} {info['arc']} cell_{tab['edge']} at slew {slew} ns, load {load} pF: table {table:.5g} ns, "
            f"re-simulated {sim:.5g} ns, off by {100 * err:.1f} % (> {100 * tolerance:g} %)")
    return info


def halve_delays(lib_text: str, cell: str) -> str:
    """Planted fault: the Liberty text with every cell_rise/cell_fall value of `cell` halved."""
    from liberty.parser import parse_liberty
    from liberty.types import select_cell
    lib = parse_liberty(lib_text)
    for pin in select_cell(lib, cell).get_groups("pin"):
        for timing in pin.get_groups("timing"):
            for name in ("cell_rise", "cell_fall"):
                for tab in timing.get_groups(name):
                    tab.set_array("values", tab.get_array("values") / 2)
    return str(lib) + "\n"


# --- command line -------------------------------------------------------------------------------------

# Kit cells usable as stand-ins here: the bench's cells plus inv_1 (not among kit.KIT_CELLS).
STAND_IN_INV = "sky130_fd_sc_hd__inv_1"


def stand_in_spec(name: str) -> CellSpec:
    """Spec of a kit cell used as a stand-in for our cells (netlist copied from $PDK_ROOT at run time)."""
    from .kit import KIT_CELLS, kit_cell_spec
    from .spec import kit_spice_path
    if name == STAND_IN_INV:
        return CellSpec(subckt=name, netlists=[kit_spice_path()], inputs=["A"], outputs=["Y"],
                        function=lambda v: {"Y": 1 - v["A"]})
    if name not in KIT_CELLS:
        raise CharacterizationError(f"no stand-in spec for {name!r}; known: {sorted(KIT_CELLS) + [STAND_IN_INV]}")
    return kit_cell_spec(name)


def main(argv=None) -> int:
    from .kit import KIT_CELLS
    ap = argparse.ArgumentParser(prog="python -m itsy_slice.characterize.liberty",
                                 description="NLDM measurement (ngspice) and Liberty writing")
    ap.add_argument("--kit", nargs="*", default=[], choices=list(KIT_CELLS) + [STAND_IN_INV], help="kit cells to measure (stand-ins)")
    ap.add_argument("--from-json", metavar="DIR", help="do not measure: regenerate from DIR/<cell>__<corner>.json")
    ap.add_argument("--corners", nargs="+", default=["tt"], choices=list(bench.CORNERS))
    ap.add_argument("--library", default="itsy_slice")
    ap.add_argument("--workdir", default="build/nldm")
    ap.add_argument("--out", default="build/lib", help="folder for <library>__<corner>.lib")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--sta", action="store_true", help="check each written file with OpenSTA")
    a = ap.parse_args(argv)
    if a.from_json:
        by_corner = {c: sorted(glob.glob(os.path.join(a.from_json, f"*__{c}.json"))) for c in a.corners}
    else:
        if not a.kit:
            ap.error("give --kit cells to measure, or --from-json DIR")
        characterize_many([stand_in_spec(c) for c in a.kit], a.corners, a.jobs, a.workdir)
        by_corner = {c: [result_path(a.workdir, k, c) for k in a.kit] for c in a.corners}
    for c, paths in by_corner.items():
        if not paths:
            raise CharacterizationError(f"no measurement JSON for corner {c}")
        out = os.path.join(a.out, f"{library_full_name(a.library, c)}.lib")
        write_liberty_file(out, regenerate(paths, a.library, c))
        print(f"wrote {out} ({len(paths)} cells)")
        if a.sta:
            sta_check([out])
            print(f"OpenSTA reads {out} clean")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
