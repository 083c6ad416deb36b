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
