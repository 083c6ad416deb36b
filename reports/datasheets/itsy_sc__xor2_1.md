# itsy_sc__xor2_1

**Function:** Y = A ^ B  
**Family:** cmos  
**Area:** 11.261 um^2 (LEF SIZE, unithd site rows 2.72 um)  
**Transistors:** 10

Numbers: our ngspice runs on the Magic rc extraction (parasitic C and R) of the drawn cell. Bench: the paper's (section 3): inputs driven by sky130_fd_sc_hd__inv_1, output loaded by one inv_1 (or four: FO4); P = Vdd*Idd + sum Vin*Iin - Vout*Iout at the cell's pins. Liberty tables: `lib/itsy_sc/liberty/` (ideal ramps and capacitor loads, 7x7).

## Truth table

| A | B | Y |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 1 |
| 1 | 0 | 1 |
| 1 | 1 | 0 |

## Schematic (transistor netlist, from the description; LVS compares the layout with it)

| device | model | W um (per finger) | L um | fingers | drain | gate | source | body | role |
|---|---|---|---|---|---|---|---|---|---|
| MN1 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | nr | A | VGND | VNB | CMOS driver |
| MN2 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | nr | B | VGND | VNB | CMOS driver |
| MP1 | sky130_fd_pr__pfet_01v8_hvt | 0.84 | 0.15 | 1 | x1 | A | VPWR | VPB | CMOS driver |
| MP2 | sky130_fd_pr__pfet_01v8_hvt | 0.84 | 0.15 | 1 | nr | B | x1 | VPB | CMOS driver |
| MN5 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | Y | nr | VGND | VNB | CMOS driver |
| MN3 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | Y | A | x2 | VNB | CMOS driver |
| MN4 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | x2 | B | VGND | VNB | CMOS driver |
| MP5 | sky130_fd_pr__pfet_01v8_hvt | 0.84 | 0.15 | 1 | Y | nr | x3 | VPB | CMOS driver |
| MP3 | sky130_fd_pr__pfet_01v8_hvt | 0.84 | 0.15 | 1 | x3 | A | VPWR | VPB | CMOS driver |
| MP4 | sky130_fd_pr__pfet_01v8_hvt | 0.84 | 0.15 | 1 | x3 | B | VPWR | VPB | CMOS driver |

## Layout

![layout](itsy_sc__xor2_1.png)

## Pins

| pin | direction | role | input capacitance tt, pF (rise / fall) |
|---|---|---|---|
| A | input | input (gates only) | 0.00379 / 0.00384 |
| B | input | input (gates only) | 0.00402 / 0.00397 |
| VGND | ground | ground (VGND) |  |
| VNB | pwell | pwell bias (VNB) |  |
| VPB | nwell | nwell bias (VPB) |  |
| VPWR | power | power (VPWR) |  |
| Y | output | output |  |

## Delay, switching energy and leakage per corner

Delay: per input the largest 50-50 delay over single-input transitions that switch the output. Esw: mean over all 2^n(2^n-1) ordered input transitions of the cell's own energy; beside it the energy delivered by every supply of the bench over the same windows.

| corner | load | delay ps (per input) | delay ps | Esw fJ (cell) | E fJ (all supplies) | leakage nW (mean) | transitions |
|---|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | inv_1 | A 174.4, B 153.2 | 174.4 | 11.49 | 23.24 | 0.002166 | 12 |
| ss (1.60 V, 100 C) | inv_1 | A 276.3, B 245.4 | 276.3 | 9.22 | 18.55 | 0.008137 | 12 |
| ff (1.95 V, -40 C) | inv_1 | A 125.9, B 115.2 | 125.9 | 13.27 | 26.97 | 0.006748 | 12 |
| tt (1.80 V, 25 C) | FO4 (4 inv_1) | A 299.8, B 283.1 | 299.8 | 18.10 | 32.88 | 0.002166 | 12 |

## Leakage per input vector (static power at the cell's pins)

| A B | tt pW | ss pW | ff pW |
|---|---|---|---|
| 0 0 | 2.77 | 6 | 8.77 |
| 0 1 | 2.77 | 6 | 8.77 |
| 1 0 | 0.248 | 9.17 | 0.261 |
| 1 1 | 2.88 | 11.4 | 9.19 |

![leakage](itsy_sc__xor2_1_leakage.png)

Liberty `leakage_power` per state (tt, ideal inputs at the rails; nW): 00 0.0028, 01 0.0028, 10 0.0002, 11 0.0029

## Size

Minimum power-delay-product point of the sizing sweep (pre-layout, tt, inv_1 load): WN = 0.42 um, L = 0.15 um, WP = 0.84 um; the description holds it. No front point is 15 % faster, so no second drive is offered. Front: [CSV](../sweeps/itsy_sc__xor2_1.csv), [plot](../sweeps/itsy_sc__xor2_1.png).

## Departures from the paper

- none
