* itsy_sc__inv_2: written by itsy-slice from the cell description
.subckt itsy_sc__inv_2 A VGND VNB VPB VPWR Y
XMN_0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP_1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends
