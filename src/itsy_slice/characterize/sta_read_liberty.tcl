# OpenSTA: read every Liberty file named in $::env(LIBERTY_FILES) (a Tcl list of paths)
# and list the cells it loaded ("cell <library> <cell>"), for the caller to compare.
# Usage: LIBERTY_FILES="a.lib b.lib" sta -no_splash -exit sta_read_liberty.tcl
# Exit code = number of files that failed to read. Warnings are printed by sta itself;
# the caller treats any "Warning" or "Error" line as a failure.
set errors 0
if {![info exists ::env(LIBERTY_FILES)] || [llength $::env(LIBERTY_FILES)] == 0} {
  puts "Error: LIBERTY_FILES is not set"
  exit 1
}
foreach lib $::env(LIBERTY_FILES) {
  if {[catch {read_liberty $lib} msg]} {
    puts "Error: $lib: $msg"
    incr errors
  }
}
foreach l [get_libs *] {
  foreach cell [get_lib_cells [get_name $l]/*] {
    puts "cell [get_name $l] [get_name $cell]"
  }
}
exit $errors
