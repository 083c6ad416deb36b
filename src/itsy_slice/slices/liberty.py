"""Liberty of the slice at tt, ss, ff, from our own ngspice runs on its extraction.

    python -m itsy_slice.slices.liberty [--corners tt ss ff] [--cells ...] [--jobs N]

1. The even slice and the odd one (its mirror image; build/slice, `python -m
   itsy_slice.slices`) are each extracted by Magic with parasitics (rc).
2. NLDM tables (characterize.nldm: ideal ramps, capacitor loads) of the slice
   awake (SLEEP tied low in a wrapper), on a 3 x 3 slew x load grid.
3. Leakage of all 16 states of (a, b, ci, SLEEP), ideal sources (bench.leakage_states),
   and the SLEEP pin's capacitance.
4. One JSON record per slice and corner goes to lib/itsy_slice/liberty/json/; the Liberty
   files lib/itsy_slice/liberty/itsy_slice__<corner>.lib are written from those
   records only, so regenerating them from the committed JSON is cheap and exact.
   SLEEP is an input pin with no timing arc (the clamp time is stated in the
   datasheet); the outputs' functions include it: s = !SLEEP & (a ^ b ^ ci) ...
   The odd slice is the same circuit but not the same layout: it has its own record.
"""
from __future__ import annotations

import argparse
import copy
import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from ..characterize import CellSpec
from ..characterize.liberty import library_full_name, regenerate, sta_check, write_liberty, write_liberty_file
from ..characterize.nldm import NldmSetup, characterize_cell, load_result, save_result
from ..library import REPO
from ..verify import magic_extract
from ..verify.parasitics import RECIPE
from . import fa
from .bench import awake_wrapper, leakage_states, truth_table
from .signoff import SLICE_BUILD

LIB = "itsy_slice"
LIBERTY_DIR = REPO / "lib" / LIB / "liberty"
JSON_DIR = LIBERTY_DIR / "json"
WORK = SLICE_BUILD / "liberty"
CORNERS = ("tt", "ss", "ff")
SETUP = NldmSetup(slews_ns=(0.02, 0.15, 0.8), loads_pf=(0.001, 0.008, 0.05))


# The even slice and its mirror image: each measured on its own GDS (the mirror's wiring differs:
# the second bench found its co transitions 5-15 %, ci->co cell_fall 5-6 % and rise_power 13 % off
# the even slice's record, which its Liberty had carried until then).
CELLS = (fa.NAME, f"{fa.NAME}_odd")


def json_path(corner: str, cell: str = fa.NAME) -> Path:
    return JSON_DIR / f"{cell}__{corner}.json"


def lib_path(corner: str) -> Path:
    return LIBERTY_DIR / f"{library_full_name(LIB, corner)}.lib"


def awake_spec(netlist: Path, workdir: Path, cell: str = fa.NAME) -> CellSpec:
    desc = fa.description()
    wrap = workdir / f"{cell}_awake.spice"
    workdir.mkdir(parents=True, exist_ok=True)
    name = awake_wrapper(netlist, cell, desc, wrap)
    return CellSpec(subckt=name, netlists=[str(netlist), str(wrap)], inputs=desc.logic_inputs,
                    outputs=desc.outputs, function=truth_table(desc), vpb=None, vnb=None, name=cell)


def measure(corner: str, area: float | None = None, cell: str = fa.NAME) -> dict:
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    desc = fa.description()
    gds = SLICE_BUILD / cell / f"{cell}.gds"
    wd = WORK / cell / corner
    rc = magic_extract(gds, cell, wd / "extract", "rc")
    rec = characterize_cell(awake_spec(rc, wd, cell), corner, str(wd / "nldm"), SETUP, area)
    extra = leakage_states(desc, rc, cell, corner, wd / "leakage")
    rec["sleep"] = {"pin": desc.sleep_pin, "clamp_level": desc.clamp_level,
                    "leakage_nw": {k: v * 1e9 for k, v in extra["leakage_w"].items()},
                    "cap_pf": extra["sleep_cap_pf"]}
    rec["extraction"] = RECIPE
    save_result(rec, str(json_path(corner, cell)))
    return rec


def with_sleep(rec: dict) -> dict:
    """The record as the Liberty writer takes it, with SLEEP as a fourth input."""
    r = copy.deepcopy(rec)
    s = r.pop("sleep")
    pin = s["pin"]
    r["inputs"] = r["inputs"] + [pin]
    clamp = str(s["clamp_level"]) * len(r["outputs"])
    tt = {}
    for k, v in r["truth_table"].items():
        tt[k + "0"] = v
        tt[k + "1"] = clamp
    r["truth_table"] = tt
    r["leakage_nw"] = dict(s["leakage_nw"])
    r["input_cap_pf"][pin] = s["cap_pf"]
    return r


def liberty_text(corner: str) -> str:
    return write_liberty(LIB, corner, [with_sleep(load_result(str(json_path(corner, c)))) for c in CELLS])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m itsy_slice.slices.liberty", description=__doc__)
    ap.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--from-json", action="store_true", help="only rewrite the .lib files from the JSON")
    ap.add_argument("--cells", nargs="+", default=list(CELLS), choices=list(CELLS), help="measure only these")
    a = ap.parse_args(argv)
    if not a.from_json:
        from .build import slice_area_um2
        area = slice_area_um2()
        with ProcessPoolExecutor(max_workers=a.jobs) as pool:
            futs = {(c, cell): pool.submit(measure, c, area, cell) for cell in a.cells for c in a.corners}
            for (c, cell), f in futs.items():
                f.result()
                print(f"measured {cell} {c} -> {json_path(c, cell).relative_to(REPO)}", flush=True)
    for c in a.corners:
        out = lib_path(c)
        write_liberty_file(str(out), liberty_text(c))
        sta_check([str(out)], [fa.NAME, f"{fa.NAME}_odd"], workdir=str(WORK / "sta"))
        print(f"wrote {out.relative_to(REPO)}; OpenSTA reads it clean")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
