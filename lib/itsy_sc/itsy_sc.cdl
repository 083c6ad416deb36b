* itsy_sc__inv_1: written by itsy-slice from the cell description
.subckt itsy_sc__inv_1 A VGND VNB VPB VPWR Y
XMN_0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
* itsy_sc__inv_2: written by itsy-slice from the cell description
.subckt itsy_sc__inv_2 A VGND VNB VPB VPWR Y
XMN_0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP_1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends
* itsy_sc__nand2_1: written by itsy-slice from the cell description
.subckt itsy_sc__nand2_1 A B VGND VNB VPB VPWR Y
XMNA_0 Y A x1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB_0 x1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA_0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMPB_0 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends
* itsy_sc__nor2_1: written by itsy-slice from the cell description
.subckt itsy_sc__nor2_1 A B VGND VNB VPB VPWR Y
XMNA_0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB_0 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA_0 x1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPB_0 Y B x1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
* itsy_sc__xor2_1: written by itsy-slice from the cell description
.subckt itsy_sc__xor2_1 A B VGND VNB VPB VPWR Y
XMN1_0 nr A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2_0 nr B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1_0 x1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP2_0 nr B x1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMN5_0 Y nr VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3_0 Y A x2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4_0 x2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5_0 Y nr x3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP3_0 x3 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP4_0 x3 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends
* itsy_sc__sdpl_inhibit_tg_1: written by itsy-slice from the cell description
.subckt itsy_sc__sdpl_inhibit_tg_1 A B VGND VNB VPB VPWR Y
XMPL_0 Y A B VPB sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
XMNL_0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMNR_0 Y Ab B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNI_0 Ab A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPI_0 Ab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
* itsy_sc__sdpl_inhibit_pull_1: written by itsy-slice from the cell description
.subckt itsy_sc__sdpl_inhibit_pull_1 A B VGND VNB VPB VPWR Y
XMPL_0 Y A B VPB sky130_fd_pr__pfet_01v8_lvt w=0.67 l=0.35
XMNL_0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
XMNR_0 Y Bb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNI_0 Bb B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPI_0 Bb B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
* itsy_sc__sdpl_dual_tg_1: written by itsy-slice from the cell description
.subckt itsy_sc__sdpl_dual_tg_1 A B VGND VNB VPB VPWR Y
XMNL_0 Y A B VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMPL_0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
XMPR_0 Y Ab B VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNI_0 Ab A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPI_0 Ab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
* itsy_sc__sdpl_dual_pull_1: written by itsy-slice from the cell description
.subckt itsy_sc__sdpl_dual_pull_1 A B VGND VNB VPB VPWR Y
XMNL_0 Y A B VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMPL_0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
XMPR_0 Y Bb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNI_0 Bb B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPI_0 Bb B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
* itsy_sc__sdpl_and2_1: written by itsy-slice from the cell description
.subckt itsy_sc__sdpl_and2_1 A B VGND VNB VPB VPWR Y
XMNI_0 Ab A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMPI_0 Ab A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMPL_0 Y Ab B VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMNL_0 Y Ab VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMNR_0 Y A B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
* itsy_sc__sdpl_or2_1: written by itsy-slice from the cell description
.subckt itsy_sc__sdpl_or2_1 A B VGND VNB VPB VPWR Y
XMNI_0 Ab A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMPI_0 Ab A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMNL_0 Y Ab B VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMPL_0 Y Ab VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMPR_0 Y A B VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
* itsy_sc__sdpl_andn3_1: written by itsy-slice from the cell description
.subckt itsy_sc__sdpl_andn3_1 A B C VGND VNB VPB VPWR Y
XMPA_0 x A C VPB sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
XMPB_0 Y B x VPB sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
XMNA_0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMNB_0 Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMNR_0 Y Cb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNI_0 Cb C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPI_0 Cb C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
* itsy_sc__sdpl_orn3_1: written by itsy-slice from the cell description
.subckt itsy_sc__sdpl_orn3_1 A B C VGND VNB VPB VPWR Y
XMNA_0 x A C VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMNB_0 Y B x VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMPA_0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMPB_0 Y B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMPR_0 Y Cb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNI_0 Cb C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPI_0 Cb C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
* itsy_sc__sdpl_andp3_1: written by itsy-slice from the cell description
.subckt itsy_sc__sdpl_andp3_1 A B C VGND VNB VPB VPWR Y
XMPA_0 Y A C VPB sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
XMPB_0 Y B C VPB sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
XMNA_0 Y A x VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMNB_0 x B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMNR_0 Y Cb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNI_0 Cb C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPI_0 Cb C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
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
* itsy_sc__tap_1: written by itsy-slice from the cell description (no devices)
.subckt itsy_sc__tap_1 VGND VPWR
.ends
* itsy_sc__fill_1: written by itsy-slice from the cell description (no devices)
.subckt itsy_sc__fill_1 VGND VNB VPB VPWR
.ends
* itsy_sc__fill_2: written by itsy-slice from the cell description (no devices)
.subckt itsy_sc__fill_2 VGND VNB VPB VPWR
.ends
