# itsy-slice

    make            # install the Python packages, build every cell, its views, pictures and reports
    make test       # rebuild every cell from source and sign the library off (what CI runs)

itsy-slice is a Python package built on gdstk that draws SKY130 (sky130A) cells from a
design-rule table: device primitives, static CMOS row cells, and (in progress) single-rail
dual-threshold pass-transistor (SDPL) gates, a pitch-matched full-adder bit slice and an
N-bit ripple-carry macro joined by its own channel router. The specification is
`../shared/MISSION.md`; design notes are in `docs/`.

## What `make` builds

| target | what | where |
|---|---|---|
| `lib` | every row cell from its description: GDS, PNG, `.nets.json` | `build/cells/<cell>/` |
| | LEF, Verilog model with specify, CDL, `roles.json` (committed) | `lib/itsy_sc/` |
| `primitives` | the primitive sweep (all device types, W 0.42..5 um, 1/2/4 fingers, via stacks, taps) and a PNG of each | `build/primitives/` |
| `reports` | cell area beside the kit; SDPL gates' transistors, area, swing | `reports/cells.md`, `reports/sdpl_gates.md` |

Nothing generated is committed except the small views in `lib/` and the short reports in
`reports/`; GDS, pictures, extractions and simulation files stay in `build/` (git-ignored).

## What `make test` checks

Every check is a pytest test that can fail; a missing tool fails with its name (never a skip).

- **Foundation** (`tests/test_primitives.py`, `test_verify_chain.py`): the primitive sweep is clean in
  Magic DRC (full style) and both kit KLayout decks; each FET primitive passes netgen LVS against a
  hand-written schematic (`tests/cases/primitives/`); bad W/L/device/fingers raise a ValueError naming
  device, parameter, value and rule, and nothing is written; a rule changed in a copy of the table moves
  the geometry by exactly that much; a spacing cut fails both DRC decks, a removed source contact fails LVS.
- **Row cells** (`tests/test_cells.py`): each cell between tap cells, an abutment array (every cell
  beside every cell, N and FS rows) and three stacked rows N/FS/N (cells above and below other cells
  across both rails) are clean in Magic full DRC and both KLayout decks; every signal pin can take a
  via from a block router (met1 kept clear around it); LVS against the CDL
  written from the description (match uniquely, no property errors); ngspice on the Magic extraction with
  parasitics, at tt (1.80 V, 25 C) and ss (1.60 V, 100 C), gives the Verilog model's output (evaluated by
  iverilog) for every input vector and every ordered transition, within 10% of the rails; KLayout XOR of
  diff/tap/poly/li1/met1 finds no equal cell among the 446 kit cells; the LEF agrees with the GDS; the
  committed views equal the regenerated ones; tap and fill cells pass a stated DC test. Planted faults:
  a li1 spacing cut (both DRC decks), the only contact of the output node removed (LVS), the XOR2's inner
  node cut (LVS and simulation), and a row without taps (DC test).
- **SDPL gates** (the row-cell checks above cover them too; `tests/test_sdpl.py`): Verilog models equal the
  paper's truth tables; the device rules hold on the extraction (`devicerules.py`); roles exported.
  Planted faults: the inhibit gate's A and B swapped (LVS and simulation), a logic nfet at standard Vt
  (device-rule checker), an SDPL output on another SDPL gate's source input (invariant checker).
- **SDPL invariant checker** (`tests/test_invariant.py`), **paper measures** (`tests/test_measures.py`),
  **Liberty writer and re-simulated arc** (`tests/test_liberty.py`), **views** (`tests/test_views.py`).

At the end of the run pytest prints a one-screen summary: cells x checks, and every planted fault with
whether it was caught. Measured: `make test` on a clean clone, pinned to 2 cores (`taskset -c 0,1`)
on a machine busy with other jobs, took 33 min wall (311 tests at that commit); on 8 cores about 5 min.

## Row architecture

Row cells sit on the kit's `unithd` site (0.46 x 2.72 um, 8 tracks of 0.34 um) with met1 VPWR/VGND rails
(0.48 um) on the top and bottom edges, like the hd rows, so they can share rows with `sky130_fd_sc_hd`
cells. Signal pins are on li1. Row cells are tap-less; the library has its own tap cell
(`itsy_sc__tap_1`) and fill cells (`itsy_sc__fill_1`, `_2`). No standard-cell marker (areaid.sc) is drawn,
so every FET is at least 0.42 um wide. CMOS cells use nfet_01v8 and pfet_01v8_hvt. Cell names carry
the prefix `itsy_sc__`. See `docs/row_cells.md`.

## Packages the project uses, and why

| package | why |
|---|---|
| gdstk | drawing every cell (the generators write gdstk cells) |
| numpy | routing masks of the in-cell maze router; waveforms of the measurements |
| klayout (Python module) | XOR against the kit, LEF reading for the LEF-vs-GDS check, PNG pictures |
| matplotlib | plots in the reports and datasheets |
| liberty-parser | reading Liberty files back (re-simulated arc check) |
| pytest, pytest-xdist | the tests, run in parallel |

EDA tools used from the machine: Magic 8.3 (DRC full style, extraction), netgen 1.5 (LVS), KLayout 0.30
(the kit's DRC decks), ngspice 45 (with `libs.tech/combined/sky130.lib.spice`), Yosys (reading structural
Verilog as JSON), iverilog (evaluating Verilog models), OpenSTA, OpenROAD/ORFS (reference block).

## Status

Done: the foundation (tech table, primitives, sign-off chain), the static CMOS row cells with tap and
fill, and the ten SDPL gates (`docs/sdpl.md`). Built but not yet compared: the reference adder on
sky130_fd_sc_hd (`python -m itsy_slice.reference all`, ORFS; checked in CI against the RTL at tt and ss).
In progress: characterisation sweeps and Liberty for our cells, the full-adder slice and sleep cells, the
channel router and macro, the comparison. See the open issues.
