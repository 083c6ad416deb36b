# Every Liberty entry against the second bench

Written by `python -m itsy_slice.secondbench` (src/itsy_slice/secondbench: its own Liberty reader, deck, sources, loads and `.meas`; nothing of characterize/). Each cell's Magic rc extraction at the Liberty's corner; one point per arc drawn with a fixed seed where rise and fall differ by more than 15 %. Tolerances: cell_rise 5%, cell_fall 5%, rise_transition 5%, fall_transition 5%, rise_power 10%, fall_power 10%, capacitance 10%, rise_capacitance 10%, fall_capacitance 10%, leakage_power 10%, cell_leakage_power 10%, max_capacitance 5% (leakage: or 1 pW). Worst relative errors; leakage states whose 10 % is below 1 pW are judged by that floor and counted in the last column instead.

| cell | corner | entries | off | worst delay/transition | worst power | worst capacitance | worst leakage | leakage states under 1 pW |
|---|---|---|---|---|---|---|---|---|
| itsy_sc__inv_1 | ff | 15 | 0 | 2.10 % | 2.28 % | 0.27 % | - | 3 |
| itsy_sc__inv_2 | ff | 15 | 0 | 0.31 % | 0.41 % | 0.40 % | 0.00 % | 2 |
| itsy_sc__nand2_1 | ff | 28 | 0 | 0.28 % | 0.30 % | 0.76 % | 0.00 % | 4 |
| itsy_sc__nor2_1 | ff | 28 | 0 | 1.03 % | 4.87 % | 0.57 % | - | 5 |
| itsy_sc__sdpl_and2_1 | ff | 28 | 0 | 0.40 % | 1.13 % | 0.16 % | 0.00 % | 1 |
| itsy_sc__sdpl_andn3_1 | ff | 43 | 0 | 0.05 % | 0.20 % | 0.32 % | 0.00 % | 5 |
| itsy_sc__sdpl_andp3_1 | ff | 43 | 0 | 1.52 % | 2.89 % | 0.44 % | 0.00 % | 7 |
| itsy_sc__sdpl_dual_pull_1 | ff | 28 | 0 | 0.34 % | 0.21 % | 0.20 % | 0.00 % | 3 |
| itsy_sc__sdpl_dual_tg_1 | ff | 28 | 0 | 1.44 % | 9.11 % | 0.29 % | 0.00 % | 3 |
| itsy_sc__sdpl_inhibit_pull_1 | ff | 28 | 0 | 0.12 % | 0.44 % | 0.09 % | 0.00 % | 3 |
| itsy_sc__sdpl_inhibit_tg_1 | ff | 28 | 0 | 1.08 % | 0.23 % | 0.13 % | 0.00 % | 3 |
| itsy_sc__sdpl_or2_1 | ff | 28 | 0 | 0.01 % | 0.21 % | 0.30 % | 0.00 % | 1 |
| itsy_sc__sdpl_orn3_1 | ff | 43 | 0 | 1.84 % | 3.73 % | 0.25 % | 0.00 % | 7 |
| itsy_sc__sdpl_orp3_1 | ff | 43 | 0 | 0.31 % | 0.17 % | 0.17 % | 0.00 % | 5 |
| itsy_sc__xor2_1 | ff | 28 | 0 | 0.66 % | 0.61 % | 0.39 % | - | 5 |
| itsy_sc__inv_1 | ss | 15 | 0 | 0.06 % | 0.10 % | 0.10 % | - | 3 |
| itsy_sc__inv_2 | ss | 15 | 0 | 0.27 % | 0.01 % | 0.36 % | - | 3 |
| itsy_sc__nand2_1 | ss | 28 | 0 | 2.16 % | 7.79 % | 0.82 % | - | 5 |
| itsy_sc__nor2_1 | ss | 28 | 0 | 3.66 % | 8.04 % | 0.75 % | - | 5 |
| itsy_sc__sdpl_and2_1 | ss | 28 | 0 | 0.36 % | 0.32 % | 1.40 % | 0.00 % | 0 |
| itsy_sc__sdpl_andn3_1 | ss | 43 | 0 | 0.82 % | 3.47 % | 1.43 % | 0.00 % | 4 |
| itsy_sc__sdpl_andp3_1 | ss | 43 | 0 | 0.21 % | 1.02 % | 0.37 % | 0.00 % | 5 |
| itsy_sc__sdpl_dual_pull_1 | ss | 28 | 0 | 0.01 % | 0.24 % | 0.44 % | 0.02 % | 2 |
| itsy_sc__sdpl_dual_tg_1 | ss | 28 | 0 | 0.23 % | 1.38 % | 1.67 % | 0.01 % | 2 |
| itsy_sc__sdpl_inhibit_pull_1 | ss | 28 | 0 | 0.01 % | 0.38 % | 1.17 % | 0.14 % | 2 |
| itsy_sc__sdpl_inhibit_tg_1 | ss | 28 | 0 | 0.19 % | 1.37 % | 1.60 % | 0.00 % | 2 |
| itsy_sc__sdpl_or2_1 | ss | 28 | 0 | 0.02 % | 0.40 % | 0.52 % | 0.06 % | 0 |
| itsy_sc__sdpl_orn3_1 | ss | 43 | 0 | 0.34 % | 3.02 % | 0.45 % | 0.01 % | 5 |
| itsy_sc__sdpl_orp3_1 | ss | 43 | 0 | 0.05 % | 0.16 % | 0.81 % | 0.00 % | 4 |
| itsy_sc__xor2_1 | ss | 28 | 0 | 0.97 % | 6.71 % | 0.44 % | 0.01 % | 4 |
| itsy_sc__inv_1 | tt | 15 | 0 | 0.01 % | 0.19 % | 0.61 % | - | 3 |
| itsy_sc__inv_2 | tt | 15 | 0 | 0.19 % | 0.15 % | 0.48 % | - | 3 |
| itsy_sc__nand2_1 | tt | 28 | 0 | 1.55 % | 1.29 % | 0.61 % | - | 5 |
| itsy_sc__nor2_1 | tt | 28 | 0 | 0.19 % | 0.27 % | 0.67 % | - | 5 |
| itsy_sc__sdpl_and2_1 | tt | 28 | 0 | 2.34 % | 3.16 % | 0.23 % | 0.00 % | 1 |
| itsy_sc__sdpl_andn3_1 | tt | 43 | 0 | 0.34 % | 1.31 % | 0.28 % | 0.00 % | 5 |
| itsy_sc__sdpl_andp3_1 | tt | 43 | 0 | 1.88 % | 6.37 % | 0.35 % | 0.00 % | 7 |
| itsy_sc__sdpl_dual_pull_1 | tt | 28 | 0 | 1.93 % | 0.34 % | 0.33 % | 0.00 % | 3 |
| itsy_sc__sdpl_dual_tg_1 | tt | 28 | 0 | 0.10 % | 0.17 % | 0.18 % | 0.00 % | 3 |
| itsy_sc__sdpl_inhibit_pull_1 | tt | 28 | 0 | 0.44 % | 2.33 % | 0.32 % | 0.00 % | 3 |
| itsy_sc__sdpl_inhibit_tg_1 | tt | 28 | 0 | 0.71 % | 8.85 % | 0.22 % | 0.00 % | 3 |
| itsy_sc__sdpl_or2_1 | tt | 28 | 0 | 0.05 % | 0.24 % | 0.18 % | 0.00 % | 1 |
| itsy_sc__sdpl_orn3_1 | tt | 43 | 0 | 0.65 % | 0.85 % | 0.42 % | 0.00 % | 7 |
| itsy_sc__sdpl_orp3_1 | tt | 43 | 0 | 0.99 % | 0.82 % | 0.34 % | 0.00 % | 5 |
| itsy_sc__xor2_1 | tt | 28 | 0 | 0.61 % | 0.55 % | 0.46 % | - | 5 |
| itsy_fa_slice | ff | 79 | 0 | 4.04 % | 0.82 % | 0.48 % | 0.07 % | 0 |
| itsy_fa_slice_odd | ff | 79 | 0 | 2.61 % | 0.64 % | 2.39 % | 0.63 % | 0 |
| itsy_fa_slice | ss | 79 | 0 | 1.17 % | 0.67 % | 0.56 % | 0.03 % | 0 |
| itsy_fa_slice_odd | ss | 79 | 0 | 1.07 % | 0.66 % | 2.43 % | 0.43 % | 0 |
| itsy_fa_slice | tt | 79 | 0 | 1.28 % | 0.66 % | 0.44 % | 0.25 % | 0 |
| itsy_fa_slice_odd | tt | 79 | 0 | 1.32 % | 0.65 % | 2.37 % | 1.73 % | 0 |

