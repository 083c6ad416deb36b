# itsy_fa_slice

**Function:** s = a ^ b ^ ci; co = (a & b) | (ci & (a ^ b)); while SLEEP = 1 every output is clamped to 0 (0 V).  
**Bit pitch:** 2.72 um = 8 x 0.34 um (one unithd row); slices stack N / FS / N and connect carry, SLEEP and supplies by abutment.  
**Area:** 88.84 um^2 (LEF SIZE), beside sky130_fd_sc_hd__fa_1 20.02 um^2.  
**Transistors:** 51 (fa_1: 28)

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
| ib | [itsy_sc__inv_2](itsy_sc__inv_2.md) | A=p, Y=pb |
| cpb | [itsy_sc__sleepclamp_0p42](itsy_sc__sleepclamp_0p42.md) | SLEEP=SLEEP, Y=pb |
| wt | [itsy_sc__welltap_1](itsy_sc__welltap_1.md) |  |
| vi | [itsy_sc__sdpl_and2_1](itsy_sc__sdpl_and2_1.md) | A=pb, B=a, Y=v |
| nr | [itsy_sc__nor2_1](itsy_sc__nor2_1.md) | A=u, B=v, Y=n |
| ic | [itsy_sc__inv_1](itsy_sc__inv_1.md) | A=n, Y=co |
| cco | [itsy_sc__sleepclamp_0p42](itsy_sc__sleepclamp_0p42.md) | SLEEP=SLEEP, Y=co |
| ua | [itsy_sc__sdpl_inhibit_tg_1](itsy_sc__sdpl_inhibit_tg_1.md) | A=pb, B=ci, Y=u |
| xs | [itsy_sc__xor2_1](itsy_sc__xor2_1.md) | A=pb, B=ci, Y=sn |
| is | [itsy_sc__inv_1](itsy_sc__inv_1.md) | A=sn, Y=s |
| tap | [itsy_sc__tapsleep_4](itsy_sc__tapsleep_4.md) | SLEEP=SLEEP |
| hdr | [itsy_sc__sleephdr_5](itsy_sc__sleephdr_5.md) | SLEEP=SLEEP |
| cs | [itsy_sc__sleepclamp_0p42](itsy_sc__sleepclamp_0p42.md) | SLEEP=SLEEP, Y=s |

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
| ib_MN | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 2 | pb | p | VGND | VGND | CMOS driver |
| ib_MP | sky130_fd_pr__pfet_01v8_hvt | 0.84 | 0.15 | 2 | pb | p | VVPWR | VPWR | CMOS driver |
| cpb_MC | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | pb | SLEEP | VGND | VGND | clamp / rail discharge |
| vi_MNI | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.35 | 1 | vi_Ab | pb | VGND | VGND | logic (lvt) |
| vi_MPI | sky130_fd_pr__pfet_01v8_lvt | 0.42 | 0.35 | 1 | vi_Ab | pb | VVPWR | VPWR | logic (lvt) |
| vi_MPL | sky130_fd_pr__pfet_01v8_lvt | 0.42 | 0.35 | 1 | v | vi_Ab | a | VPWR | logic (lvt) |
| vi_MNL | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.35 | 1 | v | vi_Ab | VGND | VGND | logic (lvt) |
| vi_MNR | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | v | pb | a | VGND | restoration |
| nr_MNA | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | n | u | VGND | VGND | CMOS driver |
| nr_MNB | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | n | v | VGND | VGND | CMOS driver |
| nr_MPA | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 1 | nr_x1 | u | VVPWR | VPWR | CMOS driver |
| nr_MPB | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 1 | n | v | nr_x1 | VPWR | CMOS driver |
| ic_MN | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | co | n | VGND | VGND | CMOS driver |
| ic_MP | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 1 | co | n | VVPWR | VPWR | CMOS driver |
| cco_MC | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | co | SLEEP | VGND | VGND | clamp / rail discharge |
| ua_MPL | sky130_fd_pr__pfet_01v8_lvt | 0.55 | 0.35 | 1 | u | pb | ci | VPWR | logic (lvt) |
| ua_MNL | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.35 | 1 | u | pb | VGND | VGND | logic (lvt) |
| ua_MNR | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | u | ua_Ab | ci | VGND | restoration |
| ua_MNI | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | ua_Ab | pb | VGND | VGND | restoration |
| ua_MPI | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 1 | ua_Ab | pb | VVPWR | VPWR | restoration |
| xs_MN1 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | xs_nr | pb | VGND | VGND | CMOS driver |
| xs_MN2 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | xs_nr | ci | VGND | VGND | CMOS driver |
| xs_MP1 | sky130_fd_pr__pfet_01v8_hvt | 0.84 | 0.15 | 1 | xs_x1 | pb | VVPWR | VPWR | CMOS driver |
| xs_MP2 | sky130_fd_pr__pfet_01v8_hvt | 0.84 | 0.15 | 1 | xs_nr | ci | xs_x1 | VPWR | CMOS driver |
| xs_MN5 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | sn | xs_nr | VGND | VGND | CMOS driver |
| xs_MN3 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | sn | pb | xs_x2 | VGND | CMOS driver |
| xs_MN4 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | xs_x2 | ci | VGND | VGND | CMOS driver |
| xs_MP5 | sky130_fd_pr__pfet_01v8_hvt | 0.84 | 0.15 | 1 | sn | xs_nr | xs_x3 | VPWR | CMOS driver |
| xs_MP3 | sky130_fd_pr__pfet_01v8_hvt | 0.84 | 0.15 | 1 | xs_x3 | pb | VVPWR | VPWR | CMOS driver |
| xs_MP4 | sky130_fd_pr__pfet_01v8_hvt | 0.84 | 0.15 | 1 | xs_x3 | ci | VVPWR | VPWR | CMOS driver |
| is_MN | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | s | sn | VGND | VGND | CMOS driver |
| is_MP | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 1 | s | sn | VVPWR | VPWR | CMOS driver |
| hdr_MH | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 5 | VVPWR | SLEEP | VPWR | VPWR | sleep header |
| hdr_MD | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | VVPWR | SLEEP | VGND | VGND | clamp / rail discharge |
| cs_MC | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | s | SLEEP | VGND | VGND | clamp / rail discharge |

