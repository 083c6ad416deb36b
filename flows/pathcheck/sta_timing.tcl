# OpenSTA on the routed path-check chain at one corner (itsy_slice.pathcheck).
# sta -no_splash -exit sta_timing.tcl
# env: LIBS (Liberty files of the corner), NETLIST, TOP, SDC, SPEF (empty: none), PINS (instance
#      pins, inst/pin), PATH_DELAY (max; min is the planted min-for-max: min paths and min
#      arrivals and slews)
# prints the worst path (report_checks), PC_PIN <pin> <arrival rise> <arrival fall> <slew rise>
# <slew fall> (ns) for every pin, and PC_WORST_END <endpoint> <arrival>.
set pc_need {PINS PATH_DELAY}
source [file join [file dirname [info script]] read_design.tcl]
# the report first: it brings the timing up to date (get_property on a pin before it crashes 3.1.0)
report_checks -path_delay $::env(PATH_DELAY) -fields {slew} -digits 4 -format full
foreach name $::env(PINS) {
    set pin [get_pins $name]
    set vals {}
    set md $::env(PATH_DELAY)
    foreach prop [list arrival_${md}_rise arrival_${md}_fall slew_${md}_rise slew_${md}_fall] {
        lappend vals [get_property $pin $prop]
    }
    puts "PC_PIN $name [join $vals { }]"
}
set path [lindex [find_timing_paths -path_delay $::env(PATH_DELAY) -group_path_count 1] 0]
if {$path eq ""} {
    puts "PC_ERROR: no constrained path"
    exit 1
}
set last [lindex [get_property $path points] end]
puts "PC_WORST_END [get_full_name [get_property $path endpoint]] [get_property $last arrival]"
exit 0
