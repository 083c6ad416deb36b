# itsy-slice macro against the same RTL on sky130_fd_sc_hd

Written by `make compare` (`python -m itsy_slice.compare`) from fresh runs; every number below comes from those runs. The paper's 65 nm figures stand beside ours as comparison only.

## Designs

| design | what | sign-off | extraction (flat, Magic) | proof of function |
|---|---|---|---|---|
| ref_fa | reference, fa_1 allowed | LVS: Circuits match uniquely.; Magic DRC (full): 0 errors | 11062 R, 4133 C, 224 FETs | Yosys SAT: equal to rtl/rca.v for every input |
| ref_nofa | reference, no fa_1/ha_1 | LVS: Circuits match uniquely.; Magic DRC (full): 0 errors | 11681 R, 5196 C, 380 FETs | Yosys SAT: equal to rtl/rca.v for every input |
| macro | itsy-slice macro itsy_rca8 | (issue 7 sign-off) | extraction: 2060 R, 1990 C, 408 FETs | Yosys SAT: equal to rtl/rca.v for every input; iverilog: 1009 vectors agree |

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
| area, µm² (macro outline; reference core) | layout, corner-independent; the reference core is set by CORE_AREA in flows/reference/config.mk (kept above the PDN strap pitch), not by its cells | 3.42e+03 | 3.42e+03 | 883 | 0.258 | 0.258 | not given |
| area, µm² (macro outline; reference logic cells only) | layout, corner-independent; the macro's outline holds its routing, the cells' area none | 160 | 328 | 883 | 5.51 | 2.69 | not given |
| worst delay ci→co, ns | tt 1.80 V 25 °C; inv_1 drivers, input slew at the pins (10-90 %): ref_fa 55-162 ps, ref_nofa 96-294 ps, macro 72-204 ps; load 1× inv_1 | 3.68 | 1.56 | 2.66 | 0.723 | 1.71 | gate delay comparable to CMOS (Table 1) |
| worst delay a0→s7, ns | tt 1.80 V 25 °C; inv_1 drivers, input slew at the pins (10-90 %): ref_fa 55-162 ps, ref_nofa 96-294 ps, macro 72-204 ps; load 1× inv_1 | 3.82 | 1.35 | 2.74 | 0.719 | 2.03 | gate delay comparable to CMOS (Table 1) |
| energy per addition, cell, fJ | tt 1.80 V 25 °C; inv_1 drivers, input slew at the pins (10-90 %): ref_fa 55-162 ps, ref_nofa 96-294 ps, macro 72-204 ps; load 1× inv_1; 200 changes, 8.38 input bits toggled on average | 291 | 489 | 627 | 2.16 | 1.28 | total power -44 % avg, up to -63 % (ISCAS'85) |
| energy per addition, bench (incl. drivers, loads), fJ | tt 1.80 V 25 °C; inv_1 drivers, input slew at the pins (10-90 %): ref_fa 55-162 ps, ref_nofa 96-294 ps, macro 72-204 ps; load 1× inv_1; 200 changes | 440 | 719 | 748 | 1.7 | 1.04 | total power -44 % avg, up to -63 % (ISCAS'85) |
| active leakage, nW, mean (min–max) | tt 1.80 V 25 °C; DC; inv_1 drivers, 1× inv_1 load | 0.0693 (0.0445–0.103) | 0.133 (0.0974–0.192) | 42.3 (16.9–77.9) | 611 | 319 | leakage -33 % avg, up to -49 % (ISCAS'85) |
| sleep leakage, nW, mean (min–max) | tt 1.80 V 25 °C; DC; inv_1 drivers, 1× inv_1 load; SLEEP = Vdd | 0.0693 (0.0445–0.103) (no sleep: active) | 0.133 (0.0974–0.192) (no sleep: active) | 0.17 (0.11–0.231) | 2.45 | 1.28 | no sleep mode in the paper |
| energy × delay, fJ·ns | tt 1.80 V 25 °C; inv_1 drivers, input slew at the pins (10-90 %): ref_fa 55-162 ps, ref_nofa 96-294 ps, macro 72-204 ps; load 1× inv_1 | 1.11e+03 | 760 | 1.72e+03 | 1.55 | 2.27 | not given |

Function: every vector of every design matches rtl/rca.v.

## ss: 1.60 V, 100 °C, vector period 9 ns

| figure | conditions | ref_fa | ref_nofa | macro | macro / ref_fa | macro / ref_nofa | paper, 65 nm (comparison only) |
|---|---|---|---|---|---|---|---|
| area, µm² (macro outline; reference core) | layout, corner-independent; the reference core is set by CORE_AREA in flows/reference/config.mk (kept above the PDN strap pitch), not by its cells | 3.42e+03 | 3.42e+03 | 883 | 0.258 | 0.258 | not given |
| area, µm² (macro outline; reference logic cells only) | layout, corner-independent; the macro's outline holds its routing, the cells' area none | 160 | 328 | 883 | 5.51 | 2.69 | not given |
| worst delay ci→co, ns | ss 1.60 V 100 °C; inv_1 drivers, input slew at the pins (10-90 %): ref_fa 79-212 ps, ref_nofa 139-391 ps, macro 110-284 ps; load 1× inv_1 | 6.28 | 2.44 | 4.38 | 0.698 | 1.79 | gate delay comparable to CMOS (Table 1) |
| worst delay a0→s7, ns | ss 1.60 V 100 °C; inv_1 drivers, input slew at the pins (10-90 %): ref_fa 79-212 ps, ref_nofa 139-391 ps, macro 110-284 ps; load 1× inv_1 | 6.52 | 2.11 | 4.46 | 0.685 | 2.12 | gate delay comparable to CMOS (Table 1) |
| energy per addition, cell, fJ | ss 1.60 V 100 °C; inv_1 drivers, input slew at the pins (10-90 %): ref_fa 79-212 ps, ref_nofa 139-391 ps, macro 110-284 ps; load 1× inv_1; 200 changes, 8.38 input bits toggled on average | 228 | 390 | 504 | 2.22 | 1.29 | total power -44 % avg, up to -63 % (ISCAS'85) |
| energy per addition, bench (incl. drivers, loads), fJ | ss 1.60 V 100 °C; inv_1 drivers, input slew at the pins (10-90 %): ref_fa 79-212 ps, ref_nofa 139-391 ps, macro 110-284 ps; load 1× inv_1; 200 changes | 344 | 568 | 600 | 1.74 | 1.06 | total power -44 % avg, up to -63 % (ISCAS'85) |
| active leakage, nW, mean (min–max) | ss 1.60 V 100 °C; DC; inv_1 drivers, 1× inv_1 load | 0.134 (0.105–0.166) | 0.411 (0.369–0.455) | 68.2 (24.3–141) | 510 | 166 | leakage -33 % avg, up to -49 % (ISCAS'85) |
| sleep leakage, nW, mean (min–max) | ss 1.60 V 100 °C; DC; inv_1 drivers, 1× inv_1 load; SLEEP = Vdd | 0.134 (0.105–0.166) (no sleep: active) | 0.411 (0.369–0.455) (no sleep: active) | 0.64 (0.574–0.705) | 4.79 | 1.56 | no sleep mode in the paper |
| energy × delay, fJ·ns | ss 1.60 V 100 °C; inv_1 drivers, input slew at the pins (10-90 %): ref_fa 79-212 ps, ref_nofa 139-391 ps, macro 110-284 ps; load 1× inv_1 | 1.48e+03 | 952 | 2.25e+03 | 1.52 | 2.36 | not given |

Function: every vector of every design matches rtl/rca.v.

## ff: 1.95 V, -40 °C, vector period 4 ns

| figure | conditions | ref_fa | ref_nofa | macro | macro / ref_fa | macro / ref_nofa | paper, 65 nm (comparison only) |
|---|---|---|---|---|---|---|---|
| area, µm² (macro outline; reference core) | layout, corner-independent; the reference core is set by CORE_AREA in flows/reference/config.mk (kept above the PDN strap pitch), not by its cells | 3.42e+03 | 3.42e+03 | 883 | 0.258 | 0.258 | not given |
| area, µm² (macro outline; reference logic cells only) | layout, corner-independent; the macro's outline holds its routing, the cells' area none | 160 | 328 | 883 | 5.51 | 2.69 | not given |
| worst delay ci→co, ns | ff 1.95 V -40 °C; inv_1 drivers, input slew at the pins (10-90 %): ref_fa 38-153 ps, ref_nofa 67-272 ps, macro 59-188 ps; load 1× inv_1 | 2.49 | 1.11 | 1.91 | 0.766 | 1.72 | gate delay comparable to CMOS (Table 1) |
| worst delay a0→s7, ns | ff 1.95 V -40 °C; inv_1 drivers, input slew at the pins (10-90 %): ref_fa 38-153 ps, ref_nofa 67-272 ps, macro 59-188 ps; load 1× inv_1 | 2.58 | 0.971 | 2.03 | 0.787 | 2.09 | gate delay comparable to CMOS (Table 1) |
| energy per addition, cell, fJ | ff 1.95 V -40 °C; inv_1 drivers, input slew at the pins (10-90 %): ref_fa 38-153 ps, ref_nofa 67-272 ps, macro 59-188 ps; load 1× inv_1; 200 changes, 8.38 input bits toggled on average | 347 | 575 | 728 | 2.1 | 1.27 | total power -44 % avg, up to -63 % (ISCAS'85) |
| energy per addition, bench (incl. drivers, loads), fJ | ff 1.95 V -40 °C; inv_1 drivers, input slew at the pins (10-90 %): ref_fa 38-153 ps, ref_nofa 67-272 ps, macro 59-188 ps; load 1× inv_1; 200 changes | 522 | 848 | 868 | 1.66 | 1.02 | total power -44 % avg, up to -63 % (ISCAS'85) |
| active leakage, nW, mean (min–max) | ff 1.95 V -40 °C; DC; inv_1 drivers, 1× inv_1 load | 0.183 (0.156–0.229) | 0.423 (0.309–0.607) | 26.8 (11.8–44.2) | 146 | 63.2 | leakage -33 % avg, up to -49 % (ISCAS'85) |
| sleep leakage, nW, mean (min–max) | ff 1.95 V -40 °C; DC; inv_1 drivers, 1× inv_1 load; SLEEP = Vdd | 0.183 (0.156–0.229) (no sleep: active) | 0.423 (0.309–0.607) (no sleep: active) | 0.591 (0.397–0.789) | 3.23 | 1.4 | no sleep mode in the paper |
| energy × delay, fJ·ns | ff 1.95 V -40 °C; inv_1 drivers, input slew at the pins (10-90 %): ref_fa 38-153 ps, ref_nofa 67-272 ps, macro 59-188 ps; load 1× inv_1 | 894 | 637 | 1.48e+03 | 1.65 | 2.32 | not given |

Function: every vector of every design matches rtl/rca.v.

## Sleep-leakage assertion and planted fault

- tt: pass: macro tt: mean sleep leakage 170.0 pW vs mean active 42334.4 pW (bound 10% = 4233.4 pW); worst vector 1: 231.2 pW
- ss: pass: macro ss: mean sleep leakage 640.1 pW vs mean active 68210.2 pW (bound 10% = 6821.0 pW); worst vector 1: 704.8 pW
- ff: pass: macro ff: mean sleep leakage 590.7 pW vs mean active 26759.1 pW (bound 10% = 2675.9 pW); worst vector 1: 788.8 pW
- planted fault, headers tied on (itsy_fa_slice, itsy_fa_slice_odd): caught: macro_header_on tt: mean sleep leakage 2419150790.5 pW vs mean active 42334.4 pW (bound 10% = 4233.4 pW); worst vector 1: 3141300857.2 pW

## Plots

![comparison_figures](comparison_figures.png)
![comparison_leakage](comparison_leakage.png)
![comparison_energy](comparison_energy.png)

