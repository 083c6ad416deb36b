"""Sign-off of the macro: DRC, LVS, invariant checker, simulation, planted faults, report.

    python -m itsy_slice.macro.signoff [--width 8] [--corners tt ss] [--report-only]

runs Magic DRC (full) and both kit KLayout decks, netgen LVS against the
hierarchical CDL, the SDPL source-input checker on the macro's netlist, and
the ngspice bench on the Magic extraction with parasitics at each corner;
each result goes to build/macro/<name>/signoff/*.json (the tests write the
same files), and reports/macro.md is written from them.
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

import gdstk

from ..library import REPO, write_atomic, write_gds
from ..slices import build as slice_build
from ..slices import fa
from ..slices import netlist as slice_netlist
from ..slices.signoff import Check, drc, lvs
from ..invariant import check as invariant_check
from ..library import COMMITTED as ROW_COMMITTED
from ..verify import magic_extract
from .build import MACRO_BUILD, build, gds_path, make_plan
from .netlist import macro_cdl, macro_verilog_netlist
from .plan import MacroPlan

REPORT = REPO / "reports" / "macro.md"
PICTURE = REPO / "reports" / "macro_rca8.png"


def workdir(name: str, *parts: str) -> Path:
    return MACRO_BUILD / name / "signoff" / Path(*parts) if parts else MACRO_BUILD / name / "signoff"


def save(name: str, key: str, data: dict) -> Path:
    p = workdir(name) / f"{key}.json"
    write_atomic(p, json.dumps(data, indent=1, sort_keys=True) + "\n")
    return p


def load(name: str, key: str) -> dict | None:
    p = workdir(name) / f"{key}.json"
    return json.loads(p.read_text()) if p.is_file() else None


# -- checks -----------------------------------------------------------------------------
def macro_drc(gds: Path, name: str, wd: Path) -> list[Check]:
    return drc(gds, name, wd)


def macro_lvs(gds: Path, name: str, n: int, wd: Path) -> Check:
    return lvs(gds, name, macro_cdl(fa.description(), n, name), wd)


def roles():
    return slice_netlist.slice_roles(ROW_COMMITTED / "roles.json", slice_build.roles())


def invariant(name: str, n: int, wd: Path, rewire: dict | None = None) -> list:
    """Violations of the SDPL source-input rule on the macro's structural
    netlist; a, b and ci are declared CMOS-driven outside the macro."""
    desc = fa.description()
    v = Path(wd) / f"{name}{'_damaged' if rewire else ''}.nl.v"
    write_atomic(v, macro_verilog_netlist(desc, n, name, rewire=rewire))
    return invariant_check(v, roles(), name, cmos_driven_inputs=set(desc.cmos_driven_inputs) | {desc.carry_in})


def extract_rc(flat_gds: Path, name: str, wd: Path) -> Path:
    return magic_extract(flat_gds, name, wd, "rc")


# -- planted faults ---------------------------------------------------------------------------
def damaged_copy(gds: Path, name: str, out: Path, remove=(), add=()) -> Path:
    """Copy of the macro (its slice cells untouched) with top-cell rectangles
    removed (exact boxes, nm) or added; raises if a box to remove is not there."""
    from ..tech import default_tech
    t = default_tech()
    lib = gdstk.read_gds(str(gds))
    cells = {c.name: c for c in lib.cells}
    top = cells[name]
    for r in remove:
        L, D = t.layer(r.layer)
        hit = [p for p in top.polygons if (p.layer, p.datatype) == (L, D)
               and [round(v * 1000) for xy in p.bounding_box() for v in xy] == [r.x0, r.y0, r.x1, r.y1]]
        if not hit:
            raise ValueError(f"{name}: no {r.layer} shape at {r} to remove")
        top.remove(*hit)
    for r in add:
        L, D = t.layer(r.layer)
        top.add(gdstk.rectangle((r.x0 / 1000, r.y0 / 1000), (r.x1 / 1000, r.y1 / 1000), layer=L, datatype=D))
    write_gds(out, list(cells.values()), name)
    return out


def _trunks(mp: MacroPlan, net: str):
    return [r for r in mp.routed("left")[net] if r.layer == "met2"]


def short_between_tracks(mp: MacroPlan):
    """A met2 bridge between the left-channel trunks of a[k] and b[k] of the
    first odd bit (their tracks run side by side where the router crosses them)."""
    from ..primitives.canvas import Rect
    k = 1 if mp.n > 1 else 0
    for ta in _trunks(mp, f"a[{k}]"):
        for tb in _trunks(mp, f"b[{k}]"):
            lo, hi = max(ta.y0, tb.y0), min(ta.y1, tb.y1)
            if hi - lo >= 140:
                y = (lo + hi) // 2 // 5 * 5
                x0, x1 = min(ta.x1, tb.x1), max(ta.x0, tb.x0)
                return Rect("met2", min(x0, x1), y - 70, max(x0, x1), y + 70), (f"a[{k}]", f"b[{k}]")
    raise ValueError(f"{mp.name}: no side-by-side trunks of a[{k}] and b[{k}] to short")


def one_via(mp: MacroPlan):
    """A via2 of the left channel on a net that has a trunk (removing it opens the net)."""
    k = 1 if mp.n > 1 else 0
    net = f"a[{k}]"
    vias = [r for r in mp.routed("left")[net] if r.layer == "via2"]
    if not vias:
        raise ValueError(f"{mp.name}: net {net} has no via2 in the left channel")
    return vias[0], net


# -- report ----------------------------------------------------------------------------------
def report_text(name: str) -> str:
    mp = make_plan(int(name.removeprefix("itsy_rca")))
    area = mp.width * mp.height / 1e6
    L = [f"# {name}: the {mp.n}-bit ripple-carry macro (issue 7)", "",
         "Written by `python -m itsy_slice.macro.signoff --width "
         f"{mp.n}` from the results in build/macro/{name}/signoff/ (every number from a run of the code).",
         "", f"![the {mp.n}-bit macro]({PICTURE.name})", "", "## Size", "",
         f"{mp.width / 1000:.3f} x {mp.height / 1000:.3f} um = **{area:.1f} um2** "
         f"({mp.n} slices of {mp.slice_w / 1000:.2f} x {mp.pitch / 1000:.2f} um = "
         f"{mp.n * mp.slice_w * mp.pitch / 1e6:.1f} um2, the rest channels: left "
         f"{mp.left_w / 1000:g} um, right {mp.right_w / 1000:g} um, bottom {mp.bottom_h / 1000:g} um, "
         f"top {mp.top_h / 1000:g} um).", "",
         "| channel | result |", "|---|---|"]
    L += [f"| {k} | {r.summary().split(': ', 1)[1]} |" for k, r in mp.channels.items()]
    L += ["", "## Sign-off", "", "| check | result |", "|---|---|"]
    for key in ("drc", "lvs", "invariant", "layout"):
        d = load(name, key)
        L.append(f"| {key} | {d['summary'] if d else 'not run'} |")
    L += ["", "## Extracted macro (R+C) against the Verilog model, and delays", ""]
    sims = [load(name, f"sim_{c}") for c in ("tt", "ss")]
    sims = [s for s in sims if s]
    if not sims:
        L.append("not run")
    else:
        s0 = sims[0]
        L += [f"Load: {s0['load']}.  Drivers: {s0['driver']}.  Each vector held {s0['hold_ns']:g} ns; "
              f"outputs read 50 ps before the next vector, within 10 % of Vdd of the model.", "",
              "| corner | Vdd | T | vectors (delay + function) | mismatches | ci->co rise / fall | "
              "a[0]->s[N-1] rise / fall | input slew at ci, a[0] (10-90 %, rise / fall) | ngspice s |",
              "|---|---|---|---|---|---|---|---|---|"]
        for s in sims:
            dl = s["delays_ns"]
            paths = sorted(dl)
            ci = dl.get("ci->co", {})
            a0 = dl[[p for p in paths if p.startswith("a[0]")][0]] if any(p.startswith("a[0]") for p in paths) else {}
            sl = s["slew_ns"]
            L.append(f"| {s['corner']} | {s['vdd']:g} V | {s['temp']:g} C | {s['vectors']['delay']} + "
                     f"{s['vectors']['function']} | {len(s['mismatches'])} | "
                     f"{ci.get('rise', float('nan')):.3f} / {ci.get('fall', float('nan')):.3f} ns | "
                     f"{a0.get('rise', float('nan')):.3f} / {a0.get('fall', float('nan')):.3f} ns | "
                     f"{sl.get('ci', {}).get('rise', 0):.3f} / {sl.get('ci', {}).get('fall', 0):.3f}, "
                     f"{sl.get('a[0]', {}).get('rise', 0):.3f} / {sl.get('a[0]', {}).get('fall', 0):.3f} ns | "
                     f"{s['cpu_seconds'].get('delay', 0):.0f} + {s['cpu_seconds'].get('function', 0):.0f} |")
        worst = max(sims, key=lambda s: max(max(d.values()) for d in s["delays_ns"].values()))
        wp = max(((p, k, v) for p, d in worst["delays_ns"].items() for k, v in d.items()), key=lambda x: x[2])
        L += ["", f"**Worst delay: {wp[2]:.3f} ns, {wp[0]} ({wp[1]} of the output), corner "
              f"{worst['corner']} ({worst['vdd']:g} V, {worst['temp']:g} C)**, load and slew as above.", "",
              f"Integration: {s0['options']['delay']} (delay run), {s0['options']['function']} "
              f"(function run), largest step {s0['tmax_ns']:g} ns.  Netlist: Magic `extract all` + "
              "`extresist tolerance 10` (scripts/magic/extract.tcl, mode rc) on a flat copy of the macro, every capacitance "
              "once from the C netlist (verify/parasitics.py, docs/extraction.md)."]
    step = load(name, "step_check")
    if step:
        L += ["", f"Step check ({step['corner']}, ripple segments): {step['summary']}"]
    return "\n".join(L) + "\n"


def step_check(name: str, n: int, corner: str = "tt") -> dict:
    """The delay run's tolerances against a 5 ps largest step at ngspice's
    defaults, on the ripple segments only (what the comment in bench.py states)."""
    from . import bench
    b = build(n)
    desc = fa.description()
    net = extract_rc(b.flat_gds, name, workdir(name, "step", "rc"))
    vecs = [v for v in bench.delay_vectors(n) if v.tag.startswith("ripple")][:6]
    out = {}
    for tag, opts, tmax in (("delay options", bench.OPTIONS["delay"], bench.TMAX),
                            ("5 ps step", bench.sim.options_line("klu"), 5e-12)):
        keep = bench.TMAX
        bench.TMAX = tmax
        try:
            w, model, bad, cpu = bench.run(desc, net, name, n, corner, vecs, opts,
                                           workdir(name, "step", tag.replace(" ", "_")), name)
        finally:
            bench.TMAX = keep
        res = bench.MacroSim(name, corner, bench.cb.get_corner(corner).vdd, 0, n, {}, 0)
        bench.measure_delays(desc, n, vecs, w, model, res.vdd, res)
        out[tag] = {"delays_ns": res.delays_ns, "seconds": cpu, "mismatches": len(bad)}
    a, b_ = out["delay options"]["delays_ns"]["ci->co"], out["5 ps step"]["delays_ns"]["ci->co"]
    diff = {k: round(100 * (a[k] - b_[k]) / b_[k], 2) for k in a}
    out.update(corner=corner, summary=f"ci->co {a} ns vs {b_} ns with a 5 ps step: {diff} %; "
               f"ngspice {out['delay options']['seconds']:.0f} s vs {out['5 ps step']['seconds']:.0f} s")
    save(name, "step_check", out)
    return out


def main(argv=None) -> int:
    from . import bench
    from .checks import check_pins, check_placement, check_slices, check_stack
    ap = argparse.ArgumentParser(prog="python -m itsy_slice.macro.signoff", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--width", type=int, default=8)
    ap.add_argument("--corners", nargs="*", default=["tt", "ss"])
    ap.add_argument("--report-only", action="store_true")
    ap.add_argument("--step-check", action="store_true")
    a = ap.parse_args(argv)
    if not a.report_only:
        b = build(a.width)
        name, mp = b.name, b.plan
        t0 = time.time()
        checks = macro_drc(b.gds, name, workdir(name, "drc"))
        save(name, "drc", {"ok": all(c.ok for c in checks),
                           "summary": "; ".join(c.detail.split(" (log")[0] for c in checks)})
        c = macro_lvs(b.gds, name, a.width, workdir(name, "lvs"))
        save(name, "lvs", {"ok": c.ok, "summary": c.detail.split(" (report")[0]})
        v = invariant(name, a.width, workdir(name, "invariant"))
        save(name, "invariant", {"ok": not v, "summary": f"{len(v)} violations" +
                                 (": " + "; ".join(map(str, v)) if v else " (a, b, ci declared CMOS-driven)")})
        errs = (check_placement(b.gds, mp) + check_slices(b.gds, mp, workdir(name, "layout")) + check_pins(b.gds, mp)
                + check_stack(b.gds, mp, workdir(name, "layout")))
        save(name, "layout", {"ok": not errs, "summary": "; ".join(errs) or
                              "placement, pins, slice pitch / edges / taps, stack: no error"})
        print(f"checks done in {time.time() - t0:.0f} s")
        for corner in a.corners:
            net = extract_rc(b.flat_gds, name, workdir(name, f"rc_{corner}"))
            r = bench.simulate(fa.description(), net, name, a.width, corner, workdir(name, f"sim_{corner}"))
            save(name, f"sim_{corner}", r.to_dict())
        if a.step_check:
            print(step_check(name, a.width)["summary"])
    name = make_plan(a.width).name
    write_atomic(REPORT if a.width == 8 else workdir(name) / "macro.md", report_text(name))
    if a.width == 8:
        from ..views.picture import write_png
        write_png(gds_path(name), name, PICTURE, 1000, 720)
    print(f"report written for {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
