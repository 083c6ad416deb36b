"""Reference block: rtl/rca.v synthesised onto sky130_fd_sc_hd with ORFS,
then Magic LVS/DRC/R+C extraction and ngspice against the Verilog model.

    python -m itsy_slice.reference build [--variant fa|nofa ...]
    python -m itsy_slice.reference lvs|drc|pex|area [--variant ...]
    python -m itsy_slice.reference sim [--variant ...] [--corner tt|ss ...] [--random N]
    python -m itsy_slice.reference all          # everything, independent jobs in parallel

Everything is written under build/reference/ (ORFS WORK_HOME is
build/reference/<variant>/orfs); one JSON result per step in
build/reference/results/.  Needs $FLOW_HOME (ORFS flow dir) and $PDK_ROOT.
$ITSY_JOBS caps the parallel jobs (and ORFS cores) at that many CPUs.

The simulation is the comparison's bench (itsy_slice.compare.bench) with
the vectors the macro uses too (itsy_slice.compare.vectors); the table of
the comparison itself is `python -m itsy_slice.compare` (make compare).

Also home of `evaluate_verilog`, the project's generic iverilog evaluator.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
RTL = REPO / "rtl" / "rca.v"
FLOW_DIR = REPO / "flows" / "reference"
BUILD = REPO / "build" / "reference"
RESULTS = BUILD / "results"
TOP = "rca"
WIDTH = 8
VARIANTS = ("fa", "nofa")
# corners the CI checks run at (the comparison adds ff); supply, temperature
# and vector period per corner live in itsy_slice.compare.bench
CI_CORNERS = ("tt", "ss")
# random vectors per sim run, after the carry-chain vectors (the fixed-seed
# sequence of itsy_slice.compare.vectors, shared with the macro); CI keeps the
# default, a deeper run sets ITSY_REFERENCE_RANDOM (or --random)
DEFAULT_RANDOM = 4



class ToolMissing(RuntimeError):
    pass


class FlowError(RuntimeError):
    pass


def ncpu() -> int:
    """CPUs this process may use (nproc), not the machine's total."""
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 1)


def jobs() -> int:
    """Parallel jobs (and ORFS cores in all): $ITSY_JOBS when set, else nproc."""
    val = os.environ.get("ITSY_JOBS", "")
    if val and not (val.isdigit() and int(val) > 0):
        raise FlowError(f"ITSY_JOBS={val!r} is not a positive job count")
    return int(val) if val else ncpu()


def log(msg: str) -> None:
    sys.stdout.write(f"[reference {time.strftime('%H:%M:%S')}] {msg}\n")
    sys.stdout.flush()


def require_tools(*tools: str) -> None:
    missing = [t for t in tools if shutil.which(t) is None]
    if missing:
        raise ToolMissing(f"reference flow needs {', '.join(missing)} on PATH (not found)")


def env_dir(name: str, must_contain: str) -> Path:
    if name == "PDK_ROOT":   # every kit lookup says "nokit" and what it looked for
        from .verify.tools import kit_path
        kit_path(*Path(must_contain).parts[1:])
    val = os.environ.get(name)
    if not val:
        raise ToolMissing(f"${name} is not set (needed for {must_contain})")
    p = Path(val)
    if not (p / must_contain).exists():
        raise ToolMissing(f"${name}={val} has no {must_contain}")
    return p


def pdk_root() -> Path:
    return env_dir("PDK_ROOT", "sky130A/libs.tech/magic/sky130A.magicrc")


def flow_home() -> Path:
    return env_dir("FLOW_HOME", "Makefile")


def run(cmd, cwd: Path, logfile: Path, env=None, stdin=subprocess.DEVNULL) -> dict:
    """Run cmd with output to logfile; return rc, wall and CPU seconds (the
    CPU time includes every descendant the child waited for)."""
    cwd.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    with open(logfile, "w") as out:
        try:
            p = subprocess.Popen(cmd, cwd=cwd, stdout=out, stderr=subprocess.STDOUT,
                                 stdin=stdin, env={**os.environ, **(env or {})})
        except FileNotFoundError as e:
            raise ToolMissing(f"cannot start {cmd[0]}: {e}") from e
        _, status, ru = os.wait4(p.pid, 0)
        p.returncode = os.waitstatus_to_exitcode(status)
    return {"rc": p.returncode, "wall_s": round(time.monotonic() - t0, 2),
            "cpu_s": round(ru.ru_utime + ru.ru_stime, 2), "log": str(logfile)}


