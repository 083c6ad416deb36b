"""Sign-off of the slice and its sleep cells: GDS files, DRC, LVS.

Everything is written below build/slice/ (git-ignored).  The slice is one
flat cell; "three stacked slices" places even, odd (mirrored, FS) and even
slices on top of each other, so each shared edge is checked as the macro
will build it: VGND rail between an odd slice and the even slice above it,
VVPWR rail between an even slice and the odd one above it, and the carry
stubs meeting at X_CO and X_CI.
"""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

import gdstk

from ..library import BUILD, write_atomic, write_gds
from ..verify import klayout_drc, magic_drc, magic_extract, netgen_lvs
from .draw import SliceLayout, cell_name

SLICE_BUILD = BUILD / "slice"


@dataclass
class Check:
    cell: str
    check: str
    ok: bool
    detail: str


def slice_gds(lay: SliceLayout, out: Path | None = None) -> Path:
    out = out or SLICE_BUILD / lay.name / f"{lay.name}.gds"
    write_gds(out, [lay.canvas.to_cell(lay.name)], lay.name)
    write_atomic(out.with_suffix(".nets.json"), nets_json(lay))
    return out


def nets_json(lay: SliceLayout) -> str:
    def rl(rs):
        return sorted([r.layer, r.x0, r.y0, r.x1, r.y1] for r in rs)
    data = {"width": lay.width, "height": lay.height, "offsets": lay.offsets,
            "routes": {n: rl(v) for n, v in sorted(lay.routes.items())},
            "pins": {n: [r.layer, r.x0, r.y0, r.x1, r.y1] for n, r in sorted(lay.pins.items())},
            "gates": [[n, *r] for n, r in lay.gates]}
    return json.dumps(data, indent=1) + "\n"


def read_nets(gds: Path) -> dict:
    return json.loads(gds.with_suffix(".nets.json").read_text())


def stack_gds(even: Path, odd: Path, even_name: str, odd_name: str, height_um: float,
              out: Path, n: int = 3) -> Path:
    """`n` slices stacked: even (N) at 0, odd mirrored (FS) above, even, ..."""
    le = gdstk.read_gds(str(even))
    lo = gdstk.read_gds(str(odd))
    ce = [c for c in le.cells if c.name == even_name][0]
    co = [c for c in lo.cells if c.name == odd_name][0]
    top = gdstk.Cell(f"{even_name}_x{n}")
    H = height_um
    for k in range(n):
        if k % 2 == 0:
            top.add(gdstk.Reference(ce, (0, round(k * H, 3))))
        else:
            top.add(gdstk.Reference(co, (0, round((k + 1) * H, 3)), x_reflection=True))
    write_gds(out, [ce, co, top], top.name)
    return out


def drc(gds: Path, cell: str, workdir: Path) -> list[Check]:
    m = magic_drc(gds, cell, workdir / "magic")
    k = klayout_drc(gds, cell, workdir / "klayout")
    return [Check(cell, "drc magic (full)", m.ok, m.summary()),
            Check(cell, "drc klayout (mr + lydrc FEOL)", k.ok, k.summary())]


def lvs(gds: Path, cell: str, cdl_text: str, workdir: Path) -> Check:
    sch = workdir / f"{cell}.cdl"
    write_atomic(sch, cdl_text)
    lay = magic_extract(gds, cell, workdir, "lvs")
    r = netgen_lvs(lay, sch, cell, workdir)
    return Check(cell, "lvs", r.ok, r.summary())


# -- device rules on the extraction -------------------------------------------------
SLEEP_ROLE_MODELS = {("header", "p"): "sky130_fd_pr__pfet_01v8_hvt",
                     ("clamp", "n"): "sky130_fd_pr__nfet_01v8"}


def flat_desc(desc):
    """The slice's transistors (slice names) as one CellDesc, for the device rules."""
    from ..cells.description import CellDesc
    return CellDesc(desc.name, "slice", (), tuple(f for _, f, _ in desc.flat_fets()))


def device_rules(desc, gds: Path, cell: str, gates: list, workdir: Path) -> Check:
    """devicerules.check_devices on the Magic extraction (every nfet >= 0.42 um,
    SDPL logic lvt with L >= 0.35 um, restoration hvt pfet / nfet_01v8), plus the
    sleep roles: the header is pfet_01v8_hvt, the clamps nfet_01v8."""
    from ..devicerules import check_devices, read_ext
    magic_extract(gds, cell, workdir, "lvs")
    ext = read_ext(workdir / f"{cell}.ext")
    errs = check_devices(desc, ext, gates)
    for e in ext:
        hit = [g for g in gates if g[1] <= e.x + 1 < g[3] and g[2] <= e.y + 1 < g[4]]
        if not hit:
            continue
        f = desc.fet(hit[0][0])
        pol = "n" if "nfet" in e.model else "p"
        want = SLEEP_ROLE_MODELS.get((f.role, pol))
        if (f.role in ("header", "clamp")) and want != e.model:
            errs.append(f"{desc.name}/{f.name} ({f.role}, {e.model}): a {f.role} must be "
                        f"{SLEEP_ROLE_MODELS.get((f.role, 'p' if f.role == 'header' else 'n'))}")
    return Check(cell, "device rules (extracted)", not errs, "\n".join(errs) or "all devices obey their role")


