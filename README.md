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
| `slice` | the full-adder bit slice (even and odd), its sleep cells, a stack of three | `build/slice/`; views in `lib/itsy_slice/` |
| `macro` | the ripple-carry macro at N = 4, 8, 16 (8 is the default) with a PNG | `build/macro/`; 8-bit views in `lib/itsy_macro/` |
| `primitives` | the primitive sweep (all device types, W 0.42..5 um, 1/2/4 fingers, via stacks, taps) and a PNG of each | `build/primitives/` |
| `reports` | cell area beside the kit; SDPL gates; our gates beside the kit (`gates.md`); the slice beside fa_1 (`slice.md`) | `reports/` |
| `datasheets` | one page per cell, the slice and its sleep cells | `reports/datasheets/` |

Longer runs, not part of `make`: `make compare` (both reference blocks rebuilt by ORFS, the macro and
the references by the same bench at tt/ss/ff: `reports/comparison.md`; about 1 h on 2 jobs),
`make characterize` (Liberty of every row cell at tt/ss/ff from its extraction into
`lib/itsy_sc/liberty/`; about 4 CPU-hours), `make sweep` (the sizing sweep, `reports/sweeps/`).
The reports read the committed measurement records; CI checks those records against fresh runs
(a re-simulated arc per cell, the slice and macro benches).

Nothing generated is committed except the small views in `lib/`, the measurement records and the short
reports in `reports/`; GDS, extractions and simulation files stay in `build/` (git-ignored).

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

- **Characterisation** (`tests/test_ourlib.py`): the 12/56 transition counts, the committed Liberty
  equal to the one regenerated from the committed records, OpenSTA reads every file without warnings,
  one arc per cell re-simulated at a random table point within 10 %; planted: a Liberty copy with its
  delays halved fails.
- **Full-adder slice and sleep cells** (`tests/test_slice.py`): the invariant checker on the slice and
  three stacked slices; pitch, carry/SLEEP layers and positions, taps, each checked on the drawn GDS;
  DRC (Magic full, both KLayout decks) of the slice alone and of three stacked; LVS; device rules;
  ngspice on the rc extraction at tt and ss against the Verilog model (8 vectors, 56 transitions);
  clamp and wake-up times and sleep leakage for every vector. Planted: header gate tied on (sleep-leakage
  bound), pitch, carry moved, SLEEP on a supply strap, no taps, a stack without mirroring, a narrow nfet,
  a non-lvt logic pfet, a clamp contact removed, an SDPL output used as carry.
- **Macro** (`tests/test_macro.py`): N = 4, 8, 16 DRC and LVS; N = 8 extracted with parasitics against
  the model at tt and ss (carry-chain cases and 200 seeded random vectors), worst delays; invariant
  checker; layout invariants. Planted: two router tracks shorted, a via removed, an SDPL output rewired
  onto a source input. Channel router: `tests/test_channel.py` (held-out cases in `tests/cases/channel/`).
- **Block** (`tests/test_block.py`): SDPL-aware synthesis and repair of `rtl/rca.v` and `rtl/cmp.v`; a
  block with every row cell placed and routed by OpenROAD; its merged GDS clean in Magic and KLayout,
  LVS against the routed netlist; OpenSTA at tt and ss with our Liberty. Planted: an LVS rewiring, an
  SDPL rewiring, a diagonal hvtp corner.
- **Reference and comparison** (`tests/test_reference.py`, `tests/test_compare.py`): both ORFS blocks
  (with and without fa_1) DRC/LVS clean, proved equal to `rtl/rca.v`, extracted and simulated at tt and
  ss against the model; the sleep-leakage assertion of the comparison catches a header tied on.

At the end of the run pytest prints a one-screen summary: cells x checks, and every planted fault with
whether it was caught. Measured: `.ci/run` (= `make test`) on a clean clone, pinned to 2 cores
(`taskset -c 0,1`), took 28.2 min wall on an otherwise idle machine and 30.5 min while `make compare`
ran on its other cores (511 tests, 23 min of them pytest); the slowest items are the ORFS reference builds (6 min) and the
extracted macro and slice transients against their models (2-4.5 min each).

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

Built and signed off in CI: the foundation, the static CMOS row cells, the ten SDPL gates, the
characterisation (Liberty at tt/ss/ff, gates beside the kit, datasheets), the full-adder slice with
its sleep cells, the channel router and the N-bit macro, the row cells in an OpenROAD block with
SDPL-aware synthesis, and the comparison with the reference on sky130_fd_sc_hd (`reports/comparison.md`).
Measured result, stated plainly: in SKY130 the SDPL slice loses to the kit on area, active leakage and
energy (the lvt pfet leaks about 1000x the hvt one at L = 0.35 um; lvt and hvt devices cannot share a
diffusion); its sleep mode brings the leakage back to about the kit's. See `reports/gates.md`,
`reports/slice.md`, `reports/comparison.md`.
