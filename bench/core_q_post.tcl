# Band-pass figures of the core alone

source [file join [file dirname [info script]] .. tcl measure.tcl]
set table [measure::read [file join $env(SIGNOFF_DIR) core_q.dat]]
set figures [measure::bandpass [measure::column $table frequency] [measure::column $table mag(v(n4))]]
puts [format "f0_mhz = %.4f" [expr {[dict get $figures f0] / 1e6}]]
puts [format "q = %.4f" [dict get $figures q]]
puts [format "peak_dbohm = %.3f" [expr {20 * log10([dict get $figures peak])}]]
