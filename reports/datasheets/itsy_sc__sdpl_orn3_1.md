# itsy_sc__sdpl_orn3_1

**Function:** Y = !A | !B | C  
**Family:** sdpl  
**Area:** 12.512 um^2 (LEF SIZE, unithd site rows 2.72 um)  
**Transistors:** 7

Numbers: our ngspice runs on the Magic rc extraction (parasitic C and R) of the drawn cell. Bench: the paper's (section 3): inputs driven by sky130_fd_sc_hd__inv_1, output loaded by one inv_1 (or four: FO4); P = Vdd*Idd + sum Vin*Iin - Vout*Iout at the cell's pins. Liberty tables: `lib/itsy_sc/liberty/` (ideal ramps and capacitor loads, 7x7).

## Truth table

| A | B | C | Y |
|---|---|---|---|
| 0 | 0 | 0 | 1 |
| 0 | 0 | 1 | 1 |
| 0 | 1 | 0 | 1 |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 1 |
| 1 | 1 | 0 | 0 |
| 1 | 1 | 1 | 1 |

## Schematic (transistor netlist, from the description; LVS compares the layout with it)

| device | model | W um (per finger) | L um | fingers | drain | gate | source | body | role |
|---|---|---|---|---|---|---|---|---|---|
| MNA | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.35 | 1 | x | A | C | VNB | logic (lvt) |
| MNB | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.35 | 1 | Y | B | x | VNB | logic (lvt) |
| MPA | sky130_fd_pr__pfet_01v8_lvt | 0.42 | 0.35 | 1 | Y | A | VPWR | VPB | logic (lvt) |
| MPB | sky130_fd_pr__pfet_01v8_lvt | 0.42 | 0.35 | 1 | Y | B | VPWR | VPB | logic (lvt) |
| MPR | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 1 | Y | Cb | VPWR | VPB | restoration |
| MNI | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | Cb | C | VGND | VNB | restoration |
| MPI | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 1 | Cb | C | VPWR | VPB | restoration |

## Layout

![layout](itsy_sc__sdpl_orn3_1.png)

## Pins

| pin | direction | role | input capacitance tt, pF (rise / fall) |
|---|---|---|---|
| A | input | input (gates only) | 0.00199 / 0.00200 |
| B | input | input (gates only) | 0.00186 / 0.00188 |
| C | input | **source-connected input**: reaches a transistor source/drain; must be driven by static CMOS | 0.00324 / 0.00381 |
| VGND | ground | ground (VGND) |  |
| VNB | pwell | pwell bias (VNB) |  |
| VPB | nwell | nwell bias (VPB) |  |
| VPWR | power | power (VPWR) |  |
| Y | output | output |  |

## Delay, switching energy and leakage per corner

Delay: per input the largest 50-50 delay over single-input transitions that switch the output. Esw: mean over all 2^n(2^n-1) ordered input transitions of the cell's own energy; beside it the energy delivered by every supply of the bench over the same windows.

| corner | load | delay ps (per input) | delay ps | Esw fJ (cell) | E fJ (all supplies) | leakage nW (mean) | transitions |
|---|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | inv_1 | A 102.7, B 86.0, C 93.7 | 102.7 | 5.02 | 14.76 | 1.401 | 56 |
| ss (1.60 V, 100 C) | inv_1 | A 170.8, B 147.6, C 163.5 | 170.8 | 4.00 | 11.87 | 2.003 | 56 |
| ff (1.95 V, -40 C) | inv_1 | A 74.4, B 61.8, C 60.6 | 74.4 | 5.85 | 16.98 | 0.9584 | 56 |
| tt (1.80 V, 25 C) | FO4 (4 inv_1) | A 210.6, B 192.1, C 168.8 | 210.6 | 7.35 | 18.36 | 1.401 | 56 |

## Leakage per input vector (static power at the cell's pins)

| A B C | tt pW | ss pW | ff pW |
|---|---|---|---|
| 0 0 0 | 0.232 | 6.71 | 0.0116 |
| 0 0 1 | 4.06 | 7.29 | 9.29 |
| 0 1 0 | 0.553 | 12.6 | 0.0272 |
| 0 1 1 | 4.07 | 7.44 | 9.3 |
| 1 0 0 | 0.587 | 12.1 | 0.022 |
| 1 0 1 | 4.07 | 7.44 | 9.3 |
| 1 1 0 | 1.12e+04 | 1.6e+04 | 7.63e+03 |
| 1 1 1 | 4.07 | 7.44 | 9.3 |

![leakage](itsy_sc__sdpl_orn3_1_leakage.png)

Liberty `leakage_power` per state (tt, ideal inputs at the rails; nW): 000 0.0002, 001 0.0041, 010 0.0006, 011 0.0041, 100 0.0006, 101 0.0041, 110 11.1934, 111 0.0041

## Energy through the source-connected input

