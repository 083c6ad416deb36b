* hand-written schematic of cells.nfet(): one nfet, body tied to source
.subckt nfet_test D G S
X0 D G S S sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
