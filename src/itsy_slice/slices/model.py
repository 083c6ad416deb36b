"""What a bit slice is, as the user writes it: gates, nets and port positions.

A :class:`SliceDesc` lists gate instances left to right (each a row-cell
description, which carries every transistor's W, L and device type, i.e. its
Vt), the slice net on each signal pin, and the slice's ports with their
layer and fixed position.  Rails are implicit and the same for every cell:
the row cells' met1 VPWR rail is the slice's virtual supply VVPWR, their
VGND rail is VGND; the bodies (VPB / VNB) sit on the true supply VPWR and on
VGND, since the slice carries its own well taps; the header's always-on
supply KAPWR is the slice's true VPWR.

Units: microns as the user writes them; the drawing works in integer nm.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ..cells.description import CellDesc, Fet
from ..tech import Tech, default_tech

# row-cell rail / body / always-on pin -> slice net
RAIL_NETS = {"VPWR": "VVPWR", "VGND": "VGND", "VPB": "VPWR", "VNB": "VGND", "KAPWR": "VPWR"}
EDGES = ("left", "right", "bottom", "top", "strap", "rail")


def nm(v: float) -> int:
    return int(round(v * 1000))


@dataclass(frozen=True)
class Gate:
    name: str                 # instance name, unique in the slice
    cell: CellDesc            # the row cell (its transistors: W, L, device type)
    conns: dict               # cell signal pin -> slice net


@dataclass(frozen=True)
class Port:
    name: str
    direction: str            # input, output, power, ground
    layer: str                # met1, met2, met3
    edge: str                 # left/right (at = y), bottom/top (at = x), strap (at = x), rail (at = y)
    at: float                 # um


@dataclass(frozen=True)
class SliceDesc:
    name: str
    gates: tuple[Gate, ...]                 # left to right
    ports: tuple[Port, ...]
    function: dict                          # output -> Verilog expression of the inputs
    sleep_pin: str = "SLEEP"
    clamp_level: int = 0                    # outputs while SLEEP = 1
    carry_in: str = "ci"
    carry_out: str = "co"
    odd_carry: dict = field(default_factory=dict)   # port -> (edge, at) in the odd (pre-mirror) slice
    pitch_tracks: int = 8                   # bit pitch = pitch_tracks x track
    track: float = 0.34
    cmos_driven_inputs: tuple = ()          # primary inputs declared driven by static CMOS
    notes: tuple = ()

    # -- derived -------------------------------------------------------------------
    @property
    def pitch_nm(self) -> int:
        return self.pitch_tracks * nm(self.track)

    def port(self, name: str) -> Port:
        for p in self.ports:
            if p.name == name:
                return p
        raise KeyError(f"{self.name}: no port {name!r}")

    @property
    def inputs(self) -> list[str]:
        return [p.name for p in self.ports if p.direction == "input"]

    @property
    def logic_inputs(self) -> list[str]:
        return [p for p in self.inputs if p != self.sleep_pin]

    @property
    def outputs(self) -> list[str]:
        return [p.name for p in self.ports if p.direction == "output"]

    def port_order(self) -> list[str]:
        """Subckt / LEF order: inputs, supplies (VGND VPWR VVPWR), outputs."""
        sup = [n for n in ("VGND", "VPWR", "VVPWR") if any(p.name == n for p in self.ports)]
        return self.inputs + sup + self.outputs

    def gate(self, name: str) -> Gate:
        for g in self.gates:
            if g.name == name:
                return g
        raise KeyError(f"{self.name}: no gate {name!r}")

    def net_of(self, gate: Gate, cell_net: str) -> str:
        """The slice net of a cell net: a pin (by the gate's conns), a rail or
        body (RAIL_NETS), or an internal net named gate_net."""
        if cell_net in gate.conns:
            return gate.conns[cell_net]
        if cell_net in RAIL_NETS:
            return RAIL_NETS[cell_net]
        return f"{gate.name}_{cell_net}"

    def validate(self, tech: Tech | None = None) -> None:
        """Every error names the slice, the gate or port, and the value."""
        t = tech or default_tech()
        who = self.name
        names = [g.name for g in self.gates]
        dup = sorted({n for n in names if names.count(n) > 1})
        if dup:
            raise ValueError(f"{who}: gate name(s) used twice: {dup}")
        pnames = [p.name for p in self.ports]
        if len(set(pnames)) != len(pnames):
            raise ValueError(f"{who}: duplicate port names in {pnames}")
        for p in self.ports:
            if p.edge not in EDGES:
                raise ValueError(f"{who}: port {p.name} edge {p.edge!r} is not one of {EDGES}")
            if p.layer not in ("met1", "met2", "met3"):
                raise ValueError(f"{who}: port {p.name} on {p.layer!r}; ports use met1/met2/met3")
            if nm(p.at) % t.grid:
                raise ValueError(f"{who}: port {p.name} at {p.at} um is off the {t.grid} nm grid")
        for name in (self.carry_in, self.carry_out, self.sleep_pin):
            p = self.port(name)
            if p.layer not in ("met2", "met3"):
                raise ValueError(f"{who}: {name} runs across slices on {p.layer}; the rule is "
                                 f"met2 or met3")
        if nm(self.track) % t.grid or self.pitch_nm != t.row_height:
            raise ValueError(f"{who}: bit pitch {self.pitch_tracks} x {self.track} um = "
                             f"{self.pitch_nm / 1000:g} um must equal the row height "
                             f"{t.row_height / 1000:g} um")
        if set(self.function) != set(self.outputs):
            raise ValueError(f"{who}: functions given for {sorted(self.function)}, outputs are "
                             f"{sorted(self.outputs)}")
        driven: dict[str, list[str]] = {}
        used: dict[str, list[str]] = {}
        for g in self.gates:
            g.cell.validate(t)
            signal = {p.name for p in g.cell.pins if p.direction in ("input", "output")}
            extra = set(g.conns) - signal
            if extra:
                raise ValueError(f"{who}: gate {g.name} ({g.cell.name}) connects {sorted(extra)}, "
                                 f"which are not signal pins of the cell ({sorted(signal)})")
            missing = signal - set(g.conns)
            if missing:
                raise ValueError(f"{who}: gate {g.name} ({g.cell.name}) leaves pin(s) "
                                 f"{sorted(missing)} unconnected")
            for pin, net in g.conns.items():
                (driven if g.cell.pin(pin).direction == "output" else used).setdefault(
                    net, []).append(f"{g.name}.{pin}")
        for net, who_uses in used.items():
            if net not in driven and net not in self.inputs:
                raise ValueError(f"{who}: net {net!r} (used by {who_uses}) has no driver and is "
                                 f"no input port")
        for o in self.outputs:
            if o not in driven:
                raise ValueError(f"{who}: output {o} is driven by no gate")

    # -- the schematic -------------------------------------------------------------
    def flat_fets(self, tech: Tech | None = None) -> list[tuple[str, Fet, str]]:
        """(instance name, transistor with slice nets, body net) for every finger group."""
        t = tech or default_tech()
        out = []
        for g in self.gates:
            for f in g.cell.fets:
                ren = Fet(f"{g.name}_{f.name}", f.device, f.w, f.l, d=self.net_of(g, f.d),
                          g=self.net_of(g, f.g), s=self.net_of(g, f.s), fingers=f.fingers, role=f.role)
                out.append((g.name, ren, self.net_of(g, g.cell.body(f, t))))
        return out

    def cdl(self, tech: Tech | None = None, name: str | None = None) -> str:
        """Flat CDL of the slice, written from the description (never from layout).
        Bodies on VPWR / VGND: the slice carries its own taps."""
        t = tech or default_tech()
        lines = [f"* {self.name}: written by itsy-slice from the slice description",
                 f".subckt {name or self.name} {' '.join(self.port_order())}"]
        for _, f, body in self.flat_fets(t):
            model = t.device(f.device).model
            for i in range(f.fingers):
                d, s = (f.d, f.s) if i % 2 == 0 else (f.s, f.d)
                lines.append(f"X{f.name}_{i} {d} {f.g} {s} {body} {model} w={f.w:g} l={f.l:g}")
        lines.append(".ends")
        return "\n".join(lines) + "\n"
