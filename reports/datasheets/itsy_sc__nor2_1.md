# itsy_sc__nor2_1

**Function:** Y = !(A | B)  
**Family:** cmos  
**Area:** 5.005 um^2 (LEF SIZE, unithd site rows 2.72 um)  
**Transistors:** 4

Numbers: our ngspice runs on the Magic rc extraction (parasitic C and R) of the drawn cell. Bench: the paper's (section 3): inputs driven by sky130_fd_sc_hd__inv_1, output loaded by one inv_1 (or four: FO4); P = Vdd*Idd + sum Vin*Iin - Vout*Iout at the cell's pins. Liberty tables: `lib/itsy_sc/liberty/` (ideal ramps and capacitor loads, 7x7).

## Truth table

| A | B | Y |
|---|---|---|
| 0 | 0 | 1 |
| 0 | 1 | 0 |
| 1 | 0 | 0 |
| 1 | 1 | 0 |

## Schematic (transistor netlist, from the description; LVS compares the layout with it)

| device | model | W um (per finger) | L um | fingers | drain | gate | source | body | role |
|---|---|---|---|---|---|---|---|---|---|
| MNA | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | Y | A | VGND | VNB | CMOS driver |
| MNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | Y | B | VGND | VNB | CMOS driver |
| MPA | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 1 | x1 | A | VPWR | VPB | CMOS driver |
| MPB | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 1 | Y | B | x1 | VPB | CMOS driver |

## Layout

![layout](itsy_sc__nor2_1.png)

## Pins

| pin | direction | role | input capacitance tt, pF (rise / fall) |
|---|---|---|---|
| A | input | input (gates only) | 0.00188 / 0.00191 |
| B | input | input (gates only) | 0.00167 / 0.00164 |
| VGND | ground | ground (VGND) |  |
| VNB | pwell | pwell bias (VNB) |  |
| VPB | nwell | nwell bias (VPB) |  |
| VPWR | power | power (VPWR) |  |
| Y | output | output |  |

## Delay, switching energy and leakage per corner

Delay: per input the largest 50-50 delay over single-input transitions that switch the output. Esw: mean over all 2^n(2^n-1) ordered input transitions of the cell's own energy; beside it the energy delivered by every supply of the bench over the same windows.

| corner | load | delay ps (per input) | delay ps | Esw fJ (cell) | E fJ (all supplies) | leakage nW (mean) | transitions |
|---|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | inv_1 | A 91.5, B 76.7 | 91.5 | 4.74 | 11.89 | 0.001416 | 12 |
| ss (1.60 V, 100 C) | inv_1 | A 132.3, B 111.2 | 132.3 | 3.76 | 9.56 | 0.003979 | 12 |
| ff (1.95 V, -40 C) | inv_1 | A 75.8, B 63.5 | 75.8 | 5.59 | 13.68 | 0.005005 | 12 |
| tt (1.80 V, 25 C) | FO4 (4 inv_1) | A 199.7, B 185.3 | 199.7 | 9.64 | 18.89 | 0.001416 | 12 |

## Leakage per input vector (static power at the cell's pins)

| A B | tt pW | ss pW | ff pW |
|---|---|---|---|
| 0 0 | 0.117 | 3.54 | 0.0128 |
| 0 1 | 2.71 | 3.91 | 9.88 |
| 1 0 | 0.133 | 4.79 | 0.247 |
| 1 1 | 2.7 | 3.67 | 9.88 |

![leakage](itsy_sc__nor2_1_leakage.png)

Liberty `leakage_power` per state (tt, ideal inputs at the rails; nW): 00 0.0001, 01 0.0027, 10 0.0001, 11 0.0027

## Size

Minimum power-delay-product point of the sizing sweep (pre-layout, tt, inv_1 load): WN = 0.42 um, L = 0.15 um, WP = 1 um; the description holds it. No front point is 15 % faster, so no second drive is offered. Front: [CSV](../sweeps/itsy_sc__nor2_1.csv), [plot](../sweeps/itsy_sc__nor2_1.png).

## Departures from the paper

- none
