"""Layout invariants of the macro, on its drawn GDS.

Reused from slices/checks.py on the slice cells as the macro's GDS holds
them: pitch (prBoundary height a whole multiple of 0.34 um, equal to the
stated pitch), edges (only the carry stubs and the met3 straps cross a
slice's top and bottom edges, carry and SLEEP on nets of their own), taps
(own n-taps on VPWR, p-taps on VGND) and the stack (co of each slice meets
ci of the slice above, the straps of all slices are one net each).  Added
here, for the macro as placed:

- placement: exactly N slice instances, bit k at y = bottom + k x pitch,
  even bits N, odd bits FS, all at the same x; the prBoundary is the
  plan's outline and every drawn shape lies inside it;
- pins: every macro pin shape touches its edge on its stated layer (a, b
  left and s right on met3, ci bottom and co top on met2 at the same x,
  SLEEP / VPWR / VGND on met3 from the bottom to the top edge), carries its
  label, and its net holds no other macro pin; ci, co and SLEEP never share
  a net with a supply.

Every function returns a list of errors naming the rule, the pin or bit, and
where (um).
"""
from __future__ import annotations

from pathlib import Path

import gdstk
import klayout.db as kdb

from ..library import write_gds
from ..slices import checks as sc
from ..slices.draw import cell_name
from .plan import MacroPlan

PRB = (235, 4)
DRAWN = [(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (69, 44), (70, 20), (93, 44), (94, 20), (95, 20), (78, 44), (125, 44)]


def check_placement(gds: Path, mp: MacroPlan) -> list[str]:
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(mp.name)
    if top is None:
        return [f"{gds}: no cell {mp.name}"]
    errs = []
    H = mp.desc.pitch_nm
    want = {}
    for k in range(mp.n):
        v = mp.variant(k)
        y = mp.slice_y(k) if v == "even" else mp.slice_y(k + 1)
        want[(cell_name(mp.desc, v), mp.left_w, y, v == "odd")] = k
    seen = set()
    for inst in top.each_inst():
        name = ly.cell(inst.cell_index).name
        t = inst.trans
        key = (name, t.disp.x, t.disp.y, t.is_mirror())
        if key not in want or t.angle != 0:
            errs.append(f"{mp.name}: instance of {name} at ({t.disp.x / 1000:g}, {t.disp.y / 1000:g}) "
                        f"um, {t} is no bit of the stack (bits sit at x = {mp.left_w / 1000:g} um, "
                        f"y = {mp.bottom_h / 1000:g} + k x {H / 1000:g} um, odd bits mirrored)")
            continue
        seen.add(want[key])
    for k in sorted(set(range(mp.n)) - seen):
        errs.append(f"{mp.name}: bit {k} ({cell_name(mp.desc, mp.variant(k))}) is missing")
    prb = kdb.Region(top.shapes(ly.layer(*PRB)))
    box = kdb.Box(0, 0, mp.width, mp.height)
    if prb.count() != 1 or prb.bbox() != box:
        errs.append(f"{mp.name}: prBoundary {prb.bbox()} differs from the outline {box}")
    for ld in DRAWN:
        b = top.bbox_per_layer(ly.layer(*ld))
        if not b.empty() and not b.inside(box):
            errs.append(f"{mp.name}: layer {ld[0]}/{ld[1]} reaches outside the macro: {b} vs {box}")
    return errs


def check_slices(gds: Path, mp: MacroPlan, workdir: Path) -> list[str]:
    """pitch, edges and taps of each slice cell as the macro's GDS holds it
    (each cell copied alone into workdir: klayout counts the shapes of a cell
    placed N times N times)."""
    errs = []
    lib = gdstk.read_gds(str(gds))
    cells = {c.name: c for c in lib.cells}
    for v in ("even", "odd") if mp.n > 1 else ("even",):
        n = cell_name(mp.desc, v)
        if n not in cells:
            errs.append(f"{mp.name}: the GDS holds no slice cell {n}")
            continue
        one = Path(workdir) / f"{n}.gds"
        write_gds(one, [cells[n]], n)
        errs += sc.check_pitch(one, n, mp.desc) + sc.check_edges(one, n, mp.desc, v)
        errs += sc.check_taps(one, n)
    return errs


def check_stack(gds: Path, mp: MacroPlan, workdir: Path) -> list[str]:
    """slices/checks.check_stack on the macro, moved so bit 0 sits at (0, 0)."""
    if mp.n < 2:
        return []
    lib = gdstk.read_gds(str(gds))
    cells = {c.name: c for c in lib.cells}
    view = gdstk.Cell(f"{mp.name}_at_bit0")
    view.add(gdstk.Reference(cells[mp.name], (-mp.left_w / 1000, -mp.bottom_h / 1000)))
    out = Path(workdir) / f"{view.name}.gds"
    write_gds(out, list(cells.values()) + [view], view.name)
    return sc.check_stack(out, view.name, mp.desc, mp.n)


def check_pins(gds: Path, mp: MacroPlan) -> list[str]:
    conn = sc.Conn(gds, mp.name)
    W, Hm = mp.width, mp.height
    d = mp.desc
    errs = []
    edge_of = {}
    for p in d.ports:
        if p.edge in ("left", "right"):
            for k in range(mp.n):
                edge_of[f"{p.name}[{k}]"] = (p.edge, "met3")
    edge_of[d.carry_in] = ("bottom", "met2")
    edge_of[d.carry_out] = ("top", "met2")
    for s in ("SLEEP", "VPWR", "VGND"):
        edge_of[s] = ("strap", "met3")
    names = set(edge_of)
    if set(mp.pins) != names:
        errs.append(f"{mp.name}: pins {sorted(set(mp.pins) ^ names)} missing or unexpected")
    for name, (edge, layer) in sorted(edge_of.items()):
        r = mp.pins.get(name)
        if r is None:
            continue
        touches = {"left": r.x0 == 0, "right": r.x1 == W, "bottom": r.y0 == 0, "top": r.y1 == Hm,
                   "strap": r.y0 == 0 and r.y1 == Hm}[edge]
        where = f"({r.x0 / 1000:g}, {r.y0 / 1000:g})-({r.x1 / 1000:g}, {r.y1 / 1000:g}) um"
        if not touches:
            errs.append(f"{mp.name}: pin {name} at {where} does not reach the {edge} edge")
        if r.layer != layer:
            errs.append(f"{mp.name}: pin {name} is on {r.layer}, stated {layer}")
        net = conn.net_at(r.layer, r.cx, r.cy)
        labels = conn.names(net)
        if net == -1 or name not in labels:
            errs.append(f"{mp.name}: pin {name} at {where}: no {r.layer} shape carrying its label "
                        f"(labels there: {sorted(labels)})")
        other = (labels & names) - {name}
        if other:
            errs.append(f"{mp.name}: pin {name} shares its net with pin(s) {sorted(other)}")
        if name in (d.carry_in, d.carry_out, d.sleep_pin) and labels & set(sc.SUPPLIES):
            errs.append(f"{mp.name}: {name} is on a supply net {sorted(labels & set(sc.SUPPLIES))}")
    ci, co = mp.pins.get(d.carry_in), mp.pins.get(d.carry_out)
    if ci and co and ci.cx != co.cx:
        errs.append(f"{mp.name}: co leaves at x = {co.cx / 1000:g} um, ci enters at "
                    f"{ci.cx / 1000:g} um: macros would not cascade by abutment")
    return errs
