* same topology as nfet_test.spice but W=0.50: LVS must report a property error
.subckt nfet_test D G S
X0 D G S S sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
.ends
