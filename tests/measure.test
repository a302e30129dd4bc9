# Measurement procedure tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set testDir [file dirname [file normalize [info script]]]
source [file join $testDir .. tcl measure.tcl]

# Every file in tests/cases is typed by hand. The signals are built below.
set cases [file join $testDir cases]
set pi 3.14159265358979323846

# Compare a figure with its expected value
proc near {actual expected tolerance {mode relative}} {
    set error [expr {abs($actual - $expected)}]
    if {$mode eq "relative"} {
        set error [expr {$error / abs($expected)}]
    }
    if {$error <= $tolerance} {
        return ok
    }
    return "got $actual, expected $expected within $tolerance ($mode)"
}

# Build a time grid whose steps wander between 0.3 and 1.7 times STEP
proc timeGrid {stop step} {
    set times {}
    set t 0.0
    set n 0
    while {$t < $stop} {
        lappend times $t
        set t [expr {$t + $step * (1.0 + 0.7 * sin(0.37 * $n))}]
        incr n
    }
    lappend times $stop
    return $times
}

# Sample a second-order band-pass on a log grid that misses f0
proc bandpassSweep {f0 q peak perDecade {low 0} {high 1e99}} {
    set freqs {}
    set mags {}
    for {set i 0} {$i <= 2 * $perDecade} {incr i} {
        set f [expr {$f0 * 0.1 * 10.0 ** (($i + 0.37) / double($perDecade))}]
        if {$f < $low || $f > $high} {
            continue
        }
        lappend freqs $f
        lappend mags [expr {$peak / sqrt(1.0 + $q * $q * ($f / $f0 - $f0 / $f) ** 2)}]
    }
    return [list $freqs $mags]
}

proc halfPower {f0 q side} {
    set root [expr {sqrt(1.0 + 4.0 * $q * $q)}]
    return [expr {$f0 * ($root + ($side eq "low" ? -1.0 : 1.0)) / (2.0 * $q)}]
}

# Files

puts "---- read and column"

test read-1.1 {names of an AC file} {
    dict get [measure::read [file join $cases ac_example.txt]] names
} {frequency mag(v(a)) ph(v(a))}

test read-1.2 {values of an AC file} {
    set data [measure::read [file join $cases ac_example.txt]]
    list [near [lindex [measure::column $data frequency] 1] 3.16227766e5 1e-12] \
        [near [lindex [measure::column $data mag(v(a))] 0] 846.733016 1e-12] \
        [near [lindex [measure::column $data ph(v(a))] 1] -1.10451849 1e-12]
} {ok ok ok}

test read-1.3 {transient file with a trailing blank line} {
    set data [measure::read [file join $cases tran_ramp.txt]]
    list [dict get $data names] [llength [lindex [dict get $data columns] 0]]
} {{time v(out) i(vdd)} 5}

