"""ngspice benches of the slice: active mode (the paper's measures) and sleep.

Active: the slice with SLEEP tied to VGND inside a wrapper subckt, measured by
characterize.measure_cell (kit inv_1 drivers and loads, all 8 vectors as DC
points, all 56 transitions, outputs checked against the Verilog model within
10 % of the rails).  The supply source feeds the true VPWR, so the header's
drop and the virtual rail are inside what is measured.

Sleep (one ngspice run per corner): the same drivers and loads, SLEEP from an
ideal source.  For every input vector: awake with the vector applied, then
SLEEP rises and is held, then SLEEP falls.  Measured per vector:
- t_clamp: from SLEEP crossing 50 % up to the moment every output is within
  the clamp band (clamp level +- 10 % of Vdd) for the rest of the sleep;
- t_wake: from SLEEP crossing 50 % down to the moment every output is within
  10 % of Vdd of the model's value for the rest of the segment;
- leakage at the DC point of the vector with SLEEP = 0 (active) and with
  SLEEP = 1 (sleep): P = Vdd*Idd + sum Vin*Iin - sum Vout*Iout at the slice's
  own pins (the paper's measure).
"""
from __future__ import annotations

import os
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from ..characterize import CellSpec, measure_cell
from ..characterize import bench as cb
from .. import simsetup as sim
from ..characterize.spec import CharacterizationError, FunctionMismatch, read_subckt_ports
from .model import SliceDesc
from .views import model_value

SWING = 0.10


def awake_wrapper(netlist: Path, cell: str, desc: SliceDesc, out: Path) -> str:
    """A subckt `<cell>_awake` with SLEEP on VGND and VVPWR internal; returns its name."""
    ports = read_subckt_ports([str(netlist)], cell)
    need = set(desc.port_order())
    if set(ports) != need:
        raise CharacterizationError(f"{cell}: extracted ports {ports} differ from the slice's "
                                    f"{sorted(need)}")
    conn = {p: p for p in ports}
    conn[desc.sleep_pin] = "VGND"
    conn["VVPWR"] = "vvpwr_int"
    name = f"{cell}_awake"
    outer = desc.logic_inputs + ["VGND", "VPWR"] + desc.outputs
    text = (f"* {name}: {cell} with {desc.sleep_pin} tied low (active mode)\n"
            f".subckt {name} {' '.join(outer)}\nX0 {' '.join(conn[p] for p in ports)} {cell}\n.ends\n")
    cb.write_atomic(str(out), text)
    return name


def truth_table(desc: SliceDesc) -> dict:
    import itertools
    ins = desc.logic_inputs
    table = {}
    for bits in itertools.product((0, 1), repeat=len(ins)):
        v = dict(zip(ins, bits), **{desc.sleep_pin: 0})
        table[bits] = {o: model_value(desc, v)[o] for o in desc.outputs}
    return table


ACTIVE_TIMING = cb.Timing(hold=5e-9)


def simulate_active(desc: SliceDesc, netlist: Path, cell: str, corner: str, workdir: Path,
                    table: dict | None = None, timing: cb.Timing = ACTIVE_TIMING):
    """measure_cell on the awake slice; raises FunctionMismatch if an output is off."""
    workdir.mkdir(parents=True, exist_ok=True)
    wrap = workdir / f"{cell}_awake.spice"
    name = awake_wrapper(netlist, cell, desc, wrap)
    spec = CellSpec(subckt=name, netlists=[str(netlist), str(wrap)], inputs=desc.logic_inputs,
                    outputs=desc.outputs, function=table or truth_table(desc), vpb=None, vnb=None,
                    name=cell)
    return measure_cell(spec, corner=corner, load="inv", workdir=str(workdir / "bench"),
                        timing=timing)