C reaches a transistor source: when Y follows it, the load is charged from that input's driver, not from VPWR, so a VPWR-only internal energy misses it. The Liberty's internal_power adds it (docs/characterisation.md): on a step, every source-connected input s high at its end (rose, or held high) adds Vdd*(Q_s - I_s,dc*T_win - [s rose]*C_s,rise*Vdd): Q_s the charge s's source delivers over the energy window, I_s,dc the pin's DC current in the end state, C_s,rise its rise capacitance; a falling or low source-connected input adds nothing. The format books it on this cell, not on the driver's rail; an input edge that switches no output has no arc, its energy is only in the pin capacitance.

Internal energy (rise_power / fall_power, fJ) at the middle slew of each corner's table: the VPWR-only part + the added part = the Liberty's figure.

| corner | arc | edge | load 3.47 fF | load 24 fF |
|---|---|---|---|---|
| tt (1.80 V, 25 C) | A->Y | rise | 15.39 +0.00 = 15.39 | 48.81 +0.00 = 48.81 |
| tt (1.80 V, 25 C) | A->Y | fall | -4.16 +0.00 = -4.16 | -37.18 +0.00 = -37.18 |
| tt (1.80 V, 25 C) | B->Y | rise | 12.66 +0.00 = 12.66 | 46.32 +0.00 = 46.32 |
| tt (1.80 V, 25 C) | B->Y | fall | -4.15 +0.00 = -4.15 | -37.17 +0.00 = -37.17 |
| tt (1.80 V, 25 C) | C->Y | rise | 3.55 +7.63 = 11.18 | 22.75 +21.83 = 44.58 |
| tt (1.80 V, 25 C) | C->Y | fall | 4.88 +0.00 = 4.88 | -29.03 +0.00 = -29.03 |
| ss (1.60 V, 100 C) | A->Y | rise | 12.13 +0.00 = 12.13 | 38.57 +0.00 = 38.57 |
| ss (1.60 V, 100 C) | A->Y | fall | -3.02 +0.00 = -3.02 | -29.15 +0.00 = -29.15 |
| ss (1.60 V, 100 C) | B->Y | rise | 10.02 +0.00 = 10.02 | 36.61 +0.00 = 36.61 |
| ss (1.60 V, 100 C) | B->Y | fall | -3.04 +0.00 = -3.04 | -29.15 +0.00 = -29.15 |
| ss (1.60 V, 100 C) | C->Y | rise | 3.72 +5.31 = 9.02 | 20.50 +14.92 = 35.42 |
| ss (1.60 V, 100 C) | C->Y | fall | 3.97 +0.00 = 3.97 | -22.70 +0.00 = -22.70 |
| ff (1.95 V, -40 C) | A->Y | rise | 18.37 +0.00 = 18.37 | 57.35 +0.00 = 57.35 |
| ff (1.95 V, -40 C) | A->Y | fall | -5.10 +0.00 = -5.10 | -43.91 +0.00 = -43.91 |
| ff (1.95 V, -40 C) | B->Y | rise | 15.15 +0.00 = 15.15 | 54.41 +0.00 = 54.41 |
| ff (1.95 V, -40 C) | B->Y | fall | -5.03 +0.00 = -5.03 | -43.89 +0.00 = -43.89 |
| ff (1.95 V, -40 C) | C->Y | rise | 3.20 +9.80 = 13.00 | 22.77 +29.43 = 52.20 |
| ff (1.95 V, -40 C) | C->Y | fall | 5.84 +0.00 = 5.84 | -34.26 +0.00 = -34.26 |

Gap left, OpenSTA report_power against ngspice on a bench inv_1 -> cell -> inv_1 (reports/pathcheck.md; (OpenSTA - ngspice) over the cell's simulated share; beyond 15 % the cell is on the unmet list):

| corner | entered through | gap | gap with the VPWR-only Liberty |
|---|---|---|---|
| tt (1.80 V, 25 C) | A (gate input) | -7.5 % | -7.5 % |
| tt (1.80 V, 25 C) | C (source input) | +5.6 % | -18.9 % |
| ss (1.60 V, 100 C) | A (gate input) | -7.2 % | -7.2 % |
| ss (1.60 V, 100 C) | C (source input) | +6.7 % | -15.4 % |

Worst: -7.5 % (tt, A): within 15 %.

## Size

Minimum power-delay-product point of the sizing sweep (pre-layout, tt, inv_1 load): WNL = 0.42 um, LL = 0.35 um, WPL = 0.42 um, WPR = 0.42 um, LR = 0.15 um, WNR = 0.42 um; the description holds it. No front point is 15 % faster, so no second drive is offered. Front: [CSV](../sweeps/itsy_sc__sdpl_orn3_1.csv), [plot](../sweeps/itsy_sc__sdpl_orn3_1.png).

## Departures from the paper

- restoration pull-down is sky130_fd_pr__nfet_01v8 (standard Vt): SKY130 has no high-threshold nfet, so this departs from the paper's Vt,H restoration nmos
- logic devices are nfet_01v8_lvt / pfet_01v8_lvt at L >= 0.35 um (SKY130's minimum for lvt; the paper used minimum-length 65 nm devices); restoration pull-ups are pfet_01v8_hvt
- sized by a grid sweep (Pareto front, minimum PDP), not by SPEA2
