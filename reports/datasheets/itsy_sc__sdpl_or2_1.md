# itsy_sc__sdpl_or2_1

**Function:** Y = A | B  
**Family:** sdpl  
**Area:** 12.512 um^2 (LEF SIZE, unithd site rows 2.72 um)  
**Transistors:** 5

Numbers: our ngspice runs on the Magic rc extraction (parasitic C and R) of the drawn cell. Bench: the paper's (section 3): inputs driven by sky130_fd_sc_hd__inv_1, output loaded by one inv_1 (or four: FO4); P = Vdd*Idd + sum Vin*Iin - Vout*Iout at the cell's pins. Liberty tables: `lib/itsy_sc/liberty/` (ideal ramps and capacitor loads, 7x7).

## Truth table

| A | B | Y |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 1 |
| 1 | 0 | 1 |
| 1 | 1 | 1 |

## Schematic (transistor netlist, from the description; LVS compares the layout with it)

| device | model | W um (per finger) | L um | fingers | drain | gate | source | body | role |
|---|---|---|---|---|---|---|---|---|---|
| MNI | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.35 | 1 | Ab | A | VGND | VNB | logic (lvt) |
| MPI | sky130_fd_pr__pfet_01v8_lvt | 0.42 | 0.35 | 1 | Ab | A | VPWR | VPB | logic (lvt) |
| MNL | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.35 | 1 | Y | Ab | B | VNB | logic (lvt) |
| MPL | sky130_fd_pr__pfet_01v8_lvt | 0.42 | 0.35 | 1 | Y | Ab | VPWR | VPB | logic (lvt) |
| MPR | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 1 | Y | A | B | VPB | restoration |

## Layout

![layout](itsy_sc__sdpl_or2_1.png)

## Pins

| pin | direction | role | input capacitance tt, pF (rise / fall) |
|---|---|---|---|
| A | input | input (gates only) | 0.00381 / 0.00381 |
| B | input | **source-connected input**: reaches a transistor source/drain; must be driven by static CMOS | 0.00232 / 0.00234 |
| VGND | ground | ground (VGND) |  |
| VNB | pwell | pwell bias (VNB) |  |
| VPB | nwell | nwell bias (VPB) |  |
| VPWR | power | power (VPWR) |  |
| Y | output | output |  |

## Delay, switching energy and leakage per corner

Delay: per input the largest 50-50 delay over single-input transitions that switch the output. Esw: mean over all 2^n(2^n-1) ordered input transitions of the cell's own energy; beside it the energy delivered by every supply of the bench over the same windows.

| corner | load | delay ps (per input) | delay ps | Esw fJ (cell) | E fJ (all supplies) | leakage nW (mean) | transitions |
|---|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | inv_1 | A 148.6, B 39.6 | 148.6 | 8.88 | 18.26 | 4.198 | 12 |
| ss (1.60 V, 100 C) | inv_1 | A 234.7, B 70.3 | 234.7 | 7.01 | 14.50 | 5.995 | 12 |
| ff (1.95 V, -40 C) | inv_1 | A 105.4, B 25.9 | 105.4 | 10.36 | 21.29 | 2.86 | 12 |
| tt (1.80 V, 25 C) | FO4 (4 inv_1) | A 257.3, B 138.1 | 257.3 | 13.04 | 25.18 | 4.198 | 12 |

## Leakage per input vector (static power at the cell's pins)

| A B | tt pW | ss pW | ff pW |
|---|---|---|---|
| 0 0 | 5.6e+03 | 7.99e+03 | 3.81e+03 |
| 0 1 | 0.529 | 13.7 | 0.0137 |
| 1 0 | 5.6e+03 | 7.99e+03 | 3.82e+03 |
| 1 1 | 5.6e+03 | 7.98e+03 | 3.81e+03 |

![leakage](itsy_sc__sdpl_or2_1_leakage.png)

Liberty `leakage_power` per state (tt, ideal inputs at the rails; nW): 00 5.5959, 01 0.0005, 10 5.5997, 11 5.5951

## Energy through the source-connected input

