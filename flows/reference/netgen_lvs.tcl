# netgen LVS: Magic-extracted layout vs the powered Verilog netlist, with the
# kit's cell netlists as the schematic's leaf cells.
# netgen -batch source netgen_lvs.tcl   env: LAYOUT, VNET, TOP, REPORT
# netgen exits 0 even on a mismatch: the caller parses REPORT.
set c1 [readnet spice $::env(LAYOUT)]
set c2 [readnet spice $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]
readnet verilog $::env(VNET) $c2
lvs "$c1 $::env(TOP)" "$c2 $::env(TOP)" $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl $::env(REPORT) -json
