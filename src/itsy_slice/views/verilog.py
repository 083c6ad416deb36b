"""The Verilog functional model of a cell, written from its description.

Style of the kit's models: `timescale 1ns/1ps, `celldefine, ports in the
subckt order (inputs, VGND VNB VPB VPWR, outputs), the power pins only under
`ifdef USE_POWER_PINS (so a plain structural netlist without power pins also
binds), outputs as continuous assigns of the description's function, and a
specify block with one zero-delay path per input that the output really
depends on (the SDF annotator and OpenSTA's Verilog reader expect them).

The function strings are Verilog expressions over the input names in the
subset  ! ~ & | ^ ( ) 1'b0 1'b1.  Arcs are found with a small evaluator of
that subset (nothing else is accepted, with an error naming the cell);
:func:`evaluate_model` runs the written model through iverilog/vvp and is the
reference the rest of the project (extracted-netlist simulation) compares
against.  The test checks the Python evaluator against iverilog on every
vector of every model.
"""
from __future__ import annotations

import itertools
import re
import subprocess
import tempfile
from pathlib import Path

from ..cells.description import CellDesc
from ..verify.tools import ToolMissing, require_tool

POWER_PINS = ("VGND", "VNB", "VPB", "VPWR")
_TOKEN = re.compile(r"\s*(?:(1'b[01])|([A-Za-z_][A-Za-z0-9_]*)|([!~&|^()]))")


# -- the expression subset -------------------------------------------------------
class ExprError(ValueError):
    """A function string outside the supported subset, or naming an unknown input."""


def _tokens(expr: str, who: str) -> list[str]:
    out, pos = [], 0
    expr = expr.rstrip()
    while pos < len(expr):
        m = _TOKEN.match(expr, pos)
        if not m:
            raise ExprError(f"{who}: cannot read {expr!r} at {expr[pos:]!r}; allowed: "
                            "input names, 1'b0, 1'b1, ! ~ & | ^ ( )")
        out.append(m.group(m.lastindex))
        pos = m.end()
    # && and || are not in the subset (they read as two & / |): reject them
    for a, b in zip(out, out[1:]):
        if a == b and a in ("&", "|"):
            raise ExprError(f"{who}: {a}{b} is not in the subset; use {a}")
    return out


def parse_expr(expr: str, inputs, who: str = "expression"):
    """Parse to a nested tuple tree with Verilog precedence: unary > & > ^ > |."""
    toks = _tokens(expr, who)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        if pos >= len(toks):
            raise ExprError(f"{who}: {expr!r} ends too early")
        pos += 1
        return toks[pos - 1]

    def primary():
        t = take()
        if t in ("!", "~"):
            return ("not", primary())
        if t == "(":
            e = binary(0)
            if take() != ")":
                raise ExprError(f"{who}: {expr!r} has an unclosed '('")
            return e
        if t in ("1'b0", "1'b1"):
            return ("const", int(t[-1]))
        if t in ("&", "|", "^", ")"):
            raise ExprError(f"{who}: {expr!r}: unexpected {t!r}")
        if t not in inputs:
            raise ExprError(f"{who}: {expr!r} names {t!r}, which is not an input "
                            f"(inputs: {sorted(inputs)})")
        return ("var", t)

    levels = ("|", "^", "&")

    def binary(level):
        if level == len(levels):
            return primary()
        left = binary(level + 1)
        while peek() == levels[level]:
            take()
            left = (levels[level], left, binary(level + 1))
        return left

    tree = binary(0)
    if pos != len(toks):
        raise ExprError(f"{who}: {expr!r}: unexpected {toks[pos]!r}")
    return tree


def eval_tree(tree, values: dict) -> int:
    op = tree[0]
    if op == "var":
        return values[tree[1]]
    if op == "const":
        return tree[1]
    if op == "not":
        return 1 - eval_tree(tree[1], values)
    a, b = eval_tree(tree[1], values), eval_tree(tree[2], values)
    return {"&": a & b, "|": a | b, "^": a ^ b}[op]


def all_vectors(inputs) -> list[dict]:
    """Every input vector, inputs[0] the most significant bit (counting order)."""
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def python_eval(desc: CellDesc, vectors) -> list[dict]:
    """Outputs of the description's functions, evaluated in Python."""
    trees = {o: parse_expr(desc.function[o], desc.inputs, f"{desc.name}/{o}") for o in desc.outputs}
    return [{o: eval_tree(t, v) for o, t in trees.items()} for v in vectors]


def arcs(desc: CellDesc) -> list[tuple[str, str]]:
    """(input, output) pairs where flipping the input changes the output for some vector."""
    result = []
    for out in desc.outputs:
        tree = parse_expr(desc.function[out], desc.inputs, f"{desc.name}/{out}")
        for i in desc.inputs:
            if any(eval_tree(tree, v) != eval_tree(tree, {**v, i: 1 - v[i]})
                   for v in all_vectors(desc.inputs)):
                result.append((i, out))
    return result


