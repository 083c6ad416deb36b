# SDPL gates: transistors, area and output swing

Area from the LEF views; the kit cell of the same function from its LEF. Swing: the worst distance of a settled output from its rail over all input vectors, from ngspice on the Magic extraction with parasitics (bench: kit inv_1 drivers and load). tt = 1.80 V, 25 C; ss = 1.60 V, 100 C. Delay here is the largest single-input 50-50 delay of that bench (the characterisation report has the full measures).

| gate | function | transistors (logic lvt / restore) | area um^2 | kit cell | kit area um^2 | ratio | worst level tt / ss (mV from rail) | delay tt / ss (ps) | leakage tt (pW) |
|---|---|---|---|---|---|---|---|---|---|
| itsy_sc__sdpl_inhibit_tg_1 | Y = !A & B | 5 (2 / 3) | 11.26 | sky130_fd_sc_hd__and2b_1 | 7.51 | 1.50 | 0.01 / 0.04 | 87 / 127 | 1035 |
| itsy_sc__sdpl_inhibit_pull_1 | Y = !A & B | 5 (2 / 3) | 10.01 | sky130_fd_sc_hd__and2b_1 | 7.51 | 1.33 | 0.01 / 0.04 | 100 / 145 | 1138 |
| itsy_sc__sdpl_dual_tg_1 | Y = !A \| B | 5 (2 / 3) | 11.26 | sky130_fd_sc_hd__or2b_1 | 7.51 | 1.50 | 0.01 / 0.06 | 66 / 106 | 1036 |
| itsy_sc__sdpl_dual_pull_1 | Y = !A \| B | 5 (2 / 3) | 10.01 | sky130_fd_sc_hd__or2b_1 | 7.51 | 1.33 | 0.01 / 0.06 | 63 / 102 | 1036 |
| itsy_sc__sdpl_and2_1 | Y = A & B | 5 (4 / 1) | 11.26 | sky130_fd_sc_hd__and2_1 | 6.26 | 1.80 | 0.01 / 0.04 | 146 / 237 | 4196 |
| itsy_sc__sdpl_or2_1 | Y = A \| B | 5 (4 / 1) | 12.51 | sky130_fd_sc_hd__or2_1 | 6.26 | 2.00 | 0.02 / 0.05 | 149 / 235 | 4198 |
| itsy_sc__sdpl_andn3_1 | Y = !A & !B & C | 7 (4 / 3) | 11.26 | sky130_fd_sc_hd__nor3b_1 | 7.51 | 1.50 | 0.01 / 0.04 | 184 / 270 | 997 |
| itsy_sc__sdpl_orn3_1 | Y = !A \| !B \| C | 7 (4 / 3) | 12.51 | sky130_fd_sc_hd__nand3b_1 | 7.51 | 1.67 | 0.06 / 0.16 | 103 / 171 | 1401 |
| itsy_sc__sdpl_andp3_1 | Y = C & !(A & B) | 7 (4 / 3) | 11.26 | sky130_fd_sc_hd__a21boi_1 | 7.51 | 1.50 | 0.04 / 0.16 | 132 / 191 | 1034 |
| itsy_sc__sdpl_orp3_1 | Y = C \| (!A & !B) | 7 (4 / 3) | 12.51 | sky130_fd_sc_hd__o21bai_1 | 7.51 | 1.67 | 0.01 / 0.06 | 135 / 198 | 1104 |

Why the SDPL gates are larger here than in the paper: SKY130 does not let an lvt device sit beside an hvt or standard-Vt device on one diffusion (Magic: lvtn.9 0.74 um between lvt and hvt devices, lvtn.3a/3b 0.36/0.415 um to standard-Vt ones), and lvt gates need L >= 0.35 um. Why they leak more: off current per um at tt (1.80 V, 25 C, |Vds| = Vdd, Vgs = 0, measured by ngspice here): pfet_01v8_lvt at L = 0.35 um 3.01 nA/um, pfet_01v8_hvt at 0.15 um 1.5 pA/um, so the logic pfet dominates; the sizing sweep (reports/sweeps) trades L against speed.

Departure from the paper: restoration pull-downs are nfet_01v8 (standard Vt): SKY130 has no high-threshold nfet.
