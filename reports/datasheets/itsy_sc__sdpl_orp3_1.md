# itsy_sc__sdpl_orp3_1

**Function:** Y = C | (!A & !B)  
**Family:** sdpl  
**Area:** 12.512 um^2 (LEF SIZE, unithd site rows 2.72 um)  
**Transistors:** 7

Numbers: our ngspice runs on the Magic rc extraction (parasitic C and R) of the drawn cell. Bench: the paper's (section 3): inputs driven by sky130_fd_sc_hd__inv_1, output loaded by one inv_1 (or four: FO4); P = Vdd*Idd + sum Vin*Iin - Vout*Iout at the cell's pins. Liberty tables: `lib/itsy_sc/liberty/` (ideal ramps and capacitor loads, 7x7).

## Truth table

| A | B | C | Y |
|---|---|---|---|
| 0 | 0 | 0 | 1 |
| 0 | 0 | 1 | 1 |
| 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | 0 |
| 1 | 0 | 1 | 1 |
| 1 | 1 | 0 | 0 |
| 1 | 1 | 1 | 1 |

## Schematic (transistor netlist, from the description; LVS compares the layout with it)

| device | model | W um (per finger) | L um | fingers | drain | gate | source | body | role |
|---|---|---|---|---|---|---|---|---|---|
| MNA | sky130_fd_pr__nfet_01v8_lvt | 0.5 | 0.35 | 1 | Y | A | C | VNB | logic (lvt) |
| MNB | sky130_fd_pr__nfet_01v8_lvt | 0.5 | 0.35 | 1 | Y | B | C | VNB | logic (lvt) |
| MPA | sky130_fd_pr__pfet_01v8_lvt | 0.67 | 0.35 | 1 | x | A | VPWR | VPB | logic (lvt) |
| MPB | sky130_fd_pr__pfet_01v8_lvt | 0.67 | 0.35 | 1 | Y | B | x | VPB | logic (lvt) |
| MPR | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 1 | Y | Cb | VPWR | VPB | restoration |
| MNI | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | Cb | C | VGND | VNB | restoration |
| MPI | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 1 | Cb | C | VPWR | VPB | restoration |

## Layout

![layout](itsy_sc__sdpl_orp3_1.png)

## Pins

| pin | direction | role | input capacitance tt, pF (rise / fall) |
|---|---|---|---|
| A | input | input (gates only) | 0.00275 / 0.00275 |
| B | input | input (gates only) | 0.00247 / 0.00247 |
| C | input | **source-connected input**: reaches a transistor source/drain; must be driven by static CMOS | 0.00443 / 0.00685 |
| VGND | ground | ground (VGND) |  |
| VNB | pwell | pwell bias (VNB) |  |
| VPB | nwell | nwell bias (VPB) |  |
| VPWR | power | power (VPWR) |  |
| Y | output | output |  |

## Delay, switching energy and leakage per corner

Delay: per input the largest 50-50 delay over single-input transitions that switch the output. Esw: mean over all 2^n(2^n-1) ordered input transitions of the cell's own energy; beside it the energy delivered by every supply of the bench over the same windows.

| corner | load | delay ps (per input) | delay ps | Esw fJ (cell) | E fJ (all supplies) | leakage nW (mean) | transitions |
|---|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | inv_1 | A 135.1, B 112.1, C 74.6 | 135.1 | 7.54 | 19.92 | 1.104 | 56 |
| ss (1.60 V, 100 C) | inv_1 | A 197.7, B 164.2, C 124.6 | 197.7 | 6.06 | 15.95 | 2.757 | 56 |
| ff (1.95 V, -40 C) | inv_1 | A 97.5, B 80.8, C 50.2 | 97.5 | 8.73 | 23.10 | 0.4623 | 56 |
| tt (1.80 V, 25 C) | FO4 (4 inv_1) | A 266.8, B 244.1, C 123.3 | 266.8 | 11.62 | 27.36 | 1.104 | 56 |

## Leakage per input vector (static power at the cell's pins)

| A B C | tt pW | ss pW | ff pW |
|---|---|---|---|
| 0 0 0 | 1.21 | 23.4 | 0.0393 |
| 0 0 1 | 4.07 | 7.93 | 9.3 |
| 0 1 0 | 4.55e+03 | 1.12e+04 | 1.89e+03 |
| 0 1 1 | 4.07 | 7.93 | 9.3 |
| 1 0 0 | 3.82e+03 | 9.3e+03 | 1.62e+03 |
| 1 0 1 | 4.07 | 7.93 | 9.3 |
| 1 1 0 | 448 | 1.47e+03 | 148 |
| 1 1 1 | 4.07 | 7.93 | 9.3 |

![leakage](itsy_sc__sdpl_orp3_1_leakage.png)

Liberty `leakage_power` per state (tt, ideal inputs at the rails; nW): 000 0.0012, 001 0.0041, 010 4.5479, 011 0.0041, 100 3.8219, 101 0.0041, 110 0.4482, 111 0.0041

## Energy through the source-connected input

