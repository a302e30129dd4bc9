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

# Each wake run goes on for 600 us after PD falls, well past the end of the wake window (some
# 250 us at -40 C) and the release of its helpers (some 200 us more there), so that the tone's
# settled amplitude is taken after both and the settling time holds up to the end of the run. The
# window's node wkb is read for its falling edges: the window must close once.
set span 600e-6
set supply [run::supply $header]

# Return the falling edges of the wake window after PD falls, and fail where the window is still
# open, or the helpers' slow gate wks still above a tenth of the supply, too near the end of the run
# for the last periods to give the settled amplitude
proc window_edges {table falls end period} {
    global supply
    set times [measure::column $table time]
    set edges [measure::falls $times [measure::column $table v(xdut.xpd.wkb)] $falls [expr {$supply / 2.0}]]
    if {[llength $edges] == 0 || [lindex $edges end] > $end - 20 * $period} {
        error "wake: the wake window did not close 20 periods before the end of the run"
    }
    set released [measure::at $times [measure::column $table v(xdut.xpd.wks)] [expr {$end - 20 * $period}]]
    if {$released > 0.1 * $supply} {
        error [format "wake: wks stood at %.3f V 20 periods before the end of the run, so the helpers had not been released" $released]
    }
    return $edges
}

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
tran $step [expr {102e-6 + $span}] 0 $step
wrdata $data v(out) v(iin) v(xdut.xpd.wkb) v(xdut.xpd.wks)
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
set edges [window_edges $table $wake $end $period]
set final [measure::tone $times $output $f0 [expr {$end - 10 * $period}] $end]
set settle [measure::settle_time $times $output $f0 $wake $final 1.0]

# Compare the input's DC level before and after power-down
set before [measure::mean $times $input 1.0e-6 2.0e-6]
set after [measure::mean $times $input [expr {$wake - $period}] $wake]
puts [format "wake_us = %.4f" [expr {$settle * 1e6}]]
puts [format "iin_drift_mv = %.4f" [expr {($after - $before) * 1e3}]]
puts [format "tone_settled_mv = %.4f" [expr {$final * 1e3}]]
puts [format "window_closings = %d" [llength $edges]]
puts [format "window_us = %.2f" [expr {([lindex $edges end] - $wake) * 1e6}]]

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
tran $step [expr {2.001e-6 + $span}] 0 $step
wrdata $data v(out) v(xdut.xpd.wkb) v(xdut.xpd.wks)
.endc"
set log [run::ngspice wake_cold $text]
if {[string match "*Transient op finished*" $log]} {
    error "wake: the operating point with PD high converged only by ngspice's transient fallback"
}
set table [measure::read $data]
set times [measure::column $table time]
set output [measure::column $table v(out)]
set end [lindex $times end]
set edges [window_edges $table 2.001e-6 $end $period]
set final [measure::tone $times $output $f0 [expr {$end - 10 * $period}] $end]
set settle [measure::settle_time $times $output $f0 2.001e-6 $final 1.0]
puts [format "wake_cold_us = %.4f" [expr {$settle * 1e6}]]
puts [format "window_cold_closings = %d" [llength $edges]]
puts [format "iin_held_mv = %.4f" [expr {([dict get $settled iin] - $working) * 1e3}]]