def write_json(path: Path, data) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(data, indent=1) + "\n")
    tmp.replace(path)


def result_path(step: str, variant: str, corner: str | None = None) -> Path:
    return RESULTS / f"{variant}_{step}{'_' + corner if corner else ''}.json"


# ---------------------------------------------------------------- iverilog
def verilog_ports(files, top: str, params: dict | None = None) -> dict:
    """{port: (direction, width)} of `top`, read with Yosys write_json."""
    require_tools("yosys")
    with tempfile.TemporaryDirectory(dir=_scratch()) as tmp:
        js = Path(tmp) / "ports.json"
        chp = " ".join(f"-chparam {k} {v}" for k, v in (params or {}).items())
        script = (" ".join(f"read_verilog -sv {Path(f).resolve()};" for f in files)
                  + f" hierarchy -top {top} {chp}; write_json {js}")
        r = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
        if r.returncode:
            raise FlowError(f"yosys could not read {top} from {files}:\n{r.stderr[-2000:]}")
        mods = json.loads(js.read_text())["modules"]
    mod = next((m for n, m in mods.items() if n == top or n.startswith(f"$paramod\\{top}\\")), None)
    if mod is None:
        raise FlowError(f"module {top} not found in {files}")
    return {n: (p["direction"], len(p["bits"])) for n, p in mod["ports"].items()}


def _scratch() -> Path:
    d = REPO / "build" / "verilog_eval"
    d.mkdir(parents=True, exist_ok=True)
    return d


def evaluate_verilog(files, top: str, vectors: list[dict], params: dict | None = None,
                     ports: dict | None = None, settle_ns: float = 100.0) -> list[dict]:
    """Evaluate a Verilog model with iverilog/vvp.

    files: Verilog sources; top: module to evaluate; vectors: one dict per
    vector {input port: int}; params: parameter overrides; ports:
    {name: ("input"|"output", width)} (read with Yosys when omitted).
    Each vector is applied, then the outputs are read `settle_ns` later.
    Returns one dict per vector {output port: int}, or the bit string
    (e.g. '1x0') when an output is not fully 0/1.
    """
    require_tools("iverilog", "vvp")
    ports = ports or verilog_ports(files, top, params)
    ins = [(n, w) for n, (d, w) in ports.items() if d == "input"]
    outs = [(n, w) for n, (d, w) in ports.items() if d == "output"]
    if not outs:
        raise FlowError(f"{top} has no outputs")
    for k, v in enumerate(vectors):
        for n, w in ins:
            if n not in v:
                raise FlowError(f"vector {k}: input {n} missing")
            if not 0 <= v[n] < (1 << w):
                raise FlowError(f"vector {k}: {n}={v[n]} does not fit {w} bit(s)")
        extra = set(v) - {n for n, _ in ins}
        if extra:
            raise FlowError(f"vector {k}: {sorted(extra)} are not inputs of {top}")
    in_w = sum(w for _, w in ins)
    pstr = "#(" + ", ".join(f".{k}({v})" for k, v in params.items()) + ") " if params else ""
    tb = ["`timescale 1ns/1ps", "module evaluate_tb;"]
    tb += [f"  reg [{w - 1}:0] \\{n} ;" for n, w in ins]
    tb += [f"  wire [{w - 1}:0] \\{n} ;" for n, w in outs]
    tb.append(f"  reg [{max(in_w, 1) - 1}:0] mem [0:{max(len(vectors), 1) - 1}];")
    tb.append("  integer k, fd;")
    tb.append(f"  {top} {pstr}dut (" + ", ".join(f".\\{n} (\\{n} )" for n, _ in ports.items()) + ");")
    tb += ["  initial begin", '    $readmemb("vectors.mem", mem);', '    fd = $fopen("outputs.txt", "w");',
           f"    for (k = 0; k < {len(vectors)}; k = k + 1) begin"]
    if ins:
        tb.append("      {" + ", ".join(f"\\{n} " for n, _ in ins) + "} = mem[k];")
    tb.append(f"      #{settle_ns};")
    tb.append('      $fdisplay(fd, "' + " ".join("%b" for _ in outs) + '", '
              + ", ".join(f"\\{n} " for n, _ in outs) + ");")
    tb += ["    end", "    $fclose(fd);", "    $finish;", "  end", "endmodule"]
    with tempfile.TemporaryDirectory(dir=_scratch()) as tmp:
        tmp = Path(tmp)
        (tmp / "tb.v").write_text("\n".join(tb) + "\n")
        (tmp / "vectors.mem").write_text("".join(
            "".join(format(v[n], f"0{w}b") for n, w in ins) + "\n" for v in vectors) or "0\n")
        srcs = [str(Path(f).resolve()) for f in files]
        r = subprocess.run(["iverilog", "-g2012", "-gspecify", "-s", "evaluate_tb", "-o", "tb.vvp",
                            "tb.v", *srcs], cwd=tmp, capture_output=True, text=True)
        if r.returncode:
            raise FlowError(f"iverilog failed on {top}:\n{r.stdout}{r.stderr}")
        r = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp, capture_output=True, text=True)
        if r.returncode:
            raise FlowError(f"vvp failed on {top}:\n{r.stdout}{r.stderr}")
        lines = (tmp / "outputs.txt").read_text().split()
    if len(lines) != len(vectors) * len(outs):
        raise FlowError(f"vvp wrote {len(lines)} values, expected {len(vectors) * len(outs)}")
    res = []
    for k in range(len(vectors)):
        row = {}
        for j, (n, _) in enumerate(outs):
            bits = lines[k * len(outs) + j]
            row[n] = int(bits, 2) if set(bits) <= {"0", "1"} else bits
        res.append(row)
    return res


