# Flat R+C extraction (extresist) of the final GDS for simulation.
# Run with cwd in a build/ scratch dir.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic_pex.tcl </dev/null
# env: GDS, TOP, OUT
gds readonly true
gds read $::env(GDS)
load $::env(TOP)
flatten $::env(TOP)_flat
load $::env(TOP)_flat
cellname delete $::env(TOP)
cellname rename $::env(TOP)_flat $::env(TOP)
select top cell
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o $::env(OUT)
quit -noprompt
