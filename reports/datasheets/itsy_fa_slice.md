# itsy_fa_slice

**Function:** s = a ^ b ^ ci; co = (a & b) | (ci & (a ^ b)); while SLEEP = 1 every output is clamped to 0 (0 V).  
**Bit pitch:** 2.72 um = 8 x 0.34 um (one unithd row); slices stack N / FS / N and connect carry, SLEEP and supplies by abutment.  
**Area:** 73.82 um^2 (LEF SIZE), beside sky130_fd_sc_hd__fa_1 20.02 um^2.  
**Transistors:** 42 (fa_1: 28)

Numbers: our ngspice runs on the Magic rc extraction of the drawn slice (reports/slice.json, [report](../slice.md)). Bench: inputs driven by sky130_fd_sc_hd__inv_1 (ideal 20 ps edges into the drivers), outputs loaded by one inv_1 (or FO4); P = Vdd*Idd + sum Vin*Iin - sum Vout*Iout at the slice's pins, the supply on the true VPWR (header included).

## Truth table (Verilog model)

| a | b | ci | SLEEP | s | co |
|---|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 | 0 |
| 0 | 0 | 0 | 1 | 0 | 0 |
| 0 | 0 | 1 | 0 | 1 | 0 |
| 0 | 0 | 1 | 1 | 0 | 0 |
| 0 | 1 | 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 0 | 0 | 1 |
| 0 | 1 | 1 | 1 | 0 | 0 |
| 1 | 0 | 0 | 0 | 1 | 0 |
| 1 | 0 | 0 | 1 | 0 | 0 |
| 1 | 0 | 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 1 | 0 | 0 |
| 1 | 1 | 0 | 0 | 0 | 1 |
| 1 | 1 | 0 | 1 | 0 | 0 |
| 1 | 1 | 1 | 0 | 1 | 1 |
| 1 | 1 | 1 | 1 | 0 | 0 |

## Gates (left to right)

| instance | cell | connections |
|---|---|---|
| xp | [itsy_sc__xor2_1](itsy_sc__xor2_1.md) | A=a, B=b, Y=p |
| vi | [itsy_sc__sdpl_inhibit_pull_1](itsy_sc__sdpl_inhibit_pull_1.md) | A=p, B=a, Y=v |
| ua | [itsy_sc__sdpl_and2_1](itsy_sc__sdpl_and2_1.md) | A=p, B=ci, Y=u |
| tap | [itsy_sc__tapsleep_4](itsy_sc__tapsleep_4.md) | SLEEP=SLEEP |
| hdr | [itsy_sc__sleephdr_2](itsy_sc__sleephdr_2.md) | SLEEP=SLEEP |
| cco | [itsy_sc__sleepclamp_0p42](itsy_sc__sleepclamp_0p42.md) | SLEEP=SLEEP, Y=co |
| nr | [itsy_sc__nor2_1](itsy_sc__nor2_1.md) | A=u, B=v, Y=n |
| ic | [itsy_sc__inv_1](itsy_sc__inv_1.md) | A=n, Y=co |
| xs | [itsy_sc__xor2_1](itsy_sc__xor2_1.md) | A=p, B=ci, Y=s |
| cs | [itsy_sc__sleepclamp_0p42](itsy_sc__sleepclamp_0p42.md) | SLEEP=SLEEP, Y=s |
| cp | [itsy_sc__sleepclamp_0p42](itsy_sc__sleepclamp_0p42.md) | SLEEP=SLEEP, Y=p |

## Schematic (every transistor, from the description; LVS compares the layout with it)