# -- sleep ---------------------------------------------------------------------------
@dataclass
class SleepResult:
    cell: str
    corner: str
    vdd: float
    clamp_level: float                      # V
    t_clamp: dict[str, float]               # vector -> s
    t_wake: dict[str, float]
    leak_active: dict[str, float]           # vector -> W
    leak_sleep: dict[str, float]
    out_sleep: dict[str, dict[str, float]]  # vector -> {output: V} at the end of the sleep
    vvpwr_sleep: dict[str, float]           # V on the virtual rail at the end of the sleep
    errors: list[str] = field(default_factory=list)

    def to_dict(self) -> dict:
        return asdict(self)


@dataclass(frozen=True)
class SleepTiming:
    awake: float = 2e-9      # vector applied, SLEEP = 0
    sleep: float = 10e-9     # SLEEP = 1
    wake: float = 4e-9       # SLEEP = 0 again
    edge: float = 20e-12
    tmax: float = 10e-12


def sleep_deck(desc: SliceDesc, netlist: Path, cell: str, corner, tm: SleepTiming,
               includes: list[str]) -> tuple[str, list]:
    import itertools
    c = cb.get_corner(corner)
    vdd = c.vdd
    ins, outs = desc.logic_inputs, desc.outputs
    ports = read_subckt_ports([str(netlist)], cell)
    vecs = list(itertools.product((0, 1), repeat=len(ins)))
    seg = tm.awake + tm.sleep + tm.wake
    lines = [f"* sleep bench: {cell}, corner {c.name}", sim.lib_line(c)]
    lines += [f'.include "{f}"' for f in includes]
    lines += sim.setup_lines(c, "default")
    lines += [f"Vdd_cell vddc 0 {vdd:g}", f"Vdd_bench vddb 0 {vdd:g}", "Vgnd_cell gndc 0 0"]
    # SLEEP: an ideal source, high in the middle of every segment
    pts = [(0.0, 0.0)]
    for k in range(len(vecs)):
        t0 = k * seg + tm.awake
        pts += [(t0, 0.0), (t0 + tm.edge, vdd), (t0 + tm.sleep, vdd), (t0 + tm.sleep + tm.edge, 0.0)]
    lines.append("Vsleep sleep 0 dc 0 pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in pts) + ")")
    for i, p in enumerate(ins):
        q = p.lower()
        pp = [(0.0, cb.source_level(vecs[0][i], vdd))]
        for k in range(1, len(vecs)):
            t0 = k * seg
            pp += [(t0, cb.source_level(vecs[k - 1][i], vdd)), (t0 + tm.edge, cb.source_level(vecs[k][i], vdd))]
        lines += [f"Vs_{q} src_{q} 0 dc 0 pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in pp) + ")",
                  f"Xdrv_{q} src_{q} 0 0 vddb vddb drv_{q} {cb.BENCH_INV}", f"Vin_{q} drv_{q} pin_{q} 0"]
    for o in outs:
        q = o.lower()
        lines += [f"Vout_{q} pin_{q} load_{q} 0", f"Xload_{q} load_{q} 0 0 vddb vddb lout_{q} {cb.BENCH_INV}"]
    conn = {desc.sleep_pin: "sleep", "VGND": "gndc", "VPWR": "vddc", "VVPWR": "vvpwr"}
    conn.update({p: f"pin_{p.lower()}" for p in ins + outs})
    lines.append(f"Xdut {' '.join(conn[p] for p in ports)} {cell}")
    saves = ["v(vddc)", "v(sleep)", "v(vvpwr)", "i(vdd_cell)"] + \
            [f"v(pin_{p.lower()})" for p in ins + outs] + [f"i(vin_{p.lower()})" for p in ins] + \
            [f"i(vout_{o.lower()})" for o in outs]
    ctrl = [".control", "set noaskquit", "set filetype=binary", "save " + " ".join(saves)]
    for k, vec in enumerate(vecs):
        for p, bit in zip(ins, vec):
            ctrl.append(f"alter vs_{p.lower()} dc={cb.source_level(bit, vdd):g}")
        ctrl += ["alter vsleep dc=0", "op", f"write act_{k}.raw",
                 f"alter vsleep dc={vdd:g}", "op", f"write slp_{k}.raw"]
    ctrl += [f"tran 1p {len(vecs) * seg:.6e} 0 {tm.tmax:.3e}", "write tran.raw", "quit", ".endc", ".end"]
    return "\n".join(lines + ctrl) + "\n", vecs


