* itsy_sc__tap_1: written by itsy-slice from the cell description (no devices)
.subckt itsy_sc__tap_1 VGND VPWR
.ends
