# Ringing of the step response

source [file join [file dirname [info script]] .. tcl measure.tcl]
set table [measure::read [file join $env(SIGNOFF_DIR) step.dat]]
set decay [measure::ring_db [measure::column $table time] [measure::column $table v(out)] 5.001e-6 10e-6 10e-6]
puts [format "decay_db = %.3f" $decay]