B reaches a transistor source: when Y follows it, the load is charged from that input's driver, not from VPWR, so a VPWR-only internal energy misses it. The Liberty's internal_power adds it (docs/characterisation.md): on a step, every source-connected input s high at its end (rose, or held high) adds Vdd*(Q_s - I_s,dc*T_win - [s rose]*C_s,rise*Vdd): Q_s the charge s's source delivers over the energy window, I_s,dc the pin's DC current in the end state, C_s,rise its rise capacitance; a falling or low source-connected input adds nothing. The format books it on this cell, not on the driver's rail; an input edge that switches no output has no arc, its energy is only in the pin capacitance.

Internal energy (rise_power / fall_power, fJ) at the middle slew of each corner's table: the VPWR-only part + the added part = the Liberty's figure.

| corner | arc | edge | load 3.47 fF | load 24 fF |
|---|---|---|---|---|
| tt (1.80 V, 25 C) | A->Y | rise | 10.00 +0.00 = 10.00 | 43.50 +0.00 = 43.50 |
| tt (1.80 V, 25 C) | A->Y | fall | 12.17 +0.00 = 12.17 | -22.05 +0.00 = -22.05 |
| tt (1.80 V, 25 C) | B->Y | rise | -11.52 +14.12 = 2.60 | -44.84 +80.69 = 35.85 |
| tt (1.80 V, 25 C) | B->Y | fall | 0.25 +0.00 = 0.25 | -33.03 +0.00 = -33.03 |
| ss (1.60 V, 100 C) | A->Y | rise | 8.12 +0.00 = 8.12 | 34.46 +0.00 = 34.46 |
| ss (1.60 V, 100 C) | A->Y | fall | 9.63 +0.00 = 9.63 | -17.40 +0.00 = -17.40 |
| ss (1.60 V, 100 C) | B->Y | rise | -9.19 +11.20 = 2.00 | -35.52 +63.79 = 28.27 |
| ss (1.60 V, 100 C) | B->Y | fall | 0.30 +0.00 = 0.30 | -26.01 +0.00 = -26.01 |
| ff (1.95 V, -40 C) | A->Y | rise | 11.78 +0.00 = 11.78 | 51.17 +0.00 = 51.17 |
| ff (1.95 V, -40 C) | A->Y | fall | 14.76 +0.00 = 14.76 | -25.48 +0.00 = -25.48 |
| ff (1.95 V, -40 C) | B->Y | rise | -13.37 +16.50 = 3.13 | -52.47 +94.63 = 42.16 |
| ff (1.95 V, -40 C) | B->Y | fall | 0.13 +0.00 = 0.13 | -38.92 +0.00 = -38.92 |

Gap left, OpenSTA report_power against ngspice on a bench inv_1 -> cell -> inv_1 (reports/pathcheck.md; (OpenSTA - ngspice) over the cell's simulated share; beyond 15 % the cell is on the unmet list):

| corner | entered through | gap | gap with the VPWR-only Liberty |
|---|---|---|---|
| tt (1.80 V, 25 C) | A (gate input) | +2.2 % | +2.2 % |
| tt (1.80 V, 25 C) | B (source input) | -1.8 % | -100.2 % |
| ss (1.60 V, 100 C) | A (gate input) | +2.0 % | +2.0 % |
| ss (1.60 V, 100 C) | B (source input) | +1.1 % | -98.8 % |

Worst: +2.2 % (tt, A): within 15 %.

## Size

Minimum power-delay-product point of the sizing sweep (pre-layout, tt, inv_1 load): WNL = 0.42 um, LL = 0.35 um, WPL = 0.42 um, WPR = 0.42 um, LR = 0.15 um; the description holds it. No front point is 15 % faster, so no second drive is offered. Front: [CSV](../sweeps/itsy_sc__sdpl_or2_1.csv), [plot](../sweeps/itsy_sc__sdpl_or2_1.png).

## Departures from the paper

- restoration pull-down is sky130_fd_pr__nfet_01v8 (standard Vt): SKY130 has no high-threshold nfet, so this departs from the paper's Vt,H restoration nmos
- logic devices are nfet_01v8_lvt / pfet_01v8_lvt at L >= 0.35 um (SKY130's minimum for lvt; the paper used minimum-length 65 nm devices); restoration pull-ups are pfet_01v8_hvt
- sized by a grid sweep (Pareto front, minimum PDP), not by SPEA2
