# Hierarchical LVS extraction of the final GDS: std cells stay subcircuits.
# Run with cwd in a build/ scratch dir (magic writes .ext files there).
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic_ext_lvs.tcl </dev/null
# env: GDS, TOP, OUT
gds readonly true
gds read $::env(GDS)
load $::env(TOP)
select top cell
extract no all
extract do local
extract unique
extract all
ext2spice lvs
ext2spice -o $::env(OUT)
quit -noprompt
