* itsy_sc__sdpl_inhibit_pull_1: written by itsy-slice from the cell description
.subckt itsy_sc__sdpl_inhibit_pull_1 A B VGND VNB VPB VPWR Y
XMPL_0 Y A B VPB sky130_fd_pr__pfet_01v8_lvt w=0.67 l=0.35
XMNL_0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
XMNR_0 Y Bb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNI_0 Bb B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPI_0 Bb B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
