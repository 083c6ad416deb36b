# Characterisation: the paper's measures, the sizing sweep, Liberty, reports and datasheets

Source: `src/itsy_slice/characterize/`. Every number below comes from our own ngspice runs
(`libs.tech/combined/sky130.lib.spice`); every report states corner, supply, temperature, load and slew.

| corner | model section | Vdd | temperature |
|---|---|---|---|
| tt | tt | 1.80 V | 25 C |
| ss | ss | 1.60 V | 100 C |
| ff | ff | 1.95 V | -40 C |

## Simulator setup

Stated once in `src/itsy_slice/simsetup.py` (with the reason for each value); every bench
writes its `.lib`/`.options`/`.temp` lines from there and starts ngspice through it
(`tests/test_simsetup.py` checks each bench's deck, the Liberty header and this section against it).

- Models: `.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" <section>`, section, Vdd and
  `.temp` per corner as in the table above.
- gmin = 1e-15 S. At ngspice's default 1e-12 S the leakage reads too high: on the paper's bench the kit's
  inv_1, nand2_1 and xor2_1 leak 1.4x to 134x more per input vector (cell means 1.9x to 6.2x, tt/ss/ff).
- Integration and solver, where a purpose sets them: trtol 1 (NLDM; the macro delay run), reltol 1e-4
  (macro delay run), KLU (large flat R+C extractions). Elsewhere ngspice's defaults: reltol 1e-3,
  abstol 1e-12, trtol 7, its own Sparse solver.
- Every run folder gets a `.spiceinit` with `set num_threads=1`: one thread per ngspice run, and
  ngspice then reads no `~/.spiceinit`.

| purpose | deck lines after the includes | used by |
|---|---|---|
| default | `.options gmin=1e-15`, `.temp` of the corner | characterize/bench.py (paper's bench), slices/bench.py (sleep bench, leakage states), slices/signoff.py (header and clamp DC tests), compare/bench.py leakage (Sparse solver), characterize/compare.py device_leakage (off current per um), signoff.py tap/fill DC check |
| nldm | `.options gmin=1e-15 trtol=1`, `.temp` of the corner | characterize/nldm.py (Liberty tables, its DC leakage points), pathcheck/sim.py (the routed chains and the per-cell energy benches) |
| klu | `.options gmin=1e-15 klu`, `.temp` of the corner | macro/bench.py function run, macro/signoff.py step check reference, compare/bench.py transient |
| second_bench | `.options gmin=1e-15 trtol=1 reltol=1e-4`, `.temp` of the corner | secondbench/deck.py (every Liberty entry re-measured) |
| macro_delay | `.options gmin=1e-15 klu reltol=1e-4 trtol=1`, `.temp` of the corner | macro/bench.py delay run |

Every bench runs with gmin 1e-15 and the corner's `.temp`. Until the re-measurement of issue 24 the
off-current deck of reports/gates.md ran at ngspice's default gmin (nfet_01v8 L 0.15 um at tt read
2.0 pA/um there, 0.22 pA/um at 1e-15) and the tap/fill DC check at ngspice's 27 C.

## Before and after: each capacitance counted once (issue 24)

Until issue 24 every rc netlist was Magic's extresist netlist as it is: every coupling capacitor counted a
second time as substrate capacitance on both of its nets, and the coupling capacitors of every net extresist
renames dropped (docs/extraction.md). Every record was re-measured on the new extraction, with the energy
window ending at 0.1 % settling and max_capacitance fitted per pin. Liberty at tt (1.80 V, 25 C): pin
capacitance (mean of the inputs, Liberty `capacitance`), worst delay and transition over every arc at slew
0.122 ns and load 9.13 fF, max_capacitance of the output:

| cell | pin cap (mean, fF) | worst delay (ps) | worst transition (ps) | max_capacitance Y (pF) |
|---|---|---|---|---|
| inv_1 | 2.15 -> 2.01 (-7%) | 146.1 -> 144.4 (-1%) | 119.8 -> 117.5 (-2%) | 0.1666 -> 0.1287 |
| inv_2 | 4.01 -> 3.70 (-8%) | 123.2 -> 120.6 (-2%) | 89.3 -> 86.0 (-4%) | 0.1666 -> 0.1666 (table) |
| nand2_1 | 1.88 -> 1.69 (-10%) | 179.7 -> 175.5 (-2%) | 161.6 -> 155.9 (-4%) | 0.1666 -> 0.1051 |
| nor2_1 | 1.96 -> 1.77 (-9%) | 256.0 -> 248.0 (-3%) | 252.7 -> 241.9 (-4%) | 0.1666 -> 0.0665 |
| sdpl_and2_1 | 3.54 -> 3.07 (-13%) | 242.6 -> 248.4 (+2%) | 274.4 -> 269.2 (-2%) | 0.1666 -> 0.0617 (at 0.650743 ns) |
| sdpl_andn3_1 | 2.90 -> 2.62 (-10%) | 345.1 -> 333.0 (-4%) | 412.8 -> 393.0 (-5%) | 0.1666 -> 0.0389 |
| sdpl_andp3_1 | 3.45 -> 3.10 (-10%) | 214.9 -> 209.4 (-3%) | 234.2 -> 224.2 (-4%) | 0.1666 -> 0.0726 |
| sdpl_dual_pull_1 | 3.13 -> 2.94 (-6%) | 184.3 -> 178.0 (-3%) | 287.6 -> 282.4 (-2%) | 0.1666 -> 0.0455 |
| sdpl_dual_tg_1 | 3.91 -> 3.40 (-13%) | 184.5 -> 175.5 (-5%) | 298.2 -> 288.6 (-3%) | 0.1666 -> 0.0544 (at 0.650743 ns) |
| sdpl_inhibit_pull_1 | 3.67 -> 3.30 (-10%) | 167.9 -> 166.3 (-1%) | 170.9 -> 173.5 (+1%) | 0.1666 -> 0.0939 |
| sdpl_inhibit_tg_1 | 4.37 -> 3.75 (-14%) | 174.7 -> 173.0 (-1%) | 239.7 -> 233.6 (-3%) | 0.1666 -> 0.0768 (at 0.650743 ns) |
| sdpl_or2_1 | 3.54 -> 3.07 (-13%) | 272.1 -> 274.8 (+1%) | 286.4 -> 277.8 (-3%) | 0.1666 -> 0.0550 (at 0.650743 ns) |
| sdpl_orn3_1 | 2.76 -> 2.46 (-11%) | 252.4 -> 242.0 (-4%) | 301.2 -> 291.9 (-3%) | 0.1666 -> 0.0485 |
| sdpl_orp3_1 | 4.02 -> 3.62 (-10%) | 294.5 -> 277.5 (-6%) | 358.6 -> 344.8 (-4%) | 0.1666 -> 0.0418 |
| xor2_1 | 4.53 -> 3.90 (-14%) | 353.6 -> 323.9 (-8%) | 346.9 -> 309.8 (-11%) | 0.1666 -> 0.0544 |

The energy window: sdpl_or2_1 A->Y rise_power at ss (1.60 V, 100 C; slew 1.5 ns, load 0.1666 pF) was
0.2030 pJ, is 0.2196 pJ (tests/test_energy_window.py holds the method to a 200 ns reference within 2 %).

On the paper's bench (inv_1 drivers fed by 20 ps edges, one inv_1 load, tt) the kit's fa_1 went from 559 to
605 ps worst delay and 19.4 to 23.0 fJ: the old netlist had lost every coupling capacitor of the carry node
`a_76_199#`, 0.73 fF of it to input A (A->COUT 395 ps then; 428 ps on the C-only netlist, 445 ps rc), and
the 0.1 % window adds about 5 % to its energy. The slice moved the same way (676 to 725 ps, 74.0 to 80.5
fJ), so the ratios barely moved (worst arc 1.21x to 1.20x, ci->co 0.69x, energy 3.8x to 3.5x). In the
comparison (make compare, tt) the macro's worst delay went from 2.908 to 2.745 ns and its energy per
addition from 597 to 627 fJ; ref_fa 3.707 to 3.819 ns and 315 to 291 fJ; ref_nofa 1.707 to 1.556 ns and
541 to 489 fJ.

## Two benches

**The paper's bench** (`bench.py`, `measures.py`; section 3 of ../shared/references/000_*.txt). Every input of
the cell under test is driven by a `sky130_fd_sc_hd__inv_1` (its subckt copied from $PDK_ROOT into build/ at
run time) fed by an ideal source with a 20 ps edge; every output loads one inv_1 (`inv`) or four (`fo4`).
Drivers and loads sit on their own supply. 0 V sources at every cell pin measure the pin currents:

- P = Vdd*Idd + sum_i Vin_i*Iin_i - sum_o Vout_o*Iout_o at the cell's own pins (pass-transistor inputs
  draw current and it is counted);
