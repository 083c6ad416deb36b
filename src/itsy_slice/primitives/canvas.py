"""Flat geometry in integer nanometres, turned into a gdstk cell at the end.

Primitives and cells draw rectangles on named layers of the technology table
and remember their ports (named shapes) and devices (netlist lines).  Keeping
coordinates as integers on the 5 nm grid avoids every rounding question until
the single conversion to microns in :meth:`Canvas.to_cell`.
"""
from __future__ import annotations

from dataclasses import dataclass, field, replace

import gdstk

from ..tech import Tech


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def moved(self, dx: int, dy: int, mirror_y: bool = False) -> "Rect":
        if mirror_y:   # mirror about y=0, then move
            return Rect(self.layer, self.x0 + dx, -self.y1 + dy, self.x1 + dx, -self.y0 + dy)
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    @property
    def w(self) -> int:
        return self.x1 - self.x0

    @property
    def h(self) -> int:
        return self.y1 - self.y0

    @property
    def cx(self) -> int:
        return (self.x0 + self.x1) // 2

    @property
    def cy(self) -> int:
        return (self.y0 + self.y1) // 2


@dataclass(frozen=True)
class Label:
    layer: str      # label layer, e.g. "li1_label"
    text: str
    x: int
    y: int


@dataclass(frozen=True)
class DeviceLine:
    """One transistor of the netlist: the kit model, its terminals, W and L."""
    model: str
    d: str
    g: str
    s: str
    b: str
    w: int
    l: int

    def renamed(self, nets: dict[str, str]) -> "DeviceLine":
        m = lambda n: nets.get(n, n)
        return replace(self, d=m(self.d), g=m(self.g), s=m(self.s), b=m(self.b))

    def cdl(self, name: str) -> str:
        return (f"X{name} {self.d} {self.g} {self.s} {self.b} {self.model} "
                f"w={self.w / 1000:g} l={self.l / 1000:g}")


@dataclass
class Canvas:
    """Shapes, labels, ports and devices of one drawing, in nm."""
    tech: Tech
    rects: list[Rect] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)
    ports: dict[str, list[Rect]] = field(default_factory=dict)
    devices: list[DeviceLine] = field(default_factory=list)

    def rect(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> Rect:
        self.tech.layer(layer)   # unknown layer names fail here, loudly
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        g = self.tech.grid
        for v in (x0, y0, x1, y1):
            if v % g:
                raise ValueError(f"coordinate {v} nm on layer {layer} is off the {g} nm grid")
        r = Rect(layer, x0, y0, x1, y1)
        self.rects.append(r)
        return r

    def add_port(self, name: str, r: Rect) -> None:
        self.ports.setdefault(name, []).append(r)

    def label(self, layer: str, text: str, x: int, y: int) -> None:
        self.tech.layer(layer)
        self.labels.append(Label(layer, text, x, y))

    def place(self, other: "Canvas", dx: int = 0, dy: int = 0, mirror_y: bool = False,
              prefix: str | None = None, nets: dict[str, str] | None = None) -> None:
        """Copy another drawing into this one, moved (and mirrored about y=0 first)."""
        for r in other.rects:
            self.rects.append(r.moved(dx, dy, mirror_y))
        for lb in other.labels:
            y = -lb.y if mirror_y else lb.y
            self.labels.append(Label(lb.layer, lb.text, lb.x + dx, y + dy))
        if prefix is not None:
            for name, rs in other.ports.items():
                for r in rs:
                    self.add_port(prefix + name, r.moved(dx, dy, mirror_y))
        for dv in other.devices:
            self.devices.append(dv.renamed(nets or {}))

    def port(self, name: str) -> Rect:
        try:
            return self.ports[name][0]
        except KeyError:
            raise KeyError(f"no port {name!r}; ports: {sorted(self.ports)}") from None

    def bbox(self, layers: tuple[str, ...] | None = None) -> tuple[int, int, int, int]:
        rs = [r for r in self.rects if layers is None or r.layer in layers]
        if not rs:
            raise ValueError("empty drawing has no bounding box")
        return (min(r.x0 for r in rs), min(r.y0 for r in rs),
                max(r.x1 for r in rs), max(r.y1 for r in rs))

    def to_cell(self, name: str) -> gdstk.Cell:
        cell = gdstk.Cell(name)
        for r in self.rects:
            lay, dt = self.tech.layer(r.layer)
            cell.add(gdstk.rectangle((r.x0 / 1000, r.y0 / 1000), (r.x1 / 1000, r.y1 / 1000),
                                     layer=lay, datatype=dt))
        for lb in self.labels:
            lay, tt = self.tech.layer(lb.layer)
            cell.add(gdstk.Label(lb.text, (lb.x / 1000, lb.y / 1000), layer=lay, texttype=tt))
        return cell


def um(v: float) -> int:
    """Microns (as a user writes them) to integer nm."""
    return int(round(v * 1000))
