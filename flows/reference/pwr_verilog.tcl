# Write the routed block's netlist WITH power pins (ORFS 6_final.v has none),
# the schematic side of LVS.
# openroad -exit -no_init pwr_verilog.tcl   env: RES (ORFS results dir), OUT
read_db $::env(RES)/6_final.odb
write_verilog -include_pwr_gnd $::env(OUT)
