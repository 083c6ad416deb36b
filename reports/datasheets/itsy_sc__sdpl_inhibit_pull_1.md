# itsy_sc__sdpl_inhibit_pull_1

**Function:** Y = !A & B  
**Family:** sdpl  
**Area:** 10.010 um^2 (LEF SIZE, unithd site rows 2.72 um)  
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
| MPL | sky130_fd_pr__pfet_01v8_lvt | 0.67 | 0.35 | 1 | Y | A | B | VPB | logic (lvt) |
| MNL | sky130_fd_pr__nfet_01v8_lvt | 0.5 | 0.35 | 1 | Y | A | VGND | VNB | logic (lvt) |
| MNR | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | Y | Bb | VGND | VNB | restoration |
| MNI | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | Bb | B | VGND | VNB | restoration |
| MPI | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 1 | Bb | B | VPWR | VPB | restoration |

## Layout

![layout](itsy_sc__sdpl_inhibit_pull_1.png)

## Pins

| pin | direction | role | input capacitance tt, pF (rise / fall) |
|---|---|---|---|
| A | input | input (gates only) | 0.00255 / 0.00255 |
| B | input | **source-connected input**: reaches a transistor source/drain; must be driven by static CMOS | 0.00448 / 0.00364 |
| VGND | ground | ground (VGND) |  |
| VNB | pwell | pwell bias (VNB) |  |
| VPB | nwell | nwell bias (VPB) |  |
| VPWR | power | power (VPWR) |  |
| Y | output | output |  |

## Delay, switching energy and leakage per corner

Delay: per input the largest 50-50 delay over single-input transitions that switch the output. Esw: mean over all 2^n(2^n-1) ordered input transitions of the cell's own energy; beside it the energy delivered by every supply of the bench over the same windows.

| corner | load | delay ps (per input) | delay ps | Esw fJ (cell) | E fJ (all supplies) | leakage nW (mean) | transitions |
|---|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | inv_1 | A 82.9, B 99.8 | 99.8 | 6.39 | 15.82 | 1.138 | 12 |
| ss (1.60 V, 100 C) | inv_1 | A 118.3, B 144.8 | 144.8 | 5.14 | 12.70 | 2.815 | 12 |
| ff (1.95 V, -40 C) | inv_1 | A 63.9, B 79.4 | 79.4 | 7.27 | 18.27 | 0.4759 | 12 |
| tt (1.80 V, 25 C) | FO4 (4 inv_1) | A 190.6, B 203.0 | 203.0 | 10.56 | 22.83 | 1.138 | 12 |

## Leakage per input vector (static power at the cell's pins)

| A B | tt pW | ss pW | ff pW |
|---|---|---|---|
| 0 0 | 0.0653 | 2.51 | 0.014 |
| 0 1 | 4.71 | 15.4 | 9.33 |
| 1 0 | 0.0653 | 2.51 | 0.0139 |
| 1 1 | 4.55e+03 | 1.12e+04 | 1.89e+03 |

![leakage](itsy_sc__sdpl_inhibit_pull_1_leakage.png)

Liberty `leakage_power` per state (tt, ideal inputs at the rails; nW): 00 0.0001, 01 0.0047, 10 0.0001, 11 4.5502

## Energy through the source-connected input

B reaches a transistor source: when Y follows it, the load is charged from that input's driver, not from VPWR, so a VPWR-only internal energy misses it. The Liberty's internal_power adds it (docs/characterisation.md): on a step, every source-connected input s high at its end (rose, or held high) adds Vdd*(Q_s - I_s,dc*T_win - [s rose]*C_s,rise*Vdd): Q_s the charge s's source delivers over the energy window, I_s,dc the pin's DC current in the end state, C_s,rise its rise capacitance; a falling or low source-connected input adds nothing. The format books it on this cell, not on the driver's rail; an input edge that switches no output has no arc, its energy is only in the pin capacitance.

Internal energy (rise_power / fall_power, fJ) at the middle slew of each corner's table: the VPWR-only part + the added part = the Liberty's figure.

| corner | arc | edge | load 3.47 fF | load 24 fF |
|---|---|---|---|---|
| tt (1.80 V, 25 C) | A->Y | rise | -6.70 +22.85 = 16.15 | -40.02 +89.62 = 49.60 |
| tt (1.80 V, 25 C) | A->Y | fall | -4.53 -2.87 = -7.40 | -37.85 -2.36 = -40.20 |
| tt (1.80 V, 25 C) | B->Y | rise | -9.98 +15.97 = 5.99 | -43.29 +82.02 = 38.73 |
| tt (1.80 V, 25 C) | B->Y | fall | 5.76 +0.00 = 5.76 | -27.38 +0.00 = -27.38 |
| ss (1.60 V, 100 C) | A->Y | rise | -5.37 +18.07 = 12.70 | -31.70 +70.95 = 39.25 |
| ss (1.60 V, 100 C) | A->Y | fall | -3.50 -2.22 = -5.72 | -29.83 -1.77 = -31.60 |
| ss (1.60 V, 100 C) | B->Y | rise | -7.92 +12.53 = 4.61 | -34.25 +64.65 = 30.40 |
| ss (1.60 V, 100 C) | B->Y | fall | 4.84 +0.00 = 4.84 | -21.39 +0.00 = -21.39 |
| ff (1.95 V, -40 C) | A->Y | rise | -7.76 +27.24 = 19.47 | -46.87 +105.14 = 58.27 |
| ff (1.95 V, -40 C) | A->Y | fall | -5.42 -3.14 = -8.56 | -44.52 -2.81 = -47.33 |
| ff (1.95 V, -40 C) | B->Y | rise | -11.54 +18.62 = 7.08 | -50.64 +96.19 = 45.55 |
| ff (1.95 V, -40 C) | B->Y | fall | 6.46 +0.00 = 6.46 | -32.39 +0.00 = -32.39 |

Gap left, OpenSTA report_power against ngspice on a bench inv_1 -> cell -> inv_1 (reports/pathcheck.md; (OpenSTA - ngspice) over the cell's simulated share; beyond 15 % the cell is on the unmet list):

| corner | entered through | gap | gap with the VPWR-only Liberty |
|---|---|---|---|
| tt (1.80 V, 25 C) | A (gate input) | -12.9 % | -99.8 % |
| tt (1.80 V, 25 C) | B (source input) | -0.7 % | -60.4 % |
| ss (1.60 V, 100 C) | A (gate input) | -12.3 % | -98.8 % |
| ss (1.60 V, 100 C) | B (source input) | -0.5 % | -59.4 % |

Worst: -12.9 % (tt, A): within 15 %.

## Size

Minimum power-delay-product point of the sizing sweep (pre-layout, tt, inv_1 load): WPL = 0.67 um, LL = 0.35 um, WNL = 0.5 um, WNR = 0.42 um, LR = 0.15 um, WPR = 0.42 um; the description holds it. No front point is 15 % faster, so no second drive is offered. Front: [CSV](../sweeps/itsy_sc__sdpl_inhibit_pull_1.csv), [plot](../sweeps/itsy_sc__sdpl_inhibit_pull_1.png).

## Departures from the paper

- restoration pull-down is sky130_fd_pr__nfet_01v8 (standard Vt): SKY130 has no high-threshold nfet, so this departs from the paper's Vt,H restoration nmos
- logic devices are nfet_01v8_lvt / pfet_01v8_lvt at L >= 0.35 um (SKY130's minimum for lvt; the paper used minimum-length 65 nm devices); restoration pull-ups are pfet_01v8_hvt
- sized by a grid sweep (Pareto front, minimum PDP), not by SPEA2