def _power(w, ins, outs) -> float:
    p = w["v(vddc)"] * -w["i(vdd_cell)"]
    for q in (x.lower() for x in ins):
        p = p + w[f"v(pin_{q})"] * w[f"i(vin_{q})"]
    for q in (x.lower() for x in outs):
        p = p - w[f"v(pin_{q})"] * w[f"i(vout_{q})"]
    return float(p[0])


def _settle_time(t, vs: list[np.ndarray], targets: list[float], band: float, t0: float,
                 t1: float) -> float:
    """First time after t0 from which every v stays within band of its target until t1."""
    sel = (t >= t0) & (t <= t1)
    ts = t[sel]
    bad = np.zeros(ts.size, bool)
    for v, tg in zip(vs, targets):
        bad |= np.abs(v[sel] - tg) > band
    idx = np.nonzero(bad)[0]
    if idx.size == 0:
        return 0.0
    if idx[-1] >= ts.size - 1:
        return float("inf")
    return float(ts[idx[-1] + 1] - t0)


def simulate_sleep(desc: SliceDesc, netlist: Path, cell: str, corner: str, workdir: Path,
                   tm: SleepTiming | None = None, transient: bool = True) -> SleepResult:
    """The sleep bench; transient=False runs only the 16 DC points (leakage)."""
    tm = tm or SleepTiming()
    c = cb.get_corner(corner)
    vdd = c.vdd
    workdir = cb.fresh_run_folder(workdir)
    kit = cb.extract_subckt(os.path.realpath(cb.kit_spice_path()), cb.BENCH_INV)
    kfile = workdir / "kit_subckts.spice"
    cb.write_atomic(str(kfile), "* copied at run time from the kit's sky130_fd_sc_hd.spice\n" + kit)
    text, vecs = sleep_deck(desc, netlist, cell, c, tm, [str(kfile), str(Path(netlist).resolve())])
    if not transient:
        text = text.replace(text[text.index("tran 1p"):text.index("\nquit") + 1], "write tran.raw\n")
    deck = workdir / "sleep.spice"
    cb.write_atomic(str(deck), text)
    cb.run_ngspice(str(deck), str(workdir))
    ins, outs = desc.logic_inputs, desc.outputs
    res = SleepResult(cell, c.name, vdd, desc.clamp_level * vdd, {}, {}, {}, {}, {}, {})
    for k, vec in enumerate(vecs):
        key = "".join(map(str, vec))
        a = cb.read_raw(str(workdir / f"act_{k}.raw"))
        s = cb.read_raw(str(workdir / f"slp_{k}.raw"))
        res.leak_active[key] = _power(a, ins, outs)
        res.leak_sleep[key] = _power(s, ins, outs)
    if not transient:
        return res
    w = cb.read_raw(str(workdir / "tran.raw"))
    t = w["time"]
    seg = tm.awake + tm.sleep + tm.wake
    for k, vec in enumerate(vecs):
        key = "".join(map(str, vec))
        want = model_value(desc, dict(zip(ins, vec), **{desc.sleep_pin: 0}))
        # awake: outputs right before SLEEP rises
        t_up = k * seg + tm.awake
        for o in outs:
            v = float(np.interp(t_up - 0.05e-9, t, w[f"v(pin_{o.lower()})"]))
            if abs(v - want[o] * vdd) > SWING * vdd:
                res.errors.append(f"vector {key}: {o} = {v:.3f} V before sleep, model {want[o]}")
        t_dn = t_up + tm.sleep
        vs = [w[f"v(pin_{o.lower()})"] for o in outs]
        res.t_clamp[key] = _settle_time(t, vs, [res.clamp_level] * len(outs), SWING * vdd,
                                        t_up + tm.edge / 2, t_dn)
        res.out_sleep[key] = {o: float(np.interp(t_dn, t, w[f"v(pin_{o.lower()})"])) for o in outs}
        res.vvpwr_sleep[key] = float(np.interp(t_dn, t, w["v(vvpwr)"]))
        res.t_wake[key] = _settle_time(t, vs, [want[o] * vdd for o in outs], SWING * vdd,
                                       t_dn + tm.edge / 2, (k + 1) * seg)
    return res