- leakage: static P at the DC point of each of the 2^n vectors, and their mean;
- switching energy: the integral of P over each of the 2^n(2^n-1) ordered transitions (12 for two
  inputs, 56 for three; one transient follows an Eulerian walk that takes each ordered pair once), and
  their mean; beside it the energy delivered by every supply of the bench over the same windows. A
  window ends when every cell pin is within 0.1 % of Vdd of the level it holds at the end of the hold
  (the hold is doubled, at most twice, if a window does not close inside it);
- delay: per input the largest 50-50 delay over the single-input transitions that switch an output;
  the cell's delay is the largest of those;
- every DC point and the end of every transition are checked against the cell's logic function.

**The Liberty bench** (`nldm.py`, `liberty.py`): ideal ramps (20-80 % slew) and capacitor loads, 7 slews
(0.01-1.5 ns) x 7 loads (0.5 fF-0.167 pF), one ngspice run per cell and corner with one cell copy per
table point; NLDM delay and transition, internal power per edge, input capacitance rise/fall, leakage
per input state with `when` and cell_leakage_power. Internal energy is integrated until every output of
the copy is within 0.1 % of Vdd of its DC level at the end vector, less the end state's DC supply current
times the window, less C_load*Vdd^2/2 (the hold is doubled, at most 3 times, if an output has not settled
by the end of a step). Output pins: max_transition = the table's largest slew; max_capacitance = the load
at which the worst output transition at that slew reaches it (the kit's convention), or the table's largest
load where it does not; the four pass-gate SDPL outputs (a TG input passes a 1.5 ns edge through slower
than 1.5 ns at any load) are read at the next faster slew, and the pin's comment says so. 50-50 delays can be negative at a slow ramp and a
light load (the output crosses 50 % before the input does); the kit's own ff_n40C_1v95 inv_1 has
cell_fall = -0.121 ns at 1.5 ns, 0.5 fF. The tests require a positive delay at the fastest slew and
a delay growing with load, not a positive delay everywhere.

### Energy through a source-connected input (issue 25)

An SDPL gate's B (or C) reaches a transistor source: when the output follows B, the load is charged
from B's driver through the pass device, not from VPWR. A VPWR-only internal energy misses that charge
(before issue 25 the B->Y rise_power of sdpl_and2_1 was -CV^2/2, and B's pin capacitance, 2.4 fF, is
only the pin's own charge). `nldm.py` now adds, on every step and for every source-connected input s that
is high at the end of the step (the input that rose, or one held high while another input switches):

    Vdd * (Q_s - I_s,dc * T_win - [s rose] * C_s,rise * Vdd)

Q_s is the charge the ideal source of s delivers into the pin over the step's energy window T_win (the
same window as the supply), I_s,dc the pin's DC current in the end state (its static power is in
`leakage_power` already), and C_s,rise the pin's rise capacitance (the pin's own charge, which a power
tool counts as the switching energy of the net that drives it). A source-connected input that falls or is
held low adds nothing: its charge returns to its driver's ground. The added part is signed and averaged
over the cases of an arc like the rest. Which inputs: the `source_connected` pins of the cell's
description (`lib/itsy_sc/roles.json`); nothing is added for the CMOS cells. Each record keeps the added
part beside the table (`rise_power_source`, `fall_power_source`, so the VPWR-only figure is
`rise_power - rise_power_source`) and states the rule (`source_energy`); the Liberty header states it.
Delays, transitions, capacitances and leakage are unchanged by it.

