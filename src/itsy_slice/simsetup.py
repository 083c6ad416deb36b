"""The ngspice setup of every bench, stated once.

What changes a figure besides the circuit: the model library and its section, the
supply and temperature of each corner, the .options of the run (gmin, solver,
integration tolerances) and which init file ngspice reads. All of it is here;
every bench writes its deck lines with deck_lines() (or its two parts, lib_line()
and setup_lines()) and starts ngspice with batch_command():

    .lib "<kit>/libs.tech/combined/sky130.lib.spice" <section>   first line after the title
    .include ...                                                   the bench's netlists
    .options <words of the purpose>                                then these two
    .temp <corner temperature>

Purposes (PURPOSES below, each with the reason for its values and the benches that use
it; docs/characterisation.md "Simulator setup" lists them and a test compares that list
with this module): default, nldm, klu, macro_delay. Every one has gmin 1e-15 and the
corner's .temp (the off-current deck and the tap/fill DC check ran at ngspice's default
gmin and 27 C before issue 24; they were aligned when every record was re-measured).

Every run folder gets a .spiceinit holding `set num_threads=1`: one OpenMP thread per
ngspice run (ngspice is built with OpenMP and would start several; the project runs
many ngspice processes side by side), and since ngspice reads the .spiceinit of its
working folder instead of the one in $HOME, no user's ~/.spiceinit changes a run.

Below characterize/ (which re-exports the corners) so that a bench sharing no code with the
characteriser (secondbench/) states its run by the same setup. Imports only verify.tools.
"""
from __future__ import annotations

import os
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path



class SimSetupError(ValueError):
    """An unknown corner or purpose."""

# -- corners: model section, supply, temperature -------------------------------------------

MODEL_LIB = ("libs.tech", "combined", "sky130.lib.spice")   # below $PDK_ROOT/sky130A


@dataclass(frozen=True)
class Corner:
    name: str
    model: str      # section of libs.tech/combined/sky130.lib.spice
    vdd: float
    temp: float     # C, the deck's .temp


CORNERS = {
    "tt": Corner("tt", "tt", 1.80, 25.0),
    "ss": Corner("ss", "ss", 1.60, 100.0),
    "ff": Corner("ff", "ff", 1.95, -40.0),
}


def get_corner(corner: str | Corner) -> Corner:
    if isinstance(corner, Corner):
        return corner
    if corner not in CORNERS:
        raise SimSetupError(f"unknown corner {corner!r}; known: {sorted(CORNERS)}")
    return CORNERS[corner]


def model_lib() -> str:
    """The kit's combined model library (must exist: NoKit otherwise)."""
    from .verify.tools import kit_file
    return str(kit_file(*MODEL_LIB))


# -- options -------------------------------------------------------------------------------

# gmin: ngspice's default 1e-12 S sits in parallel with every device junction, and at 1.8 V
# that is ~1.8 pA per junction: as much as or more than a small cell's whole leakage. Measured
# on the paper's bench (kit schematic inv_1, nand2_1, xor2_1, DC point per input vector): at the
# default gmin the leakage of one vector reads 1.4x to 134x higher (tt/ss/ff), the cell's mean 1.9x
# to 6.2x; the issue that asked for this module reports 2x to 400x on our own cells. 1e-15 S
# leaves ~2 fA per junction.
GMIN = "1e-15"

# ngspice's values where a purpose does not set them (ngspice manual, .options): what a deck
# without the option runs with (docs/characterisation.md states them; a test compares).
NGSPICE_DEFAULTS = {"gmin": "1e-12", "reltol": "1e-3", "abstol": "1e-12", "trtol": "7",
                    "solver": "sparse (ngspice's own)", "temp": "27"}


@dataclass(frozen=True)
class Purpose:
    options: str          # words of the .options line (the corner's .temp line always follows)
    used_by: str          # the benches that run with it


PURPOSES = {
    # DC points and transients at ngspice's tolerances, the leakage-accurate gmin only.
    "default": Purpose(f"gmin={GMIN}",
                       "characterize/bench.py (paper's bench), slices/bench.py (sleep bench, leakage states), "
                       "slices/signoff.py (header and clamp DC tests), compare/bench.py leakage (Sparse solver), "
                       "characterize/compare.py device_leakage (off current per um), signoff.py tap/fill DC check"),
    # trtol 1 (default 7): tighter truncation-error control, so the time step shrinks on the fast
    # edges and stays long elsewhere; with nldm.NldmSetup's 25 ps largest step and 10 ps grid after
    # each input step it gave nand2_1's delays within 1 % (4 % below 15 ps) and transitions within
    # 5 % of a 2 ps-step run, in 11 s (a plain 10 ps limit: 7 % in 15 s).
    "nldm": Purpose(f"gmin={GMIN} trtol=1", "characterize/nldm.py (Liberty tables, its DC leakage points), "
                    "pathcheck/sim.py (the routed chains and the per-cell energy benches)"),
    # KLU: ngspice's KLU sparse solver, for the large flat R+C extractions (macro, comparison adders).
    # At ngspice's default tolerances: the macro's function run (random and sleep vectors, read when
    # settled), the comparison's transients, and the macro delay check's 5 ps reference run.
    # Not for the comparison's DC leakage: there KLU returned an operating point that breaks KCL
    # (compare/bench.kcl_check), so that run uses ngspice's own Sparse solver ("default").
    "klu": Purpose(f"gmin={GMIN} klu",
                   "macro/bench.py function run, macro/signoff.py step check reference, compare/bench.py transient"),
    # reltol 1e-4 (default 1e-3) and trtol 1 (default 7) with a 1 ns largest step: on the 8-bit
    # macro's ripple segments (tt) ci->co came within 0.1 % of a 5 ps largest step at the default
    # tolerances, in under a third of its time (macro/signoff.step_check, in the macro report).
    # The second bench (secondbench/, shares no code with characterize/): its .meas crossings are
    # linear between time points, so it needs small steps on its fast edges. reltol 1e-4 and
    # trtol 1 with a 10 ps largest step (deck.TMAX_PS): nand2_1 at tt within 1.3 % of a 2 ps-step
    # run on every entry (2 ps alone: 2.5x the time; 20 ps at reltol 1e-3: 3.4 % on a 54 ps edge).
    "second_bench": Purpose(f"gmin={GMIN} trtol=1 reltol=1e-4",
                            "secondbench/deck.py (every Liberty entry re-measured)"),
    "macro_delay": Purpose(f"gmin={GMIN} klu reltol=1e-4 trtol=1", "macro/bench.py delay run"),
}


