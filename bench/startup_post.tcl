# Start-up time of the bias, from the drop across its resistor

source [file join [file dirname [info script]] .. tcl measure.tcl]
set table [measure::read [file join $env(SIGNOFF_DIR) startup.dat]]
set times [measure::column $table time]
set current [measure::column $table bias_mv]

# Time each event to 90 % of its settled current
proc started {times current from to} {
    set part [measure::slice $times $current $from $to]
    set settled [measure::mean {*}$part [expr {$to - 0.05 * ($to - $from)}] $to]
    # The running bias drops about 35 to 60 mV across its resistor, so a few mV means it never started
    if {$settled < 5.0} {
        puts [format "startup: %.2f mV across the bias resistor after %.1f us, so the bias never started; the window is printed" $settled [expr {$from * 1e6}]]
        return [expr {$to - $from}]
    }
    # Count an event that already stands above 90 % of its settled current, with an overshoot, as started
    if {[measure::interpolate {*}$part $from] >= 0.9 * $settled} {
        return 0.0
    }
    return [measure::start_time {*}$part $from 0.9]
}
set ramp [started $times $current 100e-6 150e-6]
set wake [started $times $current 250.001e-6 300e-6]
puts [format "startup: ramp %.3f us, wake %.3f us" [expr {$ramp * 1e6}] [expr {$wake * 1e6}]]
puts [format "start_us = %.4f" [expr {max($ramp, $wake) * 1e6}]]
