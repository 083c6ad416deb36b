* itsy_sc__sdpl_orp3_1: written by itsy-slice from the cell description
.subckt itsy_sc__sdpl_orp3_1 A B C VGND VNB VPB VPWR Y
XMNA_0 Y A C VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
XMNB_0 Y B C VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
XMPA_0 x A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.67 l=0.35
XMPB_0 Y B x VPB sky130_fd_pr__pfet_01v8_lvt w=0.67 l=0.35
XMPR_0 Y Cb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNI_0 Cb C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPI_0 Cb C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
