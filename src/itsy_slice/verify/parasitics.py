"""One extraction every figure stands on: each capacitance counted once.

Magic 8.3's extresist reads every coupling capacitor as substrate capacitance on
both of its nets, and ext2spice still writes the coupling capacitor (Magic issue
550; nand2_1 net Y: 0.126 fF to substrate + 0.422 fF coupling in the C netlist,
0.548 fF to substrate + 0.416 fF coupling in the extresist netlist).  So the rc
netlist a bench uses is grafted from two extractions of the same flat cell:

- devices and the resistor network from the extresist netlist;
- every capacitor from the C netlist, each counted once:
  - a capacitor to the substrate node is spread over the net's resistor
    subnodes in the proportions extresist gave its own grounded capacitors
    (Magic's placement along the wire, only the total is corrected);
  - a coupling capacitor sits between the nets' main nodes, where ext2spice
    writes its own coupling capacitors.

`net_totals` sums, per net, every capacitance that touches it (its subnodes
folded in), the measure the tests compare between the two netlists.
"""
from __future__ import annotations

import re
from collections import defaultdict
from dataclasses import dataclass, field

# Named in every measurement record made on this extraction (a test finds records made on another).
RECIPE = ("Magic flat rc (scripts/magic/extract.tcl): extresist R network, every capacitance once "
          "from the C netlist (verify/parasitics.py)")
_SUBNODE = re.compile(r"^(.*)\.[tn]\d+$")      # extresist's subnodes: Y.t0, VPWR.n3
_UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class GraftError(Exception):
    """The two netlists do not describe the same extraction."""


@dataclass
class Netlist:
    """One flat subckt: its header, devices, resistors and capacitors (F)."""
    header: str
    ports: list[str]
    devices: list[list[str]] = field(default_factory=list)
    resistors: list[tuple[str, str, str]] = field(default_factory=list)
    caps: list[tuple[str, str, float]] = field(default_factory=list)

    def nodes(self) -> set[str]:
        out = set(self.ports)
        for d in self.devices:
            out.update(device_nodes(d))
        for a, b, _ in self.resistors:
            out.update((a, b))
        for a, b, _ in self.caps:
            out.update((a, b))
        return out


def device_nodes(tokens: list[str]) -> list[str]:
    """Terminals of an X card: the tokens between the name and the model (before k=v)."""
    plain = [t for t in tokens[1:] if "=" not in t]
    return plain[:-1]


def cap_value(text: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)f?", text.strip().lower())
    if not m:
        raise GraftError(f"capacitor value {text!r} not understood")
    return float(m.group(1)) * _UNITS.get(m.group(2), 1.0) if m.group(2) else float(m.group(1))


def parse(text: str, source: str = "netlist") -> Netlist:
    """The one .subckt of a Magic ext2spice netlist (continuation lines joined)."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    subckts = [ln for ln in lines if ln.lower().startswith(".subckt")]
    if len(subckts) != 1:
        raise GraftError(f"{source}: expected one .subckt, found {len(subckts)}")
    header = subckts[0]
    net = Netlist(header, [t for t in header.split()[2:] if "=" not in t])
    for ln in lines:
        tok = ln.split()
        if not tok or ln[0] in "*." or ln.startswith("+"):
            continue
        kind = tok[0][0].upper()
        if kind == "X":
            net.devices.append(tok)
        elif kind == "R" and len(tok) >= 4:
            net.resistors.append((tok[1], tok[2], tok[3]))
        elif kind == "C" and len(tok) >= 4:
            net.caps.append((tok[1], tok[2], cap_value(tok[3])))
        else:
            raise GraftError(f"{source}: card not expected in an extracted netlist: {ln!r}")
    return net


def base_net(node: str, nets: set[str]) -> str:
    """The C netlist's net of an extresist node (Y.t0 -> Y, a_145_93.t1 -> a_145_93#)."""
    if node in nets:
        return node
    m = _SUBNODE.match(node)
    if m:
        for name in (m.group(1), m.group(1) + "#"):
            if name in nets:
                return name
    raise GraftError(f"node {node!r} of the extresist netlist belongs to no net of the C netlist")


