# Run one command bench outside signoff

# Usage: tclsh tcl/standalone.tcl BENCH PROCESS TEMP VDD
if {[llength $argv] != 4} {
    puts stderr "usage: tclsh tcl/standalone.tcl BENCH tt|ss|ff|sf|fs TEMP VDD"
    exit 2
}
lassign $argv bench process temp vdd
source [file join [file dirname [info script]] corner.tcl]
set folder [corner::prepare $bench $process $temp $vdd]
puts "standalone: $bench at $process, $vdd V, $temp C in $folder"
cd $corner::root
set argv {}
source [file join $corner::root bench $bench.tcl]