The effect at tt (records `lib/itsy_sc/liberty/json/`; the middle slew, the 24 fF load; C*Vdd^2/2 = 38.9 fJ):

| cell (tt, slew 0.0531 ns, load 24.0 fF) | source->Y rise_power, fJ: VPWR-only -> Liberty | A->Y rise_power, fJ: VPWR-only -> Liberty (added part) |
|---|---|---|
| sdpl_and2_1 | B->Y: -41.23 -> 39.46 | -42.15 -> 44.85 (+87.00) |
| sdpl_or2_1 | B->Y: -44.84 -> 35.84 | 43.68 -> 43.68 (+0.00) |
| sdpl_inhibit_tg_1 | B->Y: -43.28 -> 37.86 | -32.15 -> 55.08 (+87.23) |
| sdpl_inhibit_pull_1 | B->Y: -43.15 -> 38.65 | -40.02 -> 49.64 (+89.66) |
| sdpl_dual_tg_1 | B->Y: -42.70 -> 38.20 | 51.73 -> 51.73 (+0.00) |
| sdpl_dual_pull_1 | B->Y: 16.96 -> 41.48 | 46.76 -> 46.76 (+0.00) |
| sdpl_andn3_1 | C->Y: -44.55 -> 42.47 | -41.09 -> 52.36 (+93.45) |
| sdpl_andp3_1 | C->Y: -44.34 -> 34.47 | -40.62 -> 48.60 (+89.22) |
| sdpl_orn3_1 | C->Y: 25.04 -> 44.71 | 48.84 -> 48.84 (+0.00) |
| sdpl_orp3_1 | C->Y: 15.28 -> 42.55 | 53.88 -> 53.88 (+0.00) |

