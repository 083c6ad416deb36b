* same devices as nfet_test.spice but the pin names D and G are swapped:
* the topology matches, the pins do not (LVS must fail on pin matching)
.subckt nfet_test D G S
X0 G D S S sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
