"""Each output's max_capacitance against a fresh simulation of its extracted cell (issue 24, item 4).

The Liberty writer (characterize.liberty.output_limits) sets an output's max_capacitance to the
load at which its worst output transition, at the table's slowest input slew, reaches
max_transition (= that slowest slew). Here, for every row cell at tt, ss and ff (and the slice
at SLICE_CORNERS), the cell is extracted by Magic (mode EXTRACT_MODE) and simulated by a plain
ngspice deck of this module, not nldm.py's bench:

- one copy of the cell per single-input change that flips an output (every start vector of
  the other inputs, both directions of the input: every sensitising case of every arc into
  every output, so the worst of rise/fall over all arcs is among them whatever the tables
  say); inputs without a timing arc (the slice's SLEEP) are held low;
- the changing input is an ideal linear ramp of the limit's slew 20-80 % (0-100 % in
  slew / 0.6), the other inputs ideal DC levels, the function read from the
  Liberty's `function`;
- each output carries an ideal capacitor of its Liberty max_capacitance;
- the output's 20-80 % transition: the last crossings of 20 % and 80 % of Vdd after the
  ramp starts (the output must also end within 5 % of Vdd of its new rail).

The worst transition over the cases of an output must be within TOLERANCE (5 %) of its
max_transition (or, where max_capacitance is the table's largest load, of the table's transition
there): a max_capacitance off by 2x either way moves the transition by 40-90 %. The input slew is
the table's slowest, or for a pass-gate output the slowest at which a load fits (as the writer).
Planted faults: the tt Liberty with one max_capacitance doubled, and one halved, must fail.

Needs the built cells (build/cells, `make lib`; build/slice for the slice), Magic, ngspice and
$PDK_ROOT: without them these tests fail, they never skip. Results (every case) go to
build/test_maxcap/results/<cell>__<corner>.json.
"""
from __future__ import annotations

import json
import re
import subprocess
from itertools import product
from pathlib import Path

import numpy as np
import pytest

from itsy_slice.characterize import bench
from itsy_slice import simsetup as sim
from itsy_slice.characterize.liberty import delay_tables, read_library
from itsy_slice.characterize.ourlib import CORNERS, lib_path, logic_cells
from itsy_slice.slices import fa
from itsy_slice.slices import liberty as slice_liberty
from itsy_slice.slices.signoff import SLICE_BUILD
from itsy_slice.verify import magic_extract

EXTRACT_MODE = "rc"         # Magic extraction of the simulated cell: the one the tables were measured on
TOLERANCE = 0.05            # |worst simulated transition / max_transition - 1|
SLICE_CORNERS = CORNERS     # every shipped corner, as the row cells
TMAX_PS = 20                # largest time step; the measured edges are >= 0.66 ns long (10 ps: same within 0.02 %)
ROOT = Path(__file__).resolve().parents[1]
SCRATCH = ROOT / "build" / "test_maxcap"
ROW_CELLS = [d.name for d in logic_cells()]
FAULT_CELL = "itsy_sc__nand2_1"


class MaxCapCheckError(AssertionError):
    pass


# --- the Liberty side -----------------------------------------------------------------------------

def _unquote(x) -> str:
    return str(x).strip().strip('"')


def liberty_cell(lib_file: Path, cell: str) -> dict:
    """What the check needs of `cell` in `lib_file` (read by liberty-parser): pins, pg pins, and per
    output its function, related inputs, max_capacitance and max_transition."""
    from liberty.types import select_cell
    c = select_cell(read_library(str(lib_file)), cell)
    pins, outs = [], {}
    for p in c.get_groups("pin"):
        name = _unquote(p.args[0])
        pins.append(name)
        if _unquote(p["direction"]) == "output":
            outs[name] = {"function": _unquote(p["function"]),
                          "related": sorted({_unquote(t["related_pin"]) for t in p.get_groups("timing")}),
                          "max_capacitance": float(p["max_capacitance"]),
                          "max_transition": float(p["max_transition"])}
    pg = {_unquote(g.args[0]): _unquote(g["pg_type"]) for g in c.get_groups("pg_pin")}
    for t in delay_tables(read_library(str(lib_file)), cell, "transition"):
        outs[t["output"]].setdefault("transitions", []).append(t)
    for d in outs.values():
        d["slew"], d["expected"] = limit_point(d["transitions"], d["max_transition"], d["max_capacitance"])
    return {"pins": pins, "outputs": outs, "pg": pg}


