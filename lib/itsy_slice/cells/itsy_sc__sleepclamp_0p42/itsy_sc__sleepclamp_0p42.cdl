* itsy_sc__sleepclamp_0p42: written by itsy-slice from the cell description
.subckt itsy_sc__sleepclamp_0p42 SLEEP VGND VNB VPB VPWR Y
XMC_0 Y SLEEP VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
