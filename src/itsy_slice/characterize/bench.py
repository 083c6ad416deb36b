"""The ngspice bench: the cell driven and loaded by the kit's inv_1.

Circuit (node names in brackets):

  Vs_<p> [src_<p>] --PWL--  inv_1 driver --[drv_<p>]-- Vin_<p> (0 V) --[pin_<p>] cell input
  cell output [pin_<o>] -- Vout_<o> (0 V) --[load_<o>]-- 1 ("inv") or 4 ("fo4") inv_1 loads
  Vdd_cell [vddc] feeds the cell's VPWR (and VPB); the cell's VGND (and VNB) sits on
  [gndc], tied to ground through Vgnd_cell (0 V). Drivers and loads use their own rail
  Vdd_bench [vddb], so the cell's supply current is its own.

The PWL source drives the inverse of the wanted vector: the driver inverts it.

Sign conventions (ngspice reports i(V) as the current entering the source's + node):
  Idd   = -i(Vdd_cell)   current the supply pushes into the cell's VPWR
  Iin_p = +i(Vin_<p>)    Vin is written "drv_p pin_p": current INTO the cell input pin
  Iout_o= +i(Vout_<o>)   Vout is written "pin_o load_o": current OUT of the cell output pin
  Ignd  = +i(Vgnd_cell)  Vgnd is written "gndc 0": current out of the cell's VGND
  P_cell = Vdd*Idd + sum_p V(pin_p)*Iin_p - sum_o V(pin_o)*Iout_o
  (VGND sits at 0 V, so its term is zero; KCL: Idd + sum Iin = sum Iout + Ignd.)
  P_all  = sum over every source S of the bench of -V(S)*i(S): power delivered by
           Vdd_cell, Vdd_bench and the ideal PWL sources.
"""
from __future__ import annotations

import os
import re
import subprocess
import tempfile
from dataclasses import dataclass

import numpy as np

from .. import simsetup as sim
from ..simsetup import CORNERS, Corner, get_corner, model_lib  # noqa: F401 (the corners live in simsetup)
from .spec import CellSpec, CharacterizationError, kit_spice_path

BENCH_INV = "sky130_fd_sc_hd__inv_1"


LOADS = {"inv": 1, "fo4": 4}


@dataclass(frozen=True)
class Timing:
    """Transient sequence timing (seconds)."""
    edge: float = 20e-12       # 0-100 % edge of the ideal PWL sources
    hold: float = 2e-9         # time each vector is held; the transition is measured inside it
    first: float = 1e-9        # settle time of the starting vector
    tmax: float = 5e-12        # largest time step, keeps 50 % crossings and the energy integral fine


def extract_subckt(path: str, name: str) -> str | None:
    """Text of one flat subckt of a netlist, or None if it calls other subckts than the kit's devices."""
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", open(path).read(), re.M | re.I | re.S)
    if m is None:
        raise CharacterizationError(f"subckt {name} not found in {path}")
    text = m.group(0)
    for line in text.splitlines()[1:]:
        if line[:1].lower() == "x" and not re.search(r"\ssky130_fd_pr__\S+", line):
            return None
    return text + "\n"


def write_netlists(spec: CellSpec, workdir: str) -> list[str]:
    """Files to .include: the bench inverter (copied from the kit at run time) and the cell's netlists.

    When a netlist is the kit's whole library file, only the needed subckt is
    extracted (parsing the 0.9 MB file costs ~0.8 s per run).
    """
    kit = os.path.realpath(kit_spice_path())
    parts = [extract_subckt(kit, BENCH_INV)]
    includes = []
    for path in spec.netlists:
        path = os.path.realpath(os.path.expandvars(path))
        if not os.path.isfile(path):
            raise CharacterizationError(f"{spec.name}: netlist not found: {path}")
        text = extract_subckt(path, spec.subckt) if path == kit else None
        if text is not None:
            if spec.subckt != BENCH_INV:
                parts.append(text)
        else:
            if path == kit:
                parts = []  # the whole kit file is included and already holds inv_1
            includes.append(path)
    files = []
    if parts:
        local = os.path.join(workdir, "kit_subckts.spice")
        write_atomic(local, "* copied at run time from the kit's sky130_fd_sc_hd.spice\n" + "".join(parts))
        files.append(local)
    return files + includes


def with_hold_doubled(run, hold, doublings: int, error: type, limit: str):
    """run(hold); after each `error` (an output not settled) again with the hold doubled, at most
    `doublings` times, then `error` once more, naming the count and its `limit` setting."""
    for n in range(doublings + 1):
        try:
            return run(hold)
        except error as exc:
            if n == doublings:
                raise error(f"not settled after {n} doubling(s) of the hold (limit {limit}={doublings}): "
                            f"{exc}") from exc
            hold = 2 * hold


def fresh_run_folder(workdir) -> "Path":
    """The run folder, made if missing, without the waveforms of an earlier run (absolute Path)."""
    from pathlib import Path
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    for old in workdir.glob("*.raw"):
        old.unlink()
    return workdir


def write_atomic(path: str, text: str) -> None:
    fd, tmp = tempfile.mkstemp(dir=os.path.dirname(path) or ".", prefix=".tmp_")
    with os.fdopen(fd, "w") as f:
        f.write(text)
    os.replace(tmp, path)


def source_level(bit: int, vdd: float) -> float:
    """PWL level that makes the driver inverter put `bit` on the cell pin."""
    return 0.0 if bit else vdd


