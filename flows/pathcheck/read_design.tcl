# The design of a path-check OpenSTA run (sourced by sta_timing.tcl and sta_power.tcl): the env
# variables the caller lists in pc_need must be set; reads LIBS, NETLIST (top TOP), SDC and, unless
# SPEF is empty, the SPEF.
foreach var [concat {LIBS NETLIST TOP SDC} $pc_need] {
    if {![info exists ::env($var)] || $::env($var) eq ""} {
        puts "PC_ERROR: env $var is not set"
        exit 1
    }
}
foreach lib $::env(LIBS) { read_liberty $lib }
read_verilog $::env(NETLIST)
link_design $::env(TOP)
read_sdc $::env(SDC)
if {[info exists ::env(SPEF)] && $::env(SPEF) ne ""} { read_spef $::env(SPEF) }
