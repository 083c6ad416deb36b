# Path check: OpenSTA against ngspice on our cells

Written by `python -m itsy_slice.pathcheck` (`make pathcheck`); method in `docs/pathcheck.md`. Two chains through every logic row cell, placed and routed by OpenROAD (the block's recipe), wires from OpenRCX (SPEF); ngspice of each cell's Magic rc extraction joined by the SPEF's wires; OpenSTA on the routed netlist with the same SPEF and our Liberty. Errors are (OpenSTA - ngspice) / ngspice.

Die 40.1 x 40.1 um, 0 routing violations.

## Timing: every stage within 10 %

| corner | stages x edges | worst arrival error | worst slew error | worst path OpenSTA | slowest in ngspice | verdict |
|---|---|---|---|---|---|---|
| tt | 33 x 2 | -25.2 % (s09_xor2_1 rise) | -63.7 % (s08_sdpl_inhibit_pull_1 rise) | out_s fall 2.2414 ns | out_s fall 2.8007 ns (next +24.3 %) | FAIL: s01_inv_1 rise arrival: OpenSTA 0.0626 ns, ngspice 0.0800 ns (-21.7 %); s01_inv_1 rise slew: OpenSTA 0.0450 ns, ngspice 0.0785 ns (-42.7 %); s01_inv_1 fall slew: OpenSTA 0.0323 ns, ngspice 0.0673 ns (-52.0 %) |
| ss | 33 x 2 | -25.9 % (s09_xor2_1 rise) | +67.5 % (s19_xor2_1 fall) | out_s fall 3.7621 ns | out_s fall 4.6706 ns (next +25.3 %) | FAIL: s01_inv_1 rise arrival: OpenSTA 0.0810 ns, ngspice 0.0973 ns (-16.8 %); s01_inv_1 rise slew: OpenSTA 0.0628 ns, ngspice 0.0990 ns (-36.6 %); s01_inv_1 fall slew: OpenSTA 0.0506 ns, ngspice 0.0894 ns (-43.5 %) |

Per chain (S: every SDPL gate through its source input, each driven by a CMOS cell; G: through A):

| corner | chain | worst arrival error | worst slew error | stages x edges past 10 % (arrival / slew) |
|---|---|---|---|---|
| tt | S | -25.2 % (s09_xor2_1 rise) | -63.7 % (s08_sdpl_inhibit_pull_1 rise) | 36 / 39 of 42 |
| tt | G | -7.9 % (g07_sdpl_dual_pull_1 rise) | +52.6 % (g05_sdpl_inhibit_pull_1 fall) | 0 / 16 of 24 |
| ss | S | -25.9 % (s09_xor2_1 rise) | +67.5 % (s19_xor2_1 fall) | 34 / 40 of 42 |
| ss | G | -8.2 % (g07_sdpl_dual_pull_1 rise) | +52.2 % (g05_sdpl_inhibit_pull_1 fall) | 0 / 17 of 24 |

Planted min-for-max (each must fail the check):

- tt: OpenSTA's min path and min arrivals (worst out_g fall): 17 failure(s) where the real run passes, caught; a Liberty copy with rise and fall tables confused: 22, caught
- ss: OpenSTA's min path and min arrivals (worst out_g fall): 20 failure(s) where the real run passes, caught; a Liberty copy with rise and fall tables confused: 19, caught

### Stages at tt (arrival ns ngspice / OpenSTA, error; slew likewise)

| stage | entry | side | rise arrival | rise slew | fall arrival | fall slew |
|---|---|---|---|---|---|---|
| s01_inv_1 | A | - | 0.0800 / 0.0626 (-21.7 %) | 0.0785 / 0.0450 (-42.7 %) | 0.0489 / 0.0487 (-0.5 %) | 0.0673 / 0.0323 (-52.0 %) |
| s02_sdpl_and2_1 | B | A=1 | 0.1467 / 0.1168 (-20.4 %) | 0.2247 / 0.1425 (-36.6 %) | 0.1026 / 0.0886 (-13.6 %) | 0.0884 / 0.0780 (-11.8 %) |
| s03_inv_2 | A | - | 0.1953 / 0.1578 (-19.2 %) | 0.0704 / 0.0434 (-38.3 %) | 0.2202 / 0.1760 (-20.1 %) | 0.0680 / 0.0423 (-37.8 %) |
| s04_sdpl_or2_1 | B | A=0 | 0.2336 / 0.1907 (-18.4 %) | 0.1385 / 0.0961 (-30.6 %) | 0.2697 / 0.2196 (-18.6 %) | 0.0768 / 0.0698 (-9.1 %) |
| s05_nand2_1 | A | B=1 | 0.3929 / 0.3139 (-20.1 %) | 0.1207 / 0.0835 (-30.8 %) | 0.3720 / 0.2863 (-23.0 %) | 0.1494 / 0.0754 (-49.5 %) |
| s06_sdpl_inhibit_tg_1 | B | A=0 | 0.4364 / 0.3515 (-19.4 %) | 0.1855 / 0.1273 (-31.4 %) | 0.4224 / 0.3285 (-22.2 %) | 0.1310 / 0.0659 (-49.7 %) |
| s07_nor2_1 | A | B=0 | 0.5858 / 0.4923 (-16.0 %) | 0.3543 / 0.1519 (-57.1 %) | 0.5729 / 0.4471 (-22.0 %) | 0.0975 / 0.0622 (-36.2 %) |
| s08_sdpl_inhibit_pull_1 | B | A=0 | 0.8062 / 0.6247 (-22.5 %) | 0.2769 / 0.1004 (-63.7 %) | 0.6758 / 0.5439 (-19.5 %) | 0.1561 / 0.1202 (-23.0 %) |
| s09_xor2_1 | A | B=0 | 1.0988 / 0.8224 (-25.2 %) | 0.2148 / 0.1526 (-29.0 %) | 0.8859 / 0.7661 (-13.5 %) | 0.0777 / 0.0820 (+5.5 %) |
| s10_sdpl_dual_tg_1 | B | A=1 | 1.1622 / 0.8814 (-24.2 %) | 0.3145 / 0.2101 (-33.2 %) | 0.9370 / 0.8178 (-12.7 %) | 0.0861 / 0.0736 (-14.5 %) |
| s11_inv_1 | A | - | 1.0584 / 0.8990 (-15.1 %) | 0.1109 / 0.0592 (-46.6 %) | 1.2656 / 0.9846 (-22.2 %) | 0.1493 / 0.0767 (-48.6 %) |
| s12_sdpl_dual_pull_1 | B | A=1 | 1.1350 / 0.9751 (-14.1 %) | 0.2202 / 0.1754 (-20.4 %) | 1.4034 / 1.0808 (-23.0 %) | 0.1380 / 0.0745 (-46.0 %) |
| s13_inv_2 | A | - | 1.4968 / 1.1557 (-22.8 %) | 0.0859 / 0.0510 (-40.7 %) | 1.2135 / 1.0428 (-14.1 %) | 0.0630 / 0.0507 (-19.6 %) |
| s14_sdpl_andn3_1 | C | A=0 B=0 | 1.6989 / 1.3124 (-22.8 %) | 0.2193 / 0.1683 (-23.3 %) | 1.3204 / 1.1447 (-13.3 %) | 0.0805 / 0.0658 (-18.3 %) |
| s15_nand2_1 | A | B=1 | 1.4057 / 1.2609 (-10.3 %) | 0.2029 / 0.1153 (-43.2 %) | 1.9000 / 1.4390 (-24.3 %) | 0.1583 / 0.0979 (-38.2 %) |
| s16_sdpl_andp3_1 | C | A=0 B=0 | 1.5300 / 1.3914 (-9.1 %) | 0.1531 / 0.1059 (-30.8 %) | 1.9712 / 1.5443 (-21.7 %) | 0.2035 / 0.1454 (-28.5 %) |
| s17_nor2_1 | A | B=0 | 2.2258 / 1.7225 (-22.6 %) | 0.2268 / 0.1321 (-41.8 %) | 1.6327 / 1.4819 (-9.2 %) | 0.0912 / 0.0614 (-32.7 %) |
| s18_sdpl_orn3_1 | C | A=1 B=1 | 2.3369 / 1.8272 (-21.8 %) | 0.2619 / 0.2086 (-20.4 %) | 1.7970 / 1.6150 (-10.1 %) | 0.1721 / 0.1185 (-31.1 %) |
| s19_xor2_1 | A | B=0 | 2.6550 / 2.0940 (-21.1 %) | 0.2665 / 0.2018 (-24.3 %) | 2.0545 / 1.8696 (-9.0 %) | 0.1028 / 0.1460 (+42.0 %) |
| s20_sdpl_orp3_1 | C | A=1 B=0 | 2.7405 / 2.1711 (-20.8 %) | 0.3177 / 0.2759 (-13.2 %) | 2.1742 / 1.9883 (-8.5 %) | 0.1225 / 0.0766 (-37.4 %) |
| s21_inv_1 | A | - | 2.2523 / 2.0481 (-9.1 %) | 0.0511 / 0.0353 (-31.0 %) | 2.8007 / 2.2414 (-20.0 %) | 0.0579 / 0.0611 (+5.6 %) |
| g01_inv_1 | A | - | 0.0691 / 0.0735 (+6.5 %) | 0.0610 / 0.0593 (-2.8 %) | 0.0528 / 0.0568 (+7.7 %) | 0.0407 / 0.0416 (+2.3 %) |
| g02_sdpl_and2_1 | A | B=1 | 0.1959 / 0.1889 (-3.6 %) | 0.1576 / 0.1530 (-2.9 %) | 0.2361 / 0.2403 (+1.8 %) | 0.0832 / 0.0810 (-2.7 %) |
| g03_sdpl_or2_1 | A | B=0 | 0.4220 / 0.4087 (-3.1 %) | 0.1921 / 0.1605 (-16.5 %) | 0.4137 / 0.4114 (-0.5 %) | 0.1003 / 0.0961 (-4.1 %) |
| g04_sdpl_inhibit_tg_1 | A | B=1 | 0.5179 / 0.5070 (-2.1 %) | 0.1070 / 0.1050 (-1.8 %) | 0.5383 / 0.5038 (-6.4 %) | 0.0967 / 0.0680 (-29.7 %) |
| g05_sdpl_inhibit_pull_1 | A | B=1 | 0.6437 / 0.6008 (-6.7 %) | 0.1188 / 0.0968 (-18.5 %) | 0.6134 / 0.5977 (-2.6 %) | 0.0756 / 0.1153 (+52.6 %) |
| g06_sdpl_dual_tg_1 | A | B=0 | 0.7033 / 0.6941 (-1.3 %) | 0.0943 / 0.1238 (+31.3 %) | 0.7300 / 0.6755 (-7.5 %) | 0.0693 / 0.0568 (-18.1 %) |
| g07_sdpl_dual_pull_1 | A | B=0 | 0.8308 / 0.7654 (-7.9 %) | 0.1109 / 0.1451 (+30.9 %) | 0.7979 / 0.7890 (-1.1 %) | 0.0729 / 0.0616 (-15.4 %) |
| g08_sdpl_andn3_1 | A | B=0 C=1 | 1.0045 / 0.9741 (-3.0 %) | 0.2367 / 0.2052 (-13.3 %) | 0.9581 / 0.8859 (-7.5 %) | 0.1011 / 0.0859 (-15.1 %) |
| g09_sdpl_andp3_1 | A | B=1 C=1 | 1.0582 / 0.9779 (-7.6 %) | 0.1008 / 0.0972 (-3.5 %) | 1.1548 / 1.1050 (-4.3 %) | 0.1255 / 0.1109 (-11.6 %) |
| g10_sdpl_orn3_1 | A | B=1 C=0 | 1.3161 / 1.2519 (-4.9 %) | 0.1653 / 0.1487 (-10.0 %) | 1.1784 / 1.0961 (-7.0 %) | 0.1106 / 0.0976 (-11.7 %) |
| g11_sdpl_orp3_1 | A | B=0 C=0 | 1.3401 / 1.2513 (-6.6 %) | 0.1772 / 0.1971 (+11.2 %) | 1.4319 / 1.3600 (-5.0 %) | 0.0855 / 0.0743 (-13.1 %) |
| g12_inv_1 | A | - | 1.4932 / 1.4178 (-5.0 %) | 0.0396 / 0.0339 (-14.4 %) | 1.4006 / 1.3118 (-6.3 %) | 0.0475 / 0.0480 (+1.1 %) |

### Stages at ss (arrival ns ngspice / OpenSTA, error; slew likewise)

| stage | entry | side | rise arrival | rise slew | fall arrival | fall slew |
|---|---|---|---|---|---|---|
| s01_inv_1 | A | - | 0.0973 / 0.0810 (-16.8 %) | 0.0990 / 0.0628 (-36.6 %) | 0.0700 / 0.0712 (+1.6 %) | 0.0894 / 0.0506 (-43.5 %) |
| s02_sdpl_and2_1 | B | A=1 | 0.2151 / 0.1774 (-17.5 %) | 0.3357 / 0.2267 (-32.5 %) | 0.1652 / 0.1368 (-17.2 %) | 0.1466 / 0.1281 (-12.6 %) |
| s03_inv_2 | A | - | 0.3104 / 0.2472 (-20.4 %) | 0.0981 / 0.0608 (-38.0 %) | 0.3568 / 0.2920 (-18.2 %) | 0.1034 / 0.0673 (-34.9 %) |
| s04_sdpl_or2_1 | B | A=0 | 0.3818 / 0.3060 (-19.9 %) | 0.2120 / 0.1492 (-29.6 %) | 0.4427 / 0.3666 (-17.2 %) | 0.1252 / 0.1117 (-10.8 %) |
| s05_nand2_1 | A | B=1 | 0.6267 / 0.5109 (-18.5 %) | 0.1649 / 0.1172 (-29.0 %) | 0.6323 / 0.4781 (-24.4 %) | 0.2458 / 0.1319 (-46.3 %) |
| s06_sdpl_inhibit_tg_1 | B | A=0 | 0.7080 / 0.5816 (-17.9 %) | 0.2656 / 0.1823 (-31.4 %) | 0.7242 / 0.5557 (-23.3 %) | 0.2331 / 0.1213 (-48.0 %) |
| s07_nor2_1 | A | B=0 | 0.9783 / 0.8119 (-17.0 %) | 0.4999 / 0.2202 (-55.9 %) | 0.9367 / 0.7396 (-21.0 %) | 0.1503 / 0.0959 (-36.2 %) |
| s08_sdpl_inhibit_pull_1 | B | A=0 | 1.3094 / 1.0119 (-22.7 %) | 0.3948 / 0.1393 (-64.7 %) | 1.1153 / 0.9023 (-19.1 %) | 0.2662 / 0.2060 (-22.6 %) |
| s09_xor2_1 | A | B=0 | 1.7865 / 1.3238 (-25.9 %) | 0.2898 / 0.2205 (-23.9 %) | 1.4538 / 1.2676 (-12.8 %) | 0.1153 / 0.1479 (+28.3 %) |
| s10_sdpl_dual_tg_1 | B | A=1 | 1.9084 / 1.4372 (-24.7 %) | 0.4728 / 0.3167 (-33.0 %) | 1.5431 / 1.3633 (-11.7 %) | 0.1408 / 0.1323 (-6.0 %) |
| s11_inv_1 | A | - | 1.7231 / 1.4933 (-13.3 %) | 0.1437 / 0.0814 (-43.4 %) | 2.1084 / 1.6260 (-22.9 %) | 0.1936 / 0.1152 (-40.5 %) |
| s12_sdpl_dual_pull_1 | B | A=1 | 1.8603 / 1.6276 (-12.5 %) | 0.3298 / 0.2749 (-16.6 %) | 2.3353 / 1.7850 (-23.6 %) | 0.2219 / 0.1221 (-45.0 %) |
| s13_inv_2 | A | - | 2.4854 / 1.9026 (-23.4 %) | 0.1207 / 0.0702 (-41.8 %) | 2.0106 / 1.7611 (-12.4 %) | 0.0997 / 0.0802 (-19.6 %) |
| s14_sdpl_andn3_1 | C | A=0 B=0 | 2.7911 / 2.1390 (-23.4 %) | 0.3163 / 0.2506 (-20.8 %) | 2.1953 / 1.9347 (-11.9 %) | 0.1489 / 0.1212 (-18.6 %) |
| s15_nand2_1 | A | B=1 | 2.3234 / 2.1160 (-8.9 %) | 0.2818 / 0.1604 (-43.1 %) | 3.1559 / 2.3656 (-25.0 %) | 0.2613 / 0.1603 (-38.6 %) |
| s16_sdpl_andp3_1 | C | A=0 B=0 | 2.5095 / 2.3077 (-8.0 %) | 0.2089 / 0.1508 (-27.8 %) | 3.2698 / 2.5456 (-22.1 %) | 0.3615 / 0.2553 (-29.4 %) |
| s17_nor2_1 | A | B=0 | 3.6625 / 2.8291 (-22.8 %) | 0.3152 / 0.1881 (-40.3 %) | 2.6875 / 2.4569 (-8.6 %) | 0.1378 / 0.0956 (-30.6 %) |
| s18_sdpl_orn3_1 | C | A=1 B=1 | 3.8707 / 3.0201 (-22.0 %) | 0.3959 / 0.3296 (-16.7 %) | 2.9732 / 2.6878 (-9.6 %) | 0.2905 / 0.2134 (-26.5 %) |
| s19_xor2_1 | A | B=0 | 4.3735 / 3.4559 (-21.0 %) | 0.3787 / 0.2957 (-21.9 %) | 3.3982 / 3.1055 (-8.6 %) | 0.1472 / 0.2465 (+67.5 %) |
| s20_sdpl_orp3_1 | C | A=1 B=0 | 4.5405 / 3.6111 (-20.5 %) | 0.5022 / 0.4491 (-10.6 %) | 3.6003 / 3.3117 (-8.0 %) | 0.1966 / 0.1184 (-39.7 %) |
| s21_inv_1 | A | - | 3.7263 / 3.4060 (-8.6 %) | 0.0760 / 0.0484 (-36.2 %) | 4.6706 / 3.7621 (-19.5 %) | 0.0915 / 0.0988 (+8.0 %) |
| g01_inv_1 | A | - | 0.0877 / 0.0937 (+6.8 %) | 0.0814 / 0.0798 (-2.0 %) | 0.0766 / 0.0827 (+8.0 %) | 0.0632 / 0.0654 (+3.4 %) |
| g02_sdpl_and2_1 | A | B=1 | 0.2992 / 0.2904 (-2.9 %) | 0.2430 / 0.2332 (-4.0 %) | 0.3751 / 0.3794 (+1.1 %) | 0.1365 / 0.1335 (-2.2 %) |
| g03_sdpl_or2_1 | A | B=0 | 0.6621 / 0.6449 (-2.6 %) | 0.2876 / 0.2405 (-16.4 %) | 0.6701 / 0.6618 (-1.2 %) | 0.1606 / 0.1563 (-2.7 %) |
| g04_sdpl_inhibit_tg_1 | A | B=1 | 0.8302 / 0.8071 (-2.8 %) | 0.1543 / 0.1354 (-12.2 %) | 0.8547 / 0.8049 (-5.8 %) | 0.1536 / 0.1077 (-29.9 %) |
| g05_sdpl_inhibit_pull_1 | A | B=1 | 1.0126 / 0.9468 (-6.5 %) | 0.1676 / 0.1363 (-18.7 %) | 0.9819 / 0.9441 (-3.9 %) | 0.1168 / 0.1777 (+52.2 %) |
| g06_sdpl_dual_tg_1 | A | B=0 | 1.1183 / 1.0876 (-2.7 %) | 0.1346 / 0.1745 (+29.7 %) | 1.1556 / 1.0692 (-7.5 %) | 0.1108 / 0.0820 (-26.0 %) |
| g07_sdpl_dual_pull_1 | A | B=0 | 1.3082 / 1.2004 (-8.2 %) | 0.1582 / 0.2166 (+37.0 %) | 1.2729 / 1.2388 (-2.7 %) | 0.1182 / 0.1000 (-15.4 %) |
| g08_sdpl_andn3_1 | A | B=0 C=1 | 1.5887 / 1.5201 (-4.3 %) | 0.3470 / 0.3048 (-12.2 %) | 1.5180 / 1.4026 (-7.6 %) | 0.1641 / 0.1400 (-14.7 %) |
| g09_sdpl_andp3_1 | A | B=1 C=1 | 1.6719 / 1.5423 (-7.8 %) | 0.1480 / 0.1382 (-6.6 %) | 1.8460 / 1.7448 (-5.5 %) | 0.2091 / 0.1702 (-18.6 %) |
| g10_sdpl_orn3_1 | A | B=1 C=0 | 2.1066 / 1.9731 (-6.3 %) | 0.2499 / 0.2153 (-13.9 %) | 1.8805 / 1.7462 (-7.1 %) | 0.1886 / 0.1694 (-10.2 %) |
| g11_sdpl_orp3_1 | A | B=0 C=0 | 2.1276 / 1.9829 (-6.8 %) | 0.2631 / 0.2996 (+13.9 %) | 2.2967 / 2.1473 (-6.5 %) | 0.1325 / 0.1141 (-13.9 %) |
| g12_inv_1 | A | - | 2.3933 / 2.2381 (-6.5 %) | 0.0576 / 0.0468 (-18.8 %) | 2.2466 / 2.1077 (-6.2 %) | 0.0774 / 0.0762 (-1.6 %) |

## Energy: OpenSTA report_power against the simulated energy

Activity: a VCD of every net of the simulation (read_vcd). Simulated: every supply and every side-input source over the whole run; the chain inputs' ideal sources are not counted (a power tool gives a top-level port's net no driver).

