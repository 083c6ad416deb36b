"""Sign-off of the row cells: each check is a function returning a report.

DRC (Magic full + both kit KLayout decks) of each cell between tap cells and
of an abutment array where every cell has every cell as left and right
neighbour in both row orientations; LVS of the extracted cell against the
CDL written from its description; ngspice on the extraction with parasitics
against the Verilog model (iverilog), at tt and ss; KLayout XOR against
every kit cell; LEF against GDS; DC tests for the cells with no logic.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass
from pathlib import Path

import gdstk

from .library import BUILD, LIB, VIEWS, write_gds
from .verify import (magic_drc, klayout_drc, magic_extract, netgen_lvs, xor_against_kit)

SIGNOFF = BUILD / "signoff"
TAP = f"{LIB}__tap_1"


def cell_gds(name: str) -> Path:
    p = BUILD / "cells" / name / f"{name}.gds"
    if not p.exists():
        raise FileNotFoundError(f"{p} is missing: build the library first (make lib)")
    return p


def _load(name: str) -> tuple[gdstk.Cell, float]:
    lib = gdstk.read_gds(str(cell_gds(name)))
    cell = [c for c in lib.cells if c.name == name][0]
    (x0, y0), (x1, y1) = _boundary(cell)
    return cell, x1 - x0


def _boundary(cell: gdstk.Cell):
    for p in cell.polygons:
        if (p.layer, p.datatype) == (235, 4):
            return p.bounding_box()
    raise ValueError(f"{cell.name} has no prBoundary (235/4)")


def row_between_taps(name: str, out: Path) -> Path:
    """GDS with top cell `<name>_row`: tap | cell | tap."""
    tap, wt = _load(TAP)
    cell, wc = _load(name)
    top = gdstk.Cell(f"{name}_row")
    x = 0.0
    for c, w in ((tap, wt), (cell, wc), (tap, wt)):
        top.add(gdstk.Reference(c, (round(x, 3), 0)))
        x += w
    cells = [tap, top] if name == TAP else [tap, cell, top]
    write_gds(out, cells, top.name)
    return out


def neighbour_sequence(names: list[str], tap: str = TAP) -> list[list[str]]:
    """Row segments, each between tap cells, in which every ordered pair
    (a, b) of cells, a == b included, stands side by side at least once.
    Segments are short so every diffusion stays within the latch-up distance
    of a tap: [tap, a, b1, a, b2, a, tap] covers (a,b1) (b1,a) (a,b2) (b2,a)."""
    segs = []
    for a in names:
        partners = list(names)
        for k in range(0, len(partners), 2):
            seg = [tap, a]
            for b in partners[k:k + 2]:
                seg += [b, a]
            seg.append(tap)
            segs.append(seg)
    # check the claim instead of trusting it
    pairs = {(s[i], s[i + 1]) for s in segs for i in range(len(s) - 1)}
    missing = [(a, b) for a in names for b in names if (a, b) not in pairs]
    assert not missing, f"neighbour sequence misses {missing}"
    return segs


def abutment_array(names: list[str], out: Path) -> Path:
    """Two rows, N and flipped (FS) sharing the VPWR rail, each holding all
    segments of `neighbour_sequence` end to end."""
    cells = {n: _load(n) for n in set(names) | {TAP}}
    segs = neighbour_sequence(names)
    top = gdstk.Cell("abutment_array")
    H = 2.72
    for row, flip in ((0, False), (1, True)):
        x = 0.0
        for seg in segs:
            for n in seg:
                c, w = cells[n]
                if flip:
                    top.add(gdstk.Reference(c, (round(x, 3), 2 * H), x_reflection=True))
                else:
                    top.add(gdstk.Reference(c, (round(x, 3), 0)))
                x += w
    write_gds(out, [c for c, _ in cells.values()] + [top], top.name)
    return out


def stacked_array(names: list[str], out: Path, per_tap: int = 3) -> Path:
    """Three rows, N / FS / N, sharing the VPWR and then the VGND rail: the
    cell list rotated by a third of its length from row to row (a tap cell
    every `per_tap` cells), so cells meet other cells, taps included, across
    both rails."""
    cells = {n: _load(n) for n in set(names) | {TAP}}
    H = 2.72
    top = gdstk.Cell("stacked_array")
    k = len(names)
    for row in range(3):
        order = names[row * k // 3:] + names[:row * k // 3]
        seq = [TAP]
        for i, n in enumerate(order):
            seq.append(n)
            if (i + 1) % per_tap == 0:
                seq.append(TAP)
        if seq[-1] != TAP:
            seq.append(TAP)
        x = 0.0
        for n in seq:
            c, w = cells[n]
            if row % 2:
                top.add(gdstk.Reference(c, (round(x, 3), (row + 1) * H), x_reflection=True))
            else:
                top.add(gdstk.Reference(c, (round(x, 3), row * H)))
            x += w
    write_gds(out, [c for c, _ in cells.values()] + [top], top.name)
    return out


@dataclass
class Check:
    cell: str
    check: str
    ok: bool
    detail: str


def drc_between_taps(name: str) -> list[Check]:
    wd = SIGNOFF / name / "drc_row"
    gds = row_between_taps(name, wd / f"{name}_row.gds")
    m = magic_drc(gds, f"{name}_row", wd / "magic")
    k = klayout_drc(gds, f"{name}_row", wd / "klayout")
    return [Check(name, "drc magic (between taps)", m.ok, m.summary()),
            Check(name, "drc klayout (between taps)", k.ok, k.summary())]


ROW_PITCH = 10.0       # um between the tap|cell|tap rows of the shared DRC layout


def rows_between_taps(names: list[str], out: Path) -> Path:
    """One GDS (top `rows_between_taps`) holding tap | cell | tap for every
    cell, each row ROW_PITCH um above the last (far beyond any rule's reach),
    so each DRC deck runs once for the whole library."""
    tap, wt = _load(TAP)
    loaded = {n: ((tap, wt) if n == TAP else _load(n)) for n in names}
    top = gdstk.Cell("rows_between_taps")
    for k, n in enumerate(names):
        cell, wc = loaded[n]
        x = 0.0
        for c, w in ((tap, wt), (cell, wc), (tap, wt)):
            top.add(gdstk.Reference(c, (round(x, 3), k * ROW_PITCH)))
            x += w
    cells = {id(c): c for c, _ in loaded.values()}
    cells[id(tap)] = tap
    write_gds(out, list(cells.values()) + [top], top.name)
    return out


def once_per_run(area: str, compute) -> dict:
    """compute(workdir) -> JSON-able dict, run once per test run in
    SIGNOFF/<area>/<run id>: the run id is set by tests/conftest.py and
    inherited by the xdist workers (the first computes, the rest read);
    nothing is carried over between runs."""
    import json
    import fcntl
    import os
    run = os.environ.get("ITSY_RUN_ID") or f"pid{os.getpid()}"
    wd = SIGNOFF / area / run
    wd.mkdir(parents=True, exist_ok=True)
    result = wd / "result.json"
    with open(wd / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not result.exists():
            text = json.dumps(compute(wd))
            tmp = result.with_suffix(".tmp")
            tmp.write_text(text)
            tmp.replace(result)
        data = json.loads(result.read_text())
    return data


def drc_rows(names: list[str]) -> dict[str, list[Check]]:
    """Magic full and both KLayout decks on every cell between tap cells,
    one run each; violations are given to the row they lie in."""
    def compute(wd: Path) -> dict:
        gds = rows_between_taps(names, wd / "rows_between_taps.gds")
        m = magic_drc(gds, "rows_between_taps", wd / "magic")
        k = klayout_drc(gds, "rows_between_taps", wd / "klayout")
        out = {n: {"magic": [], "klayout": []} for n in names}
        for tool, rep in (("magic", m), ("klayout", k)):
            for rule, (x0, y0, x1, y1) in rep.violations:
                row = int(((y0 + y1) / 2 + ROW_PITCH / 2) // ROW_PITCH)
                n = names[min(max(row, 0), len(names) - 1)]
                out[n][tool].append(f"{rule} at ({x0:.3f}, {y0 - row * ROW_PITCH:.3f})")
        return {"names": names, "rows": out, "magic_ok": m.ok, "klayout_ok": k.ok,
                "magic": m.summary(), "klayout": k.summary()}
    data = once_per_run("rows", compute)
    if data["names"] != names:
        raise RuntimeError("the row DRC of this run was made for other cells")
    checks = {}
    for n in names:
        v = data["rows"][n]
        checks[n] = [Check(n, "drc magic (between taps)", not v["magic"], "\n".join(v["magic"]) or "clean"),
                     Check(n, "drc klayout (between taps)", not v["klayout"], "\n".join(v["klayout"]) or "clean")]
    # a violation the rows did not claim would be lost: the totals must agree
    total = sum(len(data["rows"][n][t]) for n in names for t in ("magic", "klayout"))
    if (total == 0) != (data["magic_ok"] and data["klayout_ok"]):
        raise RuntimeError(f"row attribution disagrees with the DRC totals:\n{data['magic']}\n{data['klayout']}")
    return checks


def lvs(name: str, cdl: Path | None = None) -> Check:
    wd = SIGNOFF / name / "lvs"
    lay = magic_extract(cell_gds(name), name, wd, "lvs")
    sch = cdl or (VIEWS / "cells" / name / f"{name}.cdl")
    r = netgen_lvs(lay, sch, name, wd)
    return Check(name, "lvs", r.ok, r.summary())


def xor_kit(name: str) -> Check:
    r = xor_against_kit(cell_gds(name), name)
    ok = not r.equal and r.compared > 0
    return Check(name, "xor vs kit", ok, f"compared {r.compared} kit cells, equal: {r.equal}")


def simulate(desc, corner: str, gds: Path | None = None, workdir: Path | None = None):
    """Extract with parasitics and check every vector and every transition
    against the Verilog model; returns the CellMeasures."""
    from .characterize import CellSpec, measure_cell
    from .views.verilog import evaluate_model
    name = desc.name
    wd = workdir or (SIGNOFF / name / f"sim_{corner}")
    rc = magic_extract(gds or cell_gds(name), name, wd / "extract", "rc")   # shorted ports named first
    vectors = [dict(zip(desc.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(desc.inputs))]
    outs = evaluate_model(desc, vectors)
    table = {}
    for v, o in zip(vectors, outs):
        if any(o[k] not in (0, 1) for k in desc.outputs):
            raise ValueError(f"{name}: the Verilog model gives {o} for {v}")
        table[tuple(v[i] for i in desc.inputs)] = {k: int(o[k]) for k in desc.outputs}
    spec = CellSpec(subckt=name, netlists=[str(rc)], inputs=list(desc.inputs),
                    outputs=list(desc.outputs), function=table, name=name)
    return measure_cell(spec, corner=corner, load="inv", workdir=str(wd / "bench"))


def abutment_drc(names: list[str]) -> list[Check]:
    wd = SIGNOFF / "array"
    gds = abutment_array(names, wd / "abutment_array.gds")
    m = magic_drc(gds, "abutment_array", wd / "magic")
    k = klayout_drc(gds, "abutment_array", wd / "klayout")
    return [Check("array", "drc magic (abutment array N+FS)", m.ok, m.summary()),
            Check("array", "drc klayout (abutment array N+FS)", k.ok, k.summary())]


def stacked_drc(names: list[str]) -> list[Check]:
    wd = SIGNOFF / "stacked"
    gds = stacked_array(names, wd / "stacked_array.gds")
    m = magic_drc(gds, "stacked_array", wd / "magic")
    k = klayout_drc(gds, "stacked_array", wd / "klayout")
    return [Check("array", "drc magic (rows N/FS/N)", m.ok, m.summary()),
            Check("array", "drc klayout (rows N/FS/N)", k.ok, k.summary())]


# -- cells with no logic: a stated DC test ------------------------------------
def tap_fill_row(out: Path, with_taps: bool = True) -> Path:
    """tap | fill_1 | inv_1 | fill_2 | tap, flattened (top cell `tapfill_row`).
    With with_taps=False the taps are replaced by fill: the planted fault."""
    edge = TAP if with_taps else f"{LIB}__fill_1"
    seq = [edge, f"{LIB}__fill_1", f"{LIB}__inv_1", f"{LIB}__fill_2", edge]
    top = gdstk.Cell("tapfill_row")
    x = 0.0
    for n in seq:
        c, w = _load(n)
        top.add(gdstk.Reference(c, (round(x, 3), 0)))
        x += w
    top.flatten()
    write_gds(out, [top], top.name)
    return out


def parse_subckt(spice: Path) -> tuple[list[str], list[list[str]]]:
    """Ports and device lines (X... d g s b model ...) of the first subckt."""
    text = spice.read_text().replace("\n+", " ")
    ports, devs = [], []
    for line in text.splitlines():
        tok = line.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt":
            ports = [t for t in tok[2:] if "=" not in t]
        elif tok[0][0] in "Xx" and len(tok) > 5 and "fet" in tok[5]:
            devs.append(tok[:6])
    return ports, devs


def dc_tap_fill(with_taps: bool = True) -> list[Check]:
    """Stated DC test of the tap and fill cells.

    1. Connectivity: in the flat extraction of tap|fill|inv|fill|tap, every
       pfet body is on the VPWR net and every nfet body on the VGND net (the
       tap ties the wells to the rails), and VPWR, VGND, A, Y are four distinct
       nets (fill shorts nothing).
    2. ngspice DC at tt: with only VPWR/VGND supplied, the inverter gives
       Y > 0.9 VDD for A = 0 and Y < 0.1 VDD for A = 1, and the supply draws
       less than 1 nA in both states (a fill short would draw milliamps)."""
    tag = "row" if with_taps else "row_no_taps"
    wd = SIGNOFF / "tap_fill" / tag
    gds = tap_fill_row(wd / "tapfill_row.gds", with_taps)
    lay = magic_extract(gds, "tapfill_row", wd / "extract", "lvs")
    ports, devs = parse_subckt(lay)
    checks = []
    # Magic names a net after one of its labels: when the tap joins the nwell
    # (label VPB) to the VPWR rail, only one of the two names is left.
    pw = [p for p in ports if p in ("VPWR", "VPB")]
    gn = [p for p in ports if p in ("VGND", "VNB")]
    bodies_p = {d[4] for d in devs if "pfet" in d[5]}
    bodies_n = {d[4] for d in devs if "nfet" in d[5]}
    ok1 = (len(pw) == 1 and len(gn) == 1 and bodies_p == set(pw) and bodies_n == set(gn)
           and {"A", "Y"} <= set(ports) and len(ports) == 4)
    checks.append(Check("tap/fill", "dc connectivity (bodies on rails)", bool(ok1),
                        f"ports {ports}; pfet bodies {sorted(bodies_p)}; nfet bodies {sorted(bodies_n)} "
                        f"(need one supply net holding VPWR+VPB, one holding VGND+VNB)"))
    if ok1:
        checks.append(_dc_sim(lay, ports, wd))
    return checks


def _dc_deck(netlist: Path, ports: list[str]) -> str:
    """The tap/fill DC deck: tt section at 1.8 V, simsetup purpose default."""
    from . import simsetup as sim
    node = {p: p for p in ports}
    node.update({"VPB": "VPWR", "VNB": "VGND"})
    lib, *setup = sim.deck_lines("tt", "default")
    lines = ["* DC test of tap and fill cells", lib, f'.include "{netlist}"',
             *setup, "VDD VPWR 0 1.8", "VSS VGND 0 0", "VA A 0 0",
             f"X1 {' '.join(node[p] for p in ports)} tapfill_row", ".control", "op", "print v(y) i(vdd)",
             "alter VA dc=1.8", "op", "print v(y) i(vdd)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _dc_sim(netlist: Path, ports: list[str], wd: Path) -> Check:
    import subprocess
    from . import simsetup as sim
    from .verify.tools import require_tool
    require_tool("ngspice")
    deck = wd / "dc.spice"
    deck.write_text(_dc_deck(netlist, ports))
    p = subprocess.run(sim.batch_command(str(deck), wd), cwd=wd, capture_output=True, text=True,
                       timeout=300)
    vals = []
    for line in p.stdout.splitlines():
        s = line.replace(" ", "")
        for key in ("v(y)=", "i(vdd)="):
            if s.startswith(key):
                vals.append(float(s.split("=")[1]))
    if len(vals) != 4:
        return Check("tap/fill", "dc ngspice", False, f"could not read ngspice output:\n{p.stdout[-800:]}")
    y0, i0, y1, i1 = vals
    ok = y0 > 0.9 * 1.8 and y1 < 0.1 * 1.8 and abs(i0) < 1e-9 and abs(i1) < 1e-9
    return Check("tap/fill", "dc ngspice (tt, 1.8 V)", ok,
                 f"A=0: Y={y0:.4f} V, I(VDD)={i0:.3e} A; A=1: Y={y1:.4f} V, I(VDD)={i1:.3e} A "
                 f"(need Y within 10% of the rails and |I| < 1 nA)")


# -- damaged copies (planted faults) ------------------------------------------
def nets_of(name: str) -> dict:
    import json
    return json.loads((BUILD / "cells" / name / f"{name}.nets.json").read_text())["nets"]


def gates_of(name: str) -> list:
    import json
    return json.loads((BUILD / "cells" / name / f"{name}.nets.json").read_text())["gates"]


def damaged_copy(name: str, out: Path, remove: list[tuple] = (), add: list[tuple] = (),
                 remove_layer_in: list[tuple] = (), cut: list[tuple] = ()) -> Path:
    """Write a copy of cell `name` to `out` with rectangles removed/added.
    remove: (layer_name, x0, y0, x1, y1) nm exact rectangles to delete;
    add: (layer_name, x0, y0, x1, y1) nm rectangles to draw;
    remove_layer_in: (layer_name, x0, y0, x1, y1): delete every shape of that
    layer lying inside the box;
    cut: (layer_name, x0, y0, x1, y1): cut that box out of the layer."""
    from .tech import default_tech
    t = default_tech()
    lib = gdstk.read_gds(str(cell_gds(name)))
    cell = [c for c in lib.cells if c.name == name][0]
    gone = 0
    for (layer, x0, y0, x1, y1) in remove:
        L, D = t.layer(layer)
        for p in list(cell.polygons):
            (a, b), (c, d) = p.bounding_box()
            if (p.layer, p.datatype) == (L, D) and [round(v * 1000) for v in (a, b, c, d)] == [x0, y0, x1, y1]:
                cell.remove(p)
                gone += 1
    for (layer, x0, y0, x1, y1) in remove_layer_in:
        L, D = t.layer(layer)
        for p in list(cell.polygons):
            (a, b), (c, d) = p.bounding_box()
            if (p.layer, p.datatype) == (L, D) and a * 1000 >= x0 - 1 and b * 1000 >= y0 - 1 \
                    and c * 1000 <= x1 + 1 and d * 1000 <= y1 + 1:
                cell.remove(p)
                gone += 1
    for (layer, x0, y0, x1, y1) in cut:        # a hole in a layer
        L, D = t.layer(layer)
        box = gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000))
        for p in list(cell.polygons):
            if (p.layer, p.datatype) == (L, D):
                rest = gdstk.boolean(p, box, "not", layer=L, datatype=D)
                if len(rest) != 1 or rest[0].area() != p.area():
                    cell.remove(p)
                    cell.add(*rest)
                    gone += 1
    if (remove or remove_layer_in or cut) and not gone:
        raise ValueError(f"damaged_copy({name}): nothing matched the shapes to remove")
    for (layer, x0, y0, x1, y1) in add:
        L, D = t.layer(layer)
        cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=L, datatype=D))
    write_gds(out, [cell], name)
    return out


def device_rules(desc, gds: Path | None = None, workdir: Path | None = None) -> Check:
    """The device rules on the Magic extraction of the cell (see devicerules)."""
    from .devicerules import check_devices, read_ext
    name = desc.name
    wd = workdir or (SIGNOFF / name / "devices")
    magic_extract(gds or cell_gds(name), name, wd, "lvs")
    ext = wd / f"{name}.ext"
    errs = check_devices(desc, read_ext(ext), gates_of(name))
    return Check(name, "device rules (extracted)", not errs, "\n".join(errs) or "all devices obey their role")


def router_pin_access(lef: Path, names: list[str], workdir: Path) -> dict[str, list[str]]:
    """{cell: pins without an access point} as OpenROAD's detailed router finds
    them (flows/block/pin_access.tcl: every cell at every site phase against the
    kit's met1 tracks, rows N and FS, kit tech LEF, `pin_access`)."""
    import os
    import re
    import subprocess
    from .library import REPO
    from .verify import ToolFailed, ToolMissing, require_tool
    flow = os.environ.get("FLOW_HOME")
    if not flow or not Path(flow, "platforms/sky130hd/make_tracks.tcl").is_file():
        raise ToolMissing(f"$FLOW_HOME={flow!r} has no platforms/sky130hd (ORFS): the pin-access check "
                          "needs the kit's tech LEF and routing tracks from it")
    workdir.mkdir(parents=True, exist_ok=True)
    env = {**os.environ, "CELL_LEF": str(Path(lef).resolve()), "CELLS": " ".join(names), "THREADS": "2"}
    r = subprocess.run([require_tool("openroad"), "-exit", "-no_init", str(REPO / "flows" / "block" / "pin_access.tcl")],
                       cwd=workdir, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=600)
    log = r.stdout + r.stderr
    (workdir / "pin_access.log").write_text(log)
    done = re.search(r"^PIN_ACCESS_DONE rc=(\d+)", log, re.M)
    if done is None:
        raise ToolFailed(f"pin_access.tcl gave no result (rc {r.returncode}), see {workdir / 'pin_access.log'}")
    failed: dict[str, set] = {n: set() for n in names}
    for pin, master in re.findall(r"\[ERROR DRT-0073\] No access point for \S+?/(\S+) \((\S+)\)", log):
        failed.setdefault(master, set()).add(pin)
    other = [ln for ln in log.splitlines() if "[ERROR" in ln and "DRT-0073" not in ln]
    if other or (done.group(1) != "0" and not any(failed.values())):
        raise ToolFailed(f"pin_access failed otherwise: {other[:3]}, see {workdir / 'pin_access.log'}")
    return {n: sorted(v) for n, v in failed.items()}


def pin_access(names: list[str]) -> dict[str, Check]:
    """Every signal pin of every cell has an access point for OpenROAD's
    detailed router (found missing by the first block: DRT-0073). One run per
    test run for all cells, on the regenerated LEF."""
    data = once_per_run("pin_access", lambda wd: {
        "names": names, "failed": router_pin_access(VIEWS / f"{LIB}.lef", names, wd)})
    if data["names"] != names:
        raise RuntimeError("the pin-access run of this run was made for other cells")
    return {n: Check(n, "pin access (OpenROAD)", not data["failed"][n],
                     f"no access point for pin(s) {', '.join(data['failed'][n])} (DRT-0073)"
                     if data["failed"][n] else "every signal pin has an access point")
            for n in names}