# -- sleep cells as cells -------------------------------------------------------------
def between_taps(gds: Path, cell: str, out: Path) -> Path:
    """tap | cell | tap with the row's own tap cell (drawn here, not read from build/)."""
    from ..cells.special import draw_tap
    tap = draw_tap()
    lib = gdstk.read_gds(str(gds))
    c = [x for x in lib.cells if x.name == cell][0]
    tcell = tap.canvas.to_cell("itsy_sc__tap_1")
    (x0, _), (x1, _) = [p for p in c.polygons if (p.layer, p.datatype) == (235, 4)][0].bounding_box()
    top = gdstk.Cell(f"{cell}_row")
    wt = tap.width / 1000
    top.add(gdstk.Reference(tcell, (0, 0)), gdstk.Reference(c, (wt, 0)),
            gdstk.Reference(tcell, (round(wt + x1 - x0, 3), 0)))
    write_gds(out, [tcell, c, top], top.name)
    return out


def dc_header(netlist: Path, cell: str, corner: str, workdir: Path) -> Check:
    """Stated DC test of the header cell (KAPWR, VPB at Vdd; VGND, VNB at 0):
    1. SLEEP = 0, the switched rail VPWR sourcing 10 uA: it stays within 50 mV of KAPWR;
    2. SLEEP = 1, the rail left open: the discharge nfet holds it below 10 mV and
       KAPWR supplies less than 100 pA (header off)."""
    res = _dc(netlist, cell, corner, workdir, [
        ("on", {"SLEEP": 0}, {"VPWR": "i 10u"}),
        ("off", {"SLEEP": 1}, {"VPWR": "open"})], measure=("VPWR", "KAPWR"))
    vdd = res["vdd"]
    drop = vdd - res["on"]["v(VPWR)"]
    off_v, off_i = res["off"]["v(VPWR)"], abs(res["off"]["i(KAPWR)"])
    ok = drop < 0.05 and abs(off_v) < 0.01 and off_i < 100e-12
    return Check(cell, f"dc header ({corner})", ok,
                 f"SLEEP=0, 10 uA load: drop {drop * 1e3:.2f} mV (< 50 mV); SLEEP=1: rail "
                 f"{off_v * 1e3:.3f} mV (< 10 mV), KAPWR current {off_i * 1e12:.2f} pA (< 100 pA)")


def dc_clamp(netlist: Path, cell: str, corner: str, workdir: Path) -> Check:
    """Stated DC test of the clamp cell:
    1. SLEEP = 1, Y pulled to Vdd through 100 kohm: Y < 10 % of Vdd (clamped to 0 V);
    2. SLEEP = 0, Y held at Vdd: Y draws less than 100 pA (clamp off)."""
    res = _dc(netlist, cell, corner, workdir, [
        ("on", {"SLEEP": 1}, {"Y": "r 100k"}),
        ("off", {"SLEEP": 0}, {"Y": "v"})], measure=("Y",))
    vdd = res["vdd"]
    yon, ioff = res["on"]["v(Y)"], abs(res["off"]["i(Y)"])
    ok = yon < 0.1 * vdd and ioff < 100e-12
    return Check(cell, f"dc clamp ({corner})", ok,
                 f"SLEEP=1, 100 kohm to Vdd: Y = {yon * 1e3:.2f} mV (< {0.1 * vdd * 1e3:.0f} mV); "
                 f"SLEEP=0, Y at Vdd: {ioff * 1e12:.3f} pA (< 100 pA)")


