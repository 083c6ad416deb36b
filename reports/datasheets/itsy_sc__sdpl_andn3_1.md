# itsy_sc__sdpl_andn3_1

**Function:** Y = !A & !B & C  
**Family:** sdpl  
**Area:** 11.261 um^2 (LEF SIZE, unithd site rows 2.72 um)  
**Transistors:** 7

Numbers: our ngspice runs on the Magic rc extraction (parasitic C and R) of the drawn cell. Bench: the paper's (section 3): inputs driven by sky130_fd_sc_hd__inv_1, output loaded by one inv_1 (or four: FO4); P = Vdd*Idd + sum Vin*Iin - Vout*Iout at the cell's pins. Liberty tables: `lib/itsy_sc/liberty/` (ideal ramps and capacitor loads, 7x7).

## Truth table

| A | B | C | Y |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 1 |
| 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 0 |
| 1 | 0 | 0 | 0 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 0 |
| 1 | 1 | 1 | 0 |

## Schematic (transistor netlist, from the description; LVS compares the layout with it)

| device | model | W um (per finger) | L um | fingers | drain | gate | source | body | role |
|---|---|---|---|---|---|---|---|---|---|
| MPA | sky130_fd_pr__pfet_01v8_lvt | 0.55 | 0.35 | 1 | x | A | C | VPB | logic (lvt) |
| MPB | sky130_fd_pr__pfet_01v8_lvt | 0.55 | 0.35 | 1 | Y | B | x | VPB | logic (lvt) |
| MNA | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.35 | 1 | Y | A | VGND | VNB | logic (lvt) |
| MNB | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.35 | 1 | Y | B | VGND | VNB | logic (lvt) |
| MNR | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | Y | Cb | VGND | VNB | restoration |
| MNI | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | Cb | C | VGND | VNB | restoration |
| MPI | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 1 | Cb | C | VPWR | VPB | restoration |

## Layout

![layout](itsy_sc__sdpl_andn3_1.png)

## Pins

| pin | direction | role | input capacitance tt, pF (rise / fall) |
|---|---|---|---|
| A | input | input (gates only) | 0.00210 / 0.00210 |
| B | input | input (gates only) | 0.00189 / 0.00189 |
| C | input | **source-connected input**: reaches a transistor source/drain; must be driven by static CMOS | 0.00413 / 0.00362 |
| VGND | ground | ground (VGND) |  |
| VNB | pwell | pwell bias (VNB) |  |
| VPB | nwell | nwell bias (VPB) |  |
| VPWR | power | power (VPWR) |  |
| Y | output | output |  |

## Delay, switching energy and leakage per corner

Delay: per input the largest 50-50 delay over single-input transitions that switch the output. Esw: mean over all 2^n(2^n-1) ordered input transitions of the cell's own energy; beside it the energy delivered by every supply of the bench over the same windows.

| corner | load | delay ps (per input) | delay ps | Esw fJ (cell) | E fJ (all supplies) | leakage nW (mean) | transitions |
|---|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | inv_1 | A 178.2, B 140.5, C 184.0 | 184.0 | 5.12 | 15.16 | 0.9971 | 56 |
| ss (1.60 V, 100 C) | inv_1 | A 262.0, B 207.5, C 270.1 | 270.1 | 4.10 | 12.18 | 2.353 | 56 |
| ff (1.95 V, -40 C) | inv_1 | A 132.7, B 103.4, C 139.7 | 139.7 | 5.92 | 17.49 | 0.4054 | 56 |
| tt (1.80 V, 25 C) | FO4 (4 inv_1) | A 393.6, B 356.1, C 397.4 | 397.4 | 7.39 | 18.99 | 0.9971 | 56 |

## Leakage per input vector (static power at the cell's pins)

| A B C | tt pW | ss pW | ff pW |
|---|---|---|---|
| 0 0 0 | 0.0718 | 2.61 | 0.0214 |
| 0 0 1 | 5.17 | 25.3 | 9.33 |
| 0 1 0 | 0.0718 | 2.61 | 0.0214 |
| 0 1 1 | 4.13e+03 | 9.62e+03 | 1.68e+03 |
| 1 0 0 | 0.0718 | 2.61 | 0.0214 |
| 1 0 1 | 3.46e+03 | 7.95e+03 | 1.43e+03 |
| 1 1 0 | 0.0669 | 2.6 | 0.0153 |
| 1 1 1 | 382 | 1.22e+03 | 122 |

![leakage](itsy_sc__sdpl_andn3_1_leakage.png)

Liberty `leakage_power` per state (tt, ideal inputs at the rails; nW): 000 0.0001, 001 0.0052, 010 0.0001, 011 4.1332, 100 0.0001, 101 3.4586, 110 0.0001, 111 0.3818

## Energy through the source-connected input

