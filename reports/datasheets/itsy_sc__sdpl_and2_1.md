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

## Size

Minimum power-delay-product point of the sizing sweep (pre-layout, tt, inv_1 load): WNL = 0.42 um, LL = 0.35 um, WPL = 0.42 um, WNR = 0.42 um, LR = 0.15 um; the description holds it. No front point is 15 % faster, so no second drive is offered. Front: [CSV](../sweeps/itsy_sc__sdpl_and2_1.csv), [plot](../sweeps/itsy_sc__sdpl_and2_1.png).

## Departures from the paper

- restoration pull-down is sky130_fd_pr__nfet_01v8 (standard Vt): SKY130 has no high-threshold nfet, so this departs from the paper's Vt,H restoration nmos
- logic devices are nfet_01v8_lvt / pfet_01v8_lvt at L >= 0.35 um (SKY130's minimum for lvt; the paper used minimum-length 65 nm devices); restoration pull-ups are pfet_01v8_hvt
- sized by a grid sweep (Pareto front, minimum PDP), not by SPEA2
