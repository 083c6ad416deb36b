"""The roles file the SDPL invariant checker reads, written from the cell descriptions.

Schema: see itsy_slice.invariant.roles.  Family tap/fill becomes "other";
power, ground and well pins become "supply"; every input states
source_connected (the checker demands it for sdpl inputs; stating it for all
leaves nothing to a default).  "order" is the subckt order, so CDL instance
lines bind by position.  Cells without an output (taps, fills) carry no
logic and the checker's schema requires an output, so they are left out:
they never drive or load a source-connected input.
"""
from __future__ import annotations

import json

from ..cells.description import CellDesc

FAMILY = {"sdpl": "sdpl", "cmos": "cmos", "sleep": "sleep", "tap": "other", "fill": "other"}
DIRECTION = {"input": "input", "output": "output", "power": "supply", "ground": "supply",
             "nwell": "supply", "pwell": "supply"}


def roles_entry(desc: CellDesc) -> dict:
    if desc.family not in FAMILY:
        raise ValueError(f"{desc.name}: family {desc.family!r} has no roles family "
                         f"(known: {sorted(FAMILY)})")
    pins = {}
    for name in desc.port_order():
        pin = desc.pin(name)
        if pin.direction not in DIRECTION:
            raise ValueError(f"{desc.name}: pin {name} has unknown direction {pin.direction!r}")
        spec = {"direction": DIRECTION[pin.direction]}
        if pin.direction == "input":
            spec["source_connected"] = bool(pin.source_connected)
        pins[name] = spec
    return {"family": FAMILY[desc.family], "pins": pins, "order": desc.port_order()}


def roles_json(descs) -> str:
    """JSON text (sorted by cell, 2-space indent, final newline) for cells with outputs."""
    data, seen = {}, set()
    for d in descs:
        if d.name in seen:
            raise ValueError(f"roles_json: cell {d.name} given twice")
        seen.add(d.name)
        if d.outputs:
            data[d.name] = roles_entry(d)
    if not data:
        raise ValueError("roles_json: no cell with an output was given")
    return json.dumps(dict(sorted(data.items())), indent=2) + "\n"
