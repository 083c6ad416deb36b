"""The macro's netlists, written from the slice description and N (never from layout).

One list of slice instances is the source of both:
- CDL (hierarchical): the even and odd slice subckts exactly as
  SliceDesc.cdl() writes them, then the macro subckt instancing them, with
  the carry chained (co of bit k is ci of bit k+1) and the switched rail
  VVPWR shared by each even slice and the odd slice above it (they abut on
  that rail); SLEEP, VPWR, VGND are common.  netgen compares it with the
  hierarchical Magic extraction cell by cell.
- structural Verilog for the SDPL source-input checker: the slice modules as
  slices/netlist.py writes them (one instance per gate), and the macro module
  over them.  The macro's primary inputs a, b and ci are the ones declared
  CMOS-driven outside the block.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..slices.draw import cell_name
from ..slices.model import SliceDesc
from ..slices.netlist import slice_verilog_netlist

SUPPLIES = ("VGND", "VPWR")


@dataclass(frozen=True)
class Bit:
    index: int
    cell: str
    conns: dict          # slice port -> macro net


def macro_ports(desc: SliceDesc, n: int) -> list[str]:
    """Port order of the macro (CDL, LEF, Verilog with power pins): per-bit
    inputs, carry in, SLEEP, supplies, per-bit outputs, carry out."""
    ci, co, sl = desc.carry_in, desc.carry_out, desc.sleep_pin
    ins = [p for p in desc.logic_inputs if p != ci]
    outs = [o for o in desc.outputs if o != co]
    return ([f"{p}[{k}]" for p in ins for k in range(n)] + [ci, sl] + list(SUPPLIES)
            + [f"{o}[{k}]" for o in outs for k in range(n)] + [co])


def bits(desc: SliceDesc, n: int) -> list[Bit]:
    ci, co, sl = desc.carry_in, desc.carry_out, desc.sleep_pin
    out = []
    for k in range(n):
        conns = {}
        for p in desc.port_order():
            if p == ci:
                conns[p] = ci if k == 0 else f"c{k}"
            elif p == co:
                conns[p] = co if k == n - 1 else f"c{k + 1}"
            elif p == sl or p in SUPPLIES:
                conns[p] = p
            elif p == "VVPWR":
                conns[p] = f"vvpwr{k // 2}"       # even slice k and odd slice k+1 share it
            else:
                conns[p] = f"{p}[{k}]"
        out.append(Bit(k, cell_name(desc, "even" if k % 2 == 0 else "odd"), conns))
    return out


def macro_cdl(desc: SliceDesc, n: int, name: str) -> str:
    lines = [f"* {name}: {n}-bit ripple-carry macro, written by itsy-slice from the slice "
             f"description ({desc.name}) and the width",
             "* slices stack N / FS / N ...; carry by abutment; VVPWR shared by slices 2j, 2j+1"]
    used = sorted({b.cell for b in bits(desc, n)})
    text = "".join(desc.cdl(name=c) for c in used)
    lines.append(text.rstrip("\n"))
    lines.append(f".subckt {name} {' '.join(macro_ports(desc, n))}")
    for b in bits(desc, n):
        lines.append(f"Xbit{b.index} {' '.join(b.conns[p] for p in desc.port_order())} {b.cell}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def macro_verilog_netlist(desc: SliceDesc, n: int, name: str, rewire: dict | None = None,
                          rewire_bits: dict | None = None) -> str:
    """Structural Verilog of the macro over the slice modules (signal pins only).
    `rewire` {(gate, pin): net} changes a connection inside the slice modules;
    `rewire_bits` {(bit, slice port): net} one inside the macro (both plant faults)."""
    rewire_bits = rewire_bits or {}
    used = sorted({b.cell for b in bits(desc, n)})
    mods = [slice_verilog_netlist(desc, name=c, rewire=rewire) for c in used]
    ports = [p for p in macro_ports(desc, n) if p not in SUPPLIES]
    vec = {}
    for p in ports:
        base, _, idx = p.partition("[")
        vec.setdefault(base, []).append(idx)
    lines = [f"// {name}: {n}-bit macro over the slices, written by itsy-slice from the description",
             f"module {name} ({', '.join(vec)});"]
    outs = set(desc.outputs)
    for base, idx in vec.items():
        d = "output" if base in outs else "input"
        lines.append(f"    {d} [{n - 1}:0] {base};" if idx[0] else f"    {d} {base};")
    wires = sorted({v for b in bits(desc, n) for v in b.conns.values()
                    if v.startswith("c") and v[1:].isdigit()})
    lines += [f"    wire {w};" for w in wires]
    for b in bits(desc, n):
        pins = ", ".join(f".{p}({rewire_bits.get((b.index, p), b.conns[p])})"
                         for p in desc.inputs + desc.outputs)
        lines.append(f"    {b.cell} bit{b.index} ({pins});")
    lines.append("endmodule")
    return "".join(mods) + "\n".join(lines) + "\n"
