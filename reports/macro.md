# itsy_rca8: the 8-bit ripple-carry macro (issue 7)

Written by `python -m itsy_slice.macro.signoff --width 8` from the results in build/macro/itsy_rca8/signoff/ (every number from a run of the code).

![the 8-bit macro](macro_rca8.png)

## Size

38.180 x 23.120 um = **882.7 um2** (8 slices of 32.66 x 2.72 um = 710.7 um2, the rest channels: left 3.68 um, right 1.84 um, bottom 0.68 um, top 0.68 um).

| channel | result |
|---|---|
| left | 16 nets, 12 segments, 5 tracks of 5 (density 2 at x=4420, ratio 2.50), 8 straight, 4 jogs, 24 vias |
| right | 8 nets, 8 segments, 1 tracks of 1 (density 1 at x=1700, ratio 1.00), 0 straight, 0 jogs, 8 vias |
| bottom | 1 nets, 0 segments, 0 tracks of 0 (density 0 at x=3680, ratio nan), 1 straight, 0 jogs, 0 vias |
| top | 1 nets, 0 segments, 0 tracks of 0 (density 0 at x=3680, ratio nan), 1 straight, 0 jogs, 0 vias |

## Sign-off

| check | result |
|---|---|
| drc | magic DRC: CLEAN, 0 violations of 0 rules; klayout DRC: CLEAN, 0 violations of 0 rules |
| lvs | netgen LVS: PASS: Circuits match uniquely. |
| invariant | 0 violations (a, b, ci declared CMOS-driven outside the macro; ci of bits 1.. driven by the co inverter below) |
| layout | placement, pins, slice pitch / edges / taps, stack of 8: no error |

## Extracted macro (R+C) against the Verilog model, and delays

Load: one sky130_fd_sc_hd__inv_1 input per output.  Drivers: one sky130_fd_sc_hd__inv_1 per input, from 20 ps ideal edges.  Each vector held 6.3 ns; outputs read 50 ps before the next vector, within 10 % of Vdd of the model.

| corner | Vdd | T | vectors (delay + function) | mismatches | ci->co rise / fall | a[0]->s[N-1] rise / fall | input slew at ci, a[0] (10-90 %, rise / fall) | ngspice s |
|---|---|---|---|---|---|---|---|---|
| tt | 1.8 V | 25 C | 9 + 202 | 0 | 2.494 / 2.635 ns | 2.638 / 2.838 ns | 0.203 / 0.079, 0.122 / 0.079 ns | 19 + 71 |
| ss | 1.6 V | 100 C | 9 + 202 | 0 | 4.055 / 4.362 ns | 4.349 / 4.608 ns | 0.283 / 0.119, 0.164 / 0.121 ns | 27 + 54 |

**Worst delay: 4.608 ns, a[0]->s[7] (fall of the output), corner ss (1.6 V, 100 C)**, load and slew as above.

Integration: .options gmin=1e-15 klu reltol=1e-4 trtol=1 (delay run), .options gmin=1e-15 klu (function run), largest step 1 ns.  Netlist: Magic `extract all` + `extresist tolerance 10` (scripts/magic/extract.tcl, mode rc) on a flat copy of the macro, every capacitance once from the C netlist (verify/parasitics.py, docs/extraction.md).

Step check (tt, ripple segments): ci->co {'rise': 2.4944, 'fall': 2.6347} ns vs {'rise': 2.4946, 'fall': 2.6342} ns with a 5 ps step: {'rise': -0.01, 'fall': 0.02} %; ngspice 14 s vs 43 s