# ---------------------------------------------------------------- ORFS
def orfs_dirs(variant: str) -> tuple[Path, Path]:
    work = BUILD / variant / "orfs"
    return work, work / "results" / "sky130hd" / TOP / variant


def build(variants=VARIANTS, cores: int | None = None) -> dict:
    """ORFS synth -> GDS for each variant, in parallel, from scratch."""
    require_tools("make", "yosys", "openroad", "klayout")
    fh = flow_home()
    # split nproc between the parallel runs: oversubscribed OpenMP threads
    # made one global placement 30x slower (125 s CPU instead of 1 s)
    cores = cores or max(1, jobs() // len(variants))
    procs = {}
    pool = ThreadPoolExecutor(len(variants))
    for v in variants:
        check_variant(v)
        work, res = orfs_dirs(v)
        shutil.rmtree(work, ignore_errors=True)      # never reuse an earlier run
        work.mkdir(parents=True)
        cmd = ["make", "-f", str(fh / "Makefile"), f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
               f"NUM_CORES={cores}", f"FLOW_VARIANT={v}", f"USE_FA={1 if v == 'fa' else 0}",
               f"WORK_HOME={work}"]
        log(f"build {v}: ORFS (NUM_CORES={cores}), log {work / 'make.log'}")
        procs[v] = pool.submit(run, cmd, work, work / "make.log")
    out = {}
    while procs:
        time.sleep(5)
        for v, fut in list(procs.items()):
            if fut.done():
                r = fut.result()
                work, res = orfs_dirs(v)
                ok = r["rc"] == 0 and (res / "6_final.gds").exists()
                out[v] = {"variant": v, "ok": ok, "num_cores": cores, **r, "gds": str(res / "6_final.gds")}
                write_json(result_path("build", v), out[v])
                log(f"build {v}: {'done' if ok else 'FAILED rc=' + str(r['rc'])} "
                    f"({r['wall_s']} s wall, {r['cpu_s']} s CPU)")
                del procs[v]
            else:
                logs = sorted((orfs_dirs(v)[0] / "logs").rglob("*.log"), key=os.path.getmtime)
                log(f"build {v}: running {logs[-1].name.split('.')[0] if logs else 'synthesis'}")
    pool.shutdown()
    bad = [v for v, r in out.items() if not r["ok"]]
    if bad:
        raise FlowError(f"ORFS failed for {bad}; see {[out[v]['log'] for v in bad]}")
    return out


def check_variant(v: str) -> None:
    if v not in VARIANTS:
        raise FlowError(f"unknown variant {v!r}; expected one of {VARIANTS}")


def final_gds(variant: str) -> Path:
    check_variant(variant)
    gds = orfs_dirs(variant)[1] / "6_final.gds"
    if not gds.exists():
        raise FlowError(f"{gds} missing: run `python -m itsy_slice.reference build --variant {variant}` first")
    return gds


def magic_cmd(script: str) -> list[str]:
    rc = pdk_root() / "sky130A/libs.tech/magic/sky130A.magicrc"
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(FLOW_DIR / script)]