def pwl_points(walk, index: int, vdd: float, tm: Timing) -> str:
    pts = [(0.0, source_level(walk[0][index], vdd))]
    for k in range(1, len(walk)):
        t0 = tm.first + (k - 1) * tm.hold
        a, b = source_level(walk[k - 1][index], vdd), source_level(walk[k][index], vdd)
        pts += [(t0, a), (t0 + tm.edge, b)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in pts)


def deck_text(spec: CellSpec, corner: Corner, load: str, walk, tm: Timing, includes: list[str]) -> str:
    vdd = corner.vdd
    n_load = LOADS[load]
    inv = BENCH_INV
    lines = [f"* characterisation bench: {spec.name}, corner {corner.name}, load {load}",
             sim.lib_line(corner)]
    lines += [f'.include "{f}"' for f in includes]
    lines += sim.setup_lines(corner, "default")
    lines += [f"Vdd_cell vddc 0 {vdd:g}", f"Vdd_bench vddb 0 {vdd:g}", "Vgnd_cell gndc 0 0"]
    for i, p in enumerate(spec.inputs):
        q = p.lower()
        lines += [f"Vs_{q} src_{q} 0 dc 0 pwl({pwl_points(walk, i, vdd, tm)})",
                  f"Xdrv_{q} src_{q} 0 0 vddb vddb drv_{q} {inv}",
                  f"Vin_{q} drv_{q} pin_{q} 0"]
    for o in spec.outputs:
        q = o.lower()
        lines.append(f"Vout_{q} pin_{q} load_{q} 0")
        lines += [f"Xload_{q}_{k} load_{q} 0 0 vddb vddb lout_{q}_{k} {inv}" for k in range(n_load)]
    conn = {spec.vpwr: "vddc", spec.vgnd: "gndc"}
    if spec.vpb:
        conn[spec.vpb] = "vddc"
    if spec.vnb:
        conn[spec.vnb] = "gndc"
    for p in spec.inputs + spec.outputs:
        conn[p] = f"pin_{p.lower()}"
    lines.append(f"Xdut {' '.join(conn[p] for p in spec.ports)} {spec.subckt}")

    saves = save_vectors(spec)
    ctrl = [".control", "set noaskquit", "set filetype=binary", "save " + " ".join(saves)]
    # Leakage: one DC operating point per vector; the PWL sources' dc values are set by alter.
    from .spec import all_vectors
    for k, vec in enumerate(all_vectors(len(spec.inputs))):
        for p, bit in zip(spec.inputs, vec):
            ctrl.append(f"alter vs_{p.lower()} dc={source_level(bit, vdd):g}")
        ctrl += ["op", f"write op_{k}.raw"]
    t_stop = tm.first + (len(walk) - 1) * tm.hold
    ctrl += [f"tran 1p {t_stop:.6e} 0 {tm.tmax:.3e}", "write tran.raw", "quit", ".endc", ".end"]
    return "\n".join(lines + ctrl) + "\n"


def save_vectors(spec: CellSpec) -> list[str]:
    v = ["v(vddc)", "v(vddb)"]
    i = ["i(vdd_cell)", "i(vdd_bench)", "i(vgnd_cell)"]
    for p in spec.inputs:
        q = p.lower()
        v += [f"v(pin_{q})", f"v(src_{q})"]
        i += [f"i(vin_{q})", f"i(vs_{q})"]
    for o in spec.outputs:
        q = o.lower()
        v.append(f"v(pin_{q})")
        i.append(f"i(vout_{q})")
    return v + i


def read_raw(path: str) -> dict[str, np.ndarray]:
    """Read an ngspice binary raw file (real data) into {vector name (lower case): array}."""
    data = open(path, "rb").read()
    head_end = data.find(b"Binary:\n")
    if head_end < 0:
        raise CharacterizationError(f"{path}: not a binary raw file")
    header = data[:head_end].decode("latin-1").splitlines()
    nvars = npts = None
    names = []
    for k, line in enumerate(header):
        if line.startswith("No. Variables:"):
            nvars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise CharacterizationError(f"{path}: complex data not expected")
        elif line.startswith("Variables:"):
            names = [header[k + 1 + j].split()[1].lower() for j in range(nvars)]
    arr = np.frombuffer(data, dtype="<f8", offset=head_end + len(b"Binary:\n"))
    if nvars is None or npts is None or arr.size < nvars * npts:
        raise CharacterizationError(f"{path}: truncated raw file")
    arr = arr[: nvars * npts].reshape(npts, nvars)
    return {name: arr[:, j].copy() for j, name in enumerate(names)}


def run_ngspice(deck_path: str, workdir: str, timeout: float = 600) -> str:
    """Run ngspice in batch mode with cwd=workdir (scratch like bsim4v5.out stays there)."""
    try:
        p = subprocess.run(sim.batch_command(os.path.basename(deck_path), workdir), cwd=workdir,
                           capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise CharacterizationError("ngspice is not installed or not on PATH") from None
    log = p.stdout + p.stderr
    write_atomic(os.path.join(workdir, "ngspice.log"), log)
    bad = [l for l in log.splitlines() if re.search(r"error|singular|timestep too small|no such", l, re.I)
           and "warning" not in l.lower()]
    if p.returncode != 0 or bad or not os.path.isfile(os.path.join(workdir, "tran.raw")):
        tail = "\n".join((bad or log.splitlines())[-15:])
        raise CharacterizationError(f"ngspice failed on {deck_path} (exit {p.returncode}):\n{tail}")
    return log
