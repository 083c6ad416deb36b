# itsy_sc__sdpl_and2_1

**Function:** Y = A & B  
**Family:** sdpl  
**Area:** 11.261 um^2 (LEF SIZE, unithd site rows 2.72 um)  
**Transistors:** 5

Numbers: our ngspice runs on the Magic rc extraction (parasitic C and R) of the drawn cell. Bench: the paper's (section 3): inputs driven by sky130_fd_sc_hd__inv_1, output loaded by one inv_1 (or four: FO4); P = Vdd*Idd + sum Vin*Iin - Vout*Iout at the cell's pins. Liberty tables: `lib/itsy_sc/liberty/` (ideal ramps and capacitor loads, 7x7).

## Truth table

| A | B | Y |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 0 |
| 1 | 0 | 0 |
| 1 | 1 | 1 |

## Schematic (transistor netlist, from the description; LVS compares the layout with it)

| device | model | W um (per finger) | L um | fingers | drain | gate | source | body | role |
|---|---|---|---|---|---|---|---|---|---|
| MNI | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.35 | 1 | Ab | A | VGND | VNB | logic (lvt) |
| MPI | sky130_fd_pr__pfet_01v8_lvt | 0.42 | 0.35 | 1 | Ab | A | VPWR | VPB | logic (lvt) |
| MPL | sky130_fd_pr__pfet_01v8_lvt | 0.42 | 0.35 | 1 | Y | Ab | B | VPB | logic (lvt) |
| MNL | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.35 | 1 | Y | Ab | VGND | VNB | logic (lvt) |
| MNR | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | Y | A | B | VNB | restoration |

## Layout

![layout](itsy_sc__sdpl_and2_1.png)

## Pins

| pin | direction | role | input capacitance tt, pF (rise / fall) |
|---|---|---|---|
| A | input | input (gates only) | 0.00372 / 0.00372 |
| B | input | **source-connected input**: reaches a transistor source/drain; must be driven by static CMOS | 0.00242 / 0.00241 |
| VGND | ground | ground (VGND) |  |
| VNB | pwell | pwell bias (VNB) |  |
| VPB | nwell | nwell bias (VPB) |  |
| VPWR | power | power (VPWR) |  |
| Y | output | output |  |

## Delay, switching energy and leakage per corner

Delay: per input the largest 50-50 delay over single-input transitions that switch the output. Esw: mean over all 2^n(2^n-1) ordered input transitions of the cell's own energy; beside it the energy delivered by every supply of the bench over the same windows.

| corner | load | delay ps (per input) | delay ps | Esw fJ (cell) | E fJ (all supplies) | leakage nW (mean) | transitions |
|---|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | inv_1 | A 146.5, B 40.8 | 146.5 | 8.13 | 17.38 | 4.196 | 12 |
| ss (1.60 V, 100 C) | inv_1 | A 236.9, B 72.0 | 236.9 | 6.50 | 13.88 | 5.992 | 12 |
| ff (1.95 V, -40 C) | inv_1 | A 99.6, B 26.9 | 99.6 | 9.30 | 20.08 | 2.858 | 12 |
| tt (1.80 V, 25 C) | FO4 (4 inv_1) | A 201.6, B 122.0 | 201.6 | 11.85 | 24.40 | 4.196 | 12 |

## Leakage per input vector (static power at the cell's pins)

| A B | tt pW | ss pW | ff pW |
|---|---|---|---|
| 0 0 | 0.536 | 11 | 0.0247 |
| 0 1 | 5.59e+03 | 7.99e+03 | 3.81e+03 |
| 1 0 | 5.6e+03 | 7.98e+03 | 3.81e+03 |
| 1 1 | 5.6e+03 | 7.99e+03 | 3.81e+03 |

![leakage](itsy_sc__sdpl_and2_1_leakage.png)

Liberty `leakage_power` per state (tt, ideal inputs at the rails; nW): 00 0.0005, 01 5.5958, 10 5.5952, 11 5.5957

## Energy through the source-connected input