# -- Liberty leakage states (ideal sources, as the NLDM measurements) -----------------------
def leakage_states_deck(desc: SliceDesc, netlist: Path, cell: str, corner) -> tuple[str, list]:
    """The deck of leakage_states and its input states (logic inputs, SLEEP)."""
    import itertools
    c = cb.get_corner(corner)
    vdd = c.vdd
    ports = read_subckt_ports([str(netlist)], cell)
    ins = desc.logic_inputs + [desc.sleep_pin]
    states = list(itertools.product((0, 1), repeat=len(ins)))
    lines = [f"* leakage states: {cell}, corner {c.name}", sim.lib_line(c),
             f'.include "{Path(netlist).resolve()}"', *sim.setup_lines(c, "default"),
             f"Vdd vddc 0 {vdd:g}", "Vss gndc 0 0"]
    ramp = 100e-12
    for p in ins:
        q = p.lower()
        if p == desc.sleep_pin:   # the capacitance measurement: one pulse on SLEEP
            lines.append(f"V{q} pin_{q} 0 dc 0 pwl(0 0 1n 0 {1e-9 + ramp:.4e} {vdd:g} 3n {vdd:g} "
                         f"{3e-9 + ramp:.4e} 0)")
        else:
            lines.append(f"V{q} pin_{q} 0 0")
    conn = {"VGND": "gndc", "VPWR": "vddc", "VVPWR": "vvpwr"}
    conn.update({p: f"pin_{p.lower()}" for p in ins + desc.outputs})
    lines.append(f"Xdut {' '.join(conn[p] for p in ports)} {cell}")
    ctrl = [".control", "set noaskquit", "set filetype=binary"]
    for k, st in enumerate(states):
        for p, bit in zip(ins, st):
            ctrl.append(f"alter v{p.lower()} dc={bit * vdd:g}")
        ctrl += ["op", f"write op_{k}.raw"]
    for p in ins:
        ctrl.append(f"alter v{p.lower()} dc=0")
    ctrl += ["tran 1p 5n 0 5p", "write tran.raw", "quit", ".endc", ".end"]
    return "\n".join(lines + ctrl) + "\n", states


def leakage_states(desc: SliceDesc, netlist: Path, cell: str, corner: str, workdir: Path) -> dict:
    """Leakage of every state of (logic inputs, SLEEP), ideal voltage sources on
    every input: P = Vdd*Idd + sum V(in)*I(in), W.  Also the SLEEP pin's input
    capacitance (charge over a 100 ps ramp / Vdd, rise and fall, pF)."""
    c = cb.get_corner(corner)
    vdd = c.vdd
    workdir = cb.fresh_run_folder(workdir)
    ins = desc.logic_inputs + [desc.sleep_pin]
    text, states = leakage_states_deck(desc, netlist, cell, c)
    deck = workdir / "leakage.spice"
    cb.write_atomic(str(deck), text)
    cb.run_ngspice(str(deck), str(workdir))
    leak = {}
    for k, st in enumerate(states):
        w = cb.read_raw(str(workdir / f"op_{k}.raw"))
        p = -vdd * float(w["i(vdd)"][0])
        for q in (x.lower() for x in ins):
            p += -float(w[f"v(pin_{q})"][0]) * float(w[f"i(v{q})"][0])
        leak["".join(map(str, st))] = p
    w = cb.read_raw(str(workdir / "tran.raw"))
    t, i = w["time"], -w[f"i(v{desc.sleep_pin.lower()})"]
    from ..characterize.measures import integrate
    rise = integrate(t, i, 1e-9 - 50e-12, 2.5e-9) / vdd
    fall = -integrate(t, i, 3e-9 - 50e-12, 4.5e-9) / vdd
    return {"leakage_w": leak, "sleep_cap_pf": {"rise": rise * 1e12, "fall": fall * 1e12}}
