# Magic batch extraction of one GDS cell to a SPICE netlist.
# env:  GDS     path of the GDS file
#       CELL    cell to extract
#       MODE    lvs | c | rc
#               lvs: devices only, hierarchical, for netgen;
#               c:   devices + every capacitance, flat;
#               rc:  flat, the extresist netlist (devices, resistor network and
#                    Magic's own capacitors).  Magic 8.3 counts every coupling
#                    capacitor of it a second time as substrate capacitance on
#                    both of its nets, so no bench uses it as it is: the netlist
#                    a bench uses is the c netlist with this resistor network
#                    grafted in (verify/parasitics.py).
#       OUT     path of the SPICE file to write
#       KEEP_HIERARCHY  1: mode c extracts the cells as placed, without the flat
#               copy (only to measure what flattening changes)
# Scratch files (.ext, .res.ext) go to the current directory.
# exit code 0 on success, 1 (with EXTRACT_ERROR:) on bad input.
# usage: GDS=a.gds CELL=top MODE=c OUT=top.spice magic -dnull -noconsole \
#          -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc extract.tcl </dev/null

proc fail {msg} {
    puts "EXTRACT_ERROR: $msg"
    exit 1
}

foreach var {GDS CELL MODE OUT} {
    if {![info exists ::env($var)] || $::env($var) eq ""} { fail "env $var is not set" }
}
set gds  $::env(GDS)
set cell $::env(CELL)
set mode $::env(MODE)
set out  $::env(OUT)
if {$mode ni {lvs c rc}} { fail "MODE must be lvs, c or rc, not '$mode'" }
if {![file readable $gds]} { fail "GDS file not readable: $gds" }

gds readonly true
gds read $gds
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    fail "cell $cell not found in $gds"
}
load $cell
set keep [expr {[info exists ::env(KEEP_HIERARCHY)] && $::env(KEEP_HIERARCHY) eq "1"}]
if {$keep && $mode ne "c"} { fail "KEEP_HIERARCHY is for mode c only" }
if {$mode ne "lvs" && !$keep} {
    # Parasitics from a flat copy under the cell's own name: hierarchical output
    # (which "ext2spice lvs" turns on) can move substrate capacitance between
    # nets, and extresist is not reliable on hierarchy.
    flatten itsy_flat_tmp
    load itsy_flat_tmp
    cellname delete $cell
    cellname rename itsy_flat_tmp $cell
    load $cell
}
select top cell

# Keep the extractor defaults (adjust, capacitance, coupling, lumped R ...).
# PITFALL: "extract no all" followed by "extract do capacitance/coupling"
# leaves "adjust" off and inflates the caps about 100x.
extract do local
if {$mode eq "rc"} {
    extresist tolerance 10
    extract do resistance
}
extract all

ext2spice lvs
if {$mode ne "lvs"} {
    # "ext2spice lvs" sets cthresh to infinite (no caps) and hierarchy on
    ext2spice cthresh 0
    ext2spice hierarchy off
    ext2spice subcircuit top on
}
ext2spice format ngspice
if {$mode eq "rc"} {
    ext2spice rthresh 0
    ext2spice extresist on
}
ext2spice -o $out
if {![file exists $out]} { fail "ext2spice wrote no $out" }
puts "EXTRACT_OUT: $out"
quit -noprompt
