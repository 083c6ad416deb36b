* itsy_sc__welltap_1: written by itsy-slice from the cell description
.subckt itsy_sc__welltap_1 KAPWR VGND VPWR
.ends
