# itsy_sc__sdpl_andp3_1

**Function:** Y = C & !(A & B)  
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
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | 0 |
| 1 | 0 | 1 | 1 |
| 1 | 1 | 0 | 0 |
| 1 | 1 | 1 | 0 |

## Schematic (transistor netlist, from the description; LVS compares the layout with it)

| device | model | W um (per finger) | L um | fingers | drain | gate | source | body | role |
|---|---|---|---|---|---|---|---|---|---|
| MPA | sky130_fd_pr__pfet_01v8_lvt | 0.55 | 0.35 | 1 | Y | A | C | VPB | logic (lvt) |
| MPB | sky130_fd_pr__pfet_01v8_lvt | 0.55 | 0.35 | 1 | Y | B | C | VPB | logic (lvt) |
| MNA | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.35 | 1 | Y | A | x | VNB | logic (lvt) |
| MNB | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.35 | 1 | x | B | VGND | VNB | logic (lvt) |
| MNR | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | Y | Cb | VGND | VNB | restoration |
| MNI | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | Cb | C | VGND | VNB | restoration |
| MPI | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 1 | Cb | C | VPWR | VPB | restoration |

## Layout

![layout](itsy_sc__sdpl_andp3_1.png)

## Pins

| pin | direction | role | input capacitance tt, pF (rise / fall) |
|---|---|---|---|
| A | input | input (gates only) | 0.00196 / 0.00197 |
| B | input | input (gates only) | 0.00213 / 0.00211 |
| C | input | **source-connected input**: reaches a transistor source/drain; must be driven by static CMOS | 0.00594 / 0.00450 |
| VGND | ground | ground (VGND) |  |
| VNB | pwell | pwell bias (VNB) |  |
| VPB | nwell | nwell bias (VPB) |  |
| VPWR | power | power (VPWR) |  |
| Y | output | output |  |

## Delay, switching energy and leakage per corner

Delay: per input the largest 50-50 delay over single-input transitions that switch the output. Esw: mean over all 2^n(2^n-1) ordered input transitions of the cell's own energy; beside it the energy delivered by every supply of the bench over the same windows.

| corner | load | delay ps (per input) | delay ps | Esw fJ (cell) | E fJ (all supplies) | leakage nW (mean) | transitions |
|---|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | inv_1 | A 96.4, B 116.6, C 131.8 | 131.8 | 6.58 | 17.88 | 1.034 | 56 |
| ss (1.60 V, 100 C) | inv_1 | A 142.2, B 167.4, C 190.6 | 190.6 | 5.31 | 14.38 | 2.412 | 56 |
| ff (1.95 V, -40 C) | inv_1 | A 74.1, B 89.9, C 103.9 | 103.9 | 7.49 | 20.62 | 0.4224 | 56 |
| tt (1.80 V, 25 C) | FO4 (4 inv_1) | A 222.9, B 243.9, C 256.8 | 256.8 | 11.00 | 25.45 | 1.034 | 56 |

## Leakage per input vector (static power at the cell's pins)

| A B C | tt pW | ss pW | ff pW |
|---|---|---|---|
| 0 0 0 | 0.0719 | 2.61 | 0.0216 |
| 0 0 1 | 4.29 | 9.53 | 9.3 |
| 0 1 0 | 0.0719 | 2.61 | 0.0216 |
| 0 1 1 | 4.64 | 15 | 9.31 |
| 1 0 0 | 0.0719 | 2.61 | 0.0216 |
| 1 0 1 | 4.61 | 15.4 | 9.32 |
| 1 1 0 | 0.0719 | 2.61 | 0.0216 |
| 1 1 1 | 8.26e+03 | 1.92e+04 | 3.35e+03 |

![leakage](itsy_sc__sdpl_andp3_1_leakage.png)

Liberty `leakage_power` per state (tt, ideal inputs at the rails; nW): 000 0.0001, 001 0.0043, 010 0.0001, 011 0.0046, 100 0.0001, 101 0.0046, 110 0.0001, 111 8.2666

## Energy through the source-connected input

C reaches a transistor source: when Y follows it, the load is charged from that input's driver, not from VPWR, so a VPWR-only internal energy misses it. The Liberty's internal_power adds it (docs/characterisation.md): on a step, every source-connected input s high at its end (rose, or held high) adds Vdd*(Q_s - I_s,dc*T_win - [s rose]*C_s,rise*Vdd): Q_s the charge s's source delivers over the energy window, I_s,dc the pin's DC current in the end state, C_s,rise its rise capacitance; a falling or low source-connected input adds nothing. The format books it on this cell, not on the driver's rail; an input edge that switches no output has no arc, its energy is only in the pin capacitance.

Internal energy (rise_power / fall_power, fJ) at the middle slew of each corner's table: the VPWR-only part + the added part = the Liberty's figure.

| corner | arc | edge | load 3.47 fF | load 24 fF |
|---|---|---|---|---|
| tt (1.80 V, 25 C) | A->Y | rise | -7.30 +22.26 = 14.96 | -40.62 +89.17 = 48.55 |
| tt (1.80 V, 25 C) | A->Y | fall | -3.93 -2.21 = -6.15 | -37.25 -1.76 = -39.01 |
| tt (1.80 V, 25 C) | B->Y | rise | -7.31 +25.01 = 17.70 | -40.63 +91.71 = 51.08 |
| tt (1.80 V, 25 C) | B->Y | fall | -3.91 -2.29 = -6.21 | -37.23 -1.81 = -39.05 |
| tt (1.80 V, 25 C) | C->Y | rise | -11.17 +12.96 = 1.79 | -44.49 +79.04 = 34.55 |
| tt (1.80 V, 25 C) | C->Y | fall | 6.52 +0.00 = 6.52 | -26.71 +0.00 = -26.71 |
| ss (1.60 V, 100 C) | A->Y | rise | -5.91 +17.78 = 11.87 | -32.24 +70.66 = 38.43 |
| ss (1.60 V, 100 C) | A->Y | fall | -2.96 -1.66 = -4.62 | -29.29 -1.32 = -30.61 |
| ss (1.60 V, 100 C) | B->Y | rise | -5.92 +19.90 = 13.98 | -32.25 +72.66 = 40.41 |
| ss (1.60 V, 100 C) | B->Y | fall | -2.95 -1.68 = -4.63 | -29.28 -1.35 = -30.63 |
| ss (1.60 V, 100 C) | C->Y | rise | -8.92 +10.10 = 1.18 | -35.25 +62.27 = 27.02 |
| ss (1.60 V, 100 C) | C->Y | fall | 5.47 +0.00 = 5.47 | -20.80 +0.00 = -20.80 |
| ff (1.95 V, -40 C) | A->Y | rise | -8.37 +26.20 = 17.83 | -47.47 +104.44 = 56.97 |
| ff (1.95 V, -40 C) | A->Y | fall | -4.81 -2.52 = -7.33 | -43.92 -2.13 = -46.05 |
| ff (1.95 V, -40 C) | B->Y | rise | -8.39 +29.46 = 21.08 | -47.49 +107.45 = 59.95 |
| ff (1.95 V, -40 C) | B->Y | fall | -4.79 -2.67 = -7.47 | -43.90 -2.21 = -46.11 |
| ff (1.95 V, -40 C) | C->Y | rise | -12.85 +15.19 = 2.34 | -51.95 +92.76 = 40.81 |
| ff (1.95 V, -40 C) | C->Y | fall | 7.30 +0.00 = 7.30 | -31.66 +0.00 = -31.66 |

Gap left, OpenSTA report_power against ngspice on a bench inv_1 -> cell -> inv_1 (reports/pathcheck.md; (OpenSTA - ngspice) over the cell's simulated share; beyond 15 % the cell is on the unmet list):

| corner | entered through | gap | gap with the VPWR-only Liberty |
|---|---|---|---|
| tt (1.80 V, 25 C) | A (gate input) | -14.3 % | -99.7 % |
| tt (1.80 V, 25 C) | C (source input) | -11.6 % | -59.7 % |
| ss (1.60 V, 100 C) | A (gate input) | -13.5 % | -98.1 % |
| ss (1.60 V, 100 C) | C (source input) | -12.4 % | -59.2 % |

Worst: -14.3 % (tt, A): within 15 %.

## Size

Minimum power-delay-product point of the sizing sweep (pre-layout, tt, inv_1 load): WPL = 0.55 um, LL = 0.35 um, WNL = 0.42 um, WNR = 0.42 um, LR = 0.15 um, WPR = 0.42 um; the description holds it. No front point is 15 % faster, so no second drive is offered. Front: [CSV](../sweeps/itsy_sc__sdpl_andp3_1.csv), [plot](../sweeps/itsy_sc__sdpl_andp3_1.png).

## Departures from the paper

- restoration pull-down is sky130_fd_pr__nfet_01v8 (standard Vt): SKY130 has no high-threshold nfet, so this departs from the paper's Vt,H restoration nmos
- logic devices are nfet_01v8_lvt / pfet_01v8_lvt at L >= 0.35 um (SKY130's minimum for lvt; the paper used minimum-length 65 nm devices); restoration pull-ups are pfet_01v8_hvt
- sized by a grid sweep (Pareto front, minimum PDP), not by SPEA2
