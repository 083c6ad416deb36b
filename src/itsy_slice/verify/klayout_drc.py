"""KLayout DRC with both kit decks.

1) sky130A_mr.drc: every rule group is off unless switched on, so it runs with
   feol=1 beol=1 offgrid=1.
2) sky130A.lydrc: has FEOL = false hard-coded (so poly.8, licon.*, difftap.* ...
   would never run) and checks the file's top cell.  A copy with FEOL switched
   on and the source restricted to the requested cell is written in workdir.
   Both edits tighten the check; nothing is waived.
Violations of both decks are reported, rule names prefixed "mr:" / "lydrc:".
"""
from __future__ import annotations

import os
from pathlib import Path

import klayout.db as kdb   # noqa: F401  (binds DBox etc. for the rdb values)
import klayout.rdb as rdb

from .tools import (DrcReport, ToolFailed, input_file, kit_file, log_tail, make_workdir,
                    remove_stale, require_tool, safe_name, start_tool, wait_tool)

MR_DECK = ("libs.tech", "klayout", "drc", "sky130A_mr.drc")
LYDRC_DECK = ("libs.tech", "klayout", "drc", "sky130A.lydrc")
# exact kit lines the lydrc copy changes, and what they become
LYDRC_EDITS = {
    "FEOL    = false # front-end-of-line checks":
        "FEOL    = true # front-end-of-line checks (switched on by itsy_slice.verify)",
    "  source($input)":
        "  source($input, $top_cell)",
}
THREADS = max(1, min(4, os.cpu_count() or 1))


def lydrc_with_feol(workdir: Path) -> Path:
    """Copy of the kit's sky130A.lydrc with FEOL on, written in workdir."""
    text = kit_file(*LYDRC_DECK).read_text()
    lines = text.split("\n")
    for old, new in LYDRC_EDITS.items():
        hits = [i for i, line in enumerate(lines) if line.rstrip() == old]
        if len(hits) != 1:
            raise ToolFailed(f"kit deck {'/'.join(LYDRC_DECK)} changed: expected the line "
                             f"{old!r} once, found it {len(hits)} times; update LYDRC_EDITS")
        lines[hits[0]] = new
    out = workdir / "sky130A_feol.lydrc"
    tmp = workdir / f"sky130A_feol.lydrc.{os.getpid()}.tmp"
    tmp.write_text("\n".join(lines))
    tmp.replace(out)
    return out


def check_cell(gds: Path, cell: str) -> None:
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as exc:
        raise ValueError(f"cannot read GDS {gds}: {exc}") from None
    if not layout.has_cell(cell):
        raise ValueError(f"cell {cell} not found in {gds}")


def _value_bbox(value) -> tuple[float, float, float, float] | None:
    for is_kind, get in (("is_edge_pair", "edge_pair"), ("is_polygon", "polygon"), ("is_box", "box"),
                         ("is_edge", "edge"), ("is_path", "path")):
        if getattr(value, is_kind)():
            return getattr(value, get)().bbox()
    if value.is_text():
        return kdb.DBox(value.text().position(), value.text().position())
    return None


def read_lyrdb(path: Path, prefix: str) -> tuple[list, dict[str, str], int]:
    """(violations, rule->description, number of rule categories) of a lyrdb.

    Locations are in um, mapped into the top cell through the first instance
    when KLayout reports an item inside a subcell.
    """
    db = rdb.ReportDatabase("")
    db.load(str(path))
    rules = {}
    ncat = 0
    for cat in db.each_category():
        ncat += 1
        rules[prefix + cat.name().strip("'\"")] = cat.description
    violations = []
    for item in db.each_item():
        name = prefix + db.category_by_id(item.category_id()).name().strip("'\"")
        rcell = db.cell_by_id(item.cell_id())
        refs = list(rcell.each_reference()) if rcell is not None else []
        trans = refs[0].trans if refs else kdb.DCplxTrans()
        box = kdb.DBox()
        for value in item.each_value():
            b = _value_bbox(value)
            if b is not None:
                box += b
        box = trans * box if not box.empty() else kdb.DBox(0, 0, 0, 0)
        violations.append((name, (round(box.left, 4), round(box.bottom, 4),
                                  round(box.right, 4), round(box.top, 4))))
    return violations, rules, ncat


def klayout_drc(gds: Path, cell: str, workdir: Path) -> DrcReport:
    """Both kit KLayout decks on `cell`; a crash raises ToolFailed, never passes."""
    exe = require_tool("klayout")
    mr_deck = kit_file(*MR_DECK)
    gds = input_file(gds, "GDS file")
    check_cell(gds, cell)
    workdir = make_workdir(workdir)
    ly_deck = lydrc_with_feol(workdir)
    name = safe_name(cell)
    runs = {
        "mr:": (mr_deck, ["-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", f"thr={THREADS}"]),
        "lydrc:": (ly_deck, []),
    }
    # both decks run at once; each writes its own report and log
    procs = {}
    for prefix, (deck, extra) in runs.items():
        tag = prefix.rstrip(":")
        report = workdir / f"{name}.{tag}.lyrdb"
        log = workdir / f"klayout_drc_{name}.{tag}.log"
        remove_stale(report)
        argv = [exe, "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"top_cell={cell}",
                "-rd", f"report={report}", *extra]
        procs[prefix] = (start_tool(argv, workdir, log), report, log)
    violations, rules = [], {}
    for prefix, (proc, report, log) in procs.items():
        rc = wait_tool(proc, log)
        if rc != 0 or not report.is_file():
            raise ToolFailed(f"klayout {prefix.rstrip(':')} deck crashed on {cell} (rc {rc}, "
                             f"report {'present' if report.is_file() else 'missing'}), see {log}:\n"
                             f"{log_tail(log)}")
        v, r, ncat = read_lyrdb(report, prefix)
        if ncat == 0:   # a deck that defined no rule has checked nothing
            raise ToolFailed(f"klayout {prefix.rstrip(':')} deck ran no rule on {cell}, see {log}")
        violations += v
        rules.update(r)
    logs = procs["mr:"][2]
    return DrcReport("klayout", len(violations), violations, logs, rules)
