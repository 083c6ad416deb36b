# itsy_sc__sleephdr_2

**Kind:** sleep cell  
**Function:** VPWR (switched rail) = KAPWR while SLEEP = 0; VPWR discharged to VGND while SLEEP = 1  
**Area:** 5.005 um^2 (LEF SIZE)  
**Transistors:** 3

## Schematic (from the description)

| device | model | W um (per finger) | L um | fingers | drain | gate | source | body | role |
|---|---|---|---|---|---|---|---|---|---|
| MH | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 2 | VPWR | SLEEP | KAPWR | VPB | sleep header |
| MD | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | VPWR | SLEEP | VGND | VNB | clamp / rail discharge |

## Layout

![layout](itsy_sc__sleephdr_2.png)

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
| ss (1.60 V, 100 C) | pass | SLEEP=0, 10 uA load: drop 32.61 mV (< 50 mV); SLEEP=1: rail 0.000 mV (< 10 mV), KAPWR current 0.88 pA (< 100 pA) |
| tt (1.80 V, 25 C) | pass | SLEEP=0, 10 uA load: drop 24.92 mV (< 50 mV); SLEEP=1: rail 0.000 mV (< 10 mV), KAPWR current 0.01 pA (< 100 pA) |

## Size

Sleep-cell sweep on the slice's schematic at tt (1.80 V, 25 C; every point in [reports/slice.md](../slice.md)): its rule (the narrowest header with an active-delay penalty <= 10% and a wake-up <= 2 ns) picks 3 x 1 um; **this cell (2 x 1 um) differs**: slices/fa.py sets the size. In the extracted slice with this cell, worst clamp / wake-up time: tt (1.80 V, 25 C) 125 / 1285 ps, ss (1.60 V, 100 C) 195 / 1895 ps, ff (1.95 V, -40 C) 85 / 1005 ps.

## Notes and departures from the paper

- KAPWR: always-on supply (kit lpflow naming); VPWR: the switched rail this header drives; VPB must sit on KAPWR
