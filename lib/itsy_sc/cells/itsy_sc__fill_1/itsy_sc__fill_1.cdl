* itsy_sc__fill_1: written by itsy-slice from the cell description (no devices)
.subckt itsy_sc__fill_1 VGND VNB VPB VPWR
.ends
