# itsy_sc__sdpl_inhibit_tg_1

**Function:** Y = !A & B  
**Family:** sdpl  
**Area:** 11.261 um^2 (LEF SIZE, unithd site rows 2.72 um)  
**Transistors:** 5

Numbers: our ngspice runs on the Magic rc extraction (parasitic C and R) of the drawn cell. Bench: the paper's (section 3): inputs driven by sky130_fd_sc_hd__inv_1, output loaded by one inv_1 (or four: FO4); P = Vdd*Idd + sum Vin*Iin - Vout*Iout at the cell's pins. Liberty tables: `lib/itsy_sc/liberty/` (ideal ramps and capacitor loads, 7x7).

## Truth table

| A | B | Y |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 1 |
| 1 | 0 | 0 |
| 1 | 1 | 0 |

## Schematic (transistor netlist, from the description; LVS compares the layout with it)

| device | model | W um (per finger) | L um | fingers | drain | gate | source | body | role |
|---|---|---|---|---|---|---|---|---|---|
| MPL | sky130_fd_pr__pfet_01v8_lvt | 0.55 | 0.35 | 1 | Y | A | B | VPB | logic (lvt) |
| MNL | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.35 | 1 | Y | A | VGND | VNB | logic (lvt) |
| MNR | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | Y | Ab | B | VNB | restoration |
| MNI | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | Ab | A | VGND | VNB | restoration |
| MPI | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 1 | Ab | A | VPWR | VPB | restoration |

## Layout

![layout](itsy_sc__sdpl_inhibit_tg_1.png)

## Pins

| pin | direction | role | input capacitance tt, pF (rise / fall) |
|---|---|---|---|
| A | input | input (gates only) | 0.00478 / 0.00478 |
| B | input | **source-connected input**: reaches a transistor source/drain; must be driven by static CMOS | 0.00274 / 0.00272 |
| VGND | ground | ground (VGND) |  |
| VNB | pwell | pwell bias (VNB) |  |
| VPB | nwell | nwell bias (VPB) |  |
| VPWR | power | power (VPWR) |  |
| Y | output | output |  |

## Delay, switching energy and leakage per corner

Delay: per input the largest 50-50 delay over single-input transitions that switch the output. Esw: mean over all 2^n(2^n-1) ordered input transitions of the cell's own energy; beside it the energy delivered by every supply of the bench over the same windows.

| corner | load | delay ps (per input) | delay ps | Esw fJ (cell) | E fJ (all supplies) | leakage nW (mean) | transitions |
|---|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | inv_1 | A 86.6, B 35.2 | 86.6 | 5.96 | 16.60 | 1.035 | 12 |
| ss (1.60 V, 100 C) | inv_1 | A 126.7, B 61.1 | 126.7 | 4.87 | 13.30 | 2.414 | 12 |
| ff (1.95 V, -40 C) | inv_1 | A 65.7, B 23.7 | 65.7 | 6.72 | 19.17 | 0.4225 | 12 |
| tt (1.80 V, 25 C) | FO4 (4 inv_1) | A 190.6, B 103.0 | 190.6 | 9.91 | 23.95 | 1.035 | 12 |

## Leakage per input vector (static power at the cell's pins)

| A B | tt pW | ss pW | ff pW |
|---|---|---|---|
| 0 0 | 0.0653 | 2.44 | 0.014 |
| 0 1 | 0.596 | 15.4 | 0.0309 |
| 1 0 | 4.06 | 3.48 | 9.29 |
| 1 1 | 4.13e+03 | 9.64e+03 | 1.68e+03 |

![leakage](itsy_sc__sdpl_inhibit_tg_1_leakage.png)

Liberty `leakage_power` per state (tt, ideal inputs at the rails; nW): 00 0.0001, 01 0.0006, 10 0.0041, 11 4.1357

## Energy through the source-connected input

