# itsy-slice

    make            # install the Python packages, build every cell, its views, pictures and reports
    make test       # rebuild every cell from source and sign the library off (what CI runs)

`make` installs only the Python packages the project imports (listed in `pyproject.toml`) and runs the
package from this checkout (`PYTHONPATH=src`): nothing of itsy-slice is installed site-wide, so two clones
never build into each other. `$PDK_ROOT` must hold `sky130A`; without it every kit-dependent step and test
fails with a message that starts `nokit:` and names what it looked for.

The project's targets against the kit and the one list of figures not yet met are in
[`reports/targets.md`](reports/targets.md) (see "Targets" below); `make release` refuses while it has a row.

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
| `reports` | every net's rc capacitance against a C-only run (`parasitics.json`); cell area beside the kit; SDPL gates; our gates beside the kit (`gates.md`, `gates.json`); the slice beside fa_1 (`slice.md`, `slice.json`); the targets (`targets.md`) | `reports/` |
| `datasheets` | one page per cell, the slice and its sleep cells | `reports/datasheets/` |

Longer runs, not part of `make`: `make compare` (both reference blocks rebuilt by ORFS, the macro and
the references by the same bench at tt/ss/ff: `reports/comparison.md`; 39 min on 2 jobs),
`make characterize` (Liberty of every row cell at tt/ss/ff from its extraction into
`lib/itsy_sc/liberty/`; 25 min with 4 jobs; the slices' Liberty: `python -m itsy_slice.slices.liberty`),
`make secondbench` (every Liberty entry against the second bench: `reports/second_bench.md`; 11 min with
3 jobs), `make pathcheck` (`reports/pathcheck.md`), `make sweep` (the sizing sweep, `reports/sweeps/`).
The reports read the committed measurement records; CI checks those records against fresh runs
(the second bench on every Liberty cell and corner, a fixed-seed sample of every reported figure, the
slice and macro benches).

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
- **The kit on the same footing** (`tests/test_kit.py`): every kit cell a report compares with (inv_1,
  inv_2, nand2_1, nor2_1, xor2_1, and2_1, or2_1, and2b_1, or2b_1, nor3b_1, nand3b_1, a21boi_1, o21bai_1,
  fa_1) is copied out of the kit's GDS at run time and extracted by our own `scripts/magic/extract.tcl`;
  netgen LVS of each against the kit's SPICE matches; one committed kit figure is re-measured.
  Planted: pins swapped in the copy, hvt lost in the copy.
- **Checks that do not trust our generators** (each planted as damaged *generator output*, not a
  hand-edited file): LEF pin DIRECTION and USE of every row, sleep, slice and macro cell against its
  description (`tests/test_lef_pins.py`; planted: an input written as OUTPUT, a signal as POWER);
  every Liberty entry against a second bench (below); CMOS roles in the device-rule checker ("device X
  must be pfet_01v8_hvt"; `tests/test_devicerules_cmos.py`; planted: a generator without the hvtp layer);
  slice tap reach LU.2/LU.3 measured on the drawn GDS (`tests/test_tap_reach.py`; planted: a well tap
  not placed); shorted ports named before every rc extraction (`tests/test_short_check.py`; planted:
  two pins of a row cell bridged).
- **Each capacitance counted once** (`tests/test_parasitics.py`, `tests/test_extract_caps.py`;
  `docs/extraction.md`): every figure stands on one extraction (`scripts/magic/extract.tcl` through
  `verify.magic_extract`), its rc netlist Magic's C netlist with the extresist resistor network grafted in
  (Magic 8.3's extresist netlist counts every coupling capacitor twice). For every net of every row cell,
  sleep cell, slice, compared kit cell and the macro, the rc total capacitance equals an independent
  C-only extraction within 2 %; the macro's flat extraction agrees with a hierarchical one on every signal
  net; metal-only structures drawn by the project match hand formulas from the kit's Magic tech file within
  5 %. Planted: Magic's extresist netlist as it is, a dropped coupling capacitor, a doubled sidewall.
- **Simulator setup stated once** (`tests/test_simsetup.py`): model section, supply, temperature and
  `.options` (gmin 1e-15, solver, tolerances) per corner and purpose in `simsetup.py`; every
  bench's deck, the Liberty header and docs/characterisation.md are compared with it; every run folder gets
  a `.spiceinit` with `set num_threads=1`. Planted: gmin removed or changed, a wrong `.temp` or section.
- **Energy windows** (`tests/test_energy_window.py`): Liberty internal energy is integrated until every
  output is within 0.1 % of its DC level (sdpl_or2_1 at ss, 1.5 ns, 0.1666 pF against a 200 ns reference;
  planted: the old fixed window).
- **Every Liberty entry against a second bench** (`src/itsy_slice/secondbench/`, `tests/test_second_bench.py`,
  record `reports/second_bench.md`): a bench that imports nothing of `characterize/` (its own Liberty reading
  with liberty-parser, deck writer, ramp sources at the Liberty's slew thresholds and slew_derate, load
  capacitors, `.meas` in ngspice) simulates every cell of every committed Liberty file (15 row cells, the even
  and the odd slice; the sleep cells through the slice's SLEEP pin and states) at tt, ss and ff on its rc
  extraction: one point per arc, drawn with a fixed seed where cell_rise and cell_fall differ by more than 15 %
  (and so do the transitions, and both internal energies are at least 10 % of C·Vdd²/2), each case from its
  DC point: cell_rise/fall and rise/fall_transition within 5 %, rise/fall_power and every pin capacitance within
  10 %, every leakage `when` state and cell_leakage_power within 10 % or 1 pW, timing_sense read from the
  waveforms, timing_type, and the worst output transition at max_capacitance within 5 % of max_transition.
  Planted as *writer output* (the Liberty writer with one function wrapped, regenerated from the committed
  records): on every cell cell_rise/cell_fall exchanged, rise/fall_transition exchanged, one arc's timing_sense
  flipped, input capacitances 3x, `when` inverted; on nand2_1 and sdpl_inhibit_tg_1 also tables x2 and x0.5,
  rise_power x0.5, the ss tables written into the tt file, max_capacitance x2 and x0.5. Each must fail naming
  the entry.
- **Reported figures re-measured** (`src/itsy_slice/remeasure.py`, `tests/test_remeasure.py`): a fixed-seed
  sample of every record the unmet list reads is run again on the bench that wrote it, at tt, ss and ff, within
  2 %: of `reports/gates.json` a cell of ours and a kit cell per run (tt/ss/ff inv_1, tt FO4: worst delay, every
  input's delay, both energies, leakage, Ptot, area, one pin capacitance), of `reports/slice.json` the slice and
  fa_1 per corner (worst arc, every arc, energies, leakage, one vector's leakage, areas), of
  `reports/comparison.json` the CI-sized part of the macro's bench per corner (carry-chain delays, the worst,
  input slews, energy over the first 4 random changes and power at the first 4 leakage vectors, its `ci_sample`,
  written by `make compare`); measured: every figure within 0.0002 %, about 8 CPU minutes. What is too long for
  CI (the slice's FO4 and sleep runs, the comparison's 200-change energies, 256-vector leakages and reference
  blocks) is checked by the make target that writes the record: `make reports` and `make compare` refuse to write
  a record whose sample moved more than 2 % from the committed one (non-zero exit naming every figure; the
  committed record untouched, the new one in `build/remeasure/refused/`; `ITSY_ACCEPT_MOVED=<record>` writes it
  when the design changed on purpose). Every figure on every datasheet equals its record as formatted
  (`tests/test_datasheet_figures.py`: bench and NLDM records, slice.json, the committed LEF and CDL views, the
  sweep), and every worst figure of every committed record is the maximum over the arcs it holds
  (`tests/test_worst_figures.py`). Planted: a committed figure 3 % off, the make targets against a planted
  committed record (at 1.019/1.021/0.981/0.979), datasheets regenerated from a record with one figure moved,
  min written for max in each record.
- **Path check** (`tests/test_pathcheck.py`, `docs/pathcheck.md`): two chains through every logic row cell
  (S enters each SDPL gate through its source input, driven by a CMOS cell; G through A), checked by the
  invariant checker, placed and routed by OpenROAD with the block's recipe; ngspice of each cell's rc
  extraction joined by the OpenRCX SPEF against OpenSTA on the same SPEF at tt and ss: arrival and slew of
  every stage, rise and fall, and the worst path; `report_power` with the simulation's activity (VCD) against
  the simulated energy, for the chain and per cell on a bench inv_1 -> cell -> inv_1. The committed record
  (`reports/pathcheck.json`; the unmet list reads it: every stage within 10 %, each SDPL cell's energy gap
  within 15 %) must be what the fresh run finds. Planted: OpenSTA's min path and a Liberty copy with rise and
  fall confused (each fails where the real run passes), a Liberty without the source-input energy (an SDPL
  cell past 15 % that is within it with that energy), an SDPL output on a source input (invariant checker).
- **Hygiene** (`tests/test_nokit.py`, `tests/test_targets.py`): with `PDK_ROOT` unset or empty, kit lookups
  and a kit-dependent test fail saying `nokit` and the path; the targets file equals its records, CI
  prints its unmet rows last, `make release` refuses while it has rows; no test anywhere skips or xfails.

At the end of the run pytest prints a one-screen summary: cells x checks, every planted fault with
whether it was caught, and last the rows of `reports/targets.md` not yet met. Measured (record:
`reports/ci_time.json`): `.ci/run` (= `make test`) on a clean clone with an empty HOME, pinned to 2 cores
(`taskset -c 0,1 env CI=true bash .ci/run`, timed by the shell, machine otherwise idle), took 38.8 min wall
(1099 tests, 35.2 min of them pytest), under the 60 min limit but over the 30 min target (a row of the unmet
list); the slowest items are the second bench on the slices (2.7-4.2 min per slice and corner), the ORFS
reference builds (3.4 min), the extracted macro against its model (1.4-1.8 min per corner), the path check
(1.4-1.6 min per corner) and the slice's re-measured figures (1.4-1.6 min per corner).

## Targets: one list of figures not yet met

`src/itsy_slice/targets.py` states every target in one table; `reports/targets.md` (`make targets`, also
written by `make reports` and `make compare`) gives each row its condition, target, measured value from a
committed record (`reports/parasitics.json`, `gates.json`, `slice.json`, `comparison.json`, `ci_time.json`) and whether it is
met. Ratios are ours / kit with both sides Magic-extracted by the same script on the same bench, at tt and
ss, inv_1 drivers, FO1 inv_1 load:

| what | against | targets |
|---|---|---|
| every net of every cell, slice and the macro | an independent C-only extraction | rc total capacitance within 2 % |
| every CMOS row cell | kit cell of the same name | input pin capacitance <= 1.1x |
| every CMOS row cell | kit cell of the same name | delay, switching energy, area <= 1.0x |
| every SDPL gate | kit cell of the same function | delay <= 0.8x, switching energy <= 0.75x, area <= 1.0x |
| FA slice | fa_1 | worst delay, ci->co <= 0.8x, switching energy <= 0.8x, area <= 1.5x |
| 8-bit macro | the better reference block on each figure | worst delay <= 0.8x, energy per addition <= 0.75x, area <= 1.2x of its placed cell area, sleep leakage <= 0.1x of its active leakage |
| CI | | clean clone pinned to 2 cores <= 30 min |

A row whose record is missing counts as not met. CI prints the unmet rows after the planted-fault
summary at the end of every run; `make release` (tag `v<version>`) refuses while any row is unmet.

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
Measured result, stated plainly, with the kit extracted the same way as ours (tt, 1.80 V, 25 C, inv_1
drivers, one inv_1 load; every capacitance counted once, docs/extraction.md): our CMOS cells are near the
kit's in delay and switching energy (inv_1 0.91x / 0.93x, nand2_1 1.05x / 0.94x, xor2_1 1.11x / 0.90x) with
lighter inputs (0.76-0.91x) but are larger; the SDPL inhibit and dual gates beat their kit peers (and2b_1,
or2b_1) at 0.27-0.52x delay and 0.57-0.65x energy, with 1.8-2.1x heavier inputs; every SDPL gate leaks
170-1400x its peer (the lvt pfet leaks about 1000x the hvt one at L = 0.35 um) and is 1.3-2x its area (lvt
and hvt devices cannot share a diffusion). The FA slice's ci->co is 0.69x fa_1's, its worst arc 1.20x, its
switching energy 3.5x and its area 4.4x; its sleep mode brings the leakage back to about the kit's. Which
targets are met: `reports/targets.md`. Details: `reports/gates.md`, `reports/slice.md`,
`reports/comparison.md`.
