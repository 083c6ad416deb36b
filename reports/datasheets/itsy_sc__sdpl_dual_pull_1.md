# itsy_sc__sdpl_dual_pull_1

**Function:** Y = !A | B  
**Family:** sdpl  
**Area:** 10.010 um^2 (LEF SIZE, unithd site rows 2.72 um)  
**Transistors:** 5

Numbers: our ngspice runs on the Magic rc extraction (parasitic C and R) of the drawn cell. Bench: the paper's (section 3): inputs driven by sky130_fd_sc_hd__inv_1, output loaded by one inv_1 (or four: FO4); P = Vdd*Idd + sum Vin*Iin - Vout*Iout at the cell's pins. Liberty tables: `lib/itsy_sc/liberty/` (ideal ramps and capacitor loads, 7x7).

## Truth table

| A | B | Y |
|---|---|---|
| 0 | 0 | 1 |
| 0 | 1 | 1 |
| 1 | 0 | 0 |
| 1 | 1 | 1 |

## Schematic (transistor netlist, from the description; LVS compares the layout with it)

| device | model | W um (per finger) | L um | fingers | drain | gate | source | body | role |
|---|---|---|---|---|---|---|---|---|---|
| MNL | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.35 | 1 | Y | A | B | VNB | logic (lvt) |
| MPL | sky130_fd_pr__pfet_01v8_lvt | 0.55 | 0.35 | 1 | Y | A | VPWR | VPB | logic (lvt) |
| MPR | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 1 | Y | Bb | VPWR | VPB | restoration |
| MNI | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | Bb | B | VGND | VNB | restoration |
| MPI | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 1 | Bb | B | VPWR | VPB | restoration |

## Layout

![layout](itsy_sc__sdpl_dual_pull_1.png)

## Pins

| pin | direction | role | input capacitance tt, pF (rise / fall) |
|---|---|---|---|
| A | input | input (gates only) | 0.00233 / 0.00233 |
| B | input | **source-connected input**: reaches a transistor source/drain; must be driven by static CMOS | 0.00301 / 0.00409 |
| VGND | ground | ground (VGND) |  |
| VNB | pwell | pwell bias (VNB) |  |
| VPB | nwell | nwell bias (VPB) |  |
| VPWR | power | power (VPWR) |  |
| Y | output | output |  |

## Delay, switching energy and leakage per corner

Delay: per input the largest 50-50 delay over single-input transitions that switch the output. Esw: mean over all 2^n(2^n-1) ordered input transitions of the cell's own energy; beside it the energy delivered by every supply of the bench over the same windows.

| corner | load | delay ps (per input) | delay ps | Esw fJ (cell) | E fJ (all supplies) | leakage nW (mean) | transitions |
|---|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | inv_1 | A 63.3, B 56.4 | 63.3 | 6.35 | 14.83 | 1.036 | 12 |
| ss (1.60 V, 100 C) | inv_1 | A 102.2, B 99.0 | 102.2 | 5.11 | 11.90 | 2.417 | 12 |
| ff (1.95 V, -40 C) | inv_1 | A 47.6, B 36.9 | 47.6 | 7.34 | 17.12 | 0.4248 | 12 |
| tt (1.80 V, 25 C) | FO4 (4 inv_1) | A 143.4, B 117.4 | 143.4 | 10.67 | 21.72 | 1.036 | 12 |

## Leakage per input vector (static power at the cell's pins)

| A B | tt pW | ss pW | ff pW |
|---|---|---|---|
| 0 0 | 0.587 | 12.1 | 0.0233 |
| 0 1 | 4.06 | 6.17 | 9.3 |
| 1 0 | 4.14e+03 | 9.65e+03 | 1.68e+03 |
| 1 1 | 4.06 | 6.17 | 9.3 |

![leakage](itsy_sc__sdpl_dual_pull_1_leakage.png)

Liberty `leakage_power` per state (tt, ideal inputs at the rails; nW): 00 0.0006, 01 0.0041, 10 4.1357, 11 0.0041

## Energy through the source-connected input