Entries off their tolerance: 0.

Points: one per arc, drawn with a fixed seed from the table points where delays and transitions rise/fall differ by more than 15 % and both internal energies are at least 10 % of C Vdd^2/2. Arcs where no point meets that, and the rule their point was drawn by (5):
- itsy_sc__sdpl_andp3_1 ff A->Y: slew 1.5 ns, load 0.00131655 pF; delays rise/fall differ by > 15%, energies >= 10% of C Vdd^2/2 (no point where transitions also differ) (4 candidates)
- itsy_sc__sdpl_orn3_1 ss B->Y: slew 0.0230506 ns, load 0.0632852 pF; no point where delays rise/fall differ by > 15%: any point (49 candidates)
- itsy_sc__nand2_1 tt A->Y: slew 0.122474 ns, load 0.00131655 pF; delays rise/fall differ by > 15%, energies >= 10% of C Vdd^2/2 (no point where transitions also differ) (14 candidates)
- itsy_sc__sdpl_andp3_1 tt A->Y: slew 1.5 ns, load 0.00346659 pF; delays rise/fall differ by > 15%, energies >= 10% of C Vdd^2/2 (no point where transitions also differ) (5 candidates)
- itsy_sc__sdpl_orn3_1 tt B->Y: slew 1.5 ns, load 0.00131655 pF; delays rise/fall differ by > 15%, energies >= 10% of C Vdd^2/2 (no point where transitions also differ) (7 candidates)