# ---------------------------------------------------------------- area
def area(variant: str) -> dict:
    require_tools("openroad")
    res = orfs_dirs(variant)[1]
    final_gds(variant)
    work = BUILD / variant / "area"
    r = run(["openroad", "-exit", "-no_init", str(FLOW_DIR / "area.tcl")], work, work / "area.log",
            env={"RES": str(res)})
    txt = Path(r["log"]).read_text()
    try:
        die = [float(x) for x in re.search(r"AREA_DIE_UM (\S+) (\S+)", txt).groups()]
        core = [float(x) for x in re.search(r"AREA_CORE_UM (\S+) (\S+)", txt).groups()]
        design, util = re.search(r"Design area (\S+) um\^2 (\S+)% utilization", txt).groups()
        ncell, logic = re.search(r"AREA_LOGIC_CELLS (\d+) (\S+)", txt).groups()
    except AttributeError:
        raise FlowError(f"openroad area report incomplete, see {r['log']}") from None
    cells: dict[str, int] = {}
    for m in re.finditer(r"AREA_CELL \S+ (\S+)", txt):
        cells[m.group(1)] = cells.get(m.group(1), 0) + 1
    out = {"variant": variant, "die_um": die, "core_um": core, "core_um2": round(core[0] * core[1], 3),
           "design_area_um2": float(design), "utilization_pct": float(util),
           "logic_cells": int(ncell), "logic_cell_area_um2": float(logic), "cell_usage": cells,
           "wall_s": r["wall_s"]}
    write_json(result_path("area", variant), out)
    log(f"area {variant}: core {core[0]:.2f} x {core[1]:.2f} um, design area {design} um^2 "
        f"(incl. taps, {util}%), {ncell} logic cells {logic} um^2")
    return out


# ---------------------------------------------------------------- LVS
def powered_netlist(variant: str) -> Path:
    """write_verilog -include_pwr_gnd of the routed block (LVS schematic)."""
    require_tools("openroad")
    final_gds(variant)
    work = BUILD / variant / "lvs"
    out = work / f"{TOP}.pwr.v"
    r = run(["openroad", "-exit", "-no_init", str(FLOW_DIR / "pwr_verilog.tcl")], work,
            work / "pwr_verilog.log", env={"RES": str(orfs_dirs(variant)[1]), "OUT": str(out)})
    if r["rc"] or not out.exists():
        raise FlowError(f"openroad write_verilog failed, see {r['log']}")
    return out


def extract_lvs(variant: str) -> Path:
    require_tools("magic")
    gds = final_gds(variant)
    work = BUILD / variant / "lvs" / "ext"           # magic drops .ext files in cwd
    shutil.rmtree(work, ignore_errors=True)
    out = work / f"{TOP}.ext.spice"
    r = run(magic_cmd("magic_ext_lvs.tcl"), work, work / "magic_ext.log",
            env={"GDS": str(gds), "TOP": TOP, "OUT": out.name})
    if r["rc"] or not out.exists():
        raise FlowError(f"magic extraction failed, see {r['log']}")
    return out


def netgen_lvs(layout: Path, netlist: Path, work: Path) -> dict:
    """Compare; the verdict comes from the report (netgen exits 0 either way)."""
    require_tools("netgen")
    pdk_root()
    report = work / "lvs.rpt"
    report.unlink(missing_ok=True)
    r = run(["netgen", "-batch", "source", str(FLOW_DIR / "netgen_lvs.tcl")], work, work / "netgen.log",
            env={"LAYOUT": str(layout), "VNET": str(netlist), "TOP": TOP, "REPORT": str(report)})
    if not report.exists():
        raise FlowError(f"netgen wrote no report, see {r['log']}")
    txt = report.read_text()
    final = re.search(r"Final result:\s*(.*)", txt)
    verdict = final.group(1).strip() if final else "no final result"
    problems = [p for p in ("Property errors were found", "failed pin matching", "do not match",
                            "Netlists do not match") if p in txt]
    match = verdict.startswith("Circuits match uniquely") and not problems
    return {"match": match, "verdict": verdict, "problems": problems, "report": str(report),
            "wall_s": r["wall_s"]}