| corner | chain: ngspice fJ | OpenSTA fJ | gap | OpenSTA fJ, VPWR-only Liberty | gap | span ns | net toggles |
|---|---|---|---|---|---|---|---|
| tt | 3441.6 | 3349.1 | -2.7 % | 2328.8 | -32.3 % | 73 | 315 |
| ss | 2760.8 | 2689.5 | -2.6 % | 1891.2 | -31.5 % | 145 | 315 |

Per cell (bench inv_1 -> cell -> inv_1): gap = (OpenSTA - ngspice) / the cell's simulated share (the bench's simulated energy less OpenSTA's driver and load). `VPWR-only`: the same with the source-input energy of issue 25 taken out of the Liberty. Limit for an SDPL cell: 15 %.

| cell | entry | corner | ngspice fJ (bench) | OpenSTA fJ | cell share ngspice / OpenSTA fJ | gap | gap VPWR-only |
|---|---|---|---|---|---|---|---|
| itsy_sc__inv_1 | A (cmos) | tt | 139.35 | 139.37 | 58.44 / 58.46 | +0.0 % | +0.0 % |
| itsy_sc__inv_2 | A (cmos) | tt | 189.76 | 188.83 | 80.05 / 79.12 | -1.2 % | -1.2 % |
| itsy_sc__nand2_1 | A (cmos) | tt | 147.97 | 143.60 | 74.07 / 69.71 | -5.9 % | -5.9 % |
| itsy_sc__nor2_1 | A (cmos) | tt | 168.26 | 165.25 | 90.22 / 87.20 | -3.3 % | -3.3 % |
| itsy_sc__sdpl_and2_1 | B (source) | tt | 134.84 | 133.84 | 48.38 / 47.38 | -2.1 % | -99.2 % |
| itsy_sc__sdpl_and2_1 | A (gate) | tt | 263.49 | 265.24 | 155.20 / 156.94 | +1.1 % | -55.1 % |
| itsy_sc__sdpl_andn3_1 | C (source) | tt | 227.43 | 227.12 | 112.48 / 112.18 | -0.3 % | -70.3 % |
| itsy_sc__sdpl_andn3_1 | A (gate) | tt | 188.55 | 178.48 | 107.77 / 97.71 | -9.3 % | -100.3 % |
| itsy_sc__sdpl_andp3_1 | C (source) | tt | 229.37 | 219.60 | 84.35 / 74.59 | -11.6 % | -59.7 % |
| itsy_sc__sdpl_andp3_1 | A (gate) | tt | 169.75 | 156.75 | 90.96 / 77.96 | -14.3 % | -99.7 % |
| itsy_sc__sdpl_dual_pull_1 | B (source) | tt | 199.44 | 212.51 | 85.04 / 98.11 | +15.4 % | -9.1 % |
| itsy_sc__sdpl_dual_pull_1 | A (gate) | tt | 161.45 | 154.54 | 76.67 / 69.76 | -9.0 % | -9.0 % |
| itsy_sc__sdpl_dual_tg_1 | B (source) | tt | 142.53 | 142.04 | 48.66 / 48.17 | -1.0 % | -99.7 % |
| itsy_sc__sdpl_dual_tg_1 | A (gate) | tt | 212.10 | 205.20 | 100.18 / 93.27 | -6.9 % | -6.9 % |
| itsy_sc__sdpl_inhibit_pull_1 | B (source) | tt | 213.89 | 213.27 | 92.74 / 92.13 | -0.7 % | -60.4 % |
| itsy_sc__sdpl_inhibit_pull_1 | A (gate) | tt | 176.04 | 164.80 | 87.12 / 75.88 | -12.9 % | -99.8 % |
| itsy_sc__sdpl_inhibit_tg_1 | B (source) | tt | 141.93 | 141.05 | 49.88 / 49.00 | -1.8 % | -100.5 % |
| itsy_sc__sdpl_inhibit_tg_1 | A (gate) | tt | 232.35 | 221.52 | 106.37 / 95.53 | -10.2 % | -72.5 % |
| itsy_sc__sdpl_or2_1 | B (source) | tt | 132.75 | 131.91 | 47.67 / 46.82 | -1.8 % | -100.2 % |
| itsy_sc__sdpl_or2_1 | A (gate) | tt | 253.94 | 257.18 | 144.08 / 147.32 | +2.2 % | +2.2 % |
| itsy_sc__sdpl_orn3_1 | C (source) | tt | 217.57 | 223.64 | 107.88 / 113.95 | +5.6 % | -18.9 % |
| itsy_sc__sdpl_orn3_1 | A (gate) | tt | 176.56 | 169.26 | 97.54 / 90.24 | -7.5 % | -7.5 % |
| itsy_sc__sdpl_orp3_1 | C (source) | tt | 247.42 | 272.07 | 87.42 / 112.07 | +28.2 % | +7.9 % |
| itsy_sc__sdpl_orp3_1 | A (gate) | tt | 214.44 | 205.35 | 122.51 / 113.41 | -7.4 % | -7.4 % |
| itsy_sc__xor2_1 | A (cmos) | tt | 274.27 | 240.31 | 164.22 / 130.25 | -20.7 % | -20.7 % |
| itsy_sc__inv_1 | A (cmos) | ss | 113.65 | 113.51 | 47.04 / 46.90 | -0.3 % | -0.3 % |
| itsy_sc__inv_2 | A (cmos) | ss | 153.23 | 153.25 | 64.35 / 64.37 | +0.0 % | +0.0 % |
| itsy_sc__nand2_1 | A (cmos) | ss | 120.44 | 117.43 | 59.17 / 56.16 | -5.1 % | -5.1 % |
| itsy_sc__nor2_1 | A (cmos) | ss | 136.90 | 134.44 | 72.78 / 70.32 | -3.4 % | -3.4 % |
| itsy_sc__sdpl_and2_1 | B (source) | ss | 110.73 | 110.53 | 37.68 / 37.48 | -0.5 % | -96.9 % |
| itsy_sc__sdpl_and2_1 | A (gate) | ss | 209.81 | 211.41 | 122.13 / 123.73 | +1.3 % | -54.1 % |
| itsy_sc__sdpl_andn3_1 | C (source) | ss | 184.31 | 183.69 | 89.73 / 89.11 | -0.7 % | -69.8 % |
| itsy_sc__sdpl_andn3_1 | A (gate) | ss | 152.53 | 144.78 | 86.36 / 78.61 | -9.0 % | -99.7 % |
| itsy_sc__sdpl_andp3_1 | C (source) | ss | 186.74 | 178.33 | 67.60 / 59.19 | -12.4 % | -59.2 % |
| itsy_sc__sdpl_andp3_1 | A (gate) | ss | 138.41 | 128.44 | 73.74 / 63.78 | -13.5 % | -98.1 % |
| itsy_sc__sdpl_dual_pull_1 | B (source) | ss | 161.72 | 172.81 | 68.60 / 79.69 | +16.2 % | -6.1 % |
| itsy_sc__sdpl_dual_pull_1 | A (gate) | ss | 130.89 | 125.52 | 61.49 / 56.12 | -8.7 % | -8.7 % |
| itsy_sc__sdpl_dual_tg_1 | B (source) | ss | 116.41 | 117.39 | 37.40 / 38.39 | +2.6 % | -98.1 % |
| itsy_sc__sdpl_dual_tg_1 | A (gate) | ss | 171.38 | 166.08 | 81.13 / 75.83 | -6.5 % | -6.5 % |
| itsy_sc__sdpl_inhibit_pull_1 | B (source) | ss | 173.86 | 173.46 | 73.49 / 73.09 | -0.5 % | -59.4 % |
| itsy_sc__sdpl_inhibit_pull_1 | A (gate) | ss | 142.48 | 133.89 | 69.91 / 61.31 | -12.3 % | -98.8 % |
| itsy_sc__sdpl_inhibit_tg_1 | B (source) | ss | 115.62 | 115.41 | 37.93 / 37.72 | -0.6 % | -100.4 % |
| itsy_sc__sdpl_inhibit_tg_1 | A (gate) | ss | 187.55 | 179.44 | 86.20 / 78.09 | -9.4 % | -71.0 % |
| itsy_sc__sdpl_or2_1 | B (source) | ss | 108.48 | 108.89 | 36.78 / 37.20 | +1.1 % | -98.8 % |
| itsy_sc__sdpl_or2_1 | A (gate) | ss | 204.21 | 206.52 | 115.37 / 117.68 | +2.0 % | +2.0 % |
| itsy_sc__sdpl_orn3_1 | C (source) | ss | 176.42 | 182.20 | 86.50 / 92.27 | +6.7 % | -15.4 % |
| itsy_sc__sdpl_orn3_1 | A (gate) | ss | 143.25 | 137.64 | 78.40 / 72.78 | -7.2 % | -7.2 % |
| itsy_sc__sdpl_orp3_1 | C (source) | ss | 200.99 | 220.93 | 72.29 / 92.23 | +27.6 % | +9.1 % |
| itsy_sc__sdpl_orp3_1 | A (gate) | ss | 172.66 | 165.49 | 98.15 / 90.98 | -7.3 % | -7.3 % |
| itsy_sc__xor2_1 | A (cmos) | ss | 221.48 | 194.07 | 132.43 / 105.02 | -20.7 % | -20.7 % |

