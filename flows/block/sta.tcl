# OpenSTA on the routed block at one corner: our Liberty + the kit's, the routed
# netlist and its OpenRCX parasitics.
# sta -no_splash -exit sta.tcl
# env: LIBS (space-separated Liberty files of the corner), NETLIST, TOP, SDC, SPEF, CORNER
# prints STA_WORST_SLACK, STA_WORST_ARRIVAL, STA_START, STA_END and the full worst path.
# exit code = number of errors (unconstrained paths, missing files)
foreach var {LIBS NETLIST TOP SDC SPEF CORNER} {
    if {![info exists ::env($var)] || $::env($var) eq ""} {
        puts "STA_ERROR: env $var is not set"
        exit 1
    }
}
foreach lib $::env(LIBS) { read_liberty $lib }
read_verilog $::env(NETLIST)
link_design $::env(TOP)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
puts "STA_CORNER $::env(CORNER)"
report_checks -path_delay max -digits 3 -fields {slew cap input_pins fanout}
set path [lindex [find_timing_paths -path_delay max -group_path_count 1] 0]
if {$path eq ""} {
    puts "STA_ERROR: no constrained path"
    exit 1
}
puts "STA_WORST_SLACK [format %.4f [get_property $path slack]]"
# data arrival = arrival at the last point of the path (inputs arrive at 0, vclk is ideal)
set last [lindex [get_property $path points] end]
puts "STA_WORST_ARRIVAL [format %.4f [get_property $last arrival]]"
puts "STA_START [get_full_name [get_property $path startpoint]]"
puts "STA_END [get_full_name [get_property $path endpoint]]"
report_check_types -max_slew -max_capacitance -violators
exit 0