# -- writing ---------------------------------------------------------------------
def verilog_model(desc: CellDesc) -> str:
    """The functional model of one cell (text ends with a newline)."""
    if not desc.outputs and not desc.inputs:
        body_only = True     # tap / fill: power pins only, no logic
    else:
        body_only = False
    for out in desc.outputs:
        if out not in desc.function:
            raise ExprError(f"{desc.name}: output {out} has no function")
    order = desc.port_order()
    power = [p for p in order if p in POWER_PINS]
    signal = [p for p in order if p not in POWER_PINS]
    guard = f"ITSY_{desc.name.upper()}_V"
    lines = [f"// {desc.name}: functional model written by itsy-slice from the cell description",
             f"`ifndef {guard}", f"`define {guard}", "", "`timescale 1ns / 1ps", "",
             "`celldefine", "`ifdef USE_POWER_PINS",
             f"module {desc.name} ({', '.join(order)});", "`else",
             f"module {desc.name} ({', '.join(signal)});", "`endif"]
    lines += [f"    input  {p};" for p in desc.inputs]
    lines += [f"    output {p};" for p in desc.outputs]
    if power:
        lines.append("`ifdef USE_POWER_PINS")
        lines += [f"    input  {p};" for p in power]
        lines.append("`endif")
    if not body_only:
        lines.append("")
    for out in desc.outputs:
        expr = desc.function[out]
        parse_expr(expr, desc.inputs, f"{desc.name}/{out}")   # the subset only
        if "VPWR" in power and "VGND" in power:
            # with power pins, an unpowered cell drives x (as the kit's pwrgood UDP)
            lines += ["`ifdef USE_POWER_PINS",
                      f"    assign {out} = (VPWR === 1'b1 && VGND === 1'b0) ? ({expr}) : 1'bx;",
                      "`else",
                      f"    assign {out} = {expr};",
                      "`endif"]
        else:
            lines.append(f"    assign {out} = {expr};")
    paths = arcs(desc) if desc.outputs else []
    if paths:
        lines += ["", "    specify"]
        lines += [f"        ({i} => {o}) = (0:0:0, 0:0:0);" for i, o in paths]
        lines.append("    endspecify")
    lines += ["endmodule", "`endcelldefine", "", f"`endif // {guard}"]
    return "\n".join(lines) + "\n"


def verilog_library(descs) -> str:
    """All models, sorted by cell name; duplicate names are an error."""
    descs = sorted(descs, key=lambda d: d.name)
    names = [d.name for d in descs]
    dup = sorted({n for n in names if names.count(n) > 1})
    if dup:
        raise ValueError(f"verilog_library: cell name(s) given twice: {dup}")
    return "\n".join(verilog_model(d) for d in descs)


# -- evaluating with iverilog ------------------------------------------------------
def _require_iverilog() -> tuple[str, str]:
    try:
        return require_tool("iverilog"), require_tool("vvp")
    except ToolMissing as exc:
        raise ToolMissing(f"{exc} (Icarus Verilog evaluates the cell models; "
                          "install the 'iverilog' package)") from None


def evaluate_model(desc: CellDesc, vectors=None, power_pins: bool = False) -> list[dict]:
    """Run the written model in iverilog/vvp for each input vector.

    vectors: list of {input: 0/1}; None means every vector (all_vectors order).
    Returns one {output: 0 | 1 | 'x' | 'z'} per vector.  power_pins=True
    compiles with USE_POWER_PINS and ties VPWR/VPB=1, VGND/VNB=0.
    """
    iverilog, vvp = _require_iverilog()
    vectors = all_vectors(desc.inputs) if vectors is None else list(vectors)
    for k, v in enumerate(vectors):
        if set(v) != set(desc.inputs) or any(b not in (0, 1) for b in v.values()):
            raise ValueError(f"{desc.name}: vector {k} = {v} must give 0/1 for exactly the "
                             f"inputs {desc.inputs}")
    if not desc.outputs:
        return [{} for _ in vectors]
    tb = ["`timescale 1ns / 1ps", "module itsy_tb;"]
    tb += [f"    reg {i};" for i in desc.inputs]
    tb += [f"    wire {o};" for o in desc.outputs]
    conns = [f".{p}({p})" for p in desc.inputs + desc.outputs]
    if power_pins:
        ties = {"VPWR": "1'b1", "VPB": "1'b1", "VGND": "1'b0", "VNB": "1'b0"}
        conns += [f".{p}({ties[p]})" for p in desc.port_order() if p in ties]
    tb.append(f"    {desc.name} dut ({', '.join(conns)});")
    tb.append("    initial begin")
    fmt = " ".join("%b" for _ in desc.outputs)
    for k, v in enumerate(vectors):
        tb += [f"        {i} = 1'b{v[i]};" for i in desc.inputs]
        tb.append(f"        #1 $display(\"ITSY {k} {fmt}\", {', '.join(desc.outputs)});")
    tb += ["        $finish;", "    end", "endmodule"]
    with tempfile.TemporaryDirectory(prefix="itsy_iverilog_") as tmp:
        tmp = Path(tmp)
        (tmp / "model.v").write_text(verilog_model(desc))
        (tmp / "tb.v").write_text("\n".join(tb) + "\n")
        cmd = [iverilog, "-g2005", "-o", str(tmp / "sim.vvp")]
        if power_pins:
            cmd.append("-DUSE_POWER_PINS")
        comp = subprocess.run(cmd + [str(tmp / "model.v"), str(tmp / "tb.v")],
                              capture_output=True, text=True, cwd=tmp, timeout=120)
        if comp.returncode:
            raise RuntimeError(f"{desc.name}: iverilog failed to compile the model:\n"
                               f"{comp.stdout}{comp.stderr}")
        run = subprocess.run([vvp, "-n", str(tmp / "sim.vvp")], capture_output=True, text=True,
                             cwd=tmp, timeout=120)
        if run.returncode:
            raise RuntimeError(f"{desc.name}: vvp failed:\n{run.stdout}{run.stderr}")
    results: dict[int, dict] = {}
    for line in run.stdout.splitlines():
        f = line.split()
        if len(f) == 2 + len(desc.outputs) and f[0] == "ITSY":
            vals = [int(b) if b in "01" else b.lower() for b in f[2:]]
            results[int(f[1])] = dict(zip(desc.outputs, vals))
    if len(results) != len(vectors):
        raise RuntimeError(f"{desc.name}: vvp printed {len(results)} of {len(vectors)} "
                           f"results:\n{run.stdout}")
    return [results[k] for k in range(len(vectors))]
