# Flat R+C extraction (extresist) of the final GDS for simulation.
# Run with cwd in a build/ scratch dir.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic_pex.tcl </dev/null
# env: GDS, TOP, OUT, PARASITICS (rc: lumped C + extresist R network, the
# default; c: lumped C only, for DC leakage: a DC operating point cannot
# resolve pA supply currents through the milliohm resistors of the R network)
set par [expr {[info exists ::env(PARASITICS)] ? $::env(PARASITICS) : "rc"}]
if {$par ni {rc c}} { puts "PEX_ERROR: PARASITICS must be rc or c, not '$par'"; exit 1 }
gds readonly true
gds read $::env(GDS)
load $::env(TOP)
flatten $::env(TOP)_flat
load $::env(TOP)_flat
cellname delete $::env(TOP)
cellname rename $::env(TOP)_flat $::env(TOP)
select top cell
if {$par eq "rc"} { extract do resistance }
extract all
if {$par eq "rc"} {
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
}
ext2spice lvs
ext2spice cthresh 0
if {$par eq "rc"} { ext2spice extresist on }
ext2spice -o $::env(OUT)
quit -noprompt
