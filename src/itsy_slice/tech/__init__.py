"""The technology table: layers, design rules (integer nm) and devices.

Generators read every number from a :class:`Tech`; none is written inside a
cell function.  ``load_tech(path)`` reads a copy of the table, so a test can
change one rule and see the drawn geometry follow.
"""
from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

DEFAULT_TABLE = Path(__file__).with_name("sky130.toml")


class RuleError(ValueError):
    """A requested geometry breaks a rule of the table."""


@dataclass(frozen=True)
class Device:
    name: str          # short name, e.g. "nfet_01v8_lvt"
    model: str         # the kit's model name, e.g. "sky130_fd_pr__nfet_01v8_lvt"
    polarity: str      # "n" or "p"
    vt_layer: str      # "", "lvtn" or "hvtp"
    min_w: int
    min_l: int
    min_w_rule: str
    min_l_rule: str


@dataclass(frozen=True)
class Tech:
    path: Path
    grid: int
    site_width: int
    row_height: int
    track_pitch: int
    row: dict = field(repr=False)
    layers: dict = field(repr=False)
    rules: dict = field(repr=False)
    devices: dict = field(repr=False)

    def rule(self, name: str) -> int:
        try:
            return self.rules[name]
        except KeyError:
            raise KeyError(f"rule {name!r} is not in the table {self.path}") from None

    def layer(self, name: str) -> tuple[int, int]:
        try:
            return self.layers[name]
        except KeyError:
            raise KeyError(f"layer {name!r} is not in the table {self.path}") from None

    def device(self, name: str) -> Device:
        key = name.removeprefix("sky130_fd_pr__")
        try:
            return self.devices[key]
        except KeyError:
            known = ", ".join(sorted(self.devices))
            raise ValueError(f"unknown device type {name!r}; known: {known}") from None

    def snap_up(self, v: int) -> int:
        """Round a length up to the manufacturing grid."""
        g = self.grid
        return -(-v // g) * g


def _build(path: Path, data: dict) -> Tech:
    for k in ("grid", "site_width", "row_height", "track_pitch", "row", "layers", "rules", "devices"):
        if k not in data:
            raise ValueError(f"{path}: technology table lacks {k!r}")
    for name, val in data["rules"].items():
        if not isinstance(val, int) or val < 0:
            raise ValueError(f"{path}: rule {name} must be a non-negative integer (nm), got {val!r}")
    devices = {n: Device(name=n, **d) for n, d in data["devices"].items()}
    layers = {n: tuple(v) for n, v in data["layers"].items()}
    return Tech(path=path, grid=data["grid"], site_width=data["site_width"],
                row_height=data["row_height"], track_pitch=data["track_pitch"], row=dict(data["row"]),
                layers=layers, rules=dict(data["rules"]), devices=devices)


@lru_cache(maxsize=8)
def _load_cached(path: str) -> Tech:
    p = Path(path)
    with p.open("rb") as f:
        return _build(p, tomllib.load(f))


def load_tech(path: str | Path | None = None) -> Tech:
    return _load_cached(str(Path(path or DEFAULT_TABLE).resolve()))


def default_tech() -> Tech:
    return load_tech()