test read-2.1 {missing file} -body {
    measure::read [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*no such file*no_such_file.txt}

test read-2.2 {empty file} -body {
    measure::read [file join $cases empty.txt]
} -returnCodes error -match glob -result {*empty.txt is empty}

test read-2.3 {file of blank lines} -body {
    measure::read [file join $cases blank.txt]
} -returnCodes error -match glob -result {*blank.txt is empty}

test read-2.4 {header and no rows} -body {
    measure::read [file join $cases header_only.txt]
} -returnCodes error -match glob -result {*header_only.txt holds 0 data rows*}

test read-2.5 {one row only} -body {
    measure::read [file join $cases one_row.txt]
} -returnCodes error -match glob -result {*one_row.txt holds 1 data rows*}

test read-2.6 {numbers where the names belong} -body {
    measure::read [file join $cases no_header.txt]
} -returnCodes error -match glob -result {*no_header.txt line 1 holds numbers*}

test read-2.7 {a column named twice} -body {
    measure::read [file join $cases duplicate_name.txt]
} -returnCodes error -match glob -result {*duplicate_name.txt names a column twice*}

test read-2.8 {non-numeric field} -body {
    measure::read [file join $cases non_numeric.txt]
} -returnCodes error -match glob -result {*non_numeric.txt line 3, v(out): "2.0000000Oe-01" is not a finite number}

test read-2.9 {short row} -body {
    measure::read [file join $cases short_row.txt]
} -returnCodes error -match glob -result {*short_row.txt line 3 has 2 fields, the header names 3}

test read-2.10 {long row} -body {
    measure::read [file join $cases long_row.txt]
} -returnCodes error -match glob -result {*long_row.txt line 3 has 3 fields, the header names 2}

test read-2.11 {nan} -body {
    measure::read [file join $cases nan.txt]
} -returnCodes error -match glob -result {*nan.txt line 3, v(out): "nan" is not a finite number}

test read-2.12 {inf} -body {
    measure::read [file join $cases inf.txt]
} -returnCodes error -match glob -result {*inf.txt line 3, v(out): "-inf" is not a finite number}

test read-2.13 {time running backwards} -body {
    measure::read [file join $cases unsorted_time.txt]
} -returnCodes error -match glob -result {*unsorted_time.txt line 4: time 1e-*6 does not rise above 2e-*6}

test read-2.14 {repeated time} -body {
    measure::read [file join $cases repeated_time.txt]
} -returnCodes error -match glob -result {*repeated_time.txt line 4: time 1e-*6 does not rise above 1e-*6}

test column-1.1 {column by name} {
    lmap value [measure::column [measure::read [file join $cases tran_ramp.txt]] i(vdd)] {
        format %.3g $value
    }
} {0 -1e-06 -5e-06 -1.2e-05 -1.2e-05}

test column-2.1 {absent column} -body {
    measure::column [measure::read [file join $cases tran_ramp.txt]] v(in)
} -returnCodes error -match glob -result {*no column v(in)*}

test column-2.2 {data that is not from read} -body {
    measure::column {1 2 3} time
} -returnCodes error -match glob -result {*no names and columns*}

test column-2.3 {names and columns that disagree} -body {
    measure::column {names {time v(out)} columns {{0 1}}} v(out)
} -returnCodes error -match glob -result {*2 names for 1 columns*}

# Interpolation

puts "---- interpolate"

test interpolate-1.1 {between samples} {
    set data [measure::read [file join $cases tran_ramp.txt]]
    near [measure::interpolate [measure::column $data time] [measure::column $data v(out)] 3.5e-6] 0.55 1e-12
} ok

test interpolate-1.2 {on the end points} {
    set data [measure::read [file join $cases tran_ramp.txt]]
    set times [measure::column $data time]
    set values [measure::column $data v(out)]
    list [measure::interpolate $times $values 0] [measure::interpolate $times $values 4e-6]
} {0.0 0.5}

test interpolate-2.1 {beyond the data} -body {
    measure::interpolate {0 1 2} {0 1 4} 2.5
} -returnCodes error -match glob -result {*2.5 lies outside*}

test interpolate-2.2 {unsorted scale} -body {
    measure::interpolate {0 2 1} {0 1 4} 0.5
} -returnCodes error -match glob -result {*not sorted*}

test interpolate-2.3 {nan in the values} -body {
    measure::interpolate {0 1 2} {0 NaN 4} 0.5
} -returnCodes error -match glob -result {*"NaN" is not a finite number}

test interpolate-2.4 {lists of unequal length} -body {
    measure::interpolate {0 1 2} {0 1} 0.5
} -returnCodes error -match glob -result {*3 scale points but 2 values}

test interpolate-2.5 {non-numeric x} -body {
    measure::interpolate {0 1 2} {0 1 4} 1u
} -returnCodes error -match glob -result {*"1u" is not a finite number}

# Windows

puts "---- slice and mean"

test slice-1.1 {window with interpolated ends} {
    set data [measure::read [file join $cases tran_ramp.txt]]
    set part [measure::slice [measure::column $data time] [measure::column $data v(out)] 0.5e-6 3.5e-6]
    lassign $part times values
    list [llength $part] [lmap t $times {format %.3g $t}] [lmap v $values {format %.3g $v}]
} {2 {5e-07 1e-06 1.5e-06 3e-06 3.5e-06} {0.1 0.2 0.3 0.6 0.55}}

test mean-1.1 {time-weighted mean on uneven steps} {
    set data [measure::read [file join $cases tran_ramp.txt]]
    near [measure::mean [measure::column $data time] [measure::column $data v(out)] 0 4e-6] \
        [expr {(0.1e-6 + 0.125e-6 + 0.675e-6 + 0.55e-6) / 4e-6}] 1e-12
} ok

test mean-2.1 {window past the data} -body {
    measure::mean {0 1 2} {0 1 4} 1 3
} -returnCodes error -match glob -result {measure::mean: window*lies outside the data*}

# Band-pass response

puts "---- bandpass"

test bandpass-1.1 {Q 3.1 at 1 MHz, 20 points a decade} {
    set result [measure::bandpass {*}[bandpassSweep 1e6 3.1 1e5 20]]
    list [near [dict get $result f0] 1e6 0.003] \
        [near [dict get $result q] 3.1 0.02] \
        [near [expr {20 * log10([dict get $result peak])}] 100.0 0.1 absolute]
} {ok ok ok}

test bandpass-1.2 {Q 3.1 half-power edges} {
    set result [measure::bandpass {*}[bandpassSweep 1e6 3.1 1e5 20]]
    list [near [dict get $result flo] [halfPower 1e6 3.1 low] 0.01] \
        [near [dict get $result fhi] [halfPower 1e6 3.1 high] 0.01]
} {ok ok}

test bandpass-1.3 {Q 1.55 at 1 MHz} {
    set result [measure::bandpass {*}[bandpassSweep 1e6 1.55 1e5 20]]
    list [near [dict get $result f0] 1e6 0.003] \
        [near [dict get $result q] 1.55 0.02] \
        [near [expr {20 * log10([dict get $result peak])}] 100.0 0.1 absolute] \
        [near [dict get $result flo] [halfPower 1e6 1.55 low] 0.01] \
        [near [dict get $result fhi] [halfPower 1e6 1.55 high] 0.01]
} {ok ok ok ok ok}

test bandpass-1.4 {off-centre filter on a dense sweep} {
    set result [measure::bandpass {*}[bandpassSweep 0.83e6 2.4 2.5e4 50]]
    list [near [dict get $result f0] 0.83e6 0.003] \
        [near [dict get $result q] 2.4 0.02] \
        [near [expr {20 * log10([dict get $result peak])}] [expr {20 * log10(2.5e4)}] 0.1 absolute]
} {ok ok ok}

test bandpass-2.1 {sweep stops below the upper edge} -body {
    measure::bandpass {*}[bandpassSweep 1e6 3.1 1e5 20 0 1.2e6]
} -returnCodes error -match glob -result {*no -3 dB point on the upper side*}

test bandpass-2.2 {sweep starts above the lower edge} -body {
    measure::bandpass {*}[bandpassSweep 1e6 3.1 1e5 20 0.9e6]
} -returnCodes error -match glob -result {*no -3 dB point on the lower side*}

test bandpass-2.3 {peak at the end of the sweep} -body {
    measure::bandpass {*}[bandpassSweep 1e6 3.1 1e5 20 0 0.95e6]
} -returnCodes error -match glob -result {*peak lies at the edge*}

test bandpass-2.4 {unsorted frequencies} -body {
    lassign [bandpassSweep 1e6 3.1 1e5 20] freqs mags
    measure::bandpass [lreplace $freqs 5 6 [lindex $freqs 6] [lindex $freqs 5]] $mags
} -returnCodes error -match glob -result {*not sorted at entry 6*}

test bandpass-2.5 {nan magnitude} -body {
    lassign [bandpassSweep 1e6 3.1 1e5 20] freqs mags
    measure::bandpass $freqs [lreplace $mags 10 10 nan]
} -returnCodes error -match glob -result {*entry 10: "nan" is not a finite number}

test bandpass-2.6 {zero magnitude} -body {
    lassign [bandpassSweep 1e6 3.1 1e5 20] freqs mags
    measure::bandpass $freqs [lreplace $mags 3 3 0.0]
} -returnCodes error -match glob -result {*magnitude 0.0 at * Hz is not positive}

test bandpass-2.7 {too short} -body {
    measure::bandpass {1e5 1e6} {1 2}
} -returnCodes error -match glob -result {*2 points, need at least 3}

test bandpass-2.8 {empty} -body {
    measure::bandpass {} {}
} -returnCodes error -match glob -result {*no data}

# Tones

puts "---- tone"

set toneTimes [timeGrid 10e-6 1e-8]
set toneValues [lmap t $toneTimes {
    expr {0.6 + 0.0123 * cos(2 * $pi * 1e6 * $t + 0.4)}
}]
set distortedValues [lmap t $toneTimes {
    expr {0.6 + 0.0123 * cos(2 * $pi * 1e6 * $t + 0.4) + 0.004 * sin(4 * $pi * 1e6 * $t)
          + 0.002 * sin(2 * $pi * 0.25e6 * $t)}
}]

test tone-1.1 {amplitude over three periods, non-uniform steps} {
    near [measure::tone $toneTimes $toneValues 1e6 2e-6 5e-6] 0.0123 1e-4
} ok

test tone-1.2 {window of a fraction of periods} {
    near [measure::tone $toneTimes $toneValues 1e6 2.13e-6 4.47e-6] 0.0123 1e-4
} ok

test tone-1.3 {harmonic and slower tone rejected over whole periods} {
    near [measure::tone $toneTimes $distortedValues 1e6 1e-6 9e-6] 0.0123 1e-3
} ok

test tone-1.4 {second harmonic read on its own} {
    near [measure::tone $toneTimes $distortedValues 2e6 1e-6 9e-6] 0.004 1e-3
} ok

test tone-2.1 {window shorter than a period} -body {
    measure::tone $toneTimes $toneValues 1e6 2e-6 2.9e-6
} -returnCodes error -match glob -result {*shorter than one period*}

test tone-2.2 {fewer than 20 samples} -body {
    set times [timeGrid 10e-6 1e-7]
    measure::tone $times [lmap t $times {expr {sin(2 * $pi * 1e6 * $t)}}] 1e6 2e-6 3.1e-6
} -returnCodes error -match glob -result {*samples in*need at least 20}

test tone-2.3 {window past the data} -body {
    measure::tone $toneTimes $toneValues 1e6 8e-6 11e-6
} -returnCodes error -match glob -result {*lies outside the data*}

test tone-2.4 {unsorted time} -body {
    measure::tone [lreplace $toneTimes 100 101 [lindex $toneTimes 101] [lindex $toneTimes 100]] \
        $toneValues 1e6 2e-6 5e-6
} -returnCodes error -match glob -result {*not sorted*}

test tone-2.5 {inf in the values} -body {
    measure::tone $toneTimes [lreplace $toneValues 300 300 Inf] 1e6 2e-6 5e-6
} -returnCodes error -match glob -result {*"Inf" is not a finite number}

test tone-2.6 {zero frequency} -body {
    measure::tone $toneTimes $toneValues 0 2e-6 5e-6
} -returnCodes error -match glob -result {*frequency must be positive*}

# Wake-up

puts "---- settle_time"

# A 10 mV tone at 1 MHz switches on at 2 us and grows as 1 - exp(-t/tau)
# with tau = 4 us. From the closed form of this signal, the envelope is within
# 1 dB from 2.219 tau (8.88 us). A one-period window reads the mean of the
# envelope, which is within 1 dB for windows from 8.39 us, so the half-period
# steps give 8.5 us.
set wakeTimes [timeGrid 20e-6 1e-8]
set wakeValues [lmap t $wakeTimes {
    expr {$t < 2e-6 ? 0.5 : 0.5 + 0.01 * (1 - exp(-($t - 2e-6) / 4e-6)) * sin(2 * $pi * 1e6 * $t)}
}]

# Halve the tone from 12 to 13 us. Windows that overlap the dip by half a
# period or more read 3 dB or more low, so the first good window starts at 13 us.
set dipValues [lmap t $wakeTimes {
    expr {$t < 2e-6 ? 0.5 : 0.5 + 0.01 * (($t >= 12e-6 && $t < 13e-6) ? 0.5 : 1.0)
          * (1 - exp(-($t - 2e-6) / 4e-6)) * sin(2 * $pi * 1e6 * $t)}
}]

test settle_time-1.1 {growing tone, 1 dB} {
    near [measure::settle_time $wakeTimes $wakeValues 1e6 2e-6 0.01 1.0] 8.5e-6 1e-9
} ok

test settle_time-1.2 {a dip after settling restarts the count} {
    near [measure::settle_time $wakeTimes $dipValues 1e6 2e-6 0.01 1.0] 11e-6 1e-9
} ok

test settle_time-2.1 {never within the tolerance} -body {
    measure::settle_time $wakeTimes $wakeValues 1e6 2e-6 0.02 1.0
} -returnCodes error -match glob -result {*not within 1.0 dB*by the end of the data}

test settle_time-2.2 {start past the data} -body {
    measure::settle_time $wakeTimes $wakeValues 1e6 19.5e-6 0.01 1.0
} -returnCodes error -match glob -result {*no whole period from*}

test settle_time-2.3 {non-numeric final amplitude} -body {
    measure::settle_time $wakeTimes $wakeValues 1e6 2e-6 10m 1.0
} -returnCodes error -match glob -result {*final amplitude: "10m" is not a finite number}

test settle_time-2.4 {short value list} -body {
    measure::settle_time $wakeTimes [lrange $wakeValues 1 end] 1e6 2e-6 0.01 1.0
} -returnCodes error -match glob -result {*scale points but*values}

# Distortion

puts "---- thd"

# Harmonics of 2 % and 1 % give 10 log10(0.02^2 + 0.01^2) = -33.01 dBc
set thdTimes [timeGrid 10e-6 5e-9]
set thdValues [lmap t $thdTimes {
    expr {0.4 + 0.05 * sin(2 * $pi * 1e6 * $t) + 0.001 * sin(4 * $pi * 1e6 * $t + 0.7)
          + 0.0005 * sin(6 * $pi * 1e6 * $t + 1.9)}
}]

test thd-1.1 {second and third harmonic} {
    near [measure::thd $thdTimes $thdValues 1e6 1.3e-6 5 3] -33.01 0.05 absolute
} ok

test thd-1.2 {second harmonic only} {
    near [measure::thd $thdTimes $thdValues 1e6 1.3e-6 5 2] -33.98 0.05 absolute
} ok

test thd-1.3 {more harmonics than present} {
    near [measure::thd $thdTimes $thdValues 1e6 2e-6 4 7] -33.01 0.05 absolute
} ok

test thd-1.4 {pure tone} {
    set values [lmap t $thdTimes {expr {0.05 * sin(2 * $pi * 1e6 * $t)}}]
    expr {[measure::thd $thdTimes $values 1e6 1.3e-6 5 5] < -70}
} 1

test thd-2.1 {window past the data} -body {
    measure::thd $thdTimes $thdValues 1e6 6e-6 5 3
} -returnCodes error -match glob -result {*lies outside the data*}

test thd-2.2 {samples too sparse for the harmonics} -body {
    set times [timeGrid 10e-6 2e-7]
    measure::thd $times [lmap t $times {expr {sin(2 * $pi * 1e6 * $t)}}] 1e6 1e-6 5 5
} -returnCodes error -match glob -result {*need at least 51 for harmonic 5}

test thd-2.3 {fractional cycles} -body {
    measure::thd $thdTimes $thdValues 1e6 1e-6 2.5 3
} -returnCodes error -match glob -result {*cycles must be a positive integer*}

test thd-2.4 {harmonics below 2} -body {
    measure::thd $thdTimes $thdValues 1e6 1e-6 5 1
} -returnCodes error -match glob -result {*harmonics must be an integer of 2 or more*}

test thd-2.5 {silent signal} -body {
    measure::thd $thdTimes [lmap t $thdTimes {expr {0.4}}] 1e6 1e-6 5 3
} -returnCodes error -match glob -result {*no fundamental*}

test thd-2.6 {unsorted time} -body {
    measure::thd [lreverse $thdTimes] $thdValues 1e6 1e-6 5 3
} -returnCodes error -match glob -result {*not sorted*}

# Step response

puts "---- ring_db"

# The step at 2 us leaves a 1 MHz ring that decays with tau = 2 us. Its
# cosine peaks at whole and half periods, so after a delay of D the late
# excursion is exp(-D/tau) of the first, or -8.686 D/tau dB.
set stepTimes [timeGrid 60e-6 5e-9]
set risingValues [lmap t $stepTimes {
    expr {$t < 2e-6 ? 0.3 : 0.8 - 0.5 * exp(-($t - 2e-6) / 2e-6) * cos(2 * $pi * 1e6 * ($t - 2e-6))}
}]
set fallingValues [lmap t $stepTimes {
    expr {$t < 2e-6 ? 0.8 : 0.3 + 0.5 * exp(-($t - 2e-6) / 2e-6) * cos(2 * $pi * 1e6 * ($t - 2e-6))}
}]

test ring_db-1.1 {rising step, 5 us delay} {
    near [measure::ring_db $stepTimes $risingValues 2e-6 5e-6 5e-6] -21.71 0.05 absolute
} ok

test ring_db-1.2 {falling step, 5 us delay} {
    near [measure::ring_db $stepTimes $fallingValues 2e-6 5e-6 5e-6] -21.71 0.05 absolute
} ok

test ring_db-1.3 {rising step, 2.5 us delay} {
    near [measure::ring_db $stepTimes $risingValues 2e-6 2.5e-6 5e-6] -10.86 0.05 absolute
} ok

test ring_db-2.1 {late window past the data} -body {
    measure::ring_db $stepTimes $risingValues 2e-6 50e-6 10e-6
} -returnCodes error -match glob -result {*ringing: window*lies outside the data*}

test ring_db-2.2 {final window longer than the data} -body {
    measure::ring_db $stepTimes $risingValues 2e-6 5e-6 70e-6
} -returnCodes error -match glob -result {*final value: window*lies outside the data*}

test ring_db-2.3 {no step} -body {
    measure::ring_db $stepTimes [lmap t $stepTimes {expr {0.8}}] 2e-6 5e-6 5e-6
} -returnCodes error -match glob -result {*first excursion is zero}

test ring_db-2.4 {nan in the values} -body {
    measure::ring_db $stepTimes [lreplace $risingValues 50 50 -nan] 2e-6 5e-6 5e-6
} -returnCodes error -match glob -result {*"-nan" is not a finite number}

# Bias start-up

puts "---- start_time"

# A 2 uA current starts at 1 us with tau = 1 us, so it reaches 90 % at
# tau ln 10 = 2.303 us after the start. The falling case is the same current
# with the sign ngspice gives a supply current.
set startTimes [timeGrid 20e-6 1e-8]
set risingCurrent [lmap t $startTimes {
    expr {$t < 1e-6 ? 0.0 : 2e-6 * (1 - exp(-($t - 1e-6) / 1e-6))}
}]
set fallingCurrent [lmap value $risingCurrent {expr {-$value}}]

test start_time-1.1 {rising current} {
    near [measure::start_time $startTimes $risingCurrent 1e-6 0.9] 2.3026e-6 2e-3
} ok

test start_time-1.2 {falling current} {
    near [measure::start_time $startTimes $fallingCurrent 1e-6 0.9] 2.3026e-6 2e-3
} ok

test start_time-1.3 {half way} {
    near [measure::start_time $startTimes $risingCurrent 1e-6 0.5] [expr {1e-6 * log(2)}] 2e-3
} ok

test start_time-1.4 {a later dip below the threshold counts} {
    set values [lmap t $startTimes value $risingCurrent {
        expr {$t >= 8e-6 && $t < 9e-6 ? 1e-6 : $value}
    }]
    near [measure::start_time $startTimes $values 1e-6 0.9] 8e-6 3e-8 absolute
} ok

test start_time-1.5 {already there at the start} {
    measure::start_time $startTimes $risingCurrent 15e-6 0.9
} 0.0

test start_time-1.6 {supply current from a hand-typed file} {
    set data [measure::read [file join $cases tran_ramp.txt]]
    near [measure::start_time [measure::column $data time] [measure::column $data i(vdd)] 0 0.9] \
        [expr {1.5e-6 + 1.5e-6 * 5.8 / 7.0}] 1e-9
} ok

test start_time-2.1 {drops away at the end} -body {
    measure::start_time $startTimes [lreplace $risingCurrent end end 0.0] 1e-6 0.9
} -returnCodes error -match glob -result {*does not reach 0.9 of its final*}

test start_time-2.2 {flat signal} -body {
    measure::start_time $startTimes [lmap t $startTimes {expr {1e-6}}] 1e-6 0.9
} -returnCodes error -match glob -result {*final value equals the value at*}

test start_time-2.3 {start past the data} -body {
    measure::start_time $startTimes $risingCurrent 25e-6 0.9
} -returnCodes error -match glob -result {*start 2.5e-*5 lies outside the data*}

test start_time-2.4 {fraction above 1} -body {
    measure::start_time $startTimes $risingCurrent 1e-6 1.5
} -returnCodes error -match glob -result {*fraction 1.5 is above 1}

test start_time-2.5 {empty lists} -body {
    measure::start_time {} {} 1e-6 0.9
} -returnCodes error -match glob -result {*no data}

# Dwell after supply-up

puts "---- dwell"

# A block charges from 0 V toward 0.25 V with tau = 2 ms after a start at 0.1 ms, so it
# comes within 10 mV at 0.1 ms + 2 ms ln 25 = 6.538 ms. The falling case starts at 0.5 V.
set dwellTimes [timeGrid 20e-3 2e-5]
set charging [lmap t $dwellTimes {
    expr {$t < 1e-4 ? 0.0 : 0.25 * (1 - exp(-($t - 1e-4) / 2e-3))}
}]
set discharging [lmap t $dwellTimes {
    expr {$t < 1e-4 ? 0.5 : 0.25 + 0.25 * exp(-($t - 1e-4) / 2e-3)}
}]

test dwell-1.1 {charging block} {
    near [measure::dwell $dwellTimes $charging 0 0.25 0.01] [expr {1e-4 + 2e-3 * log(25)}] 2e-3
} ok

test dwell-1.2 {discharging block, from the same start} {
    near [measure::dwell $dwellTimes $discharging 0 0.25 0.01] [expr {1e-4 + 2e-3 * log(25)}] 2e-3
} ok

test dwell-1.3 {counted from a later start} {
    near [measure::dwell $dwellTimes $charging 1e-3 0.25 0.01] [expr {1e-4 + 2e-3 * log(25) - 1e-3}] 2e-3
} ok

test dwell-1.4 {a later excursion restarts the count} {
    set values [lmap t $dwellTimes value $charging {expr {$t >= 12e-3 && $t < 13e-3 ? 0.2 : $value}}]
    near [measure::dwell $dwellTimes $values 0 0.25 0.01] 13e-3 3e-5 absolute
} ok

test dwell-1.5 {inside the band from the start} {
    measure::dwell $dwellTimes $charging 15e-3 0.25 0.01
} 0.0

test dwell-2.1 {never reaches the level} -body {
    measure::dwell $dwellTimes $charging 0 0.3 0.01
} -returnCodes error -match glob -result {*not within 0.01 of 0.3}

test dwell-2.2 {start past the data} -body {
    measure::dwell $dwellTimes $charging 25e-3 0.25 0.01
} -returnCodes error -match glob -result {*lies outside the data*}

test dwell-2.3 {zero tolerance} -body {
    measure::dwell $dwellTimes $charging 0 0.25 0
} -returnCodes error -match glob -result {*tolerance must be positive*}

test dwell-2.4 {garbled level} -body {
    measure::dwell $dwellTimes $charging 0 0.25V 0.01
} -returnCodes error -match glob -result {*"0.25V" is not a finite number}

test dwell-2.5 {lists of unequal length} -body {
    measure::dwell $dwellTimes [lrange $charging 1 end] 0 0.25 0.01
} -returnCodes error -match glob -result {*scale points but*}

# Trim search

puts "---- search_code"

# f0 follows the mirror current (11 + code) to the power 0.6, 1 MHz at code 6
set trimTable [lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
    expr {1e6 * ((11.0 + $code) / 17.0) ** 0.6}
}]

