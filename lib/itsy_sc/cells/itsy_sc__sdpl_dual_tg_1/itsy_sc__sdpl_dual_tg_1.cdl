* itsy_sc__sdpl_dual_tg_1: written by itsy-slice from the cell description
.subckt itsy_sc__sdpl_dual_tg_1 A B VGND VNB VPB VPWR Y
XMNL_0 Y A B VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMPL_0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
XMPR_0 Y Ab B VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNI_0 Ab A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPI_0 Ab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