## Layout

![layout](itsy_fa_slice.png)

## Ports

| port | direction | layer | edge | at um | note |
|---|---|---|---|---|---|
| a | input | met2 | left | 1.02 | **source-connected**: reaches vi.B (itsy_sc__sdpl_and2_1); must be driven by static CMOS |
| b | input | met2 | left | 1.7 |  |
| ci | input | met2 | bottom | 18.63 | **source-connected**: reaches ua.B (itsy_sc__sdpl_inhibit_tg_1); must be driven by static CMOS |
| SLEEP | input | met3 | strap | 27.77 |  |
| VGND | ground | met3 | strap | 26.51 |  |
| VPWR | power | met3 | strap | 27.14 |  |
| VVPWR | power | met1 | rail | 2.72 | switched supply of the slice's logic (driven by the header) |
| s | output | met2 | right | 1.36 |  |
| co | output | met2 | top | 19.55 | static CMOS (inv_1): may drive the next slice's source-connected ci |

## Delay, energy and leakage per corner (awake, SLEEP = 0)

| corner | load | a->s ps | b->s ps | ci->s ps | a->co ps | b->co ps | ci->co ps | Esw fJ (cell) | E fJ (all supplies) | leakage nW |
|---|---|---|---|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | one inv_1 | 709.5 | 656.9 | 285.6 | 716.5 | 724.9 | 261.3 | 80.54 | 104.79 | 5.242 |
| ss (1.60 V, 100 C) | one inv_1 | 1130.8 | 1027.6 | 451.1 | 1121.6 | 1156.6 | 428.8 | 64.77 | 83.90 | 8.442 |
| ff (1.95 V, -40 C) | one inv_1 | 514.8 | 484.4 | 209.4 | 525.4 | 516.7 | 185.5 | 92.59 | 121.11 | 3.315 |
| tt (1.80 V, 25 C) | FO4 (four inv_1) | 794.1 | 725.5 | 351.6 | 756.5 | 763.9 | 305.3 | 98.11 | 129.91 | 5.242 |

## Leakage per input vector, awake and asleep (pW, inv_1 bench)

| a b ci | awake tt | asleep tt | awake ss | asleep ss | awake ff | asleep ff |
|---|---|---|---|---|---|---|
| 0 0 0 | 5608.0 | 13.70 | 8016.2 | 71.68 | 3848.6 | 49.54 |
| 0 0 1 | 9738.8 | 22.57 | 17652.4 | 86.03 | 5519.1 | 77.63 |
| 0 1 0 | 14.6 | 19.22 | 45.6 | 72.65 | 45.2 | 67.51 |
| 0 1 1 | 15.1 | 28.10 | 59.8 | 86.99 | 45.4 | 95.61 |
| 1 0 0 | 5605.0 | 22.58 | 8023.0 | 86.50 | 3846.0 | 77.66 |
| 1 0 1 | 5605.5 | 31.21 | 8037.2 | 100.05 | 3846.3 | 105.29 |
| 1 1 0 | 5608.7 | 27.82 | 8034.7 | 86.39 | 3849.1 | 95.11 |
| 1 1 1 | 9739.5 | 36.45 | 17670.9 | 99.94 | 5519.5 | 122.74 |

![leakage](../slice_leakage.png)

## Sleep timing

| corner | worst clamp time ps | worst wake-up time ps |
|---|---|---|
| tt (1.80 V, 25 C) | 135 | 635 |
| ss (1.60 V, 100 C) | 215 | 995 |
| ff (1.95 V, -40 C) | 95 | 475 |

Stated: outputs within 10 % of Vdd of 0 V within 0.5 ns of SLEEP rising, and back at their value within 2 ns of SLEEP falling (tt and ss, every vector; tests/test_slice.py).

## Departures from the paper

- SLEEP = 1: s = co = 0 V (nfet clamps); the header cuts VVPWR from VPWR
- bit pitch 2.72 um = 8 x 0.34 um (one unithd row)
- restoration pull-downs are nfet_01v8 (standard Vt): SKY130 has no high-threshold nfet
- SDPL logic devices are lvt at L >= 0.35 um (SKY130's minimum for lvt)
- power gating after reference 002 with a pfet_01v8_hvt header and nfet clamps; the header cell also holds an nfet that discharges VVPWR in sleep, and p is clamped too (docs/slice.md says why)
