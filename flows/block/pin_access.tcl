# Pin access of row cells as OpenROAD's detailed router sees it.
# openroad -exit -no_init pin_access.tcl      (run with cwd in a scratch folder)
# env:
#   FLOW_HOME  ORFS flow dir (kit tech LEF and the platform's routing tracks)
#   CELL_LEF   LEF of the cells          CELLS  masters to check (space separated)
#   THREADS    threads (default 2)
# Every cell is placed at every x phase of its unithd site against the kit's
# met1 track pitch (17 sites: 17 x 0.46 = 23 x 0.34 um) in both row
# orientations (N, FS), one net on each signal pin, and `pin_access` (the
# detailed router's own pin-access step, kit tracks, routing layers met1-met4)
# looks for an access point on every pin. DRT reports each pin without one as
# "[ERROR DRT-0073] No access point for <inst>/<pin> (<master>)"; the script
# ends with PIN_ACCESS_DONE rc=<0 when every pin has one> and exits 0 (the
# caller reads the messages: signoff.router_pin_access).
proc fail {msg} {
    puts "PIN_ACCESS_ERROR: $msg"
    exit 1
}
foreach var {FLOW_HOME CELL_LEF CELLS} {
    if {![info exists ::env($var)] || $::env($var) eq ""} { fail "env $var is not set" }
}
set platform $::env(FLOW_HOME)/platforms/sky130hd
set threads 2
if {[info exists ::env(THREADS)] && $::env(THREADS) ne ""} { set threads $::env(THREADS) }
set_thread_count $threads
set phases 17

read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $::env(CELL_LEF)
set db [ord::get_db]
set tech [$db getTech]
set dbu [$tech getDbUnitsPerMicron]
set chip [odb::dbChip_create $db $tech]
set block [odb::dbBlock_create $chip pin_access_check]

set masters {}
set widest 0
foreach name $::env(CELLS) {
    set m [$db findMaster $name]
    if {$m eq "NULL" || $m eq ""} { fail "no MACRO $name in $::env(CELL_LEF)" }
    lappend masters $m
    if {[$m getWidth] > $widest} { set widest [$m getWidth] }
}
# one row pair (N, FS) per master; each cell sits in its own slot, slots one
# site apart (slot width = widest cell + one site) so no two cells touch
set site_w [expr {round(0.46 * $dbu)}]
set row_h [expr {round(2.72 * $dbu)}]
set slot [expr {(($widest + $site_w - 1) / $site_w + 1) * $site_w}]
# core origin as initialize_floorplan puts it: x on the site grid from the die
# origin (so the li1/met2 tracks cross each cell where they do in a block), y on
# the met1 track grid (16 tracks)
set margin_x [expr {12 * $site_w}]
set margin [expr {round(5.44 * $dbu)}]
# the slot must shift the site phase by one: slot/site mod 17 must not be 0
if {($slot / $site_w) % $phases == 0} { set slot [expr {$slot + $site_w}] }
set core_w [expr {$slot * $phases}]
set core_h [expr {2 * $row_h * [llength $masters]}]
set x0 $margin_x
set y0 $margin
$block setDieArea [odb::new_Rect 0 0 [expr {$core_w + 2 * $margin_x}] [expr {$core_h + 2 * $margin}]]
set site [[lindex [$db getLibs] 0] findSite unithd]
if {$site eq "NULL" || $site eq ""} { fail "no SITE unithd in the tech LEF" }
for {set r 0} {$r < 2 * [llength $masters]} {incr r} {
    odb::dbRow_create $block "row$r" $site $x0 [expr {$y0 + $r * $row_h}] [expr {$r % 2 ? "MX" : "R0"}] \
        HORIZONTAL [expr {$core_w / $site_w}] $site_w
}
source $platform/make_tracks.tcl

set n 0
set r 0
foreach m $masters {
    foreach orient {R0 MX} {
        set y [expr {$y0 + $r * $row_h}]
        for {set k 0} {$k < $phases} {incr k} {
            set inst [odb::dbInst_create $block $m "c${n}"]
            $inst setOrient $orient
            $inst setLocation [expr {$x0 + $k * $slot}] $y
            $inst setPlacementStatus PLACED
            foreach mt [$m getMTerms] {
                if {[$mt getSigType] ne "SIGNAL"} { continue }
                set net [odb::dbNet_create $block "n${n}_[$mt getName]"]
                [$inst findITerm [$mt getName]] connect $net
            }
            incr n
        }
        incr r
    }
}
puts "PIN_ACCESS_INSTANCES $n"

set msg ""
set_routing_layers -signal met1-met4
set rc [catch {pin_access -verbose 0} msg]
puts "PIN_ACCESS_DONE rc=$rc $msg"
exit 0
