# OpenROAD place and route of the itsy_sc block on the kit's unithd site.
# openroad -exit -no_init pnr.tcl      (run with cwd in a build/ folder)
# env:
#   FLOW_HOME   ORFS flow dir (kit tech LEF, make_tracks, RCX rules)
#   NETLIST     flat structural Verilog of the block      TOP  its top module
#   OUR_LEF     lib/itsy_sc/itsy_sc.lef                     KIT_LEF  sky130_fd_sc_hd cell LEF
#   OUR_LIB     our Liberty (tt)                            KIT_LIB  sky130_fd_sc_hd Liberty (tt)
#   SDC         constraints                                 OUT      output folder
#   THREADS     detailed-route / placement threads (default 2)
#   UTIL        core utilisation % (default 35)
#   HVTP_TOP_MASTERS  masters whose hvtp band reaches the top edge (vt_corners.tcl)
#   TAP_DIST    tapcell distance um (default 14, as the kit)
# writes OUT/TOP.{def,odb,v (no taps/fillers),pwr.v (all cells, supplies),spef}; prints PNR_DRT_VIOLATIONS n, PNR_AREA ...
# exit code = number of errors (0 on success)
set errors 0
proc fail {msg} {
    puts "PNR_ERROR: $msg"
    exit 1
}
foreach var {FLOW_HOME NETLIST TOP OUR_LEF KIT_LEF OUR_LIB KIT_LIB SDC OUT} {
    if {![info exists ::env($var)] || $::env($var) eq ""} { fail "env $var is not set" }
}
proc env_or {var default} {
    if {[info exists ::env($var)] && $::env($var) ne ""} { return $::env($var) }
    return $default
}
set top      $::env(TOP)
set out      $::env(OUT)
set platform $::env(FLOW_HOME)/platforms/sky130hd
set threads  [env_or THREADS 2]
set util     [env_or UTIL 35]
set tapdist  [env_or TAP_DIST 14]
file mkdir $out
set_thread_count $threads

read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $::env(KIT_LEF)
read_lef $::env(OUR_LEF)
read_liberty $::env(KIT_LIB)
read_liberty $::env(OUR_LIB)
read_verilog $::env(NETLIST)
link_design $top
read_sdc $::env(SDC)

# --- floorplan: unithd rows; core margin leaves room for the IO pins and the ring-free PDN
initialize_floorplan -site unithd -utilization $util -aspect_ratio 1 -core_space 5.44
source $platform/make_tracks.tcl

# --- our tap cell as the well tap (no endcaps: the tap cell carries both wells' ties)
tapcell -distance $tapdist -tapcell_master itsy_sc__tap_1

# --- power: met1 follow-pin rails, met4 straps, as the kit platform
add_global_connection -net VDD -pin_pattern {^VPWR$} -power
add_global_connection -net VDD -pin_pattern {^VPB$}
add_global_connection -net VSS -pin_pattern {^VGND$} -ground
add_global_connection -net VSS -pin_pattern {^VNB$}
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins {met4}
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch 27.14 -offset 5
add_pdn_connect -grid core -layers {met1 met4}
pdngen

# --- pins and placement
place_pins -hor_layers met3 -ver_layers met2
source $platform/setRC.tcl
global_placement -density 0.6
detailed_placement
if {[catch {check_placement -verbose} msg]} {
    puts "PNR_ERROR: check_placement: $msg"
    incr errors
}
# hvtp corners across the shared VPWR edges (see vt_corners.tcl)
source [file join [file dirname [info script]] vt_corners.tcl]
if {[vt_corners_fix [env_or HVTP_TOP_MASTERS ""]] != 0} {
    puts "PNR_ERROR: hvtp corners left across VPWR row edges (PNR_VT_CORNERS)"
    incr errors
}
if {[catch {check_placement -verbose} msg]} {
    puts "PNR_ERROR: check_placement after the hvtp-corner moves: $msg"
    incr errors
}
# our fill cells fill every gap (1 and 2 sites)
filler_placement {itsy_sc__fill_2 itsy_sc__fill_1}
if {[catch {check_placement -verbose} msg]} {
    puts "PNR_ERROR: check_placement after fill: $msg"
    incr errors
}

# --- routing
set_routing_layers -signal met1-met4
global_route -congestion_iterations 50
detailed_route -output_drc $out/drt.rpt -verbose 1
set drt [detailed_route_num_drvs]
puts "PNR_DRT_VIOLATIONS $drt"
if {$drt != 0} { incr errors }

# --- outputs
write_def $out/$top.def
write_db $out/$top.odb
# logic netlist for STA: the physical-only cells (taps, fillers) have no timing
write_verilog -remove_cells {itsy_sc__tap_1 itsy_sc__fill_1 itsy_sc__fill_2} $out/$top.v
write_verilog -include_pwr_gnd $out/$top.pwr.v

# --- parasitics of the routed wires (OpenRCX, kit rules) for the STA corners
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $out/$top.spef

set core [ord::get_core_area]
set die  [ord::get_die_area]
puts "PNR_DIE_UM [format %.3f [expr {[lindex $die 2] - [lindex $die 0]}]] [format %.3f [expr {[lindex $die 3] - [lindex $die 1]}]]"
puts "PNR_CORE_UM [format %.3f [expr {[lindex $core 2] - [lindex $core 0]}]] [format %.3f [expr {[lindex $core 3] - [lindex $core 1]}]]"
report_design_area
foreach inst [[ord::get_db_block] getInsts] {
    puts "PNR_CELL [[$inst getMaster] getName]"
}
puts "PNR_ERRORS $errors"
exit $errors
