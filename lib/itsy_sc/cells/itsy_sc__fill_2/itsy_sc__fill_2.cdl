* itsy_sc__fill_2: written by itsy-slice from the cell description (no devices)
.subckt itsy_sc__fill_2 VGND VNB VPB VPWR
.ends