proc trimCall {table code} {
    incr ::trimCalls
    return [lindex $table $code]
}

proc trimFail {code} {
    error "ngspice stopped"
}

proc search {table target} {
    set ::trimCalls 0
    set result [measure::search_code [list trimCall $table] $target]
    if {[dict get $result calls] != $::trimCalls || $::trimCalls > 7} {
        return "calls [dict get $result calls], counted $::trimCalls"
    }
    return [list [dict get $result code] [dict get $result f0]]
}

test search_code-1.1 {target hit exactly} {
    search $trimTable [lindex $trimTable 9]
} [list 9 [lindex $trimTable 9]]

test search_code-1.2 {target nearer the upper code} {
    set low [lindex $trimTable 3]
    set high [lindex $trimTable 4]
    lindex [search $trimTable [expr {$low + 0.7 * ($high - $low)}]] 0
} 4

test search_code-1.3 {target nearer the lower code} {
    set low [lindex $trimTable 3]
    set high [lindex $trimTable 4]
    lindex [search $trimTable [expr {$low + 0.3 * ($high - $low)}]] 0
} 3

test search_code-1.4 {target below code 0} {
    search $trimTable 0.5e6
} [list 0 [lindex $trimTable 0]]

test search_code-1.5 {target above code 15} {
    search $trimTable 2e6
} [list 15 [lindex $trimTable 15]]

