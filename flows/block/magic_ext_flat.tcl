# Flat Magic extraction of the merged block for LVS (devices only).
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic_ext_flat.tcl
# env: GDS, TOP, OUT.  Run with cwd in a build/ scratch folder (Magic writes .ext files there).
# exit code 0, or 1 with EXTRACT_ERROR: on bad input.
foreach var {GDS TOP OUT} {
    if {![info exists ::env($var)] || $::env($var) eq ""} {
        puts "EXTRACT_ERROR: env $var is not set"
        exit 1
    }
}
set top $::env(TOP)
gds readonly true
gds read $::env(GDS)
if {[lsearch -exact [cellname list allcells] $top] < 0} {
    puts "EXTRACT_ERROR: cell $top not found in $::env(GDS)"
    exit 1
}
load $top
# flatten: our cells and the kit's become one transistor netlist, compared with the
# Verilog netlist expanded through our CDL and the kit's spice
flatten ${top}_flat
load ${top}_flat
cellname delete $top
cellname rename ${top}_flat $top
select top cell
extract all
ext2spice lvs
ext2spice -o $::env(OUT)
if {![file exists $::env(OUT)]} {
    puts "EXTRACT_ERROR: ext2spice wrote no $::env(OUT)"
    exit 1
}
quit -noprompt