def net_totals(net: Netlist, nets: set[str] | None = None) -> dict[str, float]:
    """Per net: the sum of every capacitance touching it or its subnodes (F)."""
    nets = nets or {n for n in net.nodes() if not _SUBNODE.match(n) or n in net.ports}
    totals: dict[str, float] = defaultdict(float)
    for a, b, c in net.caps:
        na, nb = base_net(a, nets), base_net(b, nets)
        if na != nb:
            totals[na] += c
            totals[nb] += c
    return dict(totals)


def substrate_node(rc: Netlist) -> str | None:
    """The node extresist hangs its grounded capacitors on (None if it wrote no subnode caps)."""
    partners = defaultdict(float)
    for a, b, c in rc.caps:
        if _SUBNODE.match(a) and not _SUBNODE.match(b):
            partners[b] += c
        elif _SUBNODE.match(b) and not _SUBNODE.match(a):
            partners[a] += c
    return max(partners, key=partners.get) if partners else None


def graft(c_text: str, rc_text: str) -> str:
    """The rc netlist with every capacitor taken once from the C netlist (see module doc)."""
    c, rc = parse(c_text, "C netlist"), parse(rc_text, "extresist netlist")
    if c.ports != rc.ports:
        raise GraftError(f"ports differ: C netlist {c.ports}, extresist netlist {rc.ports}")
    if len(c.devices) != len(rc.devices):
        raise GraftError(f"{len(c.devices)} devices in the C netlist, {len(rc.devices)} in the extresist netlist")
    nets = c.nodes()
    sub = substrate_node(rc)
    weights: dict[str, dict[str, float]] = defaultdict(dict)  # net -> {rc node: grounded cap}
    for node in rc.nodes():
        weights[base_net(node, nets)].setdefault(node, 0.0)
    if sub is not None:
        sub_net = base_net(sub, nets)
        for a, b, val in rc.caps:
            for x, y in ((a, b), (b, a)):
                if y == sub and base_net(x, nets) != sub_net:
                    weights[base_net(x, nets)][x] += val
    else:
        sub_net = None

    def main_node(n: str) -> str:
        """Where a net's lumped and coupling capacitors go: its own name, else its heaviest subnode."""
        w = weights.get(n)
        if not w or n in w:
            return n
        return max(sorted(w), key=w.get)

    caps: list[tuple[str, str, float]] = []
    for a, b, val in c.caps:
        if val == 0.0:
            continue
        if b == sub_net:
            a, b = b, a
        w = weights.get(b, {})
        total = sum(w.values())
        if a == sub_net and total > 0:
            caps += [(node, sub, val * wt / total) for node, wt in sorted(w.items()) if wt > 0]
        else:
            caps.append((main_node(a), main_node(b), val))

    out = [f"* rc netlist: devices and resistors from Magic's extresist netlist, every capacitor",
           f"* once from its C netlist (itsy_slice.verify.parasitics)", rc.header]
    out += [" ".join(d) for d in rc.devices]
    out += [f"R{k} {a} {b} {v}" for k, (a, b, v) in enumerate(rc.resistors)]
    out += [f"C{k} {a} {b} {v * 1e15:.6g}f" for k, (a, b, v) in enumerate(caps)]
    out += [".ends", ""]
    return "\n".join(out)


def compare_totals(reference: Netlist, other: Netlist, tolerance: float = 0.02,
                   floor: float = 1e-18) -> list[str]:
    """Nets whose total capacitance in `other` differs from `reference` by more than `tolerance`.

    `floor` (F) is the absolute difference below which a net is not reported: the
    netlists are written with 5-6 digits of femtofarads.
    """
    nets = reference.nodes()
    ref, got = net_totals(reference, nets), net_totals(other, nets)
    errs = []
    for n in sorted(set(ref) | set(got)):
        r, g = ref.get(n, 0.0), got.get(n, 0.0)
        if abs(g - r) > max(tolerance * abs(r), floor):
            errs.append(f"net {n}: {g * 1e15:.5g} fF against {r * 1e15:.5g} fF in the C netlist "
                        f"({(g / r - 1) * 100 if r else float('inf'):+.1f} %)")
    return errs