test search_code-1.6 {nominal code} {
    lindex [search $trimTable 1e6] 0
} 6

test search_code-2.1 {f0 falling with the code} -body {
    search [lreverse $trimTable] 1e6
} -returnCodes error -match glob -result {*f0 falls from*}

test search_code-2.2 {script that fails} -body {
    measure::search_code trimFail 1e6
} -returnCodes error -match glob -result {*script failed at code 7: ngspice stopped}

test search_code-2.3 {script that returns no number} -body {
    measure::search_code {trimCall {a b c d e f g h i j k l m n o p}} 1e6
} -returnCodes error -match glob -result {*f0 at code 7: "h" is not a finite number}

test search_code-2.4 {non-numeric target} -body {
    measure::search_code [list trimCall $trimTable] 1MHz
} -returnCodes error -match glob -result {*target: "1MHz" is not a finite number}

# Worst case

puts "---- worst"

test worst-1.1 {min and max} {
    list [measure::worst {3.1 -2.5 7.0 0.4} min] [measure::worst {3.1 -2.5 7.0 0.4} max]
} {{value -2.5 index 1} {value 7.0 index 2}}

test worst-1.2 {min and max in reverse order} {
    list [measure::worst {0.4 7.0 -2.5 3.1} min] [measure::worst {0.4 7.0 -2.5 3.1} max]
} {{value -2.5 index 2} {value 7.0 index 1}}

