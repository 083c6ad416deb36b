* nfet_01v8_lvt, W 0.42 um (minimum), L 0.35 um (lvt minimum), 1 finger, contact above
.subckt nfet_01v8_lvt_w0p42_l0p35_f1_top D G S B
X0 D G S B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
.ends
