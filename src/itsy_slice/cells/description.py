"""The one description of a cell, from which every view is generated.

A :class:`CellDesc` lists the transistors (device type, W, L, fingers, the
nets on drain/gate/source, a role), the pins (direction, and for inputs
whether they are *source-connected*: tied to a transistor source/drain and
not only to gates), the logic function of each output (a Verilog
expression), and a placement plan for the row-cell builder.  The CDL, the
Verilog model, the roles file and the LEF pins are all written from it; the
layout is drawn from it, and LVS compares that layout against the CDL.

Units: the user writes microns (floats); the description keeps nm integers.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ..primitives.fet import check_device
from ..tech import Tech, default_tech

RAILS = ("VPWR", "VGND")
BODIES = ("VPB", "VNB")
ROLES = ("logic", "restore", "driver", "header", "clamp")


def _nm(v: float) -> int:
    return int(round(v * 1000))


@dataclass(frozen=True)
class Fet:
    name: str
    device: str          # short kit name, e.g. "nfet_01v8_lvt"
    w: float             # um, per finger
    l: float             # um
    d: str
    g: str
    s: str
    fingers: int = 1
    role: str = "driver"

    @property
    def w_nm(self) -> int:
        return _nm(self.w)

    @property
    def l_nm(self) -> int:
        return _nm(self.l)


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str                   # input, output, power, ground, nwell, pwell
    source_connected: bool = False   # inputs only


@dataclass(frozen=True)
class CellDesc:
    name: str
    family: str                       # cmos, sdpl, sleep, tap, fill
    pins: tuple[Pin, ...]
    fets: tuple[Fet, ...] = ()
    function: dict = field(default_factory=dict)      # output -> Verilog expression
    columns: tuple = ()               # placement: ((n fet name | None, p fet name | None), ...)
    notes: tuple[str, ...] = ()       # departures and remarks for the datasheet

    # -- derived -------------------------------------------------------------
    @property
    def inputs(self) -> list[str]:
        return [p.name for p in self.pins if p.direction == "input"]

    @property
    def outputs(self) -> list[str]:
        return [p.name for p in self.pins if p.direction == "output"]

    def pin(self, name: str) -> Pin:
        for p in self.pins:
            if p.name == name:
                return p
        raise KeyError(f"{self.name}: no pin {name!r}")

    def fet(self, name: str) -> Fet:
        for f in self.fets:
            if f.name == name:
                return f
        raise KeyError(f"{self.name}: no transistor {name!r}")

    def port_order(self) -> list[str]:
        """Subckt/LEF pin order: inputs, VGND VNB VPB VPWR, outputs (as the kit)."""
        rails = [n for n in ("VGND", "VNB", "VPB", "VPWR") if any(p.name == n for p in self.pins)]
        return self.inputs + rails + self.outputs

    def body(self, fet: Fet, tech: Tech) -> str:
        return "VNB" if tech.device(fet.device).polarity == "n" else "VPB"

    def validate(self, tech: Tech | None = None) -> None:
        """Every error names the cell, the transistor or pin, the value and the rule."""
        t = tech or default_tech()
        names = [p.name for p in self.pins]
        if len(set(names)) != len(names):
            raise ValueError(f"{self.name}: duplicate pin names in {names}")
        for p in self.pins:
            if p.direction not in ("input", "output", "power", "ground", "nwell", "pwell"):
                raise ValueError(f"{self.name}: pin {p.name} has unknown direction {p.direction!r}")
            if p.source_connected and p.direction != "input":
                raise ValueError(f"{self.name}: pin {p.name} is source-connected but not an input")
        seen = set()
        for f in self.fets:
            if f.name in seen:
                raise ValueError(f"{self.name}: transistor name {f.name} used twice")
            seen.add(f.name)
            if f.role not in ROLES:
                raise ValueError(f"{self.name}: transistor {f.name} has unknown role {f.role!r}")
            if not isinstance(f.fingers, int) or f.fingers < 1:
                raise ValueError(f"{self.name}: transistor {f.name} fingers = {f.fingers!r}, must be >= 1")
            check_device(f.device, f.w_nm, f.l_nm, t, who=f"{self.name}/{f.name}")
        # source-connected flags must agree with the transistors
        sd_nets = {n for f in self.fets for n in (f.d, f.s)}
        for p in self.pins:
            if p.direction == "input":
                is_sd = p.name in sd_nets
                if is_sd != p.source_connected:
                    raise ValueError(
                        f"{self.name}: pin {p.name} source_connected={p.source_connected} but it "
                        f"{'does' if is_sd else 'does not'} reach a transistor source/drain")
        for out, expr in self.function.items():
            if out not in self.outputs:
                raise ValueError(f"{self.name}: function given for {out}, which is not an output")
        for out in self.outputs:
            if out not in self.function:
                raise ValueError(f"{self.name}: output {out} has no function")

    # -- the schematic -----------------------------------------------------------
    def cdl(self, tech: Tech | None = None) -> str:
        """The CDL subcircuit, written from this description (never from layout)."""
        t = tech or default_tech()
        lines = [f"* {self.name}: written by itsy-slice from the cell description",
                 f".subckt {self.name} {' '.join(self.port_order())}"]
        k = 0
        for f in self.fets:
            model = t.device(f.device).model
            b = self.body(f, t)
            for i in range(f.fingers):
                # fingers alternate orientation; netgen merges parallel devices
                d, s = (f.d, f.s) if i % 2 == 0 else (f.s, f.d)
                lines.append(f"X{f.name}_{i} {d} {f.g} {s} {b} {model} w={f.w:g} l={f.l:g}")
                k += 1
        lines.append(".ends")
        return "\n".join(lines) + "\n"
