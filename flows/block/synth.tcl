# SDPL-aware synthesis of one RTL design onto itsy_sc (+ sky130_fd_sc_hd ties/buffers).
# yosys -c synth.tcl      (run with cwd in a build/ folder)
# env:
#   RTL        Verilog source           TOP      top module
#   PARAMS     "N 8" pairs for chparam (may be empty)
#   MAP        techmap | liberty
#              techmap: abc -g ABC_GATES (default AND,OR,XOR,ANDNOT,ORNOT: no NAND/NOR, so
#                       ABC builds the logic from gates SDPL has), then TECHMAP puts every
#                       AND/OR/ANDNOT/ORNOT gate on an SDPL gate
#              liberty: abc -liberty OUR_LIB -liberty KIT_LIB with DONT_USE cells (our static
#                       NAND2/NOR2, and every kit cell but the buffer ABC needs), so ABC covers
#                       AND/OR-type logic with the SDPL gates, 3-input ones included
#   TECHMAP    the techmap file (MAP=techmap)
#   OUR_V      our cells' Verilog models (read -lib: cell interfaces only)
#   OUR_LIB    our Liberty (ABC's library, MAP=liberty)
#   KIT_LIB    sky130_fd_sc_hd Liberty (tie cell conb_1, buffer buf_2)
#   DONT_USE   space-separated cell names ABC must not use (MAP=liberty)
#   OUT_JSON   mapped netlist, Yosys JSON      OUT_V  mapped netlist, Verilog
# exit code: 0, or 1 on a missing variable (Yosys itself exits non-zero on its errors)
yosys -import
foreach var {RTL TOP MAP OUR_V KIT_LIB OUT_JSON OUT_V} {
    if {![info exists ::env($var)] || $::env($var) eq ""} {
        puts "SYNTH_ERROR: env $var is not set"
        exit 1
    }
}
set top $::env(TOP)
read_verilog -sv $::env(RTL)
set chp {}
if {[info exists ::env(PARAMS)]} {
    foreach {k v} $::env(PARAMS) { lappend chp -chparam $k $v }
}
hierarchy -check -top $top {*}$chp
synth -top $top -flatten
# cell interfaces (blackboxes) for the techmapped instances and the kit ties/buffers
read_verilog -lib $::env(OUR_V)
read_liberty -lib $::env(KIT_LIB)
switch -- $::env(MAP) {
    techmap {
        if {![info exists ::env(TECHMAP)]} { puts "SYNTH_ERROR: env TECHMAP is not set"; exit 1 }
        set gates AND,OR,XOR,ANDNOT,ORNOT
        if {[info exists ::env(ABC_GATES)] && $::env(ABC_GATES) ne ""} { set gates $::env(ABC_GATES) }
        abc -g $gates
        techmap -map $::env(TECHMAP)
    }
    liberty {
        if {![info exists ::env(OUR_LIB)]} { puts "SYNTH_ERROR: env OUR_LIB is not set"; exit 1 }
        set du {}
        if {[info exists ::env(DONT_USE)]} {
            foreach c $::env(DONT_USE) { lappend du -dont_use $c }
        }
        # ABC's mapper needs a buffer gate and our library has none: the kit Liberty is
        # read too, and the caller lists every kit cell but sky130_fd_sc_hd__buf_1 in DONT_USE
        abc -liberty $::env(OUR_LIB) -liberty $::env(KIT_LIB) {*}$du
    }
    default {
        puts "SYNTH_ERROR: MAP must be techmap or liberty, not '$::env(MAP)'"
        exit 1
    }
}
# constants on kit tie cells, port-to-port feedthroughs on kit buffers (as ORFS does)
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets
opt_clean -purge
insbuf -buf sky130_fd_sc_hd__buf_2 A X
# "yosys" prefix: Tcl has its own rename
yosys rename -enumerate
check -assert
stat
write_json $::env(OUT_JSON)
write_verilog -noattr -noexpr -nohex -nodec $::env(OUT_V)