What the format cannot say, and is left open:

- the energy is booked on the SDPL cell, not on the rail of the driver that delivers it, so a per-rail
  or per-instance power report moves it from the driver to the SDPL cell (the total is what agrees);
- an edge of a source-connected input that switches no output has no timing arc and so no
  internal_power entry; its energy is only in the averaged pin capacitance;
- the slice (`lib/itsy_slice/`, `slices/liberty.py`) gets nothing added: its pins a and b feed SDPL
  source inputs inside, and its internal energy is still the VPWR-only figure, so a power tool misses
  what its a/b drivers deliver through it (stated in `docs/pathcheck.md` too).

How far the Liberty figure then is from a simulation of the same cells, per SDPL cell and corner, is
measured by the path check (`python -m itsy_slice.pathcheck`, `docs/pathcheck.md`, `reports/pathcheck.md`):
each SDPL datasheet states its cell's gap, and a gap over 15 % is a row of the unmet list.

## The kit on the same footing

Our cells are measured on their Magic rc extraction; so are the kit's cells every report sets beside
them. `characterize/kitext.py` copies one sky130_fd_sc_hd cell from the kit's GDS
(`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds`, read at run time, into `build/kitext/`; nothing of
it is committed or drawn into our layouts) and extracts it with our own `scripts/magic/extract.tcl`,
mode rc for measuring and lvs for LVS. `tests/test_kit.py` runs netgen LVS of each extraction against the
kit's SPICE netlist (every kit cell of reports/gates.md and reports/slice.md). Every ratio in
reports/gates.md and reports/slice.md is ours-extracted / kit-extracted; the kit's schematic netlist
(no junction areas, no wiring) is measured on the same bench only as a labelled reference column.
Pin capacitance, ours and the kit's, is measured on both extractions by the Liberty bench at the
point the Liberty `capacitance` comes from (middle slew, smallest load) and set beside delay in
reports/gates.md and reports/gates.json.

## Commands (Makefile targets)

| target | runs | writes |
|---|---|---|
| `make sweep` | `characterize.sweep` then `--confirm` | `reports/sweeps/` (CSV and PNG per gate, summary.json, README.md) |
| `make characterize` | `characterize.ourlib` (extraction, NLDM at tt/ss/ff, bench at tt/ss/ff + FO4 at tt, OpenSTA) | `lib/itsy_sc/liberty/` (.lib per corner, json/ records, bench/ records) |
| `make reports` | `reports`, `characterize.compare`, `characterize.slicereport` (both extract the kit cells they compare with, `characterize.kitext`) | `reports/gates.md`, `reports/gates.json`, `reports/slice.md`, `reports/slice.json`, their PNGs |
| `make datasheets` | `characterize.datasheet` | `reports/datasheets/` (one page per cell, the slice and the sleep cells) |

`python -m itsy_slice.characterize.ourlib --cells X Y` re-characterises some cells and keeps the other
cells' records; `--reuse` resumes an interrupted run; `--check` compares the committed Liberty with the
one regenerated from the committed JSON.

## Sizing sweep

`characterize/sweep.py`: per gate a grid of widths and (SDPL) the lvt logic L, every point within one
finger of the row (`ROW_FIT`), measured on the paper's bench pre-layout; the power-delay Pareto front and
its minimum-PDP point, which the gate's description holds (a test checks it). `--confirm` measures the
chosen sizes on the Magic extraction. The sleep cells are swept by `slices/sweep.py` (reported in
`reports/slice.md`).

## Checked in CI (`tests/test_ourlib.py`, `tests/test_liberty.py`, `tests/test_measures.py`)

- transition counts 12 / 56 in every committed bench record and in two live runs;
- each swept gate's description holds its sweep's minimum-PDP sizes;
- each committed Liberty file equals the one regenerated from the committed JSON; OpenSTA reads each
  without warnings; pg_pins, capacitances, >= 5x5 tables, leakage per state;
- one arc per cell re-simulated on its Magic rc extraction at a seeded random table point within 10 %;
  a copy of the tt Liberty with one cell's delays halved fails that check.
