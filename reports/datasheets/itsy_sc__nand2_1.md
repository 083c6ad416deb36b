# itsy_sc__nand2_1

**Function:** Y = !(A & B)  
**Family:** cmos  
**Area:** 5.005 um^2 (LEF SIZE, unithd site rows 2.72 um)  
**Transistors:** 4

Numbers: our ngspice runs on the Magic rc extraction (parasitic C and R) of the drawn cell. Bench: the paper's (section 3): inputs driven by sky130_fd_sc_hd__inv_1, output loaded by one inv_1 (or four: FO4); P = Vdd*Idd + sum Vin*Iin - Vout*Iout at the cell's pins. Liberty tables: `lib/itsy_sc/liberty/` (ideal ramps and capacitor loads, 7x7).

## Truth table

| A | B | Y |
|---|---|---|
| 0 | 0 | 1 |
| 0 | 1 | 1 |
| 1 | 0 | 1 |
| 1 | 1 | 0 |

## Schematic (transistor netlist, from the description; LVS compares the layout with it)

| device | model | W um (per finger) | L um | fingers | drain | gate | source | body | role |
|---|---|---|---|---|---|---|---|---|---|
| MNA | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | Y | A | x1 | VNB | CMOS driver |
| MNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | x1 | B | VGND | VNB | CMOS driver |
| MPA | sky130_fd_pr__pfet_01v8_hvt | 0.84 | 0.15 | 1 | Y | A | VPWR | VPB | CMOS driver |
| MPB | sky130_fd_pr__pfet_01v8_hvt | 0.84 | 0.15 | 1 | Y | B | VPWR | VPB | CMOS driver |

## Layout

![layout](itsy_sc__nand2_1.png)

## Pins

| pin | direction | role | input capacitance tt, pF (rise / fall) |
|---|---|---|---|
| A | input | input (gates only) | 0.00164 / 0.00166 |
| B | input | input (gates only) | 0.00175 / 0.00172 |
| VGND | ground | ground (VGND) |  |
| VNB | pwell | pwell bias (VNB) |  |
| VPB | nwell | nwell bias (VPB) |  |
| VPWR | power | power (VPWR) |  |
| Y | output | output |  |

## Delay, switching energy and leakage per corner

Delay: per input the largest 50-50 delay over single-input transitions that switch the output. Esw: mean over all 2^n(2^n-1) ordered input transitions of the cell's own energy; beside it the energy delivered by every supply of the bench over the same windows.

| corner | load | delay ps (per input) | delay ps | Esw fJ (cell) | E fJ (all supplies) | leakage nW (mean) | transitions |
|---|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | inv_1 | A 52.8, B 57.6 | 57.6 | 4.39 | 11.37 | 0.001356 | 12 |
| ss (1.60 V, 100 C) | inv_1 | A 92.1, B 100.8 | 100.8 | 3.47 | 9.14 | 0.003552 | 12 |
| ff (1.95 V, -40 C) | inv_1 | A 41.7, B 48.1 | 48.1 | 5.14 | 13.02 | 0.004385 | 12 |
| tt (1.80 V, 25 C) | FO4 (4 inv_1) | A 111.0, B 118.8 | 118.8 | 9.29 | 18.22 | 0.001356 | 12 |

## Leakage per input vector (static power at the cell's pins)

| A B | tt pW | ss pW | ff pW |
|---|---|---|---|
| 0 0 | 0.00917 | 1.76 | 0.00418 |
| 0 1 | 0.0587 | 1.77 | 0.00641 |
| 1 0 | 0.0512 | 3.34 | 0.012 |
| 1 1 | 5.31 | 7.33 | 17.5 |

![leakage](itsy_sc__nand2_1_leakage.png)

Liberty `leakage_power` per state (tt, ideal inputs at the rails; nW): 00 0.0000, 01 0.0001, 10 0.0001, 11 0.0053

## Size

Minimum power-delay-product point of the sizing sweep (pre-layout, tt, inv_1 load): WN = 0.42 um, L = 0.15 um, WP = 0.84 um; the description holds it. No front point is 15 % faster, so no second drive is offered. Front: [CSV](../sweeps/itsy_sc__nand2_1.csv), [plot](../sweeps/itsy_sc__nand2_1.png).

## Departures from the paper

- none