test worst-1.3 {ties take the first} {
    list [measure::worst {2 1 5 1 5} min] [measure::worst {2 1 5 1 5} max]
} {{value 1.0 index 1} {value 5.0 index 2}}

test worst-2.1 {no values} -body {
    measure::worst {} min
} -returnCodes error -match glob -result {*no values}

test worst-2.2 {nan among the values} -body {
    measure::worst {1 nan 3} max
} -returnCodes error -match glob -result {*entry 1: "nan" is not a finite number}

test worst-2.3 {unknown sense} -body {
    measure::worst {1 2 3} median
} -returnCodes error -match glob -result {*sense must be min or max*}

# Falling edges of a logic node

puts "---- falls"

# A square wave of period 10 us between 0 and 1.2 V, high for its first half,
# sampled every 0.5 us with straight edges between samples
set squareTimes {}
for {set n 0} {$n <= 80} {incr n} {
    lappend squareTimes [expr {$n * 0.5e-6}]
}
set squareValues [lmap t $squareTimes {
    expr {fmod($t + 1e-12, 10e-6) < 5e-6 ? 1.2 : 0.0}
}]

test falls-1.1 {four falling edges, each half way along its sloping sample} {
    lmap edge [measure::falls $squareTimes $squareValues 0 0.6] {format %.3e $edge}
} {4.750e-06 1.475e-05 2.475e-05 3.475e-05}

test falls-1.2 {edges before the start are left out} {
    llength [measure::falls $squareTimes $squareValues 20e-6 0.6]
} 2

test falls-1.3 {a value that stays high has no edge} {
    measure::falls {0 1 2 3} {1.2 1.2 1.1 1.2} 0 0.6
} {}

test falls-1.4 {a start on the low side counts no edge there} {
    measure::falls {0 1 2 3} {0 0 1.2 0} 0.5 0.6
} {2.5}

test falls-2.1 {start outside the data} -body {
    measure::falls {0 1 2 3} {0 1 0 1} 5 0.5
} -returnCodes error -match glob -result {*start 5* lies outside the data*}

test falls-2.2 {nan among the values} -body {
    measure::falls {0 1 2 3} {0 nan 0 1} 0 0.5
} -returnCodes error -match glob -result {*"nan" is not a finite number}

cleanupTests