B reaches a transistor source: when Y follows it, the load is charged from that input's driver, not from VPWR, so a VPWR-only internal energy misses it. The Liberty's internal_power adds it (docs/characterisation.md): on a step, every source-connected input s high at its end (rose, or held high) adds Vdd*(Q_s - I_s,dc*T_win - [s rose]*C_s,rise*Vdd): Q_s the charge s's source delivers over the energy window, I_s,dc the pin's DC current in the end state, C_s,rise its rise capacitance; a falling or low source-connected input adds nothing. The format books it on this cell, not on the driver's rail; an input edge that switches no output has no arc, its energy is only in the pin capacitance.

Internal energy (rise_power / fall_power, fJ) at the middle slew of each corner's table: the VPWR-only part + the added part = the Liberty's figure.

| corner | arc | edge | load 3.47 fF | load 24 fF |
|---|---|---|---|---|
| tt (1.80 V, 25 C) | A->Y | rise | 1.09 +20.33 = 21.42 | -32.23 +87.17 = 54.94 |
| tt (1.80 V, 25 C) | A->Y | fall | -6.73 -2.10 = -8.83 | -40.04 -1.60 = -41.64 |
| tt (1.80 V, 25 C) | B->Y | rise | -9.97 +14.59 = 4.62 | -43.29 +81.16 = 37.88 |
| tt (1.80 V, 25 C) | B->Y | fall | -1.29 +0.00 = -1.29 | -34.59 +0.00 = -34.59 |
| ss (1.60 V, 100 C) | A->Y | rise | 0.93 +16.15 = 17.08 | -25.39 +69.06 = 43.67 |
| ss (1.60 V, 100 C) | A->Y | fall | -5.09 -1.62 = -6.71 | -31.40 -1.20 = -32.61 |
| ss (1.60 V, 100 C) | B->Y | rise | -7.96 +11.42 = 3.46 | -34.28 +64.01 = 29.73 |
| ss (1.60 V, 100 C) | B->Y | fall | -0.93 +0.00 = -0.93 | -27.24 +0.00 = -27.24 |
| ff (1.95 V, -40 C) | A->Y | rise | 1.34 +24.20 = 25.53 | -37.79 +102.21 = 64.42 |
| ff (1.95 V, -40 C) | A->Y | fall | -8.06 -2.24 = -10.30 | -47.15 -1.89 = -49.04 |
| ff (1.95 V, -40 C) | B->Y | rise | -11.55 +17.06 = 5.51 | -50.66 +95.19 = 44.54 |
| ff (1.95 V, -40 C) | B->Y | fall | -1.66 +0.00 = -1.66 | -40.73 +0.00 = -40.73 |

Gap left, OpenSTA report_power against ngspice on a bench inv_1 -> cell -> inv_1 (reports/pathcheck.md; (OpenSTA - ngspice) over the cell's simulated share; beyond 15 % the cell is on the unmet list):

| corner | entered through | gap | gap with the VPWR-only Liberty |
|---|---|---|---|
| tt (1.80 V, 25 C) | A (gate input) | -10.2 % | -72.5 % |
| tt (1.80 V, 25 C) | B (source input) | -1.8 % | -100.5 % |
| ss (1.60 V, 100 C) | A (gate input) | -9.4 % | -71.0 % |
| ss (1.60 V, 100 C) | B (source input) | -0.6 % | -100.4 % |

Worst: -10.2 % (tt, A): within 15 %.

## Size

Minimum power-delay-product point of the sizing sweep (pre-layout, tt, inv_1 load): WPL = 0.55 um, LL = 0.35 um, WNL = 0.42 um, WNR = 0.42 um, LR = 0.15 um, WPR = 0.42 um; the description holds it. No front point is 15 % faster, so no second drive is offered. Front: [CSV](../sweeps/itsy_sc__sdpl_inhibit_tg_1.csv), [plot](../sweeps/itsy_sc__sdpl_inhibit_tg_1.png).

## Departures from the paper

- restoration pull-down is sky130_fd_pr__nfet_01v8 (standard Vt): SKY130 has no high-threshold nfet, so this departs from the paper's Vt,H restoration nmos
- logic devices are nfet_01v8_lvt / pfet_01v8_lvt at L >= 0.35 um (SKY130's minimum for lvt; the paper used minimum-length 65 nm devices); restoration pull-ups are pfet_01v8_hvt
- sized by a grid sweep (Pareto front, minimum PDP), not by SPEA2
