# OpenSTA report_power of a path-check netlist at one corner, activity read from the
# simulation's VCD (itsy_slice.pathcheck).
# sta -no_splash -exit sta_power.tcl
# env: LIBS, NETLIST, TOP, SDC, SPEF (empty: none), VCD, SCOPE
# prints the design total, then every instance (name, internal, switching, leakage, total; W) as JSON.
set pc_need {VCD SCOPE}
source [file join [file dirname [info script]] read_design.tcl]
read_vcd -scope $::env(SCOPE) $::env(VCD)
report_power -digits 6
report_power -instances [get_cells *] -format json -digits 6
exit 0
