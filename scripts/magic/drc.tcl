# Magic batch DRC, style drc(full), of one cell of a GDS file.
# env:  GDS  path of the GDS file
#       CELL name of the cell to check (with everything below it)
# usage: GDS=a.gds CELL=top magic -dnull -noconsole \
#          -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc drc.tcl </dev/null
# prints  DRC_WHY: <rule text>                      once per rule
#         DRC_AT: <rule text> x0 y0 x1 y1           per error box, in um
#         DRC_COUNT: N                              number of error boxes
# exit code = min(N, 255); a setup error prints DRC_ERROR: and exits 255
# without a DRC_COUNT line.

proc fail {msg} {
    puts "DRC_ERROR: $msg"
    exit 255
}

foreach var {GDS CELL} {
    if {![info exists ::env($var)] || $::env($var) eq ""} { fail "env $var is not set" }
}
set gds  $::env(GDS)
set cell $::env(CELL)
if {![file readable $gds]} { fail "GDS file not readable: $gds" }

gds read $gds
# "load" of an unknown name silently creates an empty cell: check first.
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    fail "cell $cell not found in $gds"
}
load $cell
select top cell

# The rc file leaves drc(fast), which misses the well/tap/latch-up rules.
drc style drc(full)
drc euclidean on
drc check
drc catchup

# Box coordinates are internal units; ask magic for the size of one unit
# (the grid is rescaled if the GDS needs a finer one).
set um_per_unit [cif scale out]

# "drc list count total" counts error areas; count the boxes of listall instead.
set nbox 0
foreach {why boxes} [drc listall why] {
    puts "DRC_WHY: $why"
    foreach b $boxes {
        incr nbox
        set um [lmap v $b {format %.4f [expr {$v * $um_per_unit}]}]
        puts "DRC_AT: $why [join $um { }]"
    }
}
puts "DRC_COUNT: $nbox"
exit [expr {min($nbox, 255)}]
