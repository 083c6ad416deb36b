"""The chains of the path check and the per-cell energy benches, as structural Verilog.

Two chains run through every logic row cell, each stage loaded by the next:

- chain S (`in_s` -> `out_s`): every SDPL gate entered through its source-connected input
  (B or C), each driven by a static CMOS cell (the SDPL rule: no SDPL output on a source
  input), the CMOS cells inv_1, inv_2, nand2_1, nor2_1, xor2_1 in turn between them;
- chain G (`in_g` -> `out_g`): inv_1, then every SDPL gate entered through its gate input A,
  SDPL output into the next SDPL gate's A (a gate input: allowed), then inv_1.

Side inputs come from the top-level ports `hi` and `lo` at the values that sensitise the
entered arc (the arc's first sensitising case in the Liberty record; set_case_analysis in
OpenSTA, ideal DC sources in ngspice). The primary inputs are declared CMOS-driven.

The energy benches: per logic cell and entry pin one copy `in_<k>` -> inv_1 -> cell -> inv_1
-> `out_<k>` (SDPL cells entered through the source input and through A; CMOS cells through A,
the frame's own reference), side inputs on their own ports `s<k>_<pin>`.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

PREFIX = "itsy_sc__"
CMOS_ROTATION = ("inv_2", "nand2_1", "nor2_1", "xor2_1", "inv_1")
SDPL_ORDER = ("sdpl_and2_1", "sdpl_or2_1", "sdpl_inhibit_tg_1", "sdpl_inhibit_pull_1", "sdpl_dual_tg_1",
              "sdpl_dual_pull_1", "sdpl_andn3_1", "sdpl_andp3_1", "sdpl_orn3_1", "sdpl_orp3_1")
TOP = "itsy_pathcheck"
BENCH_TOP = "itsy_energy_bench"
DRIVER = "inv_1"     # drives each bench copy and loads it


class ChainError(RuntimeError):
    pass


@dataclass(frozen=True)
class Stage:
    name: str                 # instance name
    cell: str                 # full cell name
    entry: str                # the input the chain enters by
    side: dict = field(default_factory=dict)   # other input -> 0/1
    inp: str = ""             # net on the entry pin
    out: str = ""             # net on Y


def records(corner: str = "tt") -> dict:
    """{cell: committed NLDM record} of every logic cell at `corner`."""
    from ..characterize.nldm import load_result, result_path
    from ..characterize.ourlib import JSON_DIR, logic_cells
    return {d.name: load_result(result_path(str(JSON_DIR), d.name, corner)) for d in logic_cells()}


def descriptions() -> dict:
    from ..characterize.ourlib import logic_cells
    return {d.name: d for d in logic_cells()}


def side_values(rec: dict, entry: str) -> dict:
    """Values of the other inputs that sensitise arc entry->Y: the first rise case whose side values
    also give a fall case (both edges of the chain pass the same stage)."""
    ins = rec["inputs"]
    arc = next((a for a in rec["arcs"] if a["input"] == entry), None)
    if arc is None:
        raise ChainError(f"{rec['cell']}: no arc from {entry}")

    def sides(case: str) -> tuple:
        vec = case.split(":")[0]
        return tuple((p, int(b)) for p, b in zip(ins, vec) if p != entry)

    falls = {sides(c) for c in arc["cases"]["fall"]}
    for c in arc["cases"]["rise"]:
        if sides(c) in falls:
            return dict(sides(c))
    raise ChainError(f"{rec['cell']} {entry}->Y: no side values sensitise both edges")


def source_input(desc) -> str:
    src = [p.name for p in desc.pins if p.direction == "input" and p.source_connected]
    if len(src) != 1:
        raise ChainError(f"{desc.name}: expected one source-connected input, found {src}")
    return src[0]


def chains(recs: dict | None = None, descs: dict | None = None) -> dict[str, list[Stage]]:
    """{"S": stages, "G": stages} with nets filled in (see the module doc)."""
    recs = recs or records()
    descs = descs or descriptions()
    missing = sorted({PREFIX + c for c in SDPL_ORDER + CMOS_ROTATION} - set(descs))
    extra = sorted(n for n in descs if n[len(PREFIX):] not in SDPL_ORDER + CMOS_ROTATION)
    if missing or extra:
        raise ChainError(f"the chains cover the logic cells {sorted(SDPL_ORDER + CMOS_ROTATION)}; "
                         f"library lacks {missing}, has more {extra}")
    plan_s = [("inv_1", "A")]
    for k, s in enumerate(SDPL_ORDER):
        plan_s += [(s, source_input(descs[PREFIX + s])), (CMOS_ROTATION[k % len(CMOS_ROTATION)], "A")]
    plan_g = [("inv_1", "A")] + [(s, "A") for s in SDPL_ORDER] + [("inv_1", "A")]
    out = {}
    for tag, plan in (("S", plan_s), ("G", plan_g)):
        stages, net = [], f"in_{tag.lower()}"
        for k, (cell, entry) in enumerate(plan, 1):
            full = PREFIX + cell
            o = f"out_{tag.lower()}" if k == len(plan) else f"{tag.lower()}{k}"
            stages.append(Stage(f"{tag.lower()}{k:02d}_{cell}", full, entry, side_values(recs[full], entry), net, o))
            net = o
        out[tag] = stages
    return out


def _instance(st: Stage, conns: dict, order: list[str]) -> str:
    pins = ", ".join(f".{p}({conns[p]})" for p in order if p in conns)
    return f"  {st.cell} {st.name} ({pins});"


def chain_verilog(ch: dict[str, list[Stage]], descs: dict | None = None) -> str:
    descs = descs or descriptions()
    L = [f"// path check: chains S and G through every logic row cell (itsy_slice.pathcheck)",
         f"module {TOP} (in_s, in_g, hi, lo, out_s, out_g);",
         "  (* itsy_cmos_driven *) input in_s;", "  (* itsy_cmos_driven *) input in_g;",
         "  (* itsy_cmos_driven *) input hi;", "  (* itsy_cmos_driven *) input lo;",
         "  output out_s;", "  output out_g;"]
    nets = [st.out for stages in ch.values() for st in stages if not st.out.startswith("out_")]
    L += [f"  wire {n};" for n in nets]
    for stages in ch.values():
        for st in stages:
            conns = {st.entry: st.inp, "Y": st.out, **{p: ("hi" if v else "lo") for p, v in st.side.items()}}
            L.append(_instance(st, conns, list(descs[st.cell].inputs) + ["Y"]))
    L.append("endmodule")
    return "\n".join(L) + "\n"


@dataclass(frozen=True)
class BenchCopy:
    k: int
    cell: str
    entry: str
    side: dict
    kind: str          # "source" | "gate" (SDPL) | "cmos"

    @property
    def tag(self) -> str:
        return f"c{self.k:02d}"

    def insts(self) -> tuple[str, str, str]:
        return f"{self.tag}_drv", f"{self.tag}_dut", f"{self.tag}_load"

    def nets(self) -> dict[str, str]:
        """{pin of the cell: net or port}; names stay distinct in ngspice, which ignores case."""
        return {self.entry: f"{self.tag}_x", "Y": f"{self.tag}_y",
                **{p: f"{self.tag}_side{p.lower()}" for p in self.side}}


def bench_copies(recs: dict | None = None, descs: dict | None = None) -> list[BenchCopy]:
    recs = recs or records()
    descs = descs or descriptions()
    out = []
    for name in sorted(descs):
        d = descs[name]
        if d.family == "sdpl":
            entries = [(source_input(d), "source"), ("A", "gate")]
        else:
            entries = [("A", "cmos")]
        for entry, kind in entries:
            out.append(BenchCopy(len(out), name, entry, side_values(recs[name], entry), kind))
    return out


def bench_verilog(copies: list[BenchCopy], descs: dict | None = None) -> str:
    descs = descs or descriptions()
    ports = []
    for c in copies:
        ports += [f"in_{c.tag}", f"out_{c.tag}"] + [c.nets()[p] for p in sorted(c.side)]
    L = [f"// path check energy benches: inv_1 -> cell -> inv_1 per copy (itsy_slice.pathcheck)",
         f"module {BENCH_TOP} ({', '.join(ports)});"]
    for c in copies:
        conns = c.nets()
        L += [f"  (* itsy_cmos_driven *) input in_{c.tag};", f"  output out_{c.tag};"]
        L += [f"  (* itsy_cmos_driven *) input {conns[p]};" for p in sorted(c.side)]
        L += [f"  wire {conns[c.entry]};", f"  wire {conns['Y']};"]
        drv, dut, load = c.insts()
        inv = PREFIX + DRIVER
        L.append(f"  {inv} {drv} (.A(in_{c.tag}), .Y({conns[c.entry]}));")
        L.append(f"  {c.cell} {dut} (" + ", ".join(f".{p}({conns[p]})" for p in list(descs[c.cell].inputs) + ["Y"])
                 + ");")
        L.append(f"  {inv} {load} (.A({conns['Y']}), .Y(out_{c.tag}));")
    L.append("endmodule")
    return "\n".join(L) + "\n"


def check_invariant(netlist: Path, top: str) -> list:
    """The SDPL source-input rule on a netlist (ports declared CMOS-driven in the Verilog)."""
    from ..invariant import check, load_roles
    from ..library import COMMITTED
    return check(netlist, load_roles(COMMITTED / "roles.json"), top)
