"""The designs of the comparison: the two reference blocks (ORFS on
sky130_fd_sc_hd, with and without fa_1) and the itsy-slice macro.

The macro column is wired to the macro build's output (issue 7):
  GDS            build/macro/<name>/<name>.gds        (top cell <name>)
  Verilog model  lib/itsy_macro/<name>.v               (module <name>)
  LEF            lib/itsy_macro/<name>.lef             (SIZE = the outline)
with <name> = itsy_rca8 by default; each can be given on the command line
(python -m itsy_slice.compare --macro-gds ... --macro-model ... --macro-lef
... --macro-name ...).  The macro GDS is extracted here by the same Magic
script as the reference blocks (scripts/magic/extract.tcl via verify.magic_extract), so both
sides of the table come from the same extraction and the same bench.
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import reference as ref
from .design import Design, DesignError, port_map, subckt_ports

MACRO_NAME = "itsy_rca8"
MACRO_WIDTH = 8


class MacroMissing(DesignError):
    pass


def reference_design(variant: str, netlist: Path | None = None) -> Design:
    ref.check_variant(variant)
    netlist = Path(netlist or ref.pex_netlist(variant))
    if not netlist.is_file():
        raise DesignError(f"{netlist} missing: run `python -m itsy_slice.reference build` and "
                          f"`... pex --variant {variant}` first")
    ports = subckt_ports(netlist, ref.TOP)
    area = {}
    apath = ref.result_path("area", variant)
    if apath.is_file():
        a = json.loads(apath.read_text())
        area = {"core_um2": a["core_um2"], "cells_um2": a["logic_cell_area_um2"],
                "cells_taps_um2": a["design_area_um2"], "logic_cells": a["logic_cells"],
                "cell_usage": a["cell_usage"]}
    label = {"fa": "reference, fa_1 allowed", "nofa": "reference, no fa_1/ha_1"}[variant]
    return Design(name=f"ref_{variant}", kind="reference", netlist=netlist, subckt=ref.TOP,
                  dc_netlist=ref.pex_netlist(variant, "c"),
                  width=ref.WIDTH, ports=port_map(ports, ref.WIDTH), area=area,
                  model=([ref.RTL], ref.TOP, {"N": ref.WIDTH}, {}), notes=[label])


@dataclass(frozen=True)
class MacroPaths:
    name: str = MACRO_NAME
    gds: Path | None = None
    model: Path | None = None
    lef: Path | None = None
    width: int = MACRO_WIDTH
    port_overrides: dict = field(default_factory=dict)    # netlist port -> role (see design.py)

    def resolved(self) -> "MacroPaths":
        n = self.name
        return MacroPaths(n, Path(self.gds or ref.REPO / "build" / "macro" / n / f"{n}.gds"),
                          Path(self.model or ref.REPO / "lib" / "itsy_macro" / f"{n}.v"),
                          Path(self.lef or ref.REPO / "lib" / "itsy_macro" / f"{n}.lef"), self.width,
                          self.port_overrides)


def _rel(f: Path) -> str:
    """A path as the report may print it: relative to the repository when inside it."""
    try:
        return str(Path(f).resolve().relative_to(ref.REPO))
    except ValueError:
        return str(f)


def check_macro(paths: MacroPaths) -> MacroPaths:
    p = paths.resolved()
    missing = [f"{what} {_rel(f)}" for what, f in (("GDS", p.gds), ("Verilog model", p.model), ("LEF", p.lef))
               if not f.is_file()]
    if missing:
        raise MacroMissing(f"the itsy-slice macro is not built: no {', no '.join(missing)} (the macro "
                           f"build of issue 7 writes them; or pass --macro-gds/--macro-model/--macro-lef)")
    return p


def lef_size(lef: Path, name: str) -> tuple[float, float]:
    text = lef.read_text()
    m = re.search(rf"MACRO\s+{re.escape(name)}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not m:
        raise DesignError(f"{lef}: no MACRO {name} with a SIZE")
    return float(m.group(1)), float(m.group(2))


def macro_design(paths: MacroPaths, work: Path, gds: Path | None = None, tag: str = "macro") -> Design:
    """Extract the macro (or a damaged copy given as `gds`) and describe it."""
    p = check_macro(paths)
    res = ref.pex_gds(gds or p.gds, p.name, work / "pex")
    netlist = Path(res["netlist"])
    dc = Path(ref.pex_gds(gds or p.gds, p.name, work / "pex_c", "c")["netlist"])
    ports = subckt_ports(netlist, p.name)
    w, h = lef_size(p.lef, p.name)
    d = Design(name=tag, kind="macro", netlist=netlist, dc_netlist=dc, subckt=p.name, width=p.width,
               ports=port_map(ports, p.width, p.port_overrides), area={"outline_um2": round(w * h, 3),
               "outline_um": [w, h]}, model=([p.model], p.name, {}, {"SLEEP": 0}),
               notes=[f"itsy-slice macro {p.name}", f"extraction: {res['resistors']} R, "
                      f"{res['capacitors']} C, {res['fets']} FETs"])
    if not d.has_sleep:
        raise DesignError(f"macro {p.name}: no SLEEP port among {ports}")
    return d