def limit_point(tables: list[dict], max_transition: float, max_cap: float) -> tuple[float, float]:
    """(input slew, worst output transition) the Liberty claims at max_capacitance.

    The slew: the slowest of the table at which every arc is below max_transition at the smallest
    load (the slowest slew, but for a pass-gate output). The transition: max_transition, unless
    max_capacitance is the table's largest load (the table's edge is the limit), where it is the
    worst arc's transition there, which must not exceed max_transition.
    """
    slews, loads = tables[0]["slews"], tables[0]["loads"]
    fits = [i for i in range(len(slews)) if all(float(t["values"][i][0]) < max_transition for t in tables)]
    if not fits:
        raise MaxCapCheckError(f"no slew of the table fits max_transition {max_transition} ns at the smallest load")
    si = fits[-1]
    if abs(max_cap / loads[-1] - 1) > 1e-5:
        return float(slews[si]), max_transition
    worst = max(float(t["values"][si][-1]) for t in tables)
    if worst > max_transition * (1 + 1e-6):
        raise MaxCapCheckError(f"the Liberty's own table gives {worst:.4g} ns at max_capacitance {max_cap} pF, "
                               f"slew {slews[si]} ns: above max_transition {max_transition} ns")
    return float(slews[si]), worst


def evaluate(function: str, values: dict[str, int]) -> int:
    """A Liberty function (!, &, |, parentheses, pin names) at `values`."""
    expr = re.sub(r"[A-Za-z_][A-Za-z0-9_]*", lambda m: str(values[m.group(0)]), function)
    expr = expr.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(bool(eval(expr, {"__builtins__": {}})))


def switching_cases(lc: dict) -> list[dict]:
    """Every (start vector, changing input) whose change flips at least one output; inputs that are no
    output's related pin are held at 0."""
    switched = sorted({p for o in lc["outputs"].values() for p in o["related"]})
    held = [p for p in lc["pins"] if p not in switched and p not in lc["outputs"]]
    cases = []
    for bits in product((0, 1), repeat=len(switched)):
        start = dict(zip(switched, bits), **{p: 0 for p in held})
        for p in switched:
            end = dict(start, **{p: 1 - start[p]})
            flips = {o: evaluate(d["function"], end) for o, d in lc["outputs"].items()
                     if p in d["related"] and evaluate(d["function"], start) != evaluate(d["function"], end)}
            if flips:
                cases.append({"start": start, "input": p, "in_rise": bool(end[p]), "outputs": flips})
    return cases


# --- the simulation -------------------------------------------------------------------------------

def subckt_ports(netlist: Path, cell: str) -> list[str]:
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)", netlist.read_text(), re.M | re.I)
    if m is None:
        raise MaxCapCheckError(f"no .subckt {cell} in {netlist}")
    return m.group(1).split()


