# itsy_sc__sleephdr_5

**Kind:** sleep cell  
**Function:** VPWR (switched rail) = KAPWR while SLEEP = 0; VPWR discharged to VGND while SLEEP = 1  
**Area:** 8.758 um^2 (LEF SIZE)  
**Transistors:** 6

## Schematic (from the description)

| device | model | W um (per finger) | L um | fingers | drain | gate | source | body | role |
|---|---|---|---|---|---|---|---|---|---|
| MH | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 5 | VPWR | SLEEP | KAPWR | VPB | sleep header |
| MD | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | VPWR | SLEEP | VGND | VNB | clamp / rail discharge |

## Layout

![layout](itsy_sc__sleephdr_5.png)

## Pins

| pin | direction |
|---|---|
| SLEEP | input |
| KAPWR | power |
| VGND | ground |
| VNB | pwell |
| VPB | nwell |
| VPWR | power |

## Stated DC test on the Magic rc extraction

| corner | result | measured |
|---|---|---|
| ss (1.60 V, 100 C) | pass | SLEEP=0, 10 uA load: drop 13.31 mV (< 50 mV); SLEEP=1: rail 0.000 mV (< 10 mV), KAPWR current 2.21 pA (< 100 pA) |
| tt (1.80 V, 25 C) | pass | SLEEP=0, 10 uA load: drop 10.32 mV (< 50 mV); SLEEP=1: rail 0.000 mV (< 10 mV), KAPWR current 0.02 pA (< 100 pA) |

## Size

Sleep-cell sweep on the slice's schematic at tt (1.80 V, 25 C; every point in [reports/slice.md](../slice.md)): its rule (the narrowest header with an active-delay penalty <= 10% and a wake-up <= 2 ns) picks 5 x 1 um; this cell holds it. In the extracted slice with this cell, worst clamp / wake-up time: tt (1.80 V, 25 C) 135 / 635 ps, ss (1.60 V, 100 C) 215 / 995 ps, ff (1.95 V, -40 C) 95 / 475 ps.

## Notes and departures from the paper

- KAPWR: always-on supply (kit lpflow naming); VPWR: the switched rail this header drives; VPB must sit on KAPWR
