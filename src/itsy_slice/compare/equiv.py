"""One RTL (rtl/rca.v): proof that a netlist or a Verilog model equals it.

- prove_equivalent: Yosys builds a miter of rtl/rca.v (N = width) and the
  design (gate-level cells read from the kit's Liberty `function`s, or any
  Verilog model), and SAT proves every output equal for every input:
  a formal proof, not a sample.  Fixed inputs (SLEEP = 0 for the macro)
  are tied in a wrapper.
- simulate_against_rtl: iverilog on the design and on the RTL, the shared
  carry-chain + fixed-seed random vectors (exhaustive when 2^(2N+1) is small).
"""
from __future__ import annotations

import re
import subprocess
import tempfile
from pathlib import Path

from .. import reference as ref
from .vectors import carry_chain_vectors, random_vectors

KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


class NotEquivalent(AssertionError):
    pass


def _wrapper(top: str, width: int, fixed: dict) -> str:
    conns = [".a(a)", ".b(b)", ".ci(ci)", ".s(s)", ".co(co)"] + [f".{k}(1'b{v})" for k, v in fixed.items()]
    return (f"module gate_under_test (input [{width - 1}:0] a, input [{width - 1}:0] b, input ci,\n"
            f"  output [{width - 1}:0] s, output co);\n  {top} u_dut ({', '.join(conns)});\nendmodule\n")


def prove_equivalent(files, top: str, width: int = ref.WIDTH, liberty: bool = False,
                     fixed: dict | None = None, work: Path | None = None) -> dict:
    """Yosys SAT proof that `top` (in `files`) equals rca #(N=width).
    liberty=True reads the kit cells' functions from the tt Liberty file
    (for ORFS netlists).  Raises NotEquivalent with Yosys' counterexample."""
    ref.require_tools("yosys")
    work = Path(work or ref.REPO / "build" / "compare" / "equiv")
    work.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=work) as tmp:
        tmp = Path(tmp)
        (tmp / "wrap.v").write_text(_wrapper(top, width, fixed or {}))
        gate = []
        if liberty:
            gate.append(f"read_liberty -ignore_miss_func {ref.pdk_root() / KIT_LIBERTY}")
        gate += [f"read_verilog -sv {Path(f).resolve()}" for f in files]
        script = "\n".join([
            f"read_verilog -sv {ref.RTL}", f"chparam -set N {width} {ref.TOP}",
            f"hierarchy -top {ref.TOP}", "proc", "flatten", f"rename {ref.TOP} gold_rca", "design -stash gold",
            *gate, f"read_verilog -sv {tmp / 'wrap.v'}", "hierarchy -top gate_under_test", "proc",
            "flatten", "opt_clean", "design -stash gate",
            "design -copy-from gold -as gold gold_rca", "design -copy-from gate -as gate gate_under_test",
            "miter -equiv -flatten -make_assert -ignore_gold_x gold gate miter", "hierarchy -top miter",
            "sat -verify -prove-asserts -set-def-inputs -show-inputs -show-outputs miter"]) + "\n"
        (tmp / "equiv.ys").write_text(script)
        r = subprocess.run(["yosys", "-q", "-l", str(tmp / "equiv.log"), "-s", str(tmp / "equiv.ys")],
                           capture_output=True, text=True)
        log = (tmp / "equiv.log").read_text() if (tmp / "equiv.log").exists() else r.stdout + r.stderr
        keep = work / f"{Path(files[0]).parent.name}_{Path(files[0]).stem}_{top}.equiv.log"
        keep.write_text(log)
    if r.returncode:
        if "SAT proof finished - model found: FAIL" in log:
            cex = "\n".join(ln for ln in log.splitlines() if re.match(r"\s+\\?(in_|gold_|gate_)", ln))
            raise NotEquivalent(f"{top} ({', '.join(map(str, files))}) differs from rtl/rca.v N={width}; "
                                f"counterexample:\n{cex[-3000:]}\nlog {keep}")
        raise ref.FlowError(f"yosys could not build the miter for {top} (rc {r.returncode}), see {keep}:\n"
                            f"{(r.stderr or log)[-1500:]}")
    if "SAT proof finished - no model found: SUCCESS!" not in log:
        raise ref.FlowError(f"yosys finished without a SAT proof verdict for {top}, see {keep}")
    return {"top": top, "files": [str(f) for f in files], "width": width, "proved": True, "log": str(keep)}


def simulate_against_rtl(files, top: str, width: int = ref.WIDTH, n_random: int = 1000,
                         fixed: dict | None = None) -> dict:
    """iverilog: `top` vs rtl/rca.v on the shared vectors (exhaustive for
    2N+1 <= 13 input bits). Returns the mismatches (empty = equal)."""
    if 2 * width + 1 <= 13:
        m = (1 << width) - 1
        vecs = [{"a": k & m, "b": (k >> width) & m, "ci": k >> (2 * width)} for k in range(1 << (2 * width + 1))]
    else:
        vecs = carry_chain_vectors(width) + random_vectors(n_random, width)
    fixed = fixed or {}
    got = ref.evaluate_verilog(files, top, [{**v, **fixed} for v in vecs])
    want = ref.evaluate_verilog([ref.RTL], ref.TOP, vecs, params={"N": width})
    bad = [{**v, "model": g, "rtl": w} for v, g, w in zip(vecs, got, want)
           if (g["s"], g["co"]) != (w["s"], w["co"])]
    return {"top": top, "vectors": len(vecs), "exhaustive": 2 * width + 1 <= 13, "mismatches": bad}
