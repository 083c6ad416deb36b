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

## Size

Minimum power-delay-product point of the sizing sweep (pre-layout, tt, inv_1 load): WPL = 0.67 um, LL = 0.35 um, WNL = 0.5 um, WNR = 0.42 um, LR = 0.15 um, WPR = 0.42 um; the description holds it. No front point is 15 % faster, so no second drive is offered. Front: [CSV](../sweeps/itsy_sc__sdpl_inhibit_pull_1.csv), [plot](../sweeps/itsy_sc__sdpl_inhibit_pull_1.png).

## Departures from the paper

- restoration pull-down is sky130_fd_pr__nfet_01v8 (standard Vt): SKY130 has no high-threshold nfet, so this departs from the paper's Vt,H restoration nmos
- logic devices are nfet_01v8_lvt / pfet_01v8_lvt at L >= 0.35 um (SKY130's minimum for lvt; the paper used minimum-length 65 nm devices); restoration pull-ups are pfet_01v8_hvt
- sized by a grid sweep (Pareto front, minimum PDP), not by SPEA2