C reaches a transistor source: when Y follows it, the load is charged from that input's driver, not from VPWR, so a VPWR-only internal energy misses it. The Liberty's internal_power adds it (docs/characterisation.md): on a step, every source-connected input s high at its end (rose, or held high) adds Vdd*(Q_s - I_s,dc*T_win - [s rose]*C_s,rise*Vdd): Q_s the charge s's source delivers over the energy window, I_s,dc the pin's DC current in the end state, C_s,rise its rise capacitance; a falling or low source-connected input adds nothing. The format books it on this cell, not on the driver's rail; an input edge that switches no output has no arc, its energy is only in the pin capacitance.

Internal energy (rise_power / fall_power, fJ) at the middle slew of each corner's table: the VPWR-only part + the added part = the Liberty's figure.

| corner | arc | edge | load 3.47 fF | load 24 fF |
|---|---|---|---|---|
| tt (1.80 V, 25 C) | A->Y | rise | 19.90 +0.00 = 19.90 | 53.69 +0.00 = 53.69 |
| tt (1.80 V, 25 C) | A->Y | fall | -4.26 +0.00 = -4.26 | -37.38 +0.00 = -37.38 |
| tt (1.80 V, 25 C) | B->Y | rise | 16.40 +0.00 = 16.40 | 49.96 +0.00 = 49.96 |
| tt (1.80 V, 25 C) | B->Y | fall | -5.27 +0.00 = -5.27 | -38.05 +0.00 = -38.05 |
| tt (1.80 V, 25 C) | C->Y | rise | 2.96 +6.14 = 9.10 | 12.69 +29.72 = 42.41 |
| tt (1.80 V, 25 C) | C->Y | fall | 7.00 +0.00 = 7.00 | -28.04 +0.00 = -28.04 |
| ss (1.60 V, 100 C) | A->Y | rise | 15.78 +0.00 = 15.78 | 42.44 +0.00 = 42.44 |
| ss (1.60 V, 100 C) | A->Y | fall | -3.06 +0.00 = -3.06 | -29.21 +0.00 = -29.21 |
| ss (1.60 V, 100 C) | B->Y | rise | 12.99 +0.00 = 12.99 | 39.57 +0.00 = 39.57 |
| ss (1.60 V, 100 C) | B->Y | fall | -3.98 +0.00 = -3.98 | -29.88 +0.00 = -29.88 |
| ss (1.60 V, 100 C) | C->Y | rise | 3.09 +4.49 = 7.58 | 12.47 +21.42 = 33.89 |
| ss (1.60 V, 100 C) | C->Y | fall | 5.45 +0.00 = 5.45 | -22.00 +0.00 = -22.00 |
| ff (1.95 V, -40 C) | A->Y | rise | 23.56 +0.00 = 23.56 | 63.02 +0.00 = 63.02 |
| ff (1.95 V, -40 C) | A->Y | fall | -5.25 +0.00 = -5.25 | -44.24 +0.00 = -44.24 |
| ff (1.95 V, -40 C) | B->Y | rise | 19.55 +0.00 = 19.55 | 58.59 +0.00 = 58.59 |
| ff (1.95 V, -40 C) | B->Y | fall | -6.25 +0.00 = -6.25 | -44.86 +0.00 = -44.86 |
| ff (1.95 V, -40 C) | C->Y | rise | 2.84 +7.57 = 10.41 | 11.65 +37.86 = 49.51 |
| ff (1.95 V, -40 C) | C->Y | fall | 8.62 +0.00 = 8.62 | -32.93 +0.00 = -32.93 |

Gap left, OpenSTA report_power against ngspice on a bench inv_1 -> cell -> inv_1 (reports/pathcheck.md; (OpenSTA - ngspice) over the cell's simulated share; beyond 15 % the cell is on the unmet list):

| corner | entered through | gap | gap with the VPWR-only Liberty |
|---|---|---|---|
| tt (1.80 V, 25 C) | A (gate input) | -7.4 % | -7.4 % |
| tt (1.80 V, 25 C) | C (source input) | +28.2 % | +7.9 % |
| ss (1.60 V, 100 C) | A (gate input) | -7.3 % | -7.3 % |
| ss (1.60 V, 100 C) | C (source input) | +27.6 % | +9.1 % |

Worst: +28.2 % (tt, C): over 15 %: a row of the unmet list (reports/targets.md).

## Size

Minimum power-delay-product point of the sizing sweep (pre-layout, tt, inv_1 load): WNL = 0.5 um, LL = 0.35 um, WPL = 0.67 um, WPR = 0.42 um, LR = 0.15 um, WNR = 0.42 um; the description holds it. No front point is 15 % faster, so no second drive is offered. Front: [CSV](../sweeps/itsy_sc__sdpl_orp3_1.csv), [plot](../sweeps/itsy_sc__sdpl_orp3_1.png).

## Departures from the paper

- restoration pull-down is sky130_fd_pr__nfet_01v8 (standard Vt): SKY130 has no high-threshold nfet, so this departs from the paper's Vt,H restoration nmos
- logic devices are nfet_01v8_lvt / pfet_01v8_lvt at L >= 0.35 um (SKY130's minimum for lvt; the paper used minimum-length 65 nm devices); restoration pull-ups are pfet_01v8_hvt
- sized by a grid sweep (Pareto front, minimum PDP), not by SPEA2
