* itsy_sc__sleephdr_5: written by itsy-slice from the cell description
.subckt itsy_sc__sleephdr_5 SLEEP KAPWR VGND VNB VPB VPWR
XMH_0 VPWR SLEEP KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMH_1 KAPWR SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMH_2 VPWR SLEEP KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMH_3 KAPWR SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMH_4 VPWR SLEEP KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMD_0 VPWR SLEEP VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