def _purpose(purpose: str) -> Purpose:
    if purpose not in PURPOSES:
        raise SimSetupError(f"unknown simulator purpose {purpose!r}; known: {sorted(PURPOSES)}")
    return PURPOSES[purpose]


def lib_line(corner: str | Corner) -> str:
    c = get_corner(corner)
    return f'.lib "{model_lib()}" {c.model}'


def options_line(purpose: str) -> str:
    return f".options {_purpose(purpose).options}"


def temp_line(corner: str | Corner) -> str:
    return f".temp {get_corner(corner).temp:g}"


def setup_lines(corner: str | Corner, purpose: str) -> list[str]:
    """The lines that follow the bench's .include lines: .options of the purpose, .temp of the corner."""
    return [options_line(purpose), temp_line(corner)]


def deck_lines(corner: str | Corner, purpose: str) -> list[str]:
    """Every simulator-setup line of a deck: .lib, then .options and .temp (the bench puts its
    .include lines between the first and the rest)."""
    return [lib_line(corner)] + setup_lines(corner, purpose)


# -- the checker ---------------------------------------------------------------------------

_DIRECTIVE = re.compile(r"^\s*\.(lib|options?|opt|temp)\b", re.I)
_CONTROL_OPTION = re.compile(r"^\s*(option|options|set\s+num_threads)\b", re.I)


def check_deck(text: str, corner: str | Corner, purpose: str) -> list[str]:
    """Problems of a deck's simulator setup against what this module states for (corner,
    purpose): every .lib / .options / .temp line must be exactly the stated one, once, and the
    .control block must set no option. Empty list: the deck is as stated."""
    want = {"lib": [lib_line(corner)], "options": [], "temp": []}
    for line in setup_lines(corner, purpose):
        want["options" if line.startswith(".options") else "temp"].append(line)
    got = {"lib": [], "options": [], "temp": []}
    control, problems = False, []
    for raw in text.splitlines():
        line = raw.strip()
        low = line.lower()
        if low.startswith(".control"):
            control = True
            continue
        if low.startswith(".endc"):
            control = False
            continue
        if control:
            if _CONTROL_OPTION.match(line):
                problems.append(f"the .control block sets an option: {line!r}")
            continue
        m = _DIRECTIVE.match(line)
        if m:
            kind = m.group(1).lower()
            got["options" if kind.startswith("opt") else kind].append(line)
    for kind in ("lib", "options", "temp"):
        if got[kind] == want[kind]:
            continue
        if kind == "options" and len(got[kind]) == len(want[kind]) == 1:
            g, w = got[kind][0].split()[1:], want[kind][0].split()[1:]
            problems.append(f".options (purpose {purpose}): {got[kind][0]!r}, stated {want[kind][0]!r}"
                            f" (missing {[x for x in w if x not in g]}, not stated {[x for x in g if x not in w]})")
        else:
            problems.append(f".{kind} (purpose {purpose}, corner {get_corner(corner).name}): deck has "
                            f"{got[kind] or 'none'}, stated {want[kind] or 'none'}")
    return problems


# -- running ngspice -----------------------------------------------------------------------

SPICEINIT = "set num_threads=1\n"


def write_spiceinit(workdir: str | os.PathLike) -> Path:
    """The run folder's .spiceinit (see the module doc), written atomically."""
    path = Path(workdir) / ".spiceinit"
    fd, tmp = tempfile.mkstemp(dir=str(workdir), prefix=".tmp_spiceinit_")
    with os.fdopen(fd, "w") as f:
        f.write(SPICEINIT)
    os.replace(tmp, path)
    return path


def batch_command(deck: str | os.PathLike, workdir: str | os.PathLike) -> list[str]:
    """argv of one ngspice batch run of `deck` in `workdir` (run it with cwd=workdir); writes the
    folder's .spiceinit first. Every place of the project that runs ngspice goes through here."""
    write_spiceinit(workdir)
    return ["ngspice", "-b", str(deck)]


# -- where the setup is stated to readers --------------------------------------------------

def liberty_lines(corner: str | Corner, purpose: str = "nldm") -> list[str]:
    """Lines of the Liberty header comment that state the simulator setup of `corner`."""
    c = get_corner(corner)
    return [f"   {'/'.join(MODEL_LIB)}, {c.vdd:.2f} V, {c.temp:g} C. ngspice: {options_line(purpose)}, "
            f"{temp_line(c)},",
            f"   one thread per run (itsy_slice.simsetup, purpose {purpose})."]


def doc_table() -> list[str]:
    """The table of docs/characterisation.md's "Simulator setup" section (a test compares them)."""
    rows = ["| purpose | deck lines after the includes | used by |", "|---|---|---|"]
    for name, p in PURPOSES.items():
        rows.append(f"| {name} | `.options {p.options}`, `.temp` of the corner | {p.used_by} |")
    return rows
