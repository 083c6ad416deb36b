# The hvtp-corner pass of the block flow (flows/block/vt_corners.tcl) on a
# placement read from a DEF, without the rest of P&R.
# openroad -exit -no_init vt_corners_case.tcl     (cwd: a scratch folder)
# env:
#   FLOW_HOME  ORFS flow dir (kit tech LEF)     CELL_LEF  LEF of the placed cells
#   DEF        the placement                    OUT_DEF   the placement after the pass
#   HVTP_TOP_MASTERS  masters with a full hvtp band at the top edge (as pnr.tcl)
#   MODE       fix: vt_corners_fix, as pnr.tcl runs it
#              count: vt_corner_list only (nothing moves)
# prints VT_CASE corners <left after MODE>; exit code = that number (0 = none left),
# or 100 + n on a setup error.
proc fail {msg} {
    puts "VT_CASE_ERROR: $msg"
    exit 101
}
foreach var {FLOW_HOME CELL_LEF DEF OUT_DEF MODE} {
    if {![info exists ::env($var)] || $::env($var) eq ""} { fail "env $var is not set" }
}
if {$::env(MODE) ni {fix count}} { fail "MODE must be fix or count, not $::env(MODE)" }
set masters ""
if {[info exists ::env(HVTP_TOP_MASTERS)]} { set masters $::env(HVTP_TOP_MASTERS) }

read_lef $::env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
read_lef $::env(CELL_LEF)
read_def $::env(DEF)
if {[catch {check_placement -verbose} msg]} { fail "the input placement is not legal: $msg" }

source [file join [file dirname [info script]] .. .. .. flows block vt_corners.tcl]
if {$::env(MODE) eq "fix"} {
    set left [vt_corners_fix $masters]
    if {[catch {check_placement -verbose} msg]} { fail "placement not legal after the pass: $msg" }
} else {
    set ::vt_insts [[ord::get_db_block] getInsts]
    set left [llength [vt_corner_list $masters]]
}
write_def $::env(OUT_DEF)
puts "VT_CASE corners $left"
exit [expr {min($left, 99)}]
