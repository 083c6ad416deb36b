* itsy_sc__inv_1: written by itsy-slice from the cell description
.subckt itsy_sc__inv_1 A VGND VNB VPB VPWR Y
XMN_0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