def deck(netlist: Path, cell: str, lc: dict, cases: list[dict], corner: bench.Corner, slew_ns: float,
         t0_ns: float, tstop_ns: float) -> str:
    vdd = corner.vdd
    ramp = slew_ns / 0.6   # 0-100 % time of a ramp whose 20-80 % time is slew_ns
    ports = subckt_ports(netlist, cell)
    lines = [f"* max_capacitance check: {cell}, corner {corner.name}, {len(cases)} copies",
             f'.lib "{bench.model_lib()}" {corner.model}', f'.include "{Path(netlist).resolve()}"', f".temp {corner.temp:g}",
             f"Vdd vdd 0 {vdd:g}"]
    rail = {"primary_power": "vdd", "nwell": "vdd", "primary_ground": "0", "pwell": "0"}
    for k, cs in enumerate(cases):
        conn = {}
        for p in ports:
            if p in lc["pg"]:
                conn[p] = rail[lc["pg"][p]]
            elif p in lc["outputs"]:
                conn[p] = f"o{k}_{p}"
                lines.append(f"Cl{k}_{p} o{k}_{p} 0 {lc['outputs'][p]['max_capacitance']}p")
            elif p == cs["input"]:
                a, b = (0, vdd) if cs["in_rise"] else (vdd, 0)
                conn[p] = f"i{k}_{p}"
                lines.append(f"Vi{k}_{p} i{k}_{p} 0 pwl(0 {a:g} {t0_ns}n {a:g} {t0_ns + ramp:.6g}n {b:g})")
            elif p in cs["start"]:
                conn[p] = "vdd" if cs["start"][p] else "0"
            elif p in lc["pins"]:
                raise MaxCapCheckError(f"{cell}: pin {p} is neither an input, an output nor a pg pin")
            else:   # a port the Liberty does not know (the slice's virtual rail VVPWR): internal node
                conn[p] = f"n{k}_{p}"
        lines.append(f"X{k} {' '.join(conn[p] for p in ports)} {cell}")
    vecs = [f"v(o{k}_{o})" for k, cs in enumerate(cases) for o in cs["outputs"]]
    lines += [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"tran {TMAX_PS}p {tstop_ns}n 0 {TMAX_PS}p", f"wrdata out.txt {' '.join(vecs)}", "quit", ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def last_crossing(t: np.ndarray, v: np.ndarray, level: float) -> float:
    s = np.sign(v - level)
    idx = np.nonzero(s[:-1] * s[1:] < 0)[0]
    if idx.size == 0:
        return float("nan")
    k = int(idx[-1])
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def simulate(netlist: Path, cell: str, lc: dict, corner, workdir: Path, slew: float) -> list[dict]:
    """Every case's output transitions (ns) at the Liberty's max_capacitance, inputs of `slew` ns."""
    corner = bench.get_corner(corner)
    cases = switching_cases(lc)
    t0 = 1.0
    tstop = t0 + slew / 0.6 + 8 * slew    # the output settles well before (with a 2x load too: ~3 transitions)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "out.txt").unlink(missing_ok=True)
    (workdir / "maxcap.spice").write_text(deck(netlist, cell, lc, cases, corner, slew, t0, tstop))
    proc = subprocess.run(sim.batch_command("maxcap.spice", workdir), cwd=workdir, capture_output=True,
                          text=True, timeout=1200)
    (workdir / "ngspice.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not (workdir / "out.txt").exists():
        raise MaxCapCheckError(f"ngspice failed on {workdir / 'maxcap.spice'} (exit {proc.returncode}):\n"
                               + "\n".join((proc.stdout + proc.stderr).splitlines()[-20:]))
    with open(workdir / "out.txt") as f:
        head = f.readline().split()
        data = np.loadtxt(f)
    t = data[:, 0] * 1e9
    col = {name.lower(): data[:, j] for j, name in enumerate(head)}
    vdd = corner.vdd
    after = t >= t0
    out = []
    for k, cs in enumerate(cases):
        for o, level in cs["outputs"].items():
            v = col[f"v(o{k}_{o})".lower()]
            if abs(v[-1] - level * vdd) > 0.05 * vdd:
                raise MaxCapCheckError(f"{cell} {corner.name} case {cs['input']} from {cs['start']}: output {o} "
                                       f"ends at {v[-1]:.3f} V, not {level * vdd:g} V")
            lo, hi = (last_crossing(t[after], v[after], x * vdd) for x in (0.2, 0.8))
            out.append({"output": o, "input": cs["input"], "in_edge": "rise" if cs["in_rise"] else "fall",
                        "out_edge": "rise" if level else "fall",
                        "start": "".join(f"{p}={b}" for p, b in cs["start"].items() if p != cs["input"]),
                        "transition_ns": abs(hi - lo)})
    return out


def check_max_capacitance(lib_file: Path, cell: str, gds: Path, corner: str, workdir: Path) -> dict:
    """Extract, simulate, compare. Returns {output: summary}; raises MaxCapCheckError if any output's worst
    transition is more than TOLERANCE off its max_transition."""
    lc = liberty_cell(lib_file, cell)
    netlist = magic_extract(gds, cell, workdir / "extract", EXTRACT_MODE)
    cases = []
    for slew in sorted({d["slew"] for d in lc["outputs"].values()}):
        cases += [dict(c, slew_ns=slew) for c in simulate(Path(netlist), cell, lc, corner, workdir / f"sim_{slew:g}", slew)
                  if lc["outputs"][c["output"]]["slew"] == slew]
    summary, bad = {}, []
    for o, d in lc["outputs"].items():
        mine = [c for c in cases if c["output"] == o]
        worst = max(mine, key=lambda c: c["transition_ns"])
        err = worst["transition_ns"] / d["expected"] - 1
        summary[o] = {"max_capacitance_pf": d["max_capacitance"], "max_transition_ns": d["max_transition"],
                      "slew_ns": d["slew"], "liberty_transition_ns": round(d["expected"], 5),
                      "worst_transition_ns": round(worst["transition_ns"], 5), "rel_error": round(err, 5),
                      "worst_case": f"{worst['input']} {worst['in_edge']} ({worst['start']}) -> {o} "
                                    f"{worst['out_edge']}", "cases": len(mine)}
        if not within(worst["transition_ns"], d["expected"]):
            bad.append(f"{cell} {corner} pin {o}: worst transition {worst['transition_ns']:.4g} ns "
                       f"({summary[o]['worst_case']}, input slew {d['slew']:g} ns) at max_capacitance "
                       f"{d['max_capacitance']:g} pF is {100 * err:+.1f} % off the {d['expected']:.4g} ns the Liberty "
                       f"states there (max_transition {d['max_transition']:g} ns; > {100 * TOLERANCE:g} %)")
    result = {"cell": cell, "corner": corner, "liberty": str(lib_file), "extract_mode": EXTRACT_MODE,
              "outputs": summary, "all_cases": cases}
    (workdir / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    if bad:
        raise MaxCapCheckError("\n".join(bad))
    return result


def within(simulated: float, expected: float) -> bool:
    """The gate of this module: the simulated transition within TOLERANCE (5 %) of the Liberty's, either side."""
    return abs(simulated / expected - 1) <= TOLERANCE


def _record(result: dict) -> None:
    out = SCRATCH / "results" / f"{result['cell']}__{result['corner']}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1) + "\n")
    for o, s in result["outputs"].items():
        print(f"{result['cell']} {result['corner']} {o}: max_capacitance {s['max_capacitance_pf']:g} pF -> "
              f"{s['worst_transition_ns']:.4f} ns ({100 * s['rel_error']:+.2f} %), worst {s['worst_case']}")


def row_gds(cell: str) -> Path:
    return ROOT / "build" / "cells" / cell / f"{cell}.gds"


# --- the tests ------------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", ROW_CELLS)
def test_row_cell_max_capacitance(cell, corner):
    res = check_max_capacitance(lib_path(corner), cell, row_gds(cell), corner, SCRATCH / corner / cell)
    _record(res)


@pytest.mark.parametrize("corner", SLICE_CORNERS)
def test_slice_max_capacitance(corner):
    gds = SLICE_BUILD / fa.NAME / f"{fa.NAME}.gds"
    res = check_max_capacitance(slice_liberty.lib_path(corner), fa.NAME, gds, corner, SCRATCH / corner / fa.NAME)
    _record(res)


def _planted(factor: float, tag: str) -> Path:
    """The committed tt Liberty with FAULT_CELL's output max_capacitance times `factor`."""
    text = lib_path("tt").read_text()
    start = text.index(f'cell ("{FAULT_CELL}")')
    end = text.find('cell ("', start + 1)
    m = re.compile(r"max_capacitance : ([0-9.eE+-]+);").search(text, start, end if end > 0 else len(text))
    assert m is not None, f"no output max_capacitance in {FAULT_CELL}"
    bad = text[:m.start(1)] + f"{float(m.group(1)) * factor:.6g}" + text[m.end(1):]
    out = SCRATCH / "planted" / tag / lib_path("tt").name
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(bad)
    return out


@pytest.mark.parametrize("factor,ok", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_gate_just_inside_and_past(factor, ok):
    assert within(1.5 * factor, 1.5) is ok


@pytest.mark.parametrize("factor,tag", [(2.0, "doubled"), (0.5, "halved")])
def test_planted_max_capacitance_fails(factor, tag):
    bad = _planted(factor, tag)
    with pytest.raises(MaxCapCheckError, match="off the .* ns the Liberty states") as info:
        check_max_capacitance(bad, FAULT_CELL, row_gds(FAULT_CELL), "tt", SCRATCH / "planted" / tag / "run")
    print(info.value)
