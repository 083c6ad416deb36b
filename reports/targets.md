# Targets, and the one list of figures not yet met

Written by `python -m itsy_slice.targets` from the committed measurement records; do not edit. CI checks this file against the records and prints the unmet rows at the end of every run; `make release` refuses while any row is unmet. Ratios are ours / kit, both sides Magic-extracted by the same script and measured on the same bench. The paper's 65 nm figures are never pass marks.

## Not yet met: 57 of 122

| figure | condition | target | measured (ours / kit) | status | record |
|---|---|---|---|---|---|
| itsy_sc__inv_2 delay / sky130_fd_sc_hd__inv_2 (same name) | tt 1.80 V 25 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 1x | 1.117x (38.42 / 34.4 ps) | **not met** | reports/gates.json |
| itsy_sc__inv_2 delay / sky130_fd_sc_hd__inv_2 (same name) | ss 1.60 V 100 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 1x | 1.132x (57.54 / 50.81 ps) | **not met** | reports/gates.json |
| itsy_sc__inv_2 switching energy / sky130_fd_sc_hd__inv_2 (same name) | tt 1.80 V 25 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 1x | 1.071x (8.957 / 8.364 fJ) | **not met** | reports/gates.json |
| itsy_sc__inv_2 switching energy / sky130_fd_sc_hd__inv_2 (same name) | ss 1.60 V 100 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 1x | 1.079x (7.214 / 6.683 fJ) | **not met** | reports/gates.json |
| itsy_sc__inv_2 area / sky130_fd_sc_hd__inv_2 (same name) | layout (LEF SIZE) | <= 1x | 1.333x (5.005 / 3.754 um^2) | **not met** | reports/gates.json |
| itsy_sc__nand2_1 delay / sky130_fd_sc_hd__nand2_1 (same name) | tt 1.80 V 25 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 1x | 1.053x (57.58 / 54.67 ps) | **not met** | reports/gates.json |
| itsy_sc__nand2_1 delay / sky130_fd_sc_hd__nand2_1 (same name) | ss 1.60 V 100 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 1x | 1.312x (100.8 / 76.79 ps) | **not met** | reports/gates.json |
| itsy_sc__nand2_1 area / sky130_fd_sc_hd__nand2_1 (same name) | layout (LEF SIZE) | <= 1x | 1.333x (5.005 / 3.754 um^2) | **not met** | reports/gates.json |
| itsy_sc__nor2_1 area / sky130_fd_sc_hd__nor2_1 (same name) | layout (LEF SIZE) | <= 1x | 1.333x (5.005 / 3.754 um^2) | **not met** | reports/gates.json |
| itsy_sc__sdpl_and2_1 delay / sky130_fd_sc_hd__and2_1 (same function) | tt 1.80 V 25 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 0.8x | 1.028x (146.5 / 142.6 ps) | **not met** | reports/gates.json |
| itsy_sc__sdpl_and2_1 delay / sky130_fd_sc_hd__and2_1 (same function) | ss 1.60 V 100 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 0.8x | 1.014x (236.9 / 233.7 ps) | **not met** | reports/gates.json |
| itsy_sc__sdpl_and2_1 switching energy / sky130_fd_sc_hd__and2_1 (same function) | tt 1.80 V 25 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 0.75x | 1.121x (8.127 / 7.249 fJ) | **not met** | reports/gates.json |
| itsy_sc__sdpl_and2_1 switching energy / sky130_fd_sc_hd__and2_1 (same function) | ss 1.60 V 100 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 0.75x | 1.134x (6.505 / 5.739 fJ) | **not met** | reports/gates.json |
| itsy_sc__sdpl_and2_1 area / sky130_fd_sc_hd__and2_1 (same function) | layout (LEF SIZE) | <= 1x | 1.800x (11.26 / 6.256 um^2) | **not met** | reports/gates.json |
| itsy_sc__sdpl_andn3_1 delay / sky130_fd_sc_hd__nor3b_1 (same function) | tt 1.80 V 25 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 0.8x | 1.047x (184 / 175.7 ps) | **not met** | reports/gates.json |
| itsy_sc__sdpl_andn3_1 delay / sky130_fd_sc_hd__nor3b_1 (same function) | ss 1.60 V 100 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 0.8x | 1.050x (270.1 / 257.1 ps) | **not met** | reports/gates.json |
| itsy_sc__sdpl_andn3_1 switching energy / sky130_fd_sc_hd__nor3b_1 (same function) | tt 1.80 V 25 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 0.75x | 0.784x (5.123 / 6.533 fJ) | **not met** | reports/gates.json |
| itsy_sc__sdpl_andn3_1 switching energy / sky130_fd_sc_hd__nor3b_1 (same function) | ss 1.60 V 100 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 0.75x | 0.788x (4.096 / 5.198 fJ) | **not met** | reports/gates.json |
| itsy_sc__sdpl_andn3_1 area / sky130_fd_sc_hd__nor3b_1 (same function) | layout (LEF SIZE) | <= 1x | 1.500x (11.26 / 7.507 um^2) | **not met** | reports/gates.json |
| itsy_sc__sdpl_andp3_1 delay / sky130_fd_sc_hd__a21boi_1 (same function) | tt 1.80 V 25 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 0.8x | 0.927x (131.8 / 142.2 ps) | **not met** | reports/gates.json |
| itsy_sc__sdpl_andp3_1 delay / sky130_fd_sc_hd__a21boi_1 (same function) | ss 1.60 V 100 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 0.8x | 0.876x (190.6 / 217.7 ps) | **not met** | reports/gates.json |
| itsy_sc__sdpl_andp3_1 area / sky130_fd_sc_hd__a21boi_1 (same function) | layout (LEF SIZE) | <= 1x | 1.500x (11.26 / 7.507 um^2) | **not met** | reports/gates.json |
| itsy_sc__sdpl_dual_pull_1 area / sky130_fd_sc_hd__or2b_1 (same function) | layout (LEF SIZE) | <= 1x | 1.333x (10.01 / 7.507 um^2) | **not met** | reports/gates.json |
| itsy_sc__sdpl_dual_tg_1 area / sky130_fd_sc_hd__or2b_1 (same function) | layout (LEF SIZE) | <= 1x | 1.500x (11.26 / 7.507 um^2) | **not met** | reports/gates.json |
| itsy_sc__sdpl_inhibit_pull_1 area / sky130_fd_sc_hd__and2b_1 (same function) | layout (LEF SIZE) | <= 1x | 1.333x (10.01 / 7.507 um^2) | **not met** | reports/gates.json |
| itsy_sc__sdpl_inhibit_tg_1 area / sky130_fd_sc_hd__and2b_1 (same function) | layout (LEF SIZE) | <= 1x | 1.500x (11.26 / 7.507 um^2) | **not met** | reports/gates.json |
| itsy_sc__sdpl_or2_1 switching energy / sky130_fd_sc_hd__or2_1 (same function) | tt 1.80 V 25 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 0.75x | 1.258x (8.878 / 7.059 fJ) | **not met** | reports/gates.json |
| itsy_sc__sdpl_or2_1 switching energy / sky130_fd_sc_hd__or2_1 (same function) | ss 1.60 V 100 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 0.75x | 1.256x (7.014 / 5.584 fJ) | **not met** | reports/gates.json |
| itsy_sc__sdpl_or2_1 area / sky130_fd_sc_hd__or2_1 (same function) | layout (LEF SIZE) | <= 1x | 2.000x (12.51 / 6.256 um^2) | **not met** | reports/gates.json |
| itsy_sc__sdpl_orn3_1 switching energy / sky130_fd_sc_hd__nand3b_1 (same function) | tt 1.80 V 25 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 0.75x | 0.766x (5.019 / 6.551 fJ) | **not met** | reports/gates.json |
| itsy_sc__sdpl_orn3_1 switching energy / sky130_fd_sc_hd__nand3b_1 (same function) | ss 1.60 V 100 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 0.75x | 0.772x (4 / 5.184 fJ) | **not met** | reports/gates.json |
| itsy_sc__sdpl_orn3_1 area / sky130_fd_sc_hd__nand3b_1 (same function) | layout (LEF SIZE) | <= 1x | 1.667x (12.51 / 7.507 um^2) | **not met** | reports/gates.json |
| itsy_sc__sdpl_orp3_1 delay / sky130_fd_sc_hd__o21bai_1 (same function) | tt 1.80 V 25 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 0.8x | 0.938x (135.1 / 144 ps) | **not met** | reports/gates.json |
| itsy_sc__sdpl_orp3_1 delay / sky130_fd_sc_hd__o21bai_1 (same function) | ss 1.60 V 100 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 0.8x | 0.829x (197.7 / 238.4 ps) | **not met** | reports/gates.json |
| itsy_sc__sdpl_orp3_1 switching energy / sky130_fd_sc_hd__o21bai_1 (same function) | tt 1.80 V 25 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 0.75x | 0.856x (7.54 / 8.808 fJ) | **not met** | reports/gates.json |
| itsy_sc__sdpl_orp3_1 switching energy / sky130_fd_sc_hd__o21bai_1 (same function) | ss 1.60 V 100 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 0.75x | 0.870x (6.063 / 6.971 fJ) | **not met** | reports/gates.json |
| itsy_sc__sdpl_orp3_1 area / sky130_fd_sc_hd__o21bai_1 (same function) | layout (LEF SIZE) | <= 1x | 1.667x (12.51 / 7.507 um^2) | **not met** | reports/gates.json |
| itsy_sc__xor2_1 delay / sky130_fd_sc_hd__xor2_1 (same name) | tt 1.80 V 25 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 1x | 1.114x (174.4 / 156.6 ps) | **not met** | reports/gates.json |
| itsy_sc__xor2_1 delay / sky130_fd_sc_hd__xor2_1 (same name) | ss 1.60 V 100 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 1x | 1.149x (276.3 / 240.4 ps) | **not met** | reports/gates.json |
| itsy_sc__xor2_1 area / sky130_fd_sc_hd__xor2_1 (same name) | layout (LEF SIZE) | <= 1x | 1.286x (11.26 / 8.758 um^2) | **not met** | reports/gates.json |
| itsy_fa_slice worst delay / sky130_fd_sc_hd__fa_1 | tt 1.80 V 25 C; inputs from inv_1 drivers fed by 20 ps edges, FO1 inv_1 load; both extracted | <= 0.8x | 1.199x (724.9 / 604.7 ps) | **not met** | reports/slice.json |
| itsy_fa_slice switching energy / sky130_fd_sc_hd__fa_1 | tt 1.80 V 25 C; inputs from inv_1 drivers fed by 20 ps edges, FO1 inv_1 load; both extracted | <= 0.8x | 3.501x (80.54 / 23.01 fJ) | **not met** | reports/slice.json |
| itsy_fa_slice worst delay / sky130_fd_sc_hd__fa_1 | ss 1.60 V 100 C; inputs from inv_1 drivers fed by 20 ps edges, FO1 inv_1 load; both extracted | <= 0.8x | 1.104x (1157 / 1048 ps) | **not met** | reports/slice.json |
| itsy_fa_slice switching energy / sky130_fd_sc_hd__fa_1 | ss 1.60 V 100 C; inputs from inv_1 drivers fed by 20 ps edges, FO1 inv_1 load; both extracted | <= 0.8x | 3.600x (64.77 / 17.99 fJ) | **not met** | reports/slice.json |
| itsy_fa_slice area / sky130_fd_sc_hd__fa_1 | layout (LEF SIZE) | <= 1.5x | 4.438x (88.84 / 20.02 um^2) | **not met** | reports/slice.json |
| macro worst delay / worst delay of the better reference (ref_nofa) | tt 1.80 V 25 C; inputs from inv_1 drivers (input slew 10-90 % at the pins: macro 72-204 ps, ref_fa 55-162 ps, ref_nofa 96-294 ps), 1x inv_1 load per output; both Magic-extracted by one script | <= 0.8x | 1.764x (2.745 / 1.556 ns) | **not met** | reports/comparison.json |
| macro energy per addition / energy per addition of the better reference (ref_fa) | tt 1.80 V 25 C; inputs from inv_1 drivers (input slew 10-90 % at the pins: macro 72-204 ps, ref_fa 55-162 ps, ref_nofa 96-294 ps), 1x inv_1 load per output; both Magic-extracted by one script | <= 0.75x | 2.155x (627.3 / 291 fJ) | **not met** | reports/comparison.json |
| macro sleep leakage / active leakage of the better reference (ref_fa) | tt 1.80 V 25 C; inputs from inv_1 drivers (input slew 10-90 % at the pins: macro 72-204 ps, ref_fa 55-162 ps, ref_nofa 96-294 ps), 1x inv_1 load per output; both Magic-extracted by one script | <= 0.1x | 2.454x (0.17 / 0.0693 nW) | **not met** | reports/comparison.json |
| macro worst delay / worst delay of the better reference (ref_nofa) | ss 1.60 V 100 C; inputs from inv_1 drivers (input slew 10-90 % at the pins: macro 110-284 ps, ref_fa 79-212 ps, ref_nofa 139-391 ps), 1x inv_1 load per output; both Magic-extracted by one script | <= 0.8x | 1.826x (4.463 / 2.443 ns) | **not met** | reports/comparison.json |
| macro energy per addition / energy per addition of the better reference (ref_fa) | ss 1.60 V 100 C; inputs from inv_1 drivers (input slew 10-90 % at the pins: macro 110-284 ps, ref_fa 79-212 ps, ref_nofa 139-391 ps), 1x inv_1 load per output; both Magic-extracted by one script | <= 0.75x | 2.215x (504.1 / 227.5 fJ) | **not met** | reports/comparison.json |
| macro sleep leakage / active leakage of the better reference (ref_fa) | ss 1.60 V 100 C; inputs from inv_1 drivers (input slew 10-90 % at the pins: macro 110-284 ps, ref_fa 79-212 ps, ref_nofa 139-391 ps), 1x inv_1 load per output; both Magic-extracted by one script | <= 0.1x | 4.786x (0.6401 / 0.1337 nW) | **not met** | reports/comparison.json |
| macro area (outline) / placed cell area of the better reference (ref_fa) | layout | <= 1.2x | 5.512x (882.7 / 160.2 um^2) | **not met** | reports/comparison.json |
| CI (.ci/run) wall time on a clean clone | 2 cores: git clone of main at 2ad49f5 into ../ci-clone, then `HOME=$(mktemp -d) taskset -c 0,1 env CI=true bash .ci/run` (make test: setup, library, slice and macro builds, pytest -n 2, 1099 tests) timed by the shell on an otherwise idle machine | <= 30 min | 38.8 min (2026-12-17, 2ad49f5) | **not met** | reports/ci_time.json |
| path check: arrival and slew of every stage (rise, fall) and the worst path, OpenSTA / ngspice | tt 1.80 V 25 C; chains S (SDPL through the source input) and G (through A) over every logic row cell, OpenROAD-routed, OpenRCX SPEF; input slew 0.0531 ns | within 10 %; worst path = ngspice's slowest | worst arrival -25.2 % (s09_xor2_1 rise); worst slew -63.7 % (s08_sdpl_inhibit_pull_1 rise); 91 of 132 past; worst path out_s fall = ngspice's | **not met** | reports/pathcheck.json |
| path check: arrival and slew of every stage (rise, fall) and the worst path, OpenSTA / ngspice | ss 1.60 V 100 C; chains S (SDPL through the source input) and G (through A) over every logic row cell, OpenROAD-routed, OpenRCX SPEF; input slew 0.0531 ns | within 10 %; worst path = ngspice's slowest | worst arrival -25.9 % (s09_xor2_1 rise); worst slew +67.5 % (s19_xor2_1 fall); 91 of 132 past; worst path out_s fall = ngspice's | **not met** | reports/pathcheck.json |
| itsy_sc__sdpl_dual_pull_1 energy, OpenSTA report_power / ngspice | ss 1.60 V 100 C, tt 1.80 V 25 C; bench inv_1 -> cell -> inv_1, entered through the source input and through A; activity from the simulation (VCD); gap over the cell's simulated share | gap within 15 % | worst +16.2 % (ss, through B) | **not met** | reports/pathcheck.json |
| itsy_sc__sdpl_orp3_1 energy, OpenSTA report_power / ngspice | ss 1.60 V 100 C, tt 1.80 V 25 C; bench inv_1 -> cell -> inv_1, entered through the source input and through A; activity from the simulation (VCD); gap over the cell's simulated share | gap within 15 % | worst +28.2 % (tt, through C) | **not met** | reports/pathcheck.json |