def dc_deck(netlist: Path, cell: str, corner, tag: str, ins: dict, loads: dict, measure,
            ports: list[str]) -> tuple[str, dict]:
    """The deck of one case of _dc (see there) and its port -> node map."""
    from .. import simsetup as sim
    c = sim.get_corner(corner)
    vdd = c.vdd
    lines = [f"* DC test {cell} {tag}", sim.lib_line(c),
             f'.include "{Path(netlist).resolve()}"', *sim.setup_lines(c, "default")]
    node = {}
    for p in ports:
        n = f"n_{p.lower()}"
        node[p] = n
        if p in ins:
            lines.append(f"V{p} {n} 0 {vdd * ins[p]:g}")
        elif p in ("VGND", "VNB"):
            lines.append(f"V{p} {n} 0 0")
        elif p in loads:
            kind = loads[p]
            if kind.startswith("i "):
                lines.append(f"I{p} {n} 0 {kind.split()[1]}")
            elif kind.startswith("r "):
                lines.append(f"R{p} {n} vtop {kind.split()[1]}")
                lines.append("Vtop vtop 0 %g" % vdd)
            elif kind == "v":
                lines.append(f"V{p} {n} 0 {vdd:g}")
            elif kind == "open":
                lines.append(f"R{p} {n} 0 1e15")
        else:
            lines.append(f"V{p} {n} 0 {vdd:g}")
    lines.append(f"Xdut {' '.join(node[p] for p in ports)} {cell}")
    pr = " ".join(f"v({node[m]})" for m in measure if m in node)
    pi = " ".join(f"i(V{m})" for m in measure if m in node and f"V{m} " in "\n".join(lines))
    lines += [".control", "op", f"print {pr} {pi}", ".endc", ".end"]
    return "\n".join(lines) + "\n", node


def _dc(netlist: Path, cell: str, corner: str, workdir: Path, cases, measure) -> dict:
    """One ngspice run: an operating point per case.  Supplies: KAPWR/VPB at Vdd
    (the header's always-on side), VGND/VNB at 0, VPWR at Vdd unless a case says
    how the pin is loaded: "i 10u" (current drawn), "open", "r 100k" (to Vdd),
    "v" (held at Vdd through a 0 V ammeter)."""
    import subprocess
    from ..characterize import bench as cb
    from .. import simsetup as sim
    from ..characterize.spec import read_subckt_ports
    c = cb.get_corner(corner)
    vdd = c.vdd
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    ports = read_subckt_ports([str(netlist)], cell)
    out = {"vdd": vdd}
    for tag, ins, loads in cases:
        text, node = dc_deck(netlist, cell, c, tag, ins, loads, measure, ports)
        deck = workdir / f"dc_{tag}.spice"
        deck.write_text(text)
        p = subprocess.run(sim.batch_command(str(deck), workdir), cwd=workdir, capture_output=True, text=True,
                           timeout=300)
        vals = {}
        for line in p.stdout.splitlines():
            s = line.replace(" ", "")
            if "=" in s and (s.startswith("v(") or s.startswith("i(")):
                k, v = s.split("=", 1)
                vals[k.lower()] = float(v)
        res = {}
        for m in measure:
            if f"v({node[m]})" in vals:
                res[f"v({m})"] = vals[f"v({node[m]})"]
            if f"i(v{m.lower()})" in vals:
                res[f"i({m})"] = vals[f"i(v{m.lower()})"]
        if not res:
            raise RuntimeError(f"{cell} DC {tag}: could not read ngspice output:\n{p.stdout[-800:]}")
        out[tag] = res
    return out


# -- planted fault: the header's gate tied on ----------------------------------------------
def damaged_header_on(desc, gds: Path, cell: str, out: Path) -> Path:
    """A copy of the slice whose header gate is tied to VGND (header always on):
    the slice router's SLEEP contacts on the header's gate bar are removed and a
    li1 strap joins the bar to the VGND li1 rail below it (the header cell's n
    strip is empty under its second gate column)."""
    from ..tech import default_tech
    from . import sleep as sl
    t = default_tech()
    data = read_nets(gds)
    g = desc.gate("hdr")
    x0 = data["offsets"]["hdr"]
    lay = sl.draw_sleep_cell(g.cell)
    bars = [r.moved(x0, 0) for r in lay.net_shapes["SLEEP"] if r.layer == "li1"]
    bx0, by0 = min(r.x0 for r in bars), min(r.y0 for r in bars)
    bx1, by1 = max(r.x1 for r in bars), max(r.y1 for r in bars)
    lib = gdstk.read_gds(str(gds))
    c = [x for x in lib.cells if x.name == cell][0]
    gone = 0
    for layer, *box in data["routes"].get("SLEEP", []):
        if layer not in ("mcon", "li1"):
            continue
        a0, b0, a1, b1 = box
        if a0 < bx1 and a1 > bx0 and b0 < by1 and b1 > by0:
            L, D = t.layer(layer)
            for p in list(c.polygons):
                (u0, v0), (u1, v1) = p.bounding_box()
                if (p.layer, p.datatype) == (L, D) and [round(v * 1000) for v in (u0, v0, u1, v1)] == box:
                    c.remove(p)
                    gone += 1
    if not gone:
        raise ValueError(f"{cell}: no SLEEP contact on the header's gate bar found to remove")
    # the strap: under the last gate column's pad, down into the VGND li1 rail
    last = max(bars, key=lambda r: r.x1)
    sx0 = last.x1 - t.rule("li.1") - t.rule("li.5")
    strap = (sx0, 0, sx0 + t.rule("li.1"), by0 + 10)
    for n, rs in data["routes"].items():
        for layer, a0, b0, a1, b1 in rs:
            if layer == "li1" and n != "SLEEP" and a0 < strap[2] + 170 and a1 > strap[0] - 170 \
                    and b0 < strap[3] and b1 > strap[1]:
                raise ValueError(f"{cell}: the tie-off strap would touch routed li1 of {n}")
    L, D = t.layer("li1")
    c.add(gdstk.rectangle((strap[0] / 1000, strap[1] / 1000), (strap[2] / 1000, strap[3] / 1000),
                          layer=L, datatype=D))
    write_gds(out, [c], cell)
    return out


