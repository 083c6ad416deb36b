# itsy_sc__sleepclamp_0p42

**Kind:** sleep cell  
**Function:** Y pulled to VGND (0 V) while SLEEP = 1; Y untouched (off) while SLEEP = 0  
**Area:** 3.754 um^2 (LEF SIZE)  
**Transistors:** 1

## Schematic (from the description)

| device | model | W um (per finger) | L um | fingers | drain | gate | source | body | role |
|---|---|---|---|---|---|---|---|---|---|
| MC | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | Y | SLEEP | VGND | VNB | clamp / rail discharge |

## Layout

![layout](itsy_sc__sleepclamp_0p42.png)

## Pins

| pin | direction |
|---|---|
| SLEEP | input |
| VGND | ground |
| VNB | pwell |
| VPB | nwell |
| VPWR | power |
| Y | output |

## Stated DC test on the Magic rc extraction

| corner | result | measured |
|---|---|---|
| ss (1.60 V, 100 C) | pass | SLEEP=1, 100 kohm to Vdd: Y = 72.38 mV (< 160 mV); SLEEP=0, Y at Vdd: 1.108 pA (< 100 pA) |
| tt (1.80 V, 25 C) | pass | SLEEP=1, 100 kohm to Vdd: Y = 52.23 mV (< 180 mV); SLEEP=0, Y at Vdd: 0.033 pA (< 100 pA) |

## Size

Sleep-cell sweep on the slice's schematic at tt (1.80 V, 25 C; every point in [reports/slice.md](../slice.md)): its rule (the narrowest clamp with a clamp time <= 0.5 ns) picks 0.42 um; this cell holds it. In the extracted slice with this cell, worst clamp / wake-up time: tt (1.80 V, 25 C) 135 / 635 ps, ss (1.60 V, 100 C) 215 / 995 ps, ff (1.95 V, -40 C) 95 / 475 ps.

## Notes and departures from the paper

- none
