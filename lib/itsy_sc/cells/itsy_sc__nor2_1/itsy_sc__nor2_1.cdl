* itsy_sc__nor2_1: written by itsy-slice from the cell description
.subckt itsy_sc__nor2_1 A B VGND VNB VPB VPWR Y
XMNA_0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB_0 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA_0 x1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPB_0 Y B x1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
