# netgen LVS of the routed block: flat Magic extraction (circuit 1) against the
# powered Verilog netlist of OpenROAD, its leaf cells from our CDL and the kit's spice.
# netgen -batch source netgen_lvs.tcl
# env: LAYOUT, VNET, OUR_CDL, KIT_SPICE, TOP, REPORT (the -json file is written beside it)
# netgen exits 0 whether or not the circuits match: the caller reads REPORT and the json.
foreach var {LAYOUT VNET OUR_CDL KIT_SPICE TOP REPORT PDK_ROOT} {
    if {![info exists ::env($var)] || $::env($var) eq ""} {
        puts "LVS_ERROR: env $var is not set"
        exit 1
    }
}
set c1 [readnet spice $::env(LAYOUT)]
set c2 [readnet spice $::env(KIT_SPICE)]
readnet spice $::env(OUR_CDL) $c2
readnet verilog $::env(VNET) $c2
lvs "$c1 $::env(TOP)" "$c2 $::env(TOP)" $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl $::env(REPORT) -json
