* itsy_sc__nand2_1: written by itsy-slice from the cell description
.subckt itsy_sc__nand2_1 A B VGND VNB VPB VPWR Y
XMNA_0 Y A x1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB_0 x1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA_0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMPB_0 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends
