# itsy-slice macro against the same RTL on sky130_fd_sc_hd

Written by `make compare` (`python -m itsy_slice.compare`) from fresh runs; every number below comes from those runs. The paper's 65 nm figures stand beside ours as comparison only.

## Designs

| design | what | sign-off | extraction (flat, Magic) | proof of function |
|---|---|---|---|---|
| ref_fa | reference, fa_1 allowed | LVS: Circuits match uniquely.; Magic DRC (full): 0 errors | 11553 R, 4474 C, 224 FETs | Yosys SAT: equal to rtl/rca.v for every input |
| ref_nofa | reference, no fa_1/ha_1 | LVS: Circuits match uniquely.; Magic DRC (full): 0 errors | 12763 R, 5588 C, 380 FETs | Yosys SAT: equal to rtl/rca.v for every input |
| macro | itsy-slice macro itsy_rca8 | (issue 7 sign-off) | extraction: 3268 R, 2070 C, 336 FETs | Yosys SAT: equal to rtl/rca.v for every input; iverilog: 1009 vectors agree |

## Bench (the same for every design)

- Inputs: one sky130_fd_sc_hd__inv_1 per input (on the bench supply, at the corner's Vdd), PWL 50 ps edges at its input. Outputs: one sky130_fd_sc_hd__inv_1 input per output. Drivers and loads run on their own supply, so the cell figures are the design's own.
- Cell power (the paper's measure): P = Vdd·Idd + Σ Vin·Iin − Σ Vout·Iout (+ V·I of SLEEP) at the design's pins; bench energy adds the drivers and loads (everything Vdd_cell and Vdd_bench deliver).
- Transient on the R+C extraction: 200 fixed-seed random vectors after the carry-chain vectors (itsy_slice.compare.vectors); energy per addition = energy over the 200 input changes into the random vectors / 200, each change followed by one full period (leakage during it included). Every vector is checked against rtl/rca.v (each output within 10 % of Vdd) 0.1 ns before the next.
- Worst delay: 50 %-50 % at the design's pins, rise and fall, on the carry-chain vectors (ci→co through a = 1…1 and through b = 1…1; a0→s7 with b = 01…1).
- Leakage: DC operating point per vector on the same extraction without its R network, 256 vectors (fixed seed, all-zeros and all-ones among them), mean (min–max). The reference blocks have no sleep: their sleep row repeats their active leakage.
- EDP = energy per addition (cell) × the worse of the two worst delays.

## tt: 1.80 V, 25 °C, vector period 5 ns

| figure | conditions | ref_fa | ref_nofa | macro | macro / ref_fa | macro / ref_nofa | paper, 65 nm (comparison only) |
|---|---|---|---|---|---|---|---|
| area, µm² (macro outline; reference core) | layout, corner-independent; the reference core is set by CORE_AREA in flows/reference/config.mk (kept above the PDN strap pitch), not by its cells | 3.42e+03 | 3.42e+03 | 755 | 0.221 | 0.221 | not given |
| area, µm² (macro outline; reference logic cells only) | layout, corner-independent; the macro's outline holds its routing, the cells' area none | 160 | 328 | 755 | 4.71 | 2.3 | not given |
| worst delay ci→co, ns | tt 1.80 V 25 °C; inv_1 drivers, input slew at the pins (10-90 %): ref_fa 71-195 ps, ref_nofa 120-356 ps, macro 90-233 ps; load 1× inv_1 | 3.59 | 1.71 | 2.93 | 0.816 | 1.71 | gate delay comparable to CMOS (Table 1) |
| worst delay a0→s7, ns | tt 1.80 V 25 °C; inv_1 drivers, input slew at the pins (10-90 %): ref_fa 71-195 ps, ref_nofa 120-356 ps, macro 90-233 ps; load 1× inv_1 | 3.71 | 1.52 | 3.15 | 0.848 | 2.07 | gate delay comparable to CMOS (Table 1) |
| energy per addition, cell, fJ | tt 1.80 V 25 °C; inv_1 drivers, input slew at the pins (10-90 %): ref_fa 71-195 ps, ref_nofa 120-356 ps, macro 90-233 ps; load 1× inv_1; 200 changes, 8.38 input bits toggled on average | 315 | 541 | 507 | 1.61 | 0.936 | total power -44 % avg, up to -63 % (ISCAS'85) |
| energy per addition, bench (incl. drivers, loads), fJ | tt 1.80 V 25 °C; inv_1 drivers, input slew at the pins (10-90 %): ref_fa 71-195 ps, ref_nofa 120-356 ps, macro 90-233 ps; load 1× inv_1; 200 changes | 515 | 835 | 652 | 1.27 | 0.781 | total power -44 % avg, up to -63 % (ISCAS'85) |
| active leakage, nW, mean (min–max) | tt 1.80 V 25 °C; DC; inv_1 drivers, 1× inv_1 load | 0.0693 (0.0445–0.103) | 0.133 (0.0974–0.192) | 41.3 (0.072–72.1) | 596 | 312 | leakage -33 % avg, up to -49 % (ISCAS'85) |
| sleep leakage, nW, mean (min–max) | tt 1.80 V 25 °C; DC; inv_1 drivers, 1× inv_1 load; SLEEP = Vdd | 0.0693 (0.0445–0.103) (no sleep: active) | 0.133 (0.0974–0.192) (no sleep: active) | 0.137 (0.0442–0.231) | 1.97 | 1.03 | no sleep mode in the paper |
| energy × delay, fJ·ns | tt 1.80 V 25 °C; inv_1 drivers, input slew at the pins (10-90 %): ref_fa 71-195 ps, ref_nofa 120-356 ps, macro 90-233 ps; load 1× inv_1 | 1.17e+03 | 924 | 1.59e+03 | 1.36 | 1.72 | not given |

Function: every vector of every design matches rtl/rca.v.

## ss: 1.60 V, 100 °C, vector period 9 ns

| figure | conditions | ref_fa | ref_nofa | macro | macro / ref_fa | macro / ref_nofa | paper, 65 nm (comparison only) |
|---|---|---|---|---|---|---|---|
| area, µm² (macro outline; reference core) | layout, corner-independent; the reference core is set by CORE_AREA in flows/reference/config.mk (kept above the PDN strap pitch), not by its cells | 3.42e+03 | 3.42e+03 | 755 | 0.221 | 0.221 | not given |
| area, µm² (macro outline; reference logic cells only) | layout, corner-independent; the macro's outline holds its routing, the cells' area none | 160 | 328 | 755 | 4.71 | 2.3 | not given |
| worst delay ci→co, ns | ss 1.60 V 100 °C; inv_1 drivers, input slew at the pins (10-90 %): ref_fa 104-263 ps, ref_nofa 180-477 ps, macro 129-304 ps; load 1× inv_1 | 6.03 | 2.66 | 4.77 | 0.791 | 1.79 | gate delay comparable to CMOS (Table 1) |
| worst delay a0→s7, ns | ss 1.60 V 100 °C; inv_1 drivers, input slew at the pins (10-90 %): ref_fa 104-263 ps, ref_nofa 180-477 ps, macro 129-304 ps; load 1× inv_1 | 6.24 | 2.36 | 5.1 | 0.817 | 2.16 | gate delay comparable to CMOS (Table 1) |
| energy per addition, cell, fJ | ss 1.60 V 100 °C; inv_1 drivers, input slew at the pins (10-90 %): ref_fa 104-263 ps, ref_nofa 180-477 ps, macro 129-304 ps; load 1× inv_1; 200 changes, 8.38 input bits toggled on average | 248 | 431 | 405 | 1.63 | 0.94 | total power -44 % avg, up to -63 % (ISCAS'85) |
| energy per addition, bench (incl. drivers, loads), fJ | ss 1.60 V 100 °C; inv_1 drivers, input slew at the pins (10-90 %): ref_fa 104-263 ps, ref_nofa 180-477 ps, macro 129-304 ps; load 1× inv_1; 200 changes | 404 | 659 | 519 | 1.29 | 0.787 | total power -44 % avg, up to -63 % (ISCAS'85) |
| active leakage, nW, mean (min–max) | ss 1.60 V 100 °C; DC; inv_1 drivers, 1× inv_1 load | 0.134 (0.105–0.166) | 0.411 (0.369–0.455) | 68 (0.277–132) | 509 | 166 | leakage -33 % avg, up to -49 % (ISCAS'85) |
| sleep leakage, nW, mean (min–max) | ss 1.60 V 100 °C; DC; inv_1 drivers, 1× inv_1 load; SLEEP = Vdd | 0.134 (0.105–0.166) (no sleep: active) | 0.411 (0.369–0.455) (no sleep: active) | 0.519 (0.451–0.585) | 3.88 | 1.26 | no sleep mode in the paper |
| energy × delay, fJ·ns | ss 1.60 V 100 °C; inv_1 drivers, input slew at the pins (10-90 %): ref_fa 104-263 ps, ref_nofa 180-477 ps, macro 129-304 ps; load 1× inv_1 | 1.55e+03 | 1.15e+03 | 2.07e+03 | 1.33 | 1.8 | not given |

Function: every vector of every design matches rtl/rca.v.

## ff: 1.95 V, -40 °C, vector period 4 ns

| figure | conditions | ref_fa | ref_nofa | macro | macro / ref_fa | macro / ref_nofa | paper, 65 nm (comparison only) |
|---|---|---|---|---|---|---|---|
| area, µm² (macro outline; reference core) | layout, corner-independent; the reference core is set by CORE_AREA in flows/reference/config.mk (kept above the PDN strap pitch), not by its cells | 3.42e+03 | 3.42e+03 | 755 | 0.221 | 0.221 | not given |
| area, µm² (macro outline; reference logic cells only) | layout, corner-independent; the macro's outline holds its routing, the cells' area none | 160 | 328 | 755 | 4.71 | 2.3 | not given |
| worst delay ci→co, ns | ff 1.95 V -40 °C; inv_1 drivers, input slew at the pins (10-90 %): ref_fa 55-184 ps, ref_nofa 92-326 ps, macro 64-214 ps; load 1× inv_1 | 2.45 | 1.22 | 2.11 | 0.862 | 1.73 | gate delay comparable to CMOS (Table 1) |
| worst delay a0→s7, ns | ff 1.95 V -40 °C; inv_1 drivers, input slew at the pins (10-90 %): ref_fa 55-184 ps, ref_nofa 92-326 ps, macro 64-214 ps; load 1× inv_1 | 2.53 | 1.1 | 2.29 | 0.907 | 2.08 | gate delay comparable to CMOS (Table 1) |
| energy per addition, cell, fJ | ff 1.95 V -40 °C; inv_1 drivers, input slew at the pins (10-90 %): ref_fa 55-184 ps, ref_nofa 92-326 ps, macro 64-214 ps; load 1× inv_1; 200 changes, 8.38 input bits toggled on average | 377 | 640 | 592 | 1.57 | 0.925 | total power -44 % avg, up to -63 % (ISCAS'85) |
| energy per addition, bench (incl. drivers, loads), fJ | ff 1.95 V -40 °C; inv_1 drivers, input slew at the pins (10-90 %): ref_fa 55-184 ps, ref_nofa 92-326 ps, macro 64-214 ps; load 1× inv_1; 200 changes | 613 | 989 | 763 | 1.24 | 0.771 | total power -44 % avg, up to -63 % (ISCAS'85) |
| active leakage, nW, mean (min–max) | ff 1.95 V -40 °C; DC; inv_1 drivers, 1× inv_1 load | 0.183 (0.156–0.229) | 0.423 (0.309–0.607) | 26 (0.22–42) | 142 | 61.5 | leakage -33 % avg, up to -49 % (ISCAS'85) |
| sleep leakage, nW, mean (min–max) | ff 1.95 V -40 °C; DC; inv_1 drivers, 1× inv_1 load; SLEEP = Vdd | 0.183 (0.156–0.229) (no sleep: active) | 0.423 (0.309–0.607) (no sleep: active) | 0.426 (0.159–0.7) | 2.33 | 1.01 | no sleep mode in the paper |
| energy × delay, fJ·ns | ff 1.95 V -40 °C; inv_1 drivers, input slew at the pins (10-90 %): ref_fa 55-184 ps, ref_nofa 92-326 ps, macro 64-214 ps; load 1× inv_1 | 952 | 782 | 1.36e+03 | 1.42 | 1.74 | not given |

Function: every vector of every design matches rtl/rca.v.

## Sleep-leakage assertion and planted fault

- tt: pass: macro tt: mean sleep leakage 136.7 pW vs mean active 41294.5 pW (bound 10% = 4129.4 pW); worst vector 1: 231.4 pW
- ss: pass: macro ss: mean sleep leakage 519.1 pW vs mean active 68014.9 pW (bound 10% = 6801.5 pW); worst vector 1: 585.3 pW
- ff: pass: macro ff: mean sleep leakage 425.8 pW vs mean active 26015.3 pW (bound 10% = 2601.5 pW); worst vector 1: 699.7 pW
- planted fault, headers tied on (itsy_fa_slice, itsy_fa_slice_odd): caught: macro_header_on tt: mean sleep leakage 893521122.6 pW vs mean active 41294.5 pW (bound 10% = 4129.4 pW); worst vector 5: 1345594719.8 pW

## Plots

![comparison_figures](comparison_figures.png)
![comparison_leakage](comparison_leakage.png)
![comparison_energy](comparison_energy.png)

