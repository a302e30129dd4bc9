# Wake-up from power-down with a tone at the filter's own f0

set here [file dirname [info script]]
source [file join $here .. tcl run.tcl]
source [file join $here .. tcl measure.tcl]
source [file join $here response.tcl]
source [file join $here asleep.tcl]

# Search the code at 1.2 V and 27 C on this corner's process
set found [measure::search_code [list response::f0 [run::header 1.2 27]] 1.0e6]
set code [dict get $found code]
puts "wake: code $code"

# Find the filter's own f0 at the corner
set header [run::header]
set f0 [dict get [response::sweep $code $header own] f0]

# Settle active, power down for 100 us, wake at 102 us
set folder [run::setting dir]
set data [file join $folder wake.dat]
file delete $data
set period [expr {1.0 / $f0}]
set step [expr {$period / 50.0}]
set testbench [string map [list [run::nodeset] [response::nodeset]] [run::testbench $code]]
set text "$header\n[run::cells]\n$testbench
itone 0 iin dc 0 sin(0 100n $f0)
vpd pd_drive 0 pulse(0 {vdd} 2u 1n 1n 100u 1)
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran $step 160u 0 $step
wrdata $data v(out) v(iin)
.endc"
set log [run::ngspice wake $text]
if {[string match "*Transient op finished*" $log]} {
    error "wake: the operating point before the transient converged only by ngspice's transient fallback"
}

# Read the envelope after PD falls
set table [measure::read $data]
set times [measure::column $table time]
set output [measure::column $table v(out)]
set input [measure::column $table v(iin)]
set wake 102.002e-6
set end [lindex $times end]
set final [measure::tone $times $output $f0 [expr {$end - 10 * $period}] $end]
set settle [measure::settle_time $times $output $f0 $wake $final 1.0]

# Compare the input's DC level before and after power-down
set before [measure::mean $times $input 1.0e-6 2.0e-6]
set after [measure::mean $times $input [expr {$wake - $period}] $wake]
puts [format "wake_us = %.4f" [expr {$settle * 1e6}]]
puts [format "iin_drift_mv = %.4f" [expr {($after - $before) * 1e3}]]
puts [format "tone_settled_mv = %.4f" [expr {$final * 1e3}]]

# Wake after a long sleep, from the settled operating point with PD high. The transient starts
# with every node held at that state (.ic), so it needs no Newton solution of its own.
set working [dict get $response::guess iin]
set settled [asleep::settle $code $header wake_cold]
set data [file join $folder wake_cold.dat]
file delete $data
set text "$header\n[run::cells]\n[string map [list [run::nodeset] [asleep::ic $settled]] [run::testbench $code]]
itone 0 iin dc 0 sin(0 100n $f0)
vpd pd_drive 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran $step 160u 0 $step
wrdata $data v(out)
.endc"
set log [run::ngspice wake_cold $text]
if {[string match "*Transient op finished*" $log]} {
    error "wake: the operating point with PD high converged only by ngspice's transient fallback"
}
set table [measure::read $data]
set times [measure::column $table time]
set output [measure::column $table v(out)]
set end [lindex $times end]
set final [measure::tone $times $output $f0 [expr {$end - 10 * $period}] $end]
set settle [measure::settle_time $times $output $f0 2.001e-6 $final 1.0]
puts [format "wake_cold_us = %.4f" [expr {$settle * 1e6}]]
puts [format "iin_held_mv = %.4f" [expr {([dict get $settled iin] - $working) * 1e3}]]
