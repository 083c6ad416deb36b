# Magic DRC, full style, of the final GDS: once hierarchically and once on a
# flattened copy. Prints DRC_WHY / DRC_COUNT lines; exit code = error count
# (capped at 255).
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic_drc.tcl </dev/null
# env: GDS, TOP
proc count_errors {label} {
    select top cell
    drc style drc(full)
    drc euclidean on
    drc check
    drc catchup
    set n 0
    foreach {why boxes} [drc listall why] {
        incr n [llength $boxes]
        puts "DRC_WHY $label [llength $boxes] $why"
        foreach b [lrange $boxes 0 4] { puts "    at [lmap v $b {expr {$v * 0.005}}] um" }
    }
    puts "DRC_COUNT $label $n"
    return $n
}
gds readonly true
gds read $::env(GDS)
load $::env(TOP)
set nerr [count_errors hier]
flatten $::env(TOP)_flat
load $::env(TOP)_flat
incr nerr [count_errors flat]
exit [expr {min($nerr, 255)}]