def lvs(variant: str) -> dict:
    log(f"lvs {variant}: powered netlist, Magic extraction, netgen")
    t0 = time.monotonic()
    netlist = powered_netlist(variant)
    layout = extract_lvs(variant)
    res = netgen_lvs(layout, netlist, layout.parent.parent)
    out = {"variant": variant, **res, "layout": str(layout), "netlist": str(netlist),
           "wall_s": round(time.monotonic() - t0, 2)}
    write_json(result_path("lvs", variant), out)
    log(f"lvs {variant}: {'MATCH' if res['match'] else 'MISMATCH'} ({res['verdict']} {res['problems']})")
    return out


def plant_lvs_fault(netlist_text: str, cell: str, pin: str) -> tuple[str, str]:
    """Rewire input `pin` of the first instance of `cell` (regex on the one
    instance, not a Verilog parser) onto the first a/b bit it does not
    already use. Returns (new text, description)."""
    m = re.search(rf"\b{re.escape(cell)}\s+(\S+)\s*\((.*?)\);", netlist_text, re.S)
    if not m:
        raise FlowError(f"no instance of {cell} in the netlist")
    inst, body = m.group(1), m.group(2)
    pm = re.search(rf"\.{re.escape(pin)}\(([^)]*)\)", body)
    if not pm:
        raise FlowError(f"{cell} {inst} has no pin {pin}")
    used = set(re.findall(r"\(([^)]*)\)", body))
    new = next(f"{p}[{i}]" for i in range(WIDTH) for p in "ab" if f"{p}[{i}]" not in used)
    body2 = body[:pm.start(1)] + new + body[pm.end(1):]
    text = netlist_text[:m.start(2)] + body2 + netlist_text[m.end(2):]
    return text, f"{cell} {inst} .{pin}({pm.group(1)}) -> .{pin}({new})"


def lvs_fault(variant: str, cell: str, pin: str) -> dict:
    """LVS of the real layout against a netlist with one input rewired
    (run after lvs(), whose extraction and powered netlist it reuses)."""
    lay = BUILD / variant / "lvs" / "ext" / f"{TOP}.ext.spice"
    good = BUILD / variant / "lvs" / f"{TOP}.pwr.v"
    if not lay.exists() or not good.exists():
        raise FlowError(f"run lvs for {variant} before the planted-fault LVS")
    work = BUILD / variant / "lvs_fault"
    work.mkdir(parents=True, exist_ok=True)
    text, what = plant_lvs_fault(good.read_text(), cell, pin)
    bad = work / f"{TOP}.fault.pwr.v"
    bad.write_text(text)
    res = netgen_lvs(lay, bad, work)
    out = {"variant": variant, "fault": what, **res}
    write_json(result_path("lvs_fault", variant), out)
    log(f"lvs fault {variant}: {what}: {'MATCH (not caught!)' if res['match'] else 'caught'} ({res['verdict']})")
    return out


# ---------------------------------------------------------------- DRC
def drc(variant: str, gds: Path | None = None, tag: str = "drc") -> dict:
    """Magic DRC, full style, hierarchical and flattened; all must be 0."""
    require_tools("magic")
    gds = gds or final_gds(variant)
    work = BUILD / variant / tag
    shutil.rmtree(work, ignore_errors=True)
    log(f"{tag} {variant}: Magic drc(full) on {gds.name}")
    r = run(magic_cmd("magic_drc.tcl"), work, work / "magic_drc.log", env={"GDS": str(gds), "TOP": TOP})
    txt = Path(r["log"]).read_text()
    counts = {k: int(n) for k, n in re.findall(r"^DRC_COUNT (\w+) (\d+)", txt, re.M)}
    if set(counts) != {"hier", "flat"}:
        raise FlowError(f"magic DRC did not finish (rc {r['rc']}), see {r['log']}")
    rules = {}
    for k, n, why in re.findall(r"^DRC_WHY (\w+) (\d+) (.*)$", txt, re.M):
        rules[f"{k}: {why}"] = int(n)
    out = {"variant": variant, "gds": str(gds), "count_hier": counts["hier"], "count_flat": counts["flat"],
           "rules": rules, "rc": r["rc"], "clean": r["rc"] == 0 and not any(counts.values()),
           "wall_s": r["wall_s"], "cpu_s": r["cpu_s"]}
    write_json(result_path(tag, variant), out)
    log(f"{tag} {variant}: {counts['hier']} errors hierarchical, {counts['flat']} flat")
    return out