C reaches a transistor source: when Y follows it, the load is charged from that input's driver, not from VPWR, so a VPWR-only internal energy misses it. The Liberty's internal_power adds it (docs/characterisation.md): on a step, every source-connected input s high at its end (rose, or held high) adds Vdd*(Q_s - I_s,dc*T_win - [s rose]*C_s,rise*Vdd): Q_s the charge s's source delivers over the energy window, I_s,dc the pin's DC current in the end state, C_s,rise its rise capacitance; a falling or low source-connected input adds nothing. The format books it on this cell, not on the driver's rail; an input edge that switches no output has no arc, its energy is only in the pin capacitance.

Internal energy (rise_power / fall_power, fJ) at the middle slew of each corner's table: the VPWR-only part + the added part = the Liberty's figure.

| corner | arc | edge | load 3.47 fF | load 24 fF |
|---|---|---|---|---|
| tt (1.80 V, 25 C) | A->Y | rise | -7.77 +26.29 = 18.51 | -41.09 +93.31 = 52.21 |
| tt (1.80 V, 25 C) | A->Y | fall | -3.54 -2.44 = -5.98 | -36.82 -2.33 = -39.14 |
| tt (1.80 V, 25 C) | B->Y | rise | -6.18 +21.91 = 15.73 | -39.50 +88.75 = 49.25 |
| tt (1.80 V, 25 C) | B->Y | fall | -5.05 -1.83 = -6.88 | -38.37 -1.40 = -39.77 |
| tt (1.80 V, 25 C) | C->Y | rise | -11.39 +20.46 = 9.07 | -44.71 +87.07 = 42.36 |
| tt (1.80 V, 25 C) | C->Y | fall | 6.57 +0.00 = 6.57 | -26.66 +0.00 = -26.66 |
| ss (1.60 V, 100 C) | A->Y | rise | -6.27 +21.07 = 14.80 | -32.59 +73.97 = 41.38 |
| ss (1.60 V, 100 C) | A->Y | fall | -2.67 -1.85 = -4.52 | -28.96 -1.76 = -30.71 |
| ss (1.60 V, 100 C) | B->Y | rise | -4.95 +17.51 = 12.56 | -31.27 +70.37 = 39.09 |
| ss (1.60 V, 100 C) | B->Y | fall | -3.92 -1.41 = -5.33 | -30.25 -1.07 = -31.32 |
| ss (1.60 V, 100 C) | C->Y | rise | -9.09 +16.24 = 7.15 | -35.42 +68.85 = 33.43 |
| ss (1.60 V, 100 C) | C->Y | fall | 5.47 +0.00 = 5.47 | -20.78 +0.00 = -20.78 |
| ff (1.95 V, -40 C) | A->Y | rise | -8.95 +30.70 = 21.76 | -48.05 +109.19 = 61.14 |
| ff (1.95 V, -40 C) | A->Y | fall | -4.32 -2.82 = -7.15 | -43.39 -2.79 = -46.18 |
| ff (1.95 V, -40 C) | B->Y | rise | -7.16 +25.78 = 18.62 | -46.27 +103.91 = 57.64 |
| ff (1.95 V, -40 C) | B->Y | fall | -6.02 -2.02 = -8.04 | -45.12 -1.64 = -46.76 |
| ff (1.95 V, -40 C) | C->Y | rise | -13.09 +23.80 = 10.71 | -52.20 +101.96 = 49.76 |
| ff (1.95 V, -40 C) | C->Y | fall | 7.41 +0.00 = 7.41 | -31.56 +0.00 = -31.56 |

Gap left, OpenSTA report_power against ngspice on a bench inv_1 -> cell -> inv_1 (reports/pathcheck.md; (OpenSTA - ngspice) over the cell's simulated share; beyond 15 % the cell is on the unmet list):

| corner | entered through | gap | gap with the VPWR-only Liberty |
|---|---|---|---|
| tt (1.80 V, 25 C) | A (gate input) | -9.3 % | -100.3 % |
| tt (1.80 V, 25 C) | C (source input) | -0.3 % | -70.3 % |
| ss (1.60 V, 100 C) | A (gate input) | -9.0 % | -99.7 % |
| ss (1.60 V, 100 C) | C (source input) | -0.7 % | -69.8 % |

Worst: -9.3 % (tt, A): within 15 %.

## Size

Minimum power-delay-product point of the sizing sweep (pre-layout, tt, inv_1 load): WPL = 0.55 um, LL = 0.35 um, WNL = 0.42 um, WNR = 0.42 um, LR = 0.15 um, WPR = 0.42 um; the description holds it. No front point is 15 % faster, so no second drive is offered. Front: [CSV](../sweeps/itsy_sc__sdpl_andn3_1.csv), [plot](../sweeps/itsy_sc__sdpl_andn3_1.png).

## Departures from the paper

- restoration pull-down is sky130_fd_pr__nfet_01v8 (standard Vt): SKY130 has no high-threshold nfet, so this departs from the paper's Vt,H restoration nmos
- logic devices are nfet_01v8_lvt / pfet_01v8_lvt at L >= 0.35 um (SKY130's minimum for lvt; the paper used minimum-length 65 nm devices); restoration pull-ups are pfet_01v8_hvt
- sized by a grid sweep (Pareto front, minimum PDP), not by SPEA2