## Met: 65 of 122

| figure | condition | target | measured (ours / kit) | status | record |
|---|---|---|---|---|---|
| rc total capacitance of every net / independent C-only extraction | 39 cells (kit, macro, row, sleep, slice), 526 nets; substrate plus coupling, summed over each net's resistor subnodes | <= 2 % | worst 0 % (itsy_sc__inv_1 net VPB) | met | reports/parasitics.json |
| itsy_sc__inv_1 delay / sky130_fd_sc_hd__inv_1 (same name) | tt 1.80 V 25 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 1x | 0.911x (37.49 / 41.14 ps) | met | reports/gates.json |
| itsy_sc__inv_1 delay / sky130_fd_sc_hd__inv_1 (same name) | ss 1.60 V 100 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 1x | 0.970x (56.99 / 58.72 ps) | met | reports/gates.json |
| itsy_sc__inv_1 switching energy / sky130_fd_sc_hd__inv_1 (same name) | tt 1.80 V 25 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 1x | 0.928x (6.368 / 6.863 fJ) | met | reports/gates.json |
| itsy_sc__inv_1 switching energy / sky130_fd_sc_hd__inv_1 (same name) | ss 1.60 V 100 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 1x | 0.923x (5.043 / 5.461 fJ) | met | reports/gates.json |
| itsy_sc__inv_1 area / sky130_fd_sc_hd__inv_1 (same name) | layout (LEF SIZE) | <= 1x | 1.000x (3.754 / 3.754 um^2) | met | reports/gates.json |
| itsy_sc__nand2_1 switching energy / sky130_fd_sc_hd__nand2_1 (same name) | tt 1.80 V 25 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 1x | 0.940x (4.391 / 4.671 fJ) | met | reports/gates.json |
| itsy_sc__nand2_1 switching energy / sky130_fd_sc_hd__nand2_1 (same name) | ss 1.60 V 100 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 1x | 0.936x (3.466 / 3.701 fJ) | met | reports/gates.json |
| itsy_sc__nor2_1 delay / sky130_fd_sc_hd__nor2_1 (same name) | tt 1.80 V 25 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 1x | 0.979x (91.48 / 93.42 ps) | met | reports/gates.json |
| itsy_sc__nor2_1 delay / sky130_fd_sc_hd__nor2_1 (same name) | ss 1.60 V 100 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 1x | 0.976x (132.3 / 135.5 ps) | met | reports/gates.json |
| itsy_sc__nor2_1 switching energy / sky130_fd_sc_hd__nor2_1 (same name) | tt 1.80 V 25 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 1x | 0.994x (4.744 / 4.772 fJ) | met | reports/gates.json |
| itsy_sc__nor2_1 switching energy / sky130_fd_sc_hd__nor2_1 (same name) | ss 1.60 V 100 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 1x | 0.997x (3.76 / 3.771 fJ) | met | reports/gates.json |
| itsy_sc__sdpl_andp3_1 switching energy / sky130_fd_sc_hd__a21boi_1 (same function) | tt 1.80 V 25 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 0.75x | 0.713x (6.584 / 9.229 fJ) | met | reports/gates.json |
| itsy_sc__sdpl_andp3_1 switching energy / sky130_fd_sc_hd__a21boi_1 (same function) | ss 1.60 V 100 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 0.75x | 0.721x (5.309 / 7.362 fJ) | met | reports/gates.json |
| itsy_sc__sdpl_dual_pull_1 delay / sky130_fd_sc_hd__or2b_1 (same function) | tt 1.80 V 25 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 0.8x | 0.267x (63.34 / 237.3 ps) | met | reports/gates.json |
| itsy_sc__sdpl_dual_pull_1 delay / sky130_fd_sc_hd__or2b_1 (same function) | ss 1.60 V 100 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 0.8x | 0.248x (102.2 / 411.3 ps) | met | reports/gates.json |
| itsy_sc__sdpl_dual_pull_1 switching energy / sky130_fd_sc_hd__or2b_1 (same function) | tt 1.80 V 25 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 0.75x | 0.655x (6.354 / 9.706 fJ) | met | reports/gates.json |
| itsy_sc__sdpl_dual_pull_1 switching energy / sky130_fd_sc_hd__or2b_1 (same function) | ss 1.60 V 100 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 0.75x | 0.662x (5.107 / 7.71 fJ) | met | reports/gates.json |
| itsy_sc__sdpl_dual_tg_1 delay / sky130_fd_sc_hd__or2b_1 (same function) | tt 1.80 V 25 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 0.8x | 0.276x (65.58 / 237.3 ps) | met | reports/gates.json |
| itsy_sc__sdpl_dual_tg_1 delay / sky130_fd_sc_hd__or2b_1 (same function) | ss 1.60 V 100 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 0.8x | 0.259x (106.4 / 411.3 ps) | met | reports/gates.json |
| itsy_sc__sdpl_dual_tg_1 switching energy / sky130_fd_sc_hd__or2b_1 (same function) | tt 1.80 V 25 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 0.75x | 0.595x (5.778 / 9.706 fJ) | met | reports/gates.json |
| itsy_sc__sdpl_dual_tg_1 switching energy / sky130_fd_sc_hd__or2b_1 (same function) | ss 1.60 V 100 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 0.75x | 0.606x (4.672 / 7.71 fJ) | met | reports/gates.json |
| itsy_sc__sdpl_inhibit_pull_1 delay / sky130_fd_sc_hd__and2b_1 (same function) | tt 1.80 V 25 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 0.8x | 0.523x (99.85 / 190.8 ps) | met | reports/gates.json |
| itsy_sc__sdpl_inhibit_pull_1 delay / sky130_fd_sc_hd__and2b_1 (same function) | ss 1.60 V 100 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 0.8x | 0.453x (144.8 / 319.7 ps) | met | reports/gates.json |
| itsy_sc__sdpl_inhibit_pull_1 switching energy / sky130_fd_sc_hd__and2b_1 (same function) | tt 1.80 V 25 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 0.75x | 0.611x (6.386 / 10.45 fJ) | met | reports/gates.json |
| itsy_sc__sdpl_inhibit_pull_1 switching energy / sky130_fd_sc_hd__and2b_1 (same function) | ss 1.60 V 100 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 0.75x | 0.620x (5.14 / 8.287 fJ) | met | reports/gates.json |
| itsy_sc__sdpl_inhibit_tg_1 delay / sky130_fd_sc_hd__and2b_1 (same function) | tt 1.80 V 25 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 0.8x | 0.454x (86.62 / 190.8 ps) | met | reports/gates.json |
| itsy_sc__sdpl_inhibit_tg_1 delay / sky130_fd_sc_hd__and2b_1 (same function) | ss 1.60 V 100 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 0.8x | 0.396x (126.7 / 319.7 ps) | met | reports/gates.json |
| itsy_sc__sdpl_inhibit_tg_1 switching energy / sky130_fd_sc_hd__and2b_1 (same function) | tt 1.80 V 25 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 0.75x | 0.570x (5.962 / 10.45 fJ) | met | reports/gates.json |
| itsy_sc__sdpl_inhibit_tg_1 switching energy / sky130_fd_sc_hd__and2b_1 (same function) | ss 1.60 V 100 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 0.75x | 0.588x (4.872 / 8.287 fJ) | met | reports/gates.json |
| itsy_sc__sdpl_or2_1 delay / sky130_fd_sc_hd__or2_1 (same function) | tt 1.80 V 25 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 0.8x | 0.639x (148.6 / 232.4 ps) | met | reports/gates.json |
| itsy_sc__sdpl_or2_1 delay / sky130_fd_sc_hd__or2_1 (same function) | ss 1.60 V 100 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 0.8x | 0.585x (234.7 / 401 ps) | met | reports/gates.json |
| itsy_sc__sdpl_orn3_1 delay / sky130_fd_sc_hd__nand3b_1 (same function) | tt 1.80 V 25 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 0.8x | 0.689x (102.7 / 149.1 ps) | met | reports/gates.json |
| itsy_sc__sdpl_orn3_1 delay / sky130_fd_sc_hd__nand3b_1 (same function) | ss 1.60 V 100 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 0.8x | 0.686x (170.8 / 248.9 ps) | met | reports/gates.json |
| itsy_sc__xor2_1 switching energy / sky130_fd_sc_hd__xor2_1 (same name) | tt 1.80 V 25 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 1x | 0.903x (11.49 / 12.72 fJ) | met | reports/gates.json |
| itsy_sc__xor2_1 switching energy / sky130_fd_sc_hd__xor2_1 (same name) | ss 1.60 V 100 C; input: sky130_fd_sc_hd__inv_1 driver fed by an ideal 20 ps (0-100 %) edge; load: 1 x sky130_fd_sc_hd__inv_1; both extracted | <= 1x | 0.904x (9.224 / 10.2 fJ) | met | reports/gates.json |
| itsy_sc__inv_1 pin A capacitance / sky130_fd_sc_hd__inv_1 (same name) | tt 1.80 V 25 C; ideal ramp 0.122474 ns (20-80 %), 0.5 fF load, (rise + fall) / 2 as the Liberty capacitance; both extracted | <= 1.1x | 0.830x (2.01 / 2.421 fF) | met | reports/gates.json |
| itsy_sc__inv_1 pin A capacitance / sky130_fd_sc_hd__inv_1 (same name) | ss 1.60 V 100 C; ideal ramp 0.122474 ns (20-80 %), 0.5 fF load, (rise + fall) / 2 as the Liberty capacitance; both extracted | <= 1.1x | 0.830x (1.967 / 2.369 fF) | met | reports/gates.json |
| itsy_sc__inv_2 pin A capacitance / sky130_fd_sc_hd__inv_2 (same name) | tt 1.80 V 25 C; ideal ramp 0.122474 ns (20-80 %), 0.5 fF load, (rise + fall) / 2 as the Liberty capacitance; both extracted | <= 1.1x | 0.787x (3.699 / 4.697 fF) | met | reports/gates.json |
| itsy_sc__inv_2 pin A capacitance / sky130_fd_sc_hd__inv_2 (same name) | ss 1.60 V 100 C; ideal ramp 0.122474 ns (20-80 %), 0.5 fF load, (rise + fall) / 2 as the Liberty capacitance; both extracted | <= 1.1x | 0.786x (3.613 / 4.594 fF) | met | reports/gates.json |
| itsy_sc__nand2_1 pin A capacitance / sky130_fd_sc_hd__nand2_1 (same name) | tt 1.80 V 25 C; ideal ramp 0.122474 ns (20-80 %), 0.5 fF load, (rise + fall) / 2 as the Liberty capacitance; both extracted | <= 1.1x | 0.773x (1.649 / 2.132 fF) | met | reports/gates.json |
| itsy_sc__nand2_1 pin B capacitance / sky130_fd_sc_hd__nand2_1 (same name) | tt 1.80 V 25 C; ideal ramp 0.122474 ns (20-80 %), 0.5 fF load, (rise + fall) / 2 as the Liberty capacitance; both extracted | <= 1.1x | 0.754x (1.737 / 2.304 fF) | met | reports/gates.json |
| itsy_sc__nand2_1 pin A capacitance / sky130_fd_sc_hd__nand2_1 (same name) | ss 1.60 V 100 C; ideal ramp 0.122474 ns (20-80 %), 0.5 fF load, (rise + fall) / 2 as the Liberty capacitance; both extracted | <= 1.1x | 0.773x (1.621 / 2.096 fF) | met | reports/gates.json |
| itsy_sc__nand2_1 pin B capacitance / sky130_fd_sc_hd__nand2_1 (same name) | ss 1.60 V 100 C; ideal ramp 0.122474 ns (20-80 %), 0.5 fF load, (rise + fall) / 2 as the Liberty capacitance; both extracted | <= 1.1x | 0.751x (1.695 / 2.256 fF) | met | reports/gates.json |
| itsy_sc__nor2_1 pin A capacitance / sky130_fd_sc_hd__nor2_1 (same name) | tt 1.80 V 25 C; ideal ramp 0.122474 ns (20-80 %), 0.5 fF load, (rise + fall) / 2 as the Liberty capacitance; both extracted | <= 1.1x | 0.815x (1.893 / 2.324 fF) | met | reports/gates.json |
| itsy_sc__nor2_1 pin B capacitance / sky130_fd_sc_hd__nor2_1 (same name) | tt 1.80 V 25 C; ideal ramp 0.122474 ns (20-80 %), 0.5 fF load, (rise + fall) / 2 as the Liberty capacitance; both extracted | <= 1.1x | 0.803x (1.657 / 2.064 fF) | met | reports/gates.json |
| itsy_sc__nor2_1 pin A capacitance / sky130_fd_sc_hd__nor2_1 (same name) | ss 1.60 V 100 C; ideal ramp 0.122474 ns (20-80 %), 0.5 fF load, (rise + fall) / 2 as the Liberty capacitance; both extracted | <= 1.1x | 0.814x (1.853 / 2.276 fF) | met | reports/gates.json |
| itsy_sc__nor2_1 pin B capacitance / sky130_fd_sc_hd__nor2_1 (same name) | ss 1.60 V 100 C; ideal ramp 0.122474 ns (20-80 %), 0.5 fF load, (rise + fall) / 2 as the Liberty capacitance; both extracted | <= 1.1x | 0.804x (1.629 / 2.026 fF) | met | reports/gates.json |
| itsy_sc__xor2_1 pin A capacitance / sky130_fd_sc_hd__xor2_1 (same name) | tt 1.80 V 25 C; ideal ramp 0.122474 ns (20-80 %), 0.5 fF load, (rise + fall) / 2 as the Liberty capacitance; both extracted | <= 1.1x | 0.871x (3.813 / 4.375 fF) | met | reports/gates.json |
| itsy_sc__xor2_1 pin B capacitance / sky130_fd_sc_hd__xor2_1 (same name) | tt 1.80 V 25 C; ideal ramp 0.122474 ns (20-80 %), 0.5 fF load, (rise + fall) / 2 as the Liberty capacitance; both extracted | <= 1.1x | 0.940x (3.994 / 4.251 fF) | met | reports/gates.json |
| itsy_sc__xor2_1 pin A capacitance / sky130_fd_sc_hd__xor2_1 (same name) | ss 1.60 V 100 C; ideal ramp 0.122474 ns (20-80 %), 0.5 fF load, (rise + fall) / 2 as the Liberty capacitance; both extracted | <= 1.1x | 0.876x (3.748 / 4.279 fF) | met | reports/gates.json |
| itsy_sc__xor2_1 pin B capacitance / sky130_fd_sc_hd__xor2_1 (same name) | ss 1.60 V 100 C; ideal ramp 0.122474 ns (20-80 %), 0.5 fF load, (rise + fall) / 2 as the Liberty capacitance; both extracted | <= 1.1x | 0.938x (3.922 / 4.181 fF) | met | reports/gates.json |
| itsy_fa_slice ci->co delay / sky130_fd_sc_hd__fa_1 | tt 1.80 V 25 C; inputs from inv_1 drivers fed by 20 ps edges, FO1 inv_1 load; both extracted | <= 0.8x | 0.691x (261.3 / 378.5 ps) | met | reports/slice.json |
| itsy_fa_slice ci->co delay / sky130_fd_sc_hd__fa_1 | ss 1.60 V 100 C; inputs from inv_1 drivers fed by 20 ps edges, FO1 inv_1 load; both extracted | <= 0.8x | 0.656x (428.8 / 653.3 ps) | met | reports/slice.json |
| itsy_sc__sdpl_and2_1 energy, OpenSTA report_power / ngspice | ss 1.60 V 100 C, tt 1.80 V 25 C; bench inv_1 -> cell -> inv_1, entered through the source input and through A; activity from the simulation (VCD); gap over the cell's simulated share | gap within 15 % | worst -2.1 % (tt, through B) | met | reports/pathcheck.json |
| itsy_sc__sdpl_andn3_1 energy, OpenSTA report_power / ngspice | ss 1.60 V 100 C, tt 1.80 V 25 C; bench inv_1 -> cell -> inv_1, entered through the source input and through A; activity from the simulation (VCD); gap over the cell's simulated share | gap within 15 % | worst -9.3 % (tt, through A) | met | reports/pathcheck.json |
| itsy_sc__sdpl_andp3_1 energy, OpenSTA report_power / ngspice | ss 1.60 V 100 C, tt 1.80 V 25 C; bench inv_1 -> cell -> inv_1, entered through the source input and through A; activity from the simulation (VCD); gap over the cell's simulated share | gap within 15 % | worst -14.3 % (tt, through A) | met | reports/pathcheck.json |
| itsy_sc__sdpl_dual_tg_1 energy, OpenSTA report_power / ngspice | ss 1.60 V 100 C, tt 1.80 V 25 C; bench inv_1 -> cell -> inv_1, entered through the source input and through A; activity from the simulation (VCD); gap over the cell's simulated share | gap within 15 % | worst -6.9 % (tt, through A) | met | reports/pathcheck.json |
| itsy_sc__sdpl_inhibit_pull_1 energy, OpenSTA report_power / ngspice | ss 1.60 V 100 C, tt 1.80 V 25 C; bench inv_1 -> cell -> inv_1, entered through the source input and through A; activity from the simulation (VCD); gap over the cell's simulated share | gap within 15 % | worst -12.9 % (tt, through A) | met | reports/pathcheck.json |
| itsy_sc__sdpl_inhibit_tg_1 energy, OpenSTA report_power / ngspice | ss 1.60 V 100 C, tt 1.80 V 25 C; bench inv_1 -> cell -> inv_1, entered through the source input and through A; activity from the simulation (VCD); gap over the cell's simulated share | gap within 15 % | worst -10.2 % (tt, through A) | met | reports/pathcheck.json |
| itsy_sc__sdpl_or2_1 energy, OpenSTA report_power / ngspice | ss 1.60 V 100 C, tt 1.80 V 25 C; bench inv_1 -> cell -> inv_1, entered through the source input and through A; activity from the simulation (VCD); gap over the cell's simulated share | gap within 15 % | worst +2.2 % (tt, through A) | met | reports/pathcheck.json |
| itsy_sc__sdpl_orn3_1 energy, OpenSTA report_power / ngspice | ss 1.60 V 100 C, tt 1.80 V 25 C; bench inv_1 -> cell -> inv_1, entered through the source input and through A; activity from the simulation (VCD); gap over the cell's simulated share | gap within 15 % | worst -7.5 % (tt, through A) | met | reports/pathcheck.json |
| every Liberty entry of every cell against the second bench | tt; 17 cells of lib/*/liberty; rc extraction; one point per arc (fixed seed) | delays and transitions within 5 %, power and capacitance 10 %, leakage 10 % or 1 pW, sense and type as the waveforms, transition at max_capacitance 5 % | 612 of 612 entries agree | met | reports/second_bench.json |
| every Liberty entry of every cell against the second bench | ss; 17 cells of lib/*/liberty; rc extraction; one point per arc (fixed seed) | delays and transitions within 5 %, power and capacitance 10 %, leakage 10 % or 1 pW, sense and type as the waveforms, transition at max_capacitance 5 % | 612 of 612 entries agree | met | reports/second_bench.json |
| every Liberty entry of every cell against the second bench | ff; 17 cells of lib/*/liberty; rc extraction; one point per arc (fixed seed) | delays and transitions within 5 %, power and capacitance 10 %, leakage 10 % or 1 pW, sense and type as the waveforms, transition at max_capacitance 5 % | 612 of 612 entries agree | met | reports/second_bench.json |
