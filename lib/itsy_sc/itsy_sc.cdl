* itsy_sc__inv_1: written by itsy-slice from the cell description
.subckt itsy_sc__inv_1 A VGND VNB VPB VPWR Y
XMN_0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP_0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
* itsy_sc__inv_2: written by itsy-slice from the cell description
.subckt itsy_sc__inv_2 A VGND VNB VPB VPWR Y
XMN_0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN_1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP_0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP_1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
* itsy_sc__nand2_1: written by itsy-slice from the cell description
.subckt itsy_sc__nand2_1 A B VGND VNB VPB VPWR Y
XMNA_0 Y A x1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB_0 x1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA_0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPB_0 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
* itsy_sc__nor2_1: written by itsy-slice from the cell description
.subckt itsy_sc__nor2_1 A B VGND VNB VPB VPWR Y
XMNA_0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB_0 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA_0 x1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPB_0 Y B x1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
* itsy_sc__xor2_1: written by itsy-slice from the cell description
.subckt itsy_sc__xor2_1 A B VGND VNB VPB VPWR Y
XMN1_0 nr A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2_0 nr B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1_0 x1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP2_0 nr B x1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN5_0 Y nr VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3_0 Y A x2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN4_0 x2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP5_0 Y nr x3 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP3_0 x3 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP4_0 x3 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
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
