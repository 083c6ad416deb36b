# itsy_sc__welltap_1

**Kind:** tap / strap cell  
**Function:** no logic output  
**Area:** 1.251 um^2 (LEF SIZE)  
**Transistors:** 0

## Schematic (from the description)

no transistors

## Layout

![layout](itsy_sc__welltap_1.png)

## Pins

| pin | direction |
|---|---|
| KAPWR | power |
| VGND | ground |
| VPWR | power |

## Notes and departures from the paper

- well taps only: nwell to KAPWR (routed to the slice's VPWR strap), substrate to VGND; for diffusion beyond the 15 um reach of the strap cell's taps (LU.2, LU.3)
