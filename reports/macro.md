# itsy_rca8: the 8-bit ripple-carry macro (issue 7)

Written by `python -m itsy_slice.macro.signoff --width 8` from the results in build/macro/itsy_rca8/signoff/ (every number from a run of the code).

![the 8-bit macro](macro_rca8.png)

## Size

32.660 x 23.120 um = **755.1 um2** (8 slices of 27.14 x 2.72 um = 590.6 um2, the rest channels: left 3.68 um, right 1.84 um, bottom 0.68 um, top 0.68 um).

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
| tt | 1.8 V | 25 C | 9 + 202 | 0 | 2.664 / 2.604 ns | 2.642 / 2.847 ns | 0.231 / 0.092, 0.146 / 0.078 ns | 70 + 203 |
| ss | 1.6 V | 100 C | 9 + 202 | 0 | 4.376 / 4.277 ns | 4.299 / 4.671 ns | 0.303 / 0.143, 0.198 / 0.122 ns | 54 + 177 |

**Worst delay: 4.671 ns, a[0]->s[7] (fall of the output), corner ss (1.6 V, 100 C)**, load and slew as above.

Integration: .options gmin=1e-15 klu reltol=1e-4 trtol=1 (delay run), .options gmin=1e-15 klu (function run), largest step 1 ns.  Netlist: Magic `extract all` + `extresist tolerance 10` (scripts/magic/extract.tcl, mode rc) on a flat copy of the macro.

Step check (tt, ripple segments): ci->co {'rise': 2.6638, 'fall': 2.6037} ns vs {'rise': 2.6648, 'fall': 2.6017} ns with a 5 ps step: {'rise': -0.04, 'fall': 0.08} %; ngspice 49 s vs 173 s