| device | model | W um (per finger) | L um | fingers | drain | gate | source | body | role |
|---|---|---|---|---|---|---|---|---|---|
| xp_MN1 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | xp_nr | a | VGND | VGND | CMOS driver |
| xp_MN2 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | xp_nr | b | VGND | VGND | CMOS driver |
| xp_MP1 | sky130_fd_pr__pfet_01v8_hvt | 0.84 | 0.15 | 1 | xp_x1 | a | VVPWR | VPWR | CMOS driver |
| xp_MP2 | sky130_fd_pr__pfet_01v8_hvt | 0.84 | 0.15 | 1 | xp_nr | b | xp_x1 | VPWR | CMOS driver |
| xp_MN5 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | p | xp_nr | VGND | VGND | CMOS driver |
| xp_MN3 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | p | a | xp_x2 | VGND | CMOS driver |
| xp_MN4 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | xp_x2 | b | VGND | VGND | CMOS driver |
| xp_MP5 | sky130_fd_pr__pfet_01v8_hvt | 0.84 | 0.15 | 1 | p | xp_nr | xp_x3 | VPWR | CMOS driver |
| xp_MP3 | sky130_fd_pr__pfet_01v8_hvt | 0.84 | 0.15 | 1 | xp_x3 | a | VVPWR | VPWR | CMOS driver |
| xp_MP4 | sky130_fd_pr__pfet_01v8_hvt | 0.84 | 0.15 | 1 | xp_x3 | b | VVPWR | VPWR | CMOS driver |
| vi_MPL | sky130_fd_pr__pfet_01v8_lvt | 0.67 | 0.35 | 1 | v | p | a | VPWR | logic (lvt) |
| vi_MNL | sky130_fd_pr__nfet_01v8_lvt | 0.5 | 0.35 | 1 | v | p | VGND | VGND | logic (lvt) |
| vi_MNR | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | v | vi_Bb | VGND | VGND | restoration |
| vi_MNI | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | vi_Bb | a | VGND | VGND | restoration |
| vi_MPI | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 1 | vi_Bb | a | VVPWR | VPWR | restoration |
| ua_MNI | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.35 | 1 | ua_Ab | p | VGND | VGND | logic (lvt) |
| ua_MPI | sky130_fd_pr__pfet_01v8_lvt | 0.42 | 0.35 | 1 | ua_Ab | p | VVPWR | VPWR | logic (lvt) |
| ua_MPL | sky130_fd_pr__pfet_01v8_lvt | 0.42 | 0.35 | 1 | u | ua_Ab | ci | VPWR | logic (lvt) |
| ua_MNL | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.35 | 1 | u | ua_Ab | VGND | VGND | logic (lvt) |
| ua_MNR | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | u | p | ci | VGND | restoration |
| hdr_MH | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 2 | VVPWR | SLEEP | VPWR | VPWR | sleep header |
| hdr_MD | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | VVPWR | SLEEP | VGND | VGND | clamp / rail discharge |
| cco_MC | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | co | SLEEP | VGND | VGND | clamp / rail discharge |
| nr_MNA | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | n | u | VGND | VGND | CMOS driver |
| nr_MNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | n | v | VGND | VGND | CMOS driver |
| nr_MPA | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 1 | nr_x1 | u | VVPWR | VPWR | CMOS driver |
| nr_MPB | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 1 | n | v | nr_x1 | VPWR | CMOS driver |
| ic_MN | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | co | n | VGND | VGND | CMOS driver |
| ic_MP | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 1 | co | n | VVPWR | VPWR | CMOS driver |
| xs_MN1 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | xs_nr | p | VGND | VGND | CMOS driver |
| xs_MN2 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | xs_nr | ci | VGND | VGND | CMOS driver |
| xs_MP1 | sky130_fd_pr__pfet_01v8_hvt | 0.84 | 0.15 | 1 | xs_x1 | p | VVPWR | VPWR | CMOS driver |
| xs_MP2 | sky130_fd_pr__pfet_01v8_hvt | 0.84 | 0.15 | 1 | xs_nr | ci | xs_x1 | VPWR | CMOS driver |
| xs_MN5 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | s | xs_nr | VGND | VGND | CMOS driver |
| xs_MN3 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | s | p | xs_x2 | VGND | CMOS driver |
| xs_MN4 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | xs_x2 | ci | VGND | VGND | CMOS driver |
| xs_MP5 | sky130_fd_pr__pfet_01v8_hvt | 0.84 | 0.15 | 1 | s | xs_nr | xs_x3 | VPWR | CMOS driver |
| xs_MP3 | sky130_fd_pr__pfet_01v8_hvt | 0.84 | 0.15 | 1 | xs_x3 | p | VVPWR | VPWR | CMOS driver |
| xs_MP4 | sky130_fd_pr__pfet_01v8_hvt | 0.84 | 0.15 | 1 | xs_x3 | ci | VVPWR | VPWR | CMOS driver |
| cs_MC | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | s | SLEEP | VGND | VGND | clamp / rail discharge |
| cp_MC | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | p | SLEEP | VGND | VGND | clamp / rail discharge |

## Layout