B reaches a transistor source: when Y follows it, the load is charged from that input's driver, not from VPWR, so a VPWR-only internal energy misses it. The Liberty's internal_power adds it (docs/characterisation.md): on a step, every source-connected input s high at its end (rose, or held high) adds Vdd*(Q_s - I_s,dc*T_win - [s rose]*C_s,rise*Vdd): Q_s the charge s's source delivers over the energy window, I_s,dc the pin's DC current in the end state, C_s,rise its rise capacitance; a falling or low source-connected input adds nothing. The format books it on this cell, not on the driver's rail; an input edge that switches no output has no arc, its energy is only in the pin capacitance.

Internal energy (rise_power / fall_power, fJ) at the middle slew of each corner's table: the VPWR-only part + the added part = the Liberty's figure.

| corner | arc | edge | load 3.47 fF | load 24 fF |
|---|---|---|---|---|
| tt (1.80 V, 25 C) | A->Y | rise | -8.96 +22.36 = 13.40 | -42.26 +87.16 = 44.90 |
| tt (1.80 V, 25 C) | A->Y | fall | 11.58 -0.64 = 10.94 | -21.71 -0.54 = -22.25 |
| tt (1.80 V, 25 C) | B->Y | rise | -7.91 +14.13 = 6.22 | -41.23 +80.71 = 39.48 |
| tt (1.80 V, 25 C) | B->Y | fall | -3.32 +0.00 = -3.32 | -36.64 +0.00 = -36.64 |
| ss (1.60 V, 100 C) | A->Y | rise | -7.05 +17.44 = 10.39 | -33.36 +68.80 = 35.44 |
| ss (1.60 V, 100 C) | A->Y | fall | 8.95 -0.44 = 8.52 | -17.34 -0.39 = -17.73 |
| ss (1.60 V, 100 C) | B->Y | rise | -6.37 +11.10 = 4.73 | -32.70 +63.71 = 31.01 |
| ss (1.60 V, 100 C) | B->Y | fall | -2.50 +0.00 = -2.50 | -28.83 +0.00 = -28.83 |
| ff (1.95 V, -40 C) | A->Y | rise | -10.27 +26.74 = 16.48 | -49.34 +102.51 = 53.18 |
| ff (1.95 V, -40 C) | A->Y | fall | 14.29 -0.78 = 13.51 | -24.77 -0.68 = -25.45 |
| ff (1.95 V, -40 C) | B->Y | rise | -9.12 +16.52 = 7.40 | -48.22 +94.65 = 46.43 |
| ff (1.95 V, -40 C) | B->Y | fall | -4.07 +0.00 = -4.07 | -43.17 +0.00 = -43.17 |

Gap left, OpenSTA report_power against ngspice on a bench inv_1 -> cell -> inv_1 (reports/pathcheck.md; (OpenSTA - ngspice) over the cell's simulated share; beyond 15 % the cell is on the unmet list):

| corner | entered through | gap | gap with the VPWR-only Liberty |
|---|---|---|---|
| tt (1.80 V, 25 C) | A (gate input) | +1.1 % | -55.1 % |
| tt (1.80 V, 25 C) | B (source input) | -2.1 % | -99.2 % |
| ss (1.60 V, 100 C) | A (gate input) | +1.3 % | -54.1 % |
| ss (1.60 V, 100 C) | B (source input) | -0.5 % | -96.9 % |

Worst: -2.1 % (tt, B): within 15 %.

## Size

Minimum power-delay-product point of the sizing sweep (pre-layout, tt, inv_1 load): WNL = 0.42 um, LL = 0.35 um, WPL = 0.42 um, WNR = 0.42 um, LR = 0.15 um; the description holds it. No front point is 15 % faster, so no second drive is offered. Front: [CSV](../sweeps/itsy_sc__sdpl_and2_1.csv), [plot](../sweeps/itsy_sc__sdpl_and2_1.png).

## Departures from the paper

- restoration pull-down is sky130_fd_pr__nfet_01v8 (standard Vt): SKY130 has no high-threshold nfet, so this departs from the paper's Vt,H restoration nmos
- logic devices are nfet_01v8_lvt / pfet_01v8_lvt at L >= 0.35 um (SKY130's minimum for lvt; the paper used minimum-length 65 nm devices); restoration pull-ups are pfet_01v8_hvt
- sized by a grid sweep (Pareto front, minimum PDP), not by SPEA2
