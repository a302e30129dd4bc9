# First wake after supply-up, and start with PD low

set here [file dirname [info script]]
source [file join $here .. tcl run.tcl]
source [file join $here .. tcl measure.tcl]
source [file join $here response.tcl]

# Search the code at 1.2 V and 27 C on this corner's process
set found [measure::search_code [list response::f0 [run::header 1.2 27]] 1.0e6]
set code [dict get $found code]
puts "powerup: code $code"

# Find the filter's own f0 at the corner
set header [run::header]
set f0 [dict get [response::sweep $code $header own] f0]
set period [expr {1.0 / $f0}]
set step [expr {$period / 50.0}]
set folder [run::setting dir]

# Run one supply ramp of 100 us from 0 V with every node at 0 V, so the 1 nF block starts discharged
proc ramp {name pd stop} {
    global header code f0 step folder
    set data [file join $folder $name.dat]
    file delete $data
    set testbench [string map [list "vsupply vdd 0 {vdd}" "vsupply vdd 0 pwl(0 0 100u {vdd})" [run::nodeset] ""] [run::testbench $code]]
    set text "$header\n[run::cells]\n$testbench
itone 0 iin dc 0 sin(0 100n $f0)
vpd pd_drive 0 $pd
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran $step $stop 0 $step uic
wrdata $data v(out) v(block)
.endc"
    run::ngspice $name $text
    set table [measure::read $data]
    return [list [measure::column $table time] [measure::column $table v(out)] [measure::column $table v(block)]]
}

# Time the tone from a start until it stays within 1 dB of its amplitude over the last ten periods
proc settle {times output start} {
    global f0 period
    set end [lindex $times end]
    set final [measure::tone $times $output $f0 [expr {$end - 10 * $period}] $end]
    if {[catch {measure::settle_time $times $output $f0 $start $final 1.0} settled]} {
        puts stderr "powerup: $settled"
        exit 1
    }
    return $settled
}

# PD high through the ramp, falling 500 us after its end
lassign [ramp wake_supply_up "pwl(0 0 100u {vdd} 600u {vdd} 600.001u 0)" 840u] times output block
set wake [settle $times $output 600.001e-6]
puts [format "block_at_wake_mv = %.4f" [expr {[measure::mean $times $block 599e-6 600e-6] * 1e3}]]
puts [format "wake_supply_up_us = %.4f" [expr {$wake * 1e6}]]

# PD low through the ramp
lassign [ramp start_pd_low 0 340u] times output block
set start [settle $times $output 100e-6]
puts [format "start_pd_low_us = %.4f" [expr {$start * 1e6}]]