B reaches a transistor source: when Y follows it, the load is charged from that input's driver, not from VPWR, so a VPWR-only internal energy misses it. The Liberty's internal_power adds it (docs/characterisation.md): on a step, every source-connected input s high at its end (rose, or held high) adds Vdd*(Q_s - I_s,dc*T_win - [s rose]*C_s,rise*Vdd): Q_s the charge s's source delivers over the energy window, I_s,dc the pin's DC current in the end state, C_s,rise its rise capacitance; a falling or low source-connected input adds nothing. The format books it on this cell, not on the driver's rail; an input edge that switches no output has no arc, its energy is only in the pin capacitance.

Internal energy (rise_power / fall_power, fJ) at the middle slew of each corner's table: the VPWR-only part + the added part = the Liberty's figure.

| corner | arc | edge | load 3.47 fF | load 24 fF |
|---|---|---|---|---|
| tt (1.80 V, 25 C) | A->Y | rise | 13.27 +0.00 = 13.27 | 46.71 +0.00 = 46.71 |
| tt (1.80 V, 25 C) | A->Y | fall | -5.80 +0.00 = -5.80 | -38.71 +0.00 = -38.71 |
| tt (1.80 V, 25 C) | B->Y | rise | 1.32 +6.72 = 8.03 | 14.35 +26.98 = 41.33 |
| tt (1.80 V, 25 C) | B->Y | fall | 5.15 +0.00 = 5.15 | -29.62 +0.00 = -29.62 |
| ss (1.60 V, 100 C) | A->Y | rise | 10.36 +0.00 = 10.36 | 36.89 +0.00 = 36.89 |
| ss (1.60 V, 100 C) | A->Y | fall | -4.41 +0.00 = -4.41 | -30.40 +0.00 = -30.40 |
| ss (1.60 V, 100 C) | B->Y | rise | 1.72 +4.85 = 6.57 | 13.96 +18.91 = 32.87 |
| ss (1.60 V, 100 C) | B->Y | fall | 3.98 +0.00 = 3.98 | -23.25 +0.00 = -23.25 |
| ff (1.95 V, -40 C) | A->Y | rise | 16.19 +0.00 = 16.19 | 55.00 +0.00 = 55.00 |
| ff (1.95 V, -40 C) | A->Y | fall | -6.79 +0.00 = -6.79 | -45.64 +0.00 = -45.64 |
| ff (1.95 V, -40 C) | B->Y | rise | 0.99 +8.33 = 9.32 | 13.10 +35.31 = 48.41 |
| ff (1.95 V, -40 C) | B->Y | fall | 6.45 +0.00 = 6.45 | -34.79 +0.00 = -34.79 |

Gap left, OpenSTA report_power against ngspice on a bench inv_1 -> cell -> inv_1 (reports/pathcheck.md; (OpenSTA - ngspice) over the cell's simulated share; beyond 15 % the cell is on the unmet list):

| corner | entered through | gap | gap with the VPWR-only Liberty |
|---|---|---|---|
| tt (1.80 V, 25 C) | A (gate input) | -9.0 % | -9.0 % |
| tt (1.80 V, 25 C) | B (source input) | +15.4 % | -9.1 % |
| ss (1.60 V, 100 C) | A (gate input) | -8.7 % | -8.7 % |
| ss (1.60 V, 100 C) | B (source input) | +16.2 % | -6.1 % |

Worst: +16.2 % (ss, B): over 15 %: a row of the unmet list (reports/targets.md).

## Size

Minimum power-delay-product point of the sizing sweep (pre-layout, tt, inv_1 load): WNL = 0.42 um, LL = 0.35 um, WPL = 0.55 um, WPR = 0.42 um, LR = 0.15 um, WNR = 0.42 um; the description holds it. No front point is 15 % faster, so no second drive is offered. Front: [CSV](../sweeps/itsy_sc__sdpl_dual_pull_1.csv), [plot](../sweeps/itsy_sc__sdpl_dual_pull_1.png).

## Departures from the paper

- restoration pull-down is sky130_fd_pr__nfet_01v8 (standard Vt): SKY130 has no high-threshold nfet, so this departs from the paper's Vt,H restoration nmos
- logic devices are nfet_01v8_lvt / pfet_01v8_lvt at L >= 0.35 um (SKY130's minimum for lvt; the paper used minimum-length 65 nm devices); restoration pull-ups are pfet_01v8_hvt
- sized by a grid sweep (Pareto front, minimum PDP), not by SPEA2
