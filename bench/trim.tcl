# Trim search and small-signal response

set here [file dirname [info script]]
source [file join $here .. tcl run.tcl]
source [file join $here .. tcl measure.tcl]
source [file join $here response.tcl]

# Search the code at 1.2 V and 27 C on this corner's process
set search [run::header 1.2 27]
set found [measure::search_code [list response::f0 $search] 1.0e6]
set code [dict get $found code]
puts "trim: code $code after [dict get $found calls] runs"

# Measure at the corner's own supply and temperature
set result [response::measure $code [run::header]]
puts "code = $code"
puts [format "f0_mhz = %.5f" [expr {[dict get $result f0] / 1e6}]]
puts [format "q = %.4f" [dict get $result q]]
puts [format "peak_dbohm = %.3f" [expr {20 * log10([dict get $result peak])}]]
puts [format "noise_pa = %.4f" [expr {[dict get $result noise] * 1e12}]]
puts [format "op_reltol = %g" [dict get $result reltol]]

# Read the supply current from the operating point of that response run
set log [file join [run::setting dir] response.log]
set handle [open $log]
set text [read $handle]
close $handle
if {![regexp -line {^vsupply#branch\s*=\s*(\S+)$} $text -> branch] || ![string is double -strict $branch]} {
    error "trim: $log prints no supply current at code $code"
}
puts [format "idd_nominal_ua = %.4f" [expr {-$branch * 1e6}]]

# Sweep the noise spectrum for the plots, which read the runs without mismatch alone
if {[regexp -line {^\.lib \S+ \S+_mismatch$} [run::header]]} {
    puts "trim: mismatch sample, no noise spectrum"
} else {
    response::noise_spectrum $code [run::header]
}