![layout](itsy_fa_slice.png)

## Ports

| port | direction | layer | edge | at um | note |
|---|---|---|---|---|---|
| a | input | met2 | left | 1.02 | **source-connected**: reaches vi.B (itsy_sc__sdpl_inhibit_pull_1); must be driven by static CMOS |
| b | input | met2 | left | 1.7 |  |
| ci | input | met2 | bottom | 15.87 | **source-connected**: reaches ua.B (itsy_sc__sdpl_and2_1); must be driven by static CMOS |
| SLEEP | input | met3 | strap | 13.51 |  |
| VGND | ground | met3 | strap | 12.25 |  |
| VPWR | power | met3 | strap | 12.88 |  |
| VVPWR | power | met1 | rail | 2.72 | switched supply of the slice's logic (driven by the header) |
| s | output | met2 | right | 1.36 |  |
| co | output | met2 | top | 16.79 | static CMOS (inv_1): may drive the next slice's source-connected ci |

## Delay, energy and leakage per corner (awake, SLEEP = 0)

| corner | load | a->s ps | b->s ps | ci->s ps | a->co ps | b->co ps | ci->co ps | Esw fJ (cell) | E fJ (all supplies) | leakage nW |
|---|---|---|---|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | one inv_1 | 841.2 | 813.0 | 286.2 | 719.2 | 850.7 | 265.0 | 62.22 | 90.52 | 5.341 |
| ss (1.60 V, 100 C) | one inv_1 | 1329.3 | 1260.7 | 416.6 | 1154.0 | 1298.0 | 436.1 | 49.70 | 71.90 | 8.835 |
| ff (1.95 V, -40 C) | one inv_1 | 622.6 | 600.0 | 220.8 | 510.9 | 632.3 | 186.9 | 72.13 | 105.87 | 3.355 |
| tt (1.80 V, 25 C) | FO4 (four inv_1) | 1091.1 | 1027.3 | 480.6 | 755.9 | 888.6 | 329.1 | 77.43 | 113.21 | 5.341 |

## Leakage per input vector, awake and asleep (pW, inv_1 bench)

| a b ci | awake tt | asleep tt | awake ss | asleep ss | awake ff | asleep ff |
|---|---|---|---|---|---|---|
| 0 0 0 | 9.2 | 5.55 | 34.8 | 56.40 | 27.6 | 19.88 |
| 0 0 1 | 5602.1 | 14.44 | 8010.7 | 71.22 | 3837.0 | 48.03 |
| 0 1 0 | 5601.1 | 11.09 | 8009.1 | 57.37 | 3829.4 | 37.88 |
| 0 1 1 | 5601.6 | 19.99 | 8023.5 | 72.19 | 3828.7 | 66.03 |
| 1 0 0 | 10148.1 | 22.63 | 19251.2 | 71.54 | 5715.4 | 66.57 |
| 1 0 1 | 10148.6 | 31.29 | 19265.6 | 85.56 | 5714.8 | 94.25 |
| 1 1 0 | 13.9 | 27.85 | 53.1 | 71.42 | 37.4 | 83.99 |
| 1 1 1 | 5606.9 | 36.50 | 8029.0 | 85.45 | 3846.7 | 111.68 |

![leakage](../slice_leakage.png)

## Sleep timing

| corner | worst clamp time ps | worst wake-up time ps |
|---|---|---|
| tt (1.80 V, 25 C) | 125 | 1285 |
| ss (1.60 V, 100 C) | 195 | 1895 |
| ff (1.95 V, -40 C) | 85 | 1005 |

Stated: outputs within 10 % of Vdd of 0 V within 0.5 ns of SLEEP rising, and back at their value within 2 ns of SLEEP falling (tt and ss, every vector; tests/test_slice.py).

## Departures from the paper

- SLEEP = 1: s = co = 0 V (nfet clamps); the header cuts VVPWR from VPWR
- bit pitch 2.72 um = 8 x 0.34 um (one unithd row)
- restoration pull-downs are nfet_01v8 (standard Vt): SKY130 has no high-threshold nfet
- SDPL logic devices are lvt at L >= 0.35 um (SKY130's minimum for lvt)
- power gating after reference 002 with a pfet_01v8_hvt header and nfet clamps; the header cell also holds an nfet that discharges VVPWR in sleep, and p is clamped too (docs/slice.md says why)