## SDPL cells: energy gap (worst over entries and corners)

| cell | worst gap | where | within 15 % |
|---|---|---|---|
| itsy_sc__sdpl_and2_1 | -2.1 % | tt, B | yes |
| itsy_sc__sdpl_andn3_1 | -9.3 % | tt, A | yes |
| itsy_sc__sdpl_andp3_1 | -14.3 % | tt, A | yes |
| itsy_sc__sdpl_dual_pull_1 | +16.2 % | ss, B | **no** |
| itsy_sc__sdpl_dual_tg_1 | -6.9 % | tt, A | yes |
| itsy_sc__sdpl_inhibit_pull_1 | -12.9 % | tt, A | yes |
| itsy_sc__sdpl_inhibit_tg_1 | -10.2 % | tt, A | yes |
| itsy_sc__sdpl_or2_1 | +2.2 % | tt, A | yes |
| itsy_sc__sdpl_orn3_1 | -7.5 % | tt, A | yes |
| itsy_sc__sdpl_orp3_1 | +28.2 % | tt, C | **no** |

## Left open

- Timing through a source-connected input: the cell that drives an SDPL gate's B or C charges the gate's output load through the pass device, but the Liberty gives that pin its own capacitance only (2-4 fF; the format has no pin capacitance that depends on another pin's load), and the B->Y arc was measured from an ideal source. OpenSTA puts the driver's edge early and fast: chain S arrivals -25.9 % to +1.6 %; chain G (gate inputs only) -8.2 % to +8.0 %. Slews are off on both chains (NLDM output slews from ideal-ramp inputs, pass-gate outputs).
- Energy per input state: the Liberty's internal_power is the mean over an arc's sensitising cases (no `when` per case is written), so a bench whose side inputs hold one case sees that case's difference from the mean. The two largest gaps are on arcs with several cases, the likely reason (per-case energies are not kept in the records to show it): xor2_1 (a CMOS reference, 2 cases, B=0 here) -20.7 % / -20.7 %, sdpl_orp3_1 through C (3 cases, A=1 B=0 here) +28.2 % / +27.6 % (tt / ss).
- The energy a source input's driver delivers is booked on the SDPL cell's internal power, not on the driver's rail: totals agree, a per-instance or per-rail report moves it from the driver to the SDPL cell; an input edge that switches no output has no arc, its energy is only in the pin capacitance.
- The full-adder slice (lib/itsy_slice, slices/liberty.py) gets no source-input energy: its pins a and b feed SDPL source inputs inside, and its Liberty internal energy is still the VPWR-only figure, so a power tool misses what the a/b drivers deliver through it. Not measured here.
