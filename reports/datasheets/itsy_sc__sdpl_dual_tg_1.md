# itsy_sc__sdpl_dual_tg_1

**Function:** Y = !A | B  
**Family:** sdpl  
**Area:** 11.261 um^2 (LEF SIZE, unithd site rows 2.72 um)  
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
| MPR | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 1 | Y | Ab | B | VPB | restoration |
| MNI | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | Ab | A | VGND | VNB | restoration |
| MPI | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 1 | Ab | A | VPWR | VPB | restoration |

## Layout

![layout](itsy_sc__sdpl_dual_tg_1.png)

## Pins

| pin | direction | role | input capacitance tt, pF (rise / fall) |
|---|---|---|---|
| A | input | input (gates only) | 0.00394 / 0.00394 |
| B | input | **source-connected input**: reaches a transistor source/drain; must be driven by static CMOS | 0.00284 / 0.00286 |
| VGND | ground | ground (VGND) |  |
| VNB | pwell | pwell bias (VNB) |  |
| VPB | nwell | nwell bias (VPB) |  |
| VPWR | power | power (VPWR) |  |
| Y | output | output |  |

## Delay, switching energy and leakage per corner

Delay: per input the largest 50-50 delay over single-input transitions that switch the output. Esw: mean over all 2^n(2^n-1) ordered input transitions of the cell's own energy; beside it the energy delivered by every supply of the bench over the same windows.

| corner | load | delay ps (per input) | delay ps | Esw fJ (cell) | E fJ (all supplies) | leakage nW (mean) | transitions |
|---|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | inv_1 | A 65.6, B 47.6 | 65.6 | 5.78 | 15.36 | 1.036 | 12 |
| ss (1.60 V, 100 C) | inv_1 | A 106.4, B 83.3 | 106.4 | 4.67 | 12.32 | 2.418 | 12 |
| ff (1.95 V, -40 C) | inv_1 | A 47.1, B 31.1 | 47.1 | 6.64 | 17.72 | 0.4248 | 12 |
| tt (1.80 V, 25 C) | FO4 (4 inv_1) | A 143.7, B 148.3 | 148.3 | 10.17 | 22.52 | 1.036 | 12 |

## Leakage per input vector (static power at the cell's pins)

| A B | tt pW | ss pW | ff pW |
|---|---|---|---|
| 0 0 | 4.64 | 15 | 9.31 |
| 0 1 | 0.0675 | 5.12 | 0.0143 |
| 1 0 | 4.14e+03 | 9.65e+03 | 1.68e+03 |
| 1 1 | 4.07 | 6.17 | 9.3 |

![leakage](itsy_sc__sdpl_dual_tg_1_leakage.png)

Liberty `leakage_power` per state (tt, ideal inputs at the rails; nW): 00 0.0046, 01 0.0001, 10 4.1357, 11 0.0041

## Energy through the source-connected input

B reaches a transistor source: when Y follows it, the load is charged from that input's driver, not from VPWR, so a VPWR-only internal energy misses it. The Liberty's internal_power adds it (docs/characterisation.md): on a step, every source-connected input s high at its end (rose, or held high) adds Vdd*(Q_s - I_s,dc*T_win - [s rose]*C_s,rise*Vdd): Q_s the charge s's source delivers over the energy window, I_s,dc the pin's DC current in the end state, C_s,rise its rise capacitance; a falling or low source-connected input adds nothing. The format books it on this cell, not on the driver's rail; an input edge that switches no output has no arc, its energy is only in the pin capacitance.

Internal energy (rise_power / fall_power, fJ) at the middle slew of each corner's table: the VPWR-only part + the added part = the Liberty's figure.

| corner | arc | edge | load 3.47 fF | load 24 fF |
|---|---|---|---|---|
| tt (1.80 V, 25 C) | A->Y | rise | 18.19 +0.00 = 18.19 | 51.64 +0.00 = 51.64 |
| tt (1.80 V, 25 C) | A->Y | fall | -6.03 +0.00 = -6.03 | -38.93 +0.00 = -38.93 |
| tt (1.80 V, 25 C) | B->Y | rise | -9.39 +14.35 = 4.96 | -42.71 +80.92 = 38.21 |
| tt (1.80 V, 25 C) | B->Y | fall | -1.84 +0.00 = -1.84 | -35.16 +0.00 = -35.16 |
| ss (1.60 V, 100 C) | A->Y | rise | 14.34 +0.00 = 14.34 | 40.88 +0.00 = 40.88 |
| ss (1.60 V, 100 C) | A->Y | fall | -4.46 +0.00 = -4.46 | -30.43 +0.00 = -30.43 |
| ss (1.60 V, 100 C) | B->Y | rise | -7.60 +11.38 = 3.78 | -33.92 +63.97 = 30.06 |
| ss (1.60 V, 100 C) | B->Y | fall | -1.28 +0.00 = -1.28 | -27.61 +0.00 = -27.61 |
| ff (1.95 V, -40 C) | A->Y | rise | 21.95 +0.00 = 21.95 | 60.74 +0.00 = 60.74 |
| ff (1.95 V, -40 C) | A->Y | fall | -7.08 +0.00 = -7.08 | -45.93 +0.00 = -45.93 |
| ff (1.95 V, -40 C) | B->Y | rise | -10.75 +16.75 = 5.99 | -49.86 +94.88 = 45.02 |
| ff (1.95 V, -40 C) | B->Y | fall | -2.43 +0.00 = -2.43 | -41.53 +0.00 = -41.53 |

Gap left, OpenSTA report_power against ngspice on a bench inv_1 -> cell -> inv_1 (reports/pathcheck.md; (OpenSTA - ngspice) over the cell's simulated share; beyond 15 % the cell is on the unmet list):

| corner | entered through | gap | gap with the VPWR-only Liberty |
|---|---|---|---|
| tt (1.80 V, 25 C) | A (gate input) | -6.9 % | -6.9 % |
| tt (1.80 V, 25 C) | B (source input) | -1.0 % | -99.7 % |
| ss (1.60 V, 100 C) | A (gate input) | -6.5 % | -6.5 % |
| ss (1.60 V, 100 C) | B (source input) | +2.6 % | -98.1 % |

Worst: -6.9 % (tt, A): within 15 %.

## Size

Minimum power-delay-product point of the sizing sweep (pre-layout, tt, inv_1 load): WNL = 0.42 um, LL = 0.35 um, WPL = 0.55 um, WPR = 0.42 um, LR = 0.15 um, WNR = 0.42 um; the description holds it. No front point is 15 % faster, so no second drive is offered. Front: [CSV](../sweeps/itsy_sc__sdpl_dual_tg_1.csv), [plot](../sweeps/itsy_sc__sdpl_dual_tg_1.png).

## Departures from the paper

- restoration pull-down is sky130_fd_pr__nfet_01v8 (standard Vt): SKY130 has no high-threshold nfet, so this departs from the paper's Vt,H restoration nmos
- logic devices are nfet_01v8_lvt / pfet_01v8_lvt at L >= 0.35 um (SKY130's minimum for lvt; the paper used minimum-length 65 nm devices); restoration pull-ups are pfet_01v8_hvt
- sized by a grid sweep (Pareto front, minimum PDP), not by SPEA2