# ---------------------------------------------------------------- PEX + ngspice
def pex_gds(gds: Path, top: str, work: Path, parasitics: str = "rc") -> dict:
    """Magic flat extraction of any GDS by the project's one extraction script
    (verify.magic_extract, scripts/magic/extract.tcl): the reference blocks, the
    macro and every cell go through it.  parasitics: rc (every capacitance once,
    with the extresist R network, for transients) or c (capacitance only, for DC
    leakage: a DC operating point cannot resolve pA supply currents through the
    milliohm resistors of the R network)."""
    import time
    from .verify import magic_extract
    require_tools("magic")
    if parasitics not in ("rc", "c"):
        raise FlowError(f"parasitics must be rc or c, not {parasitics!r}")
    shutil.rmtree(work, ignore_errors=True)
    t0, c0 = time.time(), time.process_time()
    try:
        out = magic_extract(Path(gds).resolve(), top, work, parasitics)
    except Exception as e:
        raise FlowError(f"magic {parasitics} extraction of {top} failed: {e}") from None
    lines = out.read_text().splitlines()
    count = {k: sum(1 for ln in lines if ln[:1].upper() == k) for k in "RCX"}
    if not count["X"] or not count["C"] or (parasitics == "rc" and not count["R"]):
        raise FlowError(f"{out} has {count['R']} resistors, {count['C']} capacitors and {count['X']} "
                        f"devices: no {parasitics.upper()} extraction")
    return {"netlist": str(out), "resistors": count["R"], "capacitors": count["C"], "fets": count["X"],
            "wall_s": round(time.time() - t0, 2), "cpu_s": round(time.process_time() - c0, 2)}


def pex(variant: str) -> dict:
    """R+C extraction (transients) and the C-only one (DC leakage)."""
    gds = final_gds(variant)
    log(f"pex {variant}: Magic flat rc extraction (each capacitance once, extresist R network), and C only")
    res = {"variant": variant, **pex_gds(gds, TOP, BUILD / variant / "pex")}
    res["c_only"] = pex_gds(gds, TOP, BUILD / variant / "pex_c", "c")
    write_json(result_path("pex", variant), res)
    log(f"pex {variant}: {res['resistors']} R, {res['capacitors']} C, {res['fets']} FETs")
    return res


def pex_netlist(variant: str, parasitics: str = "rc") -> Path:
    return BUILD / variant / ("pex" if parasitics == "rc" else "pex_c") / f"{TOP}.{parasitics}.spice"


def sim(variant: str, corner: str, n_random: int | None = None,
        netlist: Path | None = None, tag: str = "sim") -> dict:
    """Extracted R+C netlist in ngspice vs iverilog on rtl/rca.v, on the
    comparison bench (itsy_slice.compare.bench) with the shared vectors.
    `netlist`/`tag` let a test simulate a damaged copy under another name."""
    from .compare import bench, designs
    from .compare.vectors import carry_chain_vectors, sim_vectors
    if corner not in bench.PERIOD:
        raise FlowError(f"unknown corner {corner!r}; expected one of {list(bench.PERIOD)}")
    require_tools("ngspice", "iverilog", "vvp", "yosys")
    n_random = default_random() if n_random is None else n_random
    d = designs.reference_design(variant, netlist=netlist)
    vectors = sim_vectors(n_random, WIDTH)
    n_chain = len(carry_chain_vectors(WIDTH))
    try:
        r = bench.transient(d, corner, vectors, BUILD / variant / f"{tag}_{corner}",
                            energy_from=n_chain if n_random else None, log=log)
    except bench.BenchError as e:
        raise FlowError(str(e)) from None
    out = {"variant": variant, "random_vectors": n_random, "carry_chain_vectors": n_chain, **r}
    write_json(result_path(tag, variant, corner), out)
    return out



