# itsy_sc__tapsleep_4

**Kind:** tap / strap cell  
**Function:** no logic output  
**Area:** 5.005 um^2 (LEF SIZE)  
**Transistors:** 0

## Schematic (from the description)

no transistors

## Layout

![layout](itsy_sc__tapsleep_4.png)

## Pins

| pin | direction |
|---|---|
| SLEEP | input |
| KAPWR | power |
| VGND | ground |
| VPWR | power |

## Notes and departures from the paper

- well taps: nwell to KAPWR (met3 strap), substrate to VGND; met3 straps VGND / KAPWR / SLEEP run the full bit pitch
