# The second bench (issue 25)

Every Liberty entry of every cell the project ships is re-measured by a bench that shares no code
with the characteriser: `src/itsy_slice/secondbench/` imports nothing of `characterize/`. It shares
only the project's one statement of the simulator setup (`simsetup.py`, purpose `second_bench`) and
of the extraction (`verify.magic_extract`, mode rc: the netlist the Liberty was measured on).

| part | module | what it does |
|---|---|---|
| Liberty reading | `libread.py` | liberty-parser; units, thresholds, slew_derate and operating conditions read and checked |
| plan | `plan.py` | one point per arc; copies of the cell (arc cases, max_capacitance, pin capacitance, DC states) |
| deck | `deck.py` | own sources (ideal ramps at the Liberty's slew thresholds x slew_derate), own load capacitors, `.meas` |
| comparison | `check.py` | the Liberty header's conventions applied by this module's own code; tolerances of the issue |
| runs | `run.py`, `__main__.py` | corner from the library name (checked against its operating conditions); decks cached by hash |

## Choices, and why

- **Each case starts from its DC point.** The characteriser measures each case 10 ns after the
  previous step of an Eulerian walk, so a floating stack node carries its history into the case.
  A case from its DC point is the usual characterisation convention and independent of the walk.
  Measured: nand2_1 B->Y fall at tt, 1.5 ns, 0.5 fF: cell_fall 2 % and fall_power (0.80 fJ, against
  C Vdd^2/2 = 0.81 fJ) 16 % apart; a 200 ns hold in the walk moved the latter only from 0.80 to 0.77 fJ.
- **Points where the energies are not a near-cancellation.** Internal energy is the supply energy less
  C Vdd^2/2; where they nearly cancel, 10 % of the rest is below what either bench resolves
  (sdpl_or2_1 at tt, 23 ps / 3.5 fF: 0.25 fJ moved 2-3 % with the time step alone). A point is drawn
  where both energies are at least 10 % of C Vdd^2/2 (and cell_rise/cell_fall differ by more than 15 %,
  so an exchange shows), falling back step by step; `reports/second_bench.md` lists every arc that
  fell back, with its rule.
- **Decks of a few copies.** Every edge of any copy costs time steps on the whole deck (one deck of the
  slice's 128 copies gave no result in 10 min), but ngspice reads the model library for every deck
  (4 s): decks hold up to 9000 netlist elements of one kind and slew.
- **A deck whose DC point ngspice cannot find is split.** When gmin and source stepping fail, ngspice
  falls back to a "transient op", a steady state reached by ramping the sources, not the DC point: the
  odd slice's SLEEP states at ff read 0.13 nW in one 8-copy deck, 0.077 nW alone. Such a deck is run
  again in halves until every copy has its DC point.

## What it found

- The odd slice's Liberty was the even slice's record under another name. Its co transitions were
  5-15 % off, ci->co cell_fall 5-6 % and rise_power 13 % (tt, ss); it is now measured on its own
  layout, and every entry agrees. (Four SLEEP states at ff, 26-42 % off in the first runs, were the
  bench's own fault: the fallback operating point above. The odd slice's own record gives within
  0.4 % of the even slice's there.)
- With the energy through source-connected inputs (docs/characterisation.md), every SDPL
  rise_power agrees; with the VPWR-only definition before it, 1-5 entries per SDPL cell and corner
  were off by 20 % to 18 600 % (the sign changes).

Result: `reports/second_bench.md` (all 51 cell-corner pairs, 1836 entries over 132 arc points, 0 off; worst: transitions 4.0 % (slice ff), internal energy 9.1 % (sdpl_dual_tg_1 ff), capacitance 2.4 %, leakage 1.7 % where 10 % exceeds 1 pW, 162 states judged by the 1 pW floor); CI runs it on
every cell at every corner (`tests/test_second_bench.py`) and checks that the committed record was
made on the same Liberty text.