def header_gate_net(netlist: Path) -> set[str]:
    """Gate nets of the pfet_01v8_hvt devices that connect to VPWR (the header fingers)."""
    text = netlist.read_text().replace("\n+", " ")
    nets = set()
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0][0] in "Xx" and len(tok) > 5 and tok[5].endswith("pfet_01v8_hvt"):
            d, g, s = (x.split(".")[0] for x in tok[1:4])
            if "VPWR" in (d, s) and "VVPWR" in (d, s):
                nets.add(g.split(".")[0])
    return nets


def sleep_leakage_bound(res, fraction: float = 0.10) -> tuple[bool, str]:
    """The sleep-leakage assertion: the mean sleep leakage over the 8 vectors is at
    most `fraction` of the mean active leakage (the paper's leakage measure is the
    mean over the input vectors).  Why 10 %: the off hvt header, the clamps and the
    rail discharge nfet leak pW; the largest remaining path (a driven high into the
    inhibit gate, whose lvt pull-down gate floats at about 0.2 V) stays below 1 nW at
    tt, while the lvt logic leaks about 4 nW on average awake.  A header that stays on
    puts the whole active leakage back, and adds the clamps fighting every output at
    1 and the discharge nfet fighting the rail: far above the bound."""
    act = sum(res.leak_active.values()) / len(res.leak_active)
    slp = sum(res.leak_sleep.values()) / len(res.leak_sleep)
    ok = slp <= fraction * act
    worst = max(res.leak_sleep, key=res.leak_sleep.get)
    return ok, (f"{res.cell} {res.corner}: mean sleep leakage {slp * 1e12:.1f} pW vs mean active "
                f"{act * 1e12:.1f} pW (bound {fraction:.0%} = {fraction * act * 1e12:.1f} pW); "
                f"worst vector {worst}: {res.leak_sleep[worst] * 1e12:.1f} pW")


# -- damaged copies for the planted faults --------------------------------------------
def modify_gds(gds: Path, cell: str, out: Path, remove=(), add=(), cut=(), boundary=None) -> Path:
    """Copy `cell` of `gds` to `out` with shapes changed (boxes in nm):
    remove (layer, box): delete shapes of that layer lying inside box;
    add (layer, box): draw a rectangle; cut (layer, box): cut box out of the layer;
    boundary (x0, y0, x1, y1): replace the prBoundary.  Raises if nothing matched."""
    from ..tech import default_tech
    t = default_tech()
    lib = gdstk.read_gds(str(gds))
    c = [x for x in lib.cells if x.name == cell][0]
    gone = 0
    for layer, (x0, y0, x1, y1) in remove:
        L, D = t.layer(layer)
        for p in list(c.polygons):
            (a, b), (cc, d) = p.bounding_box()
            if (p.layer, p.datatype) == (L, D) and a * 1000 >= x0 - 1 and b * 1000 >= y0 - 1 \
                    and cc * 1000 <= x1 + 1 and d * 1000 <= y1 + 1:
                c.remove(p)
                gone += 1
    for layer, (x0, y0, x1, y1) in cut:
        L, D = t.layer(layer)
        box = gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000))
        for p in list(c.polygons):
            if (p.layer, p.datatype) == (L, D):
                rest = gdstk.boolean(p, box, "not", layer=L, datatype=D)
                if len(rest) != 1 or abs(rest[0].area() - p.area()) > 1e-9:
                    c.remove(p)
                    c.add(*rest)
                    gone += 1
    if boundary is not None:
        L, D = t.layer("prboundary")
        for p in list(c.polygons):
            if (p.layer, p.datatype) == (L, D):
                c.remove(p)
                gone += 1
        x0, y0, x1, y1 = boundary
        c.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=L, datatype=D))
    if (remove or cut or boundary is not None) and not gone:
        raise ValueError(f"modify_gds({cell}): nothing matched the shapes to change")
    for layer, (x0, y0, x1, y1) in add:
        L, D = t.layer(layer)
        c.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=L, datatype=D))
    write_gds(out, [c], cell)
    return out
