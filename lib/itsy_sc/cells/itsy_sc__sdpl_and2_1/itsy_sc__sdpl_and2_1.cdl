* itsy_sc__sdpl_and2_1: written by itsy-slice from the cell description
.subckt itsy_sc__sdpl_and2_1 A B VGND VNB VPB VPWR Y
XMNI_0 Ab A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMPI_0 Ab A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMPL_0 Y Ab B VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMNL_0 Y Ab VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMNR_0 Y A B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
