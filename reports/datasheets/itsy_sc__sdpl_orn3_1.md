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

## Size

Minimum power-delay-product point of the sizing sweep (pre-layout, tt, inv_1 load): WNL = 0.42 um, LL = 0.35 um, WPL = 0.42 um, WPR = 0.42 um, LR = 0.15 um, WNR = 0.42 um; the description holds it. No front point is 15 % faster, so no second drive is offered. Front: [CSV](../sweeps/itsy_sc__sdpl_orn3_1.csv), [plot](../sweeps/itsy_sc__sdpl_orn3_1.png).

## Departures from the paper

- restoration pull-down is sky130_fd_pr__nfet_01v8 (standard Vt): SKY130 has no high-threshold nfet, so this departs from the paper's Vt,H restoration nmos
- logic devices are nfet_01v8_lvt / pfet_01v8_lvt at L >= 0.35 um (SKY130's minimum for lvt; the paper used minimum-length 65 nm devices); restoration pull-ups are pfet_01v8_hvt
- sized by a grid sweep (Pareto front, minimum PDP), not by SPEA2
