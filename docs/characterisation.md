# Characterisation: the paper's measures, the sizing sweep, Liberty, reports and datasheets

Source: `src/itsy_slice/characterize/`. Every number below comes from our own ngspice runs
(`libs.tech/combined/sky130.lib.spice`); every report states corner, supply, temperature, load and slew.

| corner | model section | Vdd | temperature |
|---|---|---|---|
| tt | tt | 1.80 V | 25 C |
| ss | ss | 1.60 V | 100 C |
| ff | ff | 1.95 V | -40 C |

## Simulator setup

Stated once in `src/itsy_slice/characterize/simsetup.py` (with the reason for each value); every bench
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
| nldm | `.options gmin=1e-15 trtol=1`, `.temp` of the corner | characterize/nldm.py (Liberty tables, its DC leakage points) |
| klu | `.options gmin=1e-15 klu`, `.temp` of the corner | macro/bench.py function run, macro/signoff.py step check reference, compare/bench.py transient |
| macro_delay | `.options gmin=1e-15 klu reltol=1e-4 trtol=1`, `.temp` of the corner | macro/bench.py delay run |

Every bench runs with gmin 1e-15 and the corner's `.temp`. Until the re-measurement of issue 24 the
off-current deck of reports/gates.md ran at ngspice's default gmin (nfet_01v8 L 0.15 um at tt read
2.0 pA/um there, 0.22 pA/um at 1e-15) and the tap/fill DC check at ngspice's 27 C.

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
  their mean; beside it the energy delivered by every supply of the bench over the same windows;
- delay: per input the largest 50-50 delay over the single-input transitions that switch an output;
  the cell's delay is the largest of those;
- every DC point and the end of every transition are checked against the cell's logic function.

**The Liberty bench** (`nldm.py`, `liberty.py`): ideal ramps (20-80 % slew) and capacitor loads, 7 slews
(0.01-1.5 ns) x 7 loads (0.5 fF-0.167 pF), one ngspice run per cell and corner with one cell copy per
table point; NLDM delay and transition, internal power per edge, input capacitance rise/fall, leakage
per input state with `when` and cell_leakage_power. 50-50 delays can be negative at a slow ramp and a
light load (the output crosses 50 % before the input does); the kit's own ff_n40C_1v95 inv_1 has
cell_fall = -0.121 ns at 1.5 ns, 0.5 fF. The tests require a positive delay at the fastest slew and
a delay growing with load, not a positive delay everywhere.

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
