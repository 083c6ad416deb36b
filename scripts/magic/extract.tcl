# Magic batch extraction of one GDS cell to a SPICE netlist.
# env:  GDS   path of the GDS file
#       CELL  cell to extract
#       MODE  lvs | c | rc   (lvs: devices only, for netgen; c: + parasitic
#             caps; rc: + caps and the extresist resistor network)
#       OUT   path of the SPICE file to write
# Scratch files (.ext, .sim, .nodes, .res.ext) go to the current directory.
# exit code 0 on success, 1 (with EXTRACT_ERROR:) on bad input.
# usage: GDS=a.gds CELL=top MODE=lvs OUT=top.spice magic -dnull -noconsole \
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

gds read $gds
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    fail "cell $cell not found in $gds"
}
load $cell
select top cell

# Keep the extractor defaults (adjust, capacitance, coupling, lumped R ...).
# PITFALL: "extract no all" followed by "extract do capacitance/coupling"
# leaves "adjust" off and inflates the caps about 100x.
extract do local
extract all

ext2spice lvs
if {$mode ne "lvs"} {
    # "ext2spice lvs" sets cthresh to infinite (no caps): keep every cap
    ext2spice cthresh 0
}
if {$mode eq "rc"} {
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice extresist on
    ext2spice rthresh 0
}
ext2spice format ngspice
ext2spice -o $out
if {![file exists $out]} { fail "ext2spice wrote no $out" }
puts "EXTRACT_OUT: $out"
quit -noprompt
