# Die, core and cell area of the routed block, as parseable AREA_* lines.
# openroad -exit -no_init area.tcl   env: RES (ORFS results dir)
read_db $::env(RES)/6_final.odb
set block [ord::get_db_block]
set die  [$block getDieArea]
set core [$block getCoreArea]
set dbu  [$block getDefUnits]
puts [format "AREA_DIE_UM %.3f %.3f" [expr {[$die dx] / double($dbu)}] [expr {[$die dy] / double($dbu)}]]
puts [format "AREA_CORE_UM %.3f %.3f" [expr {[$core dx] / double($dbu)}] [expr {[$core dy] / double($dbu)}]]
# prints "Design area 218 u^2 6% utilization." (tap cells included)
report_design_area
set ncell 0
set logic_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    # taps, fill and decap are physical-only; count logic cells separately
    if {[$master getType] eq "CORE"} {
        incr ncell
        set logic_area [expr {$logic_area + [$master getWidth] * [$master getHeight] / double($dbu * $dbu)}]
        puts "AREA_CELL [$inst getName] [$master getName]"
    }
}
puts [format "AREA_LOGIC_CELLS %d %.3f" $ncell $logic_area]
