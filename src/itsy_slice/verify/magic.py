"""Magic full-style DRC and extraction, via scripts/magic/*.tcl."""
from __future__ import annotations

import re
from pathlib import Path

from .parasitics import GraftError, graft
from .shorts import BODY_JOINS, PortsShorted, port_shorts
from .tools import (DrcReport, ToolFailed, input_file, log_tail, magicrc, make_workdir,
                    remove_stale, require_tool, run_tool, safe_name, script)

EXTRACT_MODES = ("lvs", "c", "rc")
_RULE_ID = re.compile(r"\(([^()]+)\)\s*$")   # "... < 0.17um (li.3)" -> li.3


def _magic_argv(tcl: Path) -> list[str]:
    return [require_tool("magic"), "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(tcl)]


def rule_id(why: str) -> str:
    """Short rule name from a magic DRC message, or the whole message."""
    m = _RULE_ID.search(why)
    return m.group(1) if m else why.strip()


def parse_drc_log(text: str) -> tuple[int | None, list[tuple[str, tuple]], dict[str, str], str]:
    """(DRC_COUNT or None, violations, rule->message, DRC_ERROR text) from drc.tcl output."""
    count = None
    violations = []
    rules: dict[str, str] = {}
    error = ""
    for line in text.splitlines():
        if line.startswith("DRC_AT: "):
            why, *coords = line[len("DRC_AT: "):].rsplit(None, 4)
            box = tuple(float(v) for v in coords)
            violations.append((rule_id(why), box))
            rules[rule_id(why)] = why
        elif line.startswith("DRC_COUNT: "):
            count = int(line.split()[1])
        elif line.startswith("DRC_ERROR: "):
            error = line[len("DRC_ERROR: "):]
    return count, violations, rules, error


def magic_drc(gds: Path, cell: str, workdir: Path) -> DrcReport:
    """Magic DRC, style drc(full), of `cell` and everything below it."""
    argv = _magic_argv(script("magic", "drc.tcl"))
    gds = input_file(gds, "GDS file")
    workdir = make_workdir(workdir)
    log = workdir / f"magic_drc_{safe_name(cell)}.log"
    rc = run_tool(argv, workdir, log, {"GDS": str(gds), "CELL": cell})
    count, violations, rules, error = parse_drc_log(log.read_text(errors="replace"))
    if error:
        raise ValueError(f"magic DRC of {cell} in {gds}: {error}")
    if count is None:
        raise ToolFailed(f"magic DRC of {cell} gave no DRC_COUNT (rc {rc}), see {log}:\n{log_tail(log)}")
    if count != len(violations) or rc != min(count, 255):
        raise ToolFailed(f"magic DRC of {cell}: DRC_COUNT {count}, {len(violations)} boxes, "
                         f"exit code {rc} disagree, see {log}")
    return DrcReport("magic", count, violations, log, rules)


def magic_extract(gds: Path, cell: str, workdir: Path, mode: str = "lvs", allowed_joins=BODY_JOINS,
                  flatten: bool = True) -> Path:
    """Extract `cell` to SPICE: lvs (devices only), c (+caps, flat) or rc (+caps and R network, flat).

    Returns workdir/<cell>.<mode>.spice.  Mode rc is the C netlist with the
    extresist resistor network grafted in, each capacitance counted once
    (verify/parasitics.py); its two parts stay in workdir/rc_parts.
    Mode rc first extracts in lvs mode (into workdir/shorts) and raises PortsShorted,
    naming the ports, if two ports are one net (beyond `allowed_joins`): extresist
    crashes on such a cell, and a crash would tell nobody which ports.
    flatten=False (mode c only) extracts the cells as placed: only to measure what
    the flat copy changes.
    """
    if mode not in EXTRACT_MODES:
        raise ValueError(f"extraction mode must be one of {EXTRACT_MODES}, not {mode!r}")
    if not flatten and mode != "c":
        raise ValueError(f"flatten=False is for mode c only, not {mode!r}")
    if mode != "rc":
        return _run_extract(gds, cell, workdir, mode, {} if flatten else {"KEEP_HIERARCHY": "1"})
    _check_no_shorts(gds, cell, Path(workdir) / "shorts", allowed_joins)
    parts = Path(workdir) / "rc_parts"
    c_net = _run_extract(gds, cell, parts / "c", "c")
    raw = _run_extract(gds, cell, parts / "extresist", "rc")
    out = make_workdir(workdir) / f"{safe_name(cell)}.rc.spice"
    remove_stale(out)
    try:
        text = graft(c_net.read_text(), raw.read_text())
    except GraftError as e:
        raise ToolFailed(f"rc netlist of {cell}: {e} (parts in {parts})") from None
    tmp = out.with_suffix(".spice.tmp")
    tmp.write_text(text)
    tmp.replace(out)
    return out


def _run_extract(gds: Path, cell: str, workdir: Path, mode: str, env: dict | None = None) -> Path:
    """One run of scripts/magic/extract.tcl; workdir/<cell>.<mode>.spice, written whole or not at all."""
    argv = _magic_argv(script("magic", "extract.tcl"))
    gds = input_file(gds, "GDS file")
    workdir = make_workdir(workdir)
    name = safe_name(cell)
    out = workdir / f"{name}.{mode}.spice"
    tmp = workdir / f"{name}.{mode}.spice.tmp"
    log = workdir / f"magic_extract_{name}_{mode}.log"
    remove_stale(out, tmp)
    rc = run_tool(argv, workdir, log, {"GDS": str(gds), "CELL": cell, "MODE": mode, "OUT": str(tmp), **(env or {})})
    text = log.read_text(errors="replace")
    err = re.search(r"^EXTRACT_ERROR: (.*)$", text, re.M)
    if err:
        remove_stale(tmp)
        raise ValueError(f"magic extraction of {cell} in {gds}: {err.group(1)}")
    if rc != 0 or not tmp.is_file() or f".subckt {cell}" not in tmp.read_text(errors="replace"):
        remove_stale(tmp)
        raise ToolFailed(f"magic extraction of {cell} failed (rc {rc}), see {log}:\n{log_tail(log)}")
    tmp.replace(out)
    return out


def _check_no_shorts(gds: Path, cell: str, workdir: Path, allowed_joins) -> None:
    _run_extract(gds, cell, workdir, "lvs")
    errs = port_shorts(make_workdir(workdir) / f"{safe_name(cell)}.ext", cell, allowed_joins)
    if errs:
        raise PortsShorted("\n".join(f"{e}: rc extraction not attempted" for e in errs))
