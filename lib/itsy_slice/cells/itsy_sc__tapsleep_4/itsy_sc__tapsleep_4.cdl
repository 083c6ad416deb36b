* itsy_sc__tapsleep_4: written by itsy-slice from the cell description
.subckt itsy_sc__tapsleep_4 SLEEP KAPWR VGND VPWR
.ends
