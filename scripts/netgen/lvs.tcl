# netgen batch LVS of one cell, with the kit setup file.
# env:  LAY   layout netlist (from magic ext2spice)
#       SCH   schematic netlist
#       CELL  subcircuit name, the same in both
#       OUT   report file; with -json netgen also writes the .json beside it
# usage: LAY=l.spice SCH=s.spice CELL=top OUT=lvs.out netgen -batch source lvs.tcl
# netgen exits 0 whether or not the circuits match: read OUT / the json.
foreach var {LAY SCH CELL OUT PDK_ROOT} {
    if {![info exists ::env($var)] || $::env($var) eq ""} {
        puts "LVS_ERROR: env $var is not set"
        exit 1
    }
}
set setup $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
set cell  $::env(CELL)
lvs "$::env(LAY) $cell" "$::env(SCH) $cell" $setup $::env(OUT) -json
quit
