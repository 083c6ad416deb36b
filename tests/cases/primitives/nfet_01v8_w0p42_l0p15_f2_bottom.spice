* nfet_01v8, W 0.42 um per finger, 2 fingers (two devices in parallel,
* drain/source swapped on the second), gate contacts below
.subckt nfet_01v8_w0p42_l0p15_f2_bottom D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 S G D B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