def default_random() -> int:
    val = os.environ.get("ITSY_REFERENCE_RANDOM", str(DEFAULT_RANDOM))
    if not val.isdigit():
        raise FlowError(f"ITSY_REFERENCE_RANDOM={val!r} is not a vector count")
    return int(val)


# ---------------------------------------------------------------- all
def run_all(variants=VARIANTS, corners=CI_CORNERS, n_random=None) -> dict:
    """Build from scratch, then LVS/DRC/area/PEX and the ngspice runs, each
    independent job in parallel. Returns every step's result."""
    import resource
    require_tools("make", "yosys", "openroad", "klayout", "magic", "netgen", "ngspice", "iverilog", "vvp")
    pdk_root(), flow_home()
    t0, cpu0 = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    out = {"build": build(variants)}
    t_build = time.monotonic() - t0
    with ThreadPoolExecutor(jobs()) as pool:
        futs = {(step, v): pool.submit(fn, v) for v in variants
                for step, fn in (("lvs", lvs), ("drc", drc), ("area", area), ("pex", pex))}
        for (step, v), f in futs.items():
            out.setdefault(step, {})[v] = f.result()
        sims = {(v, c): pool.submit(sim, v, c, n_random) for v in variants for c in corners}
        out["sim"] = {f"{v}_{c}": f.result() for (v, c), f in sims.items()}
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    ok = (all(r["match"] for r in out["lvs"].values()) and all(r["clean"] for r in out["drc"].values())
          and all(r["pass"] for r in out["sim"].values()))
    summary = {"pass": ok, "wall_s": round(time.monotonic() - t0, 1), "build_wall_s": round(t_build, 1),
               "cpu_s": round(cpu1.ru_utime + cpu1.ru_stime - cpu0.ru_utime - cpu0.ru_stime, 1),
               "jobs": jobs(),
               "area": {v: {k: r[k] for k in ("core_um2", "design_area_um2", "logic_cells",
                                              "logic_cell_area_um2")} for v, r in out["area"].items()},
               "worst_delay_ns": {k: r["worst_delay_ns"] for k, r in out["sim"].items()},
               "vectors": {k: r["vectors"] for k, r in out["sim"].items()}}
    write_json(RESULTS / "summary.json", summary)
    log(f"all: {'PASS' if ok else 'FAIL'} in {summary['wall_s']} s wall, {summary['cpu_s']} s CPU")
    out["summary"] = summary
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m itsy_slice.reference", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("step", choices=["build", "lvs", "drc", "pex", "area", "sim", "all"])
    ap.add_argument("--variant", action="append", choices=VARIANTS, help="default: both")
    ap.add_argument("--corner", action="append", choices=["tt", "ss", "ff"], help="default: tt and ss")
    ap.add_argument("--random", type=int, default=None,
                    help=f"random vectors per sim (default $ITSY_REFERENCE_RANDOM or {DEFAULT_RANDOM})")
    ap.add_argument("--cores", type=int, default=None, help="ORFS NUM_CORES per variant (default: $ITSY_JOBS or nproc, / variants)")
    a = ap.parse_args(argv)
    variants = a.variant or list(VARIANTS)
    corners = a.corner or list(CI_CORNERS)
    try:
        if a.step == "build":
            build(variants, a.cores)
            return 0
        if a.step == "all":
            return 0 if run_all(variants, corners, a.random)["summary"]["pass"] else 1
        todo = ([(sim, (v, c, a.random)) for v in variants for c in corners] if a.step == "sim"
                else [({"lvs": lvs, "drc": drc, "pex": pex, "area": area}[a.step], (v,)) for v in variants])
        with ThreadPoolExecutor(min(len(todo), jobs())) as pool:
            res = [f.result() for f in [pool.submit(fn, *args) for fn, args in todo]]
        good = {"lvs": lambda r: r["match"], "drc": lambda r: r["clean"],
                "sim": lambda r: r["pass"]}.get(a.step, lambda r: True)
        return 0 if all(good(r) for r in res) else 1
    except (ToolMissing, FlowError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
