# THD of the settled tone

source [file join [file dirname [info script]] .. tcl measure.tcl]
set folder $env(SIGNOFF_DIR)
set log [open [file join $folder run.log]]
set text [read $log]
close $log
if {![regexp {(?m)^tone_mhz\s*=\s*(\S+)} $text -> mhz] || ![string is double -strict $mhz]} {
    error "thd: the run printed no tone frequency"
}
set table [measure::read [file join $folder thd.dat]]
set times [measure::column $table time]
set cycles [expr {int(15e-6 * $mhz * 1e6)}]
set thd [measure::thd $times [measure::column $table v(out)] [expr {$mhz * 1e6}] 25e-6 $cycles 5]
puts [format "thd_dbc = %.3f" $thd]
