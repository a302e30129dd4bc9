# Buglif measurement procedures

namespace eval measure {
    variable decimal {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable largest 1.7976931348623157e308
    variable pi 3.14159265358979323846
}

# Input checks

# Accept only finite decimal numbers. The pattern rejects nan, inf and hex,
# and scan avoids expr reading a leading zero as octal.
proc measure::number {value what} {
    variable decimal
    variable largest
    if {![regexp $decimal $value]} {
        error "$what: \"$value\" is not a finite number"
    }
    set number [scan $value %g]
    if {abs($number) > $largest} {
        error "$what: \"$value\" is not a finite number"
    }
    return $number
}

proc measure::numbers {values what} {
    set result {}
    set index 0
    foreach value $values {
        lappend result [number $value "$what, entry $index"]
        incr index
    }
    return $result
}

proc measure::positive {value what} {
    set number [number $value $what]
    if {$number <= 0} {
        error "$what must be positive, got $value"
    }
    return $number
}

# Check a scale and its values, and return both as doubles
proc measure::series {xs ys what {minimum 2}} {
    if {[llength $xs] == 0 || [llength $ys] == 0} {
        error "$what: no data"
    }
    if {[llength $xs] != [llength $ys]} {
        error "$what: [llength $xs] scale points but [llength $ys] values"
    }
    if {[llength $xs] < $minimum} {
        error "$what: [llength $xs] points, need at least $minimum"
    }
    set xs [numbers $xs "$what scale"]
    set ys [numbers $ys "$what values"]
    set previous [lindex $xs 0]
    set index 1
    foreach x [lrange $xs 1 end] {
        if {$x <= $previous} {
            error "$what: scale not sorted at entry $index ($x after $previous)"
        }
        set previous $x
        incr index
    }
    return [list $xs $ys]
}

proc measure::inside {xs from to what} {
    set first [lindex $xs 0]
    set last [lindex $xs end]
    if {$from >= $to} {
        error "$what: empty window \[$from, $to\]"
    }
    if {$from < $first || $to > $last} {
        error "$what: window \[$from, $to\] lies outside the data \[$first, $last\]"
    }
}

# Helpers on checked data

proc measure::scale {values} {
    set largest 0.0
    foreach v $values {
        set largest [expr {max($largest, abs($v))}]
    }
    return $largest
}

# Return i with xs(i) <= x <= xs(i+1), for x inside the scale
proc measure::locate {xs x} {
    set low 0
    set high [expr {[llength $xs] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc measure::at {xs ys x} {
    set i [locate $xs $x]
    set x0 [lindex $xs $i]
    set x1 [lindex $xs $i+1]
    set y0 [lindex $ys $i]
    set y1 [lindex $ys $i+1]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Cut [from, to] out of the data, with interpolated end points. Returns the
# times, the values and the count of real samples in the window.
proc measure::cut {xs ys from to} {
    inside $xs $from $to measure::slice
    set times [list $from]
    set values [list [at $xs $ys $from]]
    set count 0
    set i [locate $xs $from]
    set n [llength $xs]
    while {$i < $n && [lindex $xs $i] <= $to} {
        set x [lindex $xs $i]
        if {$x >= $from} {
            incr count
            if {$x > $from && $x < $to} {
                lappend times $x
                lappend values [lindex $ys $i]
            }
        }
        incr i
    }
    lappend times $to
    lappend values [at $xs $ys $to]
    return [list $times $values $count]
}

proc measure::slice {xs ys from to} {
    return [lrange [cut $xs $ys $from $to] 0 1]
}

# Trapezoid weights of a sampled window
proc measure::weights {times} {
    set n [llength $times]
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        set left [expr {$i > 0 ? [lindex $times $i] - [lindex $times $i-1] : 0.0}]
        set right [expr {$i < $n - 1 ? [lindex $times $i+1] - [lindex $times $i] : 0.0}]
        lappend result [expr {($left + $right) / 2.0}]
    }
    return $result
}

proc measure::mean {xs ys from to} {
    inside $xs $from $to measure::mean
    lassign [slice $xs $ys $from $to] times values
    set sum 0.0
    foreach weight [weights $times] value $values {
        set sum [expr {$sum + $weight * $value}]
    }
    return [expr {$sum / ($to - $from)}]
}

# Files and columns

proc measure::read {file} {
    if {![file exists $file]} {
        error "measure::read: no such file $file"
    }
    if {![file isfile $file] || ![file readable $file]} {
        error "measure::read: cannot read $file"
    }
    set channel [open $file r]
    set text [::read $channel]
    close $channel

    # Take the names from the first non-blank line
    set lines [split $text \n]
    set lineNumber 0
    set names {}
    foreach line $lines {
        incr lineNumber
        set names [regexp -all -inline {\S+} $line]
        if {[llength $names] > 0} {
            break
        }
    }
    if {[llength $names] == 0} {
        error "measure::read: $file is empty"
    }
    foreach name $names {
        if {[string is double -strict $name]} {
            error "measure::read: $file line $lineNumber holds numbers, not column names"
        }
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "measure::read: $file names a column twice ($names)"
    }

    # Read the rows
    set width [llength $names]
    set rows {}
    foreach line [lrange $lines $lineNumber end] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != $width} {
            error "measure::read: $file line $lineNumber has [llength $fields] fields, the header names $width"
        }
        set row {}
        foreach field $fields name $names {
            lappend row [number $field "measure::read: $file line $lineNumber, $name"]
        }
        if {[llength $rows] > 0} {
            set previous [lindex $rows end 0]
            if {[lindex $row 0] <= $previous} {
                error "measure::read: $file line $lineNumber: [lindex $names 0] [lindex $row 0] does not rise above $previous"
            }
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "measure::read: $file holds [llength $rows] data rows, need at least 2"
    }

    # Transpose into columns
    set columns {}
    for {set j 0} {$j < $width} {incr j} {
        set column {}
        foreach row $rows {
            lappend column [lindex $row $j]
        }
        lappend columns $column
    }
    return [dict create names $names columns $columns]
}

proc measure::column {data name} {
    if {[catch {dict get $data names} names] || [catch {dict get $data columns} columns]} {
        error "measure::column: data holds no names and columns"
    }
    if {[llength $names] != [llength $columns]} {
        error "measure::column: [llength $names] names for [llength $columns] columns"
    }
    set index [lsearch -exact $names $name]
    if {$index < 0} {
        error "measure::column: no column $name (the data holds $names)"
    }
    return [lindex $columns $index]
}

proc measure::interpolate {xs ys x} {
    lassign [series $xs $ys measure::interpolate] xs ys
    set x [number $x "measure::interpolate: x"]
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "measure::interpolate: $x lies outside \[[lindex $xs 0], [lindex $xs end]\]"
    }
    return [at $xs $ys $x]
}

# Band-pass response

proc measure::bandpass {freqs mags} {
    lassign [series $freqs $mags measure::bandpass 3] freqs mags
    if {[lindex $freqs 0] <= 0} {
        error "measure::bandpass: frequency [lindex $freqs 0] is not positive"
    }

    # Convert to log frequency and dB
    set xs {}
    set dbs {}
    foreach f $freqs m $mags {
        if {$m <= 0} {
            error "measure::bandpass: magnitude $m at $f Hz is not positive"
        }
        lappend xs [expr {log10($f)}]
        lappend dbs [expr {20.0 * log10($m)}]
    }

    # Find the highest point
    set top 0
    for {set i 1} {$i < [llength $dbs]} {incr i} {
        if {[lindex $dbs $i] > [lindex $dbs $top]} {
            set top $i
        }
    }
    if {$top == 0 || $top == [llength $dbs] - 1} {
        error "measure::bandpass: the peak lies at the edge of the sweep ([lindex $freqs $top] Hz)"
    }

    # Fit a parabola through the peak and its neighbours. It is fitted to
    # 1/|H|^2 rather than dB, because for a second-order band-pass it is
    # 1 + Q^2 (f/f0 - f0/f)^2, nearly quadratic in log f. A fit in dB is biased
    # when the peak falls between sweep points.
    set x0 [lindex $xs $top]
    set y0 [expr {10.0 ** (-[lindex $dbs $top] / 10.0)}]
    set d1 [expr {[lindex $xs $top-1] - $x0}]
    set d2 [expr {[lindex $xs $top+1] - $x0}]
    set s1 [expr {(10.0 ** (-[lindex $dbs $top-1] / 10.0) - $y0) / $d1}]
    set s2 [expr {(10.0 ** (-[lindex $dbs $top+1] / 10.0) - $y0) / $d2}]
    set curve [expr {($s1 - $s2) / ($d1 - $d2)}]
    set slope [expr {$s1 - $curve * $d1}]
    if {$curve > 0} {
        set xPeak [expr {$x0 - $slope / (2.0 * $curve)}]
        set yPeak [expr {$y0 - $slope * $slope / (4.0 * $curve)}]
    } else {
        set xPeak $x0
        set yPeak $y0
    }
    set peakDb [expr {-10.0 * log10($yPeak)}]

    # Walk out from the peak to the half-power points
    set level [expr {$peakDb - 10.0 * log10(2.0)}]
    if {[lindex $dbs $top] <= $level} {
        error "measure::bandpass: the sweep is too coarse around the peak at [lindex $freqs $top] Hz"
    }
    set edges {}
    foreach {direction side} {-1 lower 1 upper} {
        set i [expr {$top + $direction}]
        while {$i >= 0 && $i < [llength $dbs] && [lindex $dbs $i] > $level} {
            incr i $direction
        }
        if {$i < 0 || $i >= [llength $dbs]} {
            error "measure::bandpass: no -3 dB point on the $side side of the peak"
        }
        set inner [expr {$i - $direction}]
        set xa [lindex $xs $i]
        set ya [lindex $dbs $i]
        set xb [lindex $xs $inner]
        set yb [lindex $dbs $inner]
        lappend edges [expr {10.0 ** ($xa + ($level - $ya) * ($xb - $xa) / ($yb - $ya))}]
    }
    lassign $edges low high

    set f0 [expr {10.0 ** $xPeak}]
    return [dict create \
        f0 $f0 \
        peak [expr {10.0 ** ($peakDb / 20.0)}] \
        flo $low \
        fhi $high \
        q [expr {$f0 / ($high - $low)}]]
}

# Tones

# Fit offset + cos + sin to a window. Each sample is weighted by its share of
# the window, because ngspice crowds its steps near edges and an unweighted
# fit would let harmonics and drift leak into the result there.
proc measure::fit {times values freq} {
    variable pi
    set omega [expr {2.0 * $pi * $freq}]
    set centre [expr {([lindex $times 0] + [lindex $times end]) / 2.0}]
    foreach name {a11 a12 a13 a22 a23 a33 b1 b2 b3} {
        set $name 0.0
    }
    foreach weight [weights $times] t $times v $values {
        set phase [expr {$omega * ($t - $centre)}]
        set c [expr {cos($phase)}]
        set s [expr {sin($phase)}]
        set a11 [expr {$a11 + $weight}]
        set a12 [expr {$a12 + $weight * $c}]
        set a13 [expr {$a13 + $weight * $s}]
        set a22 [expr {$a22 + $weight * $c * $c}]
        set a23 [expr {$a23 + $weight * $c * $s}]
        set a33 [expr {$a33 + $weight * $s * $s}]
        set b1 [expr {$b1 + $weight * $v}]
        set b2 [expr {$b2 + $weight * $v * $c}]
        set b3 [expr {$b3 + $weight * $v * $s}]
    }

    # Solve the normal equations by Cramer's rule
    set det [expr {$a11 * ($a22 * $a33 - $a23 * $a23)
                   - $a12 * ($a12 * $a33 - $a23 * $a13)
                   + $a13 * ($a12 * $a23 - $a22 * $a13)}]
    if {abs($det) <= 1e-12 * $a11 * $a11 * $a11} {
        error "measure::tone: the fit at $freq Hz is singular"
    }
    set cosine [expr {($a11 * ($b2 * $a33 - $a23 * $b3)
                       - $b1 * ($a12 * $a33 - $a23 * $a13)
                       + $a13 * ($a12 * $b3 - $b2 * $a13)) / $det}]
    set sine [expr {($a11 * ($a22 * $b3 - $b2 * $a23)
                     - $a12 * ($a12 * $b3 - $b2 * $a13)
                     + $b1 * ($a12 * $a23 - $a22 * $a13)) / $det}]
    return [expr {hypot($cosine, $sine)}]
}

proc measure::amplitude {times values freq from to} {
    set period [expr {1.0 / $freq}]
    if {$to - $from < $period * (1.0 - 1e-9)} {
        error "measure::tone: window \[$from, $to\] is shorter than one period of $freq Hz"
    }
    inside $times $from $to measure::tone
    lassign [cut $times $values $from $to] windowTimes windowValues count
    if {$count < 20} {
        error "measure::tone: $count samples in \[$from, $to\], need at least 20"
    }
    return [fit $windowTimes $windowValues $freq]
}

proc measure::tone {times values freq from to} {
    lassign [series $times $values measure::tone] times values
    set freq [positive $freq "measure::tone: frequency"]
    set from [number $from "measure::tone: window start"]
    set to [number $to "measure::tone: window end"]
    return [amplitude $times $values $freq $from $to]
}

proc measure::settle_time {times values freq start final tolDb} {
    lassign [series $times $values measure::settle_time] times values
    set freq [positive $freq "measure::settle_time: frequency"]
    set start [number $start "measure::settle_time: start"]
    set final [positive $final "measure::settle_time: final amplitude"]
    set tolDb [positive $tolDb "measure::settle_time: tolerance"]
    set period [expr {1.0 / $freq}]
    set last [lindex $times end]
    if {$start < [lindex $times 0] || $start + $period > $last} {
        error "measure::settle_time: no whole period from $start inside the data \[[lindex $times 0], $last\]"
    }

    # Step one-period windows by half a period and note the last one outside
    set window 0
    set lastOut -1
    set from $start
    while {$from + $period <= $last} {
        set amplitude [amplitude $times $values $freq $from [expr {$from + $period}]]
        if {$amplitude <= 0 || abs(20.0 * log10($amplitude / $final)) > $tolDb} {
            set lastOut $window
        }
        incr window
        set from [expr {$start + $window * $period / 2.0}]
    }
    if {$lastOut == $window - 1} {
        error "measure::settle_time: the tone is not within $tolDb dB of $final by the end of the data"
    }
    return [expr {($lastOut + 1) * $period / 2.0}]
}

proc measure::thd {times values freq start cycles harmonics} {
    variable pi
    lassign [series $times $values measure::thd] times values
    set freq [positive $freq "measure::thd: frequency"]
    set start [number $start "measure::thd: start"]
    if {![regexp {^[0-9]+$} $cycles] || [scan $cycles %d] < 1} {
        error "measure::thd: cycles must be a positive integer, got $cycles"
    }
    if {![regexp {^[0-9]+$} $harmonics] || [scan $harmonics %d] < 2} {
        error "measure::thd: harmonics must be an integer of 2 or more, got $harmonics"
    }
    set cycles [scan $cycles %d]
    set harmonics [scan $harmonics %d]
    set end [expr {$start + $cycles / $freq}]
    inside $times $start $end measure::thd

    # Check that the samples resolve the highest harmonic
    set count [lindex [cut $times $values $start $end] 2]
    set need [expr {2 * $harmonics * $cycles + 1}]
    if {$count < $need} {
        error "measure::thd: $count samples in \[$start, $end\], need at least $need for harmonic $harmonics"
    }

    # Resample uniformly over whole periods
    set perCycle [expr {max(64, 8 * $harmonics, int(ceil(double($count) / $cycles)))}]
    set perCycle [expr {min($perCycle, 1024)}]
    set points [expr {$perCycle * $cycles}]
    set step [expr {($end - $start) / $points}]
    set uniform {}
    set i [locate $times $start]
    for {set n 0} {$n < $points} {incr n} {
        set t [expr {$start + $n * $step}]
        while {[lindex $times $i+1] < $t} {
            incr i
        }
        set t0 [lindex $times $i]
        set t1 [lindex $times $i+1]
        set v0 [lindex $values $i]
        set v1 [lindex $values $i+1]
        lappend uniform [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
    }

    # Take one DFT bin per harmonic
    set powers {}
    for {set k 1} {$k <= $harmonics} {incr k} {
        set increment [expr {2.0 * $pi * $k * $cycles / $points}]
        set re 0.0
        set im 0.0
        set n 0
        foreach v $uniform {
            set re [expr {$re + $v * cos($increment * $n)}]
            set im [expr {$im + $v * sin($increment * $n)}]
            incr n
        }
        lappend powers [expr {$re * $re + $im * $im}]
    }
    set fundamental [lindex $powers 0]
    set distortion 0.0
    foreach power [lrange $powers 1 end] {
        set distortion [expr {$distortion + $power}]
    }
    if {sqrt($fundamental) * 2.0 / $points <= 1e-12 * [scale $uniform]} {
        error "measure::thd: no fundamental at $freq Hz"
    }
    if {$distortion <= 0} {
        error "measure::thd: no harmonic content up to harmonic $harmonics, THD is not finite"
    }
    return [expr {10.0 * log10($distortion / $fundamental)}]
}

# Step and start-up

proc measure::deviation {times values from to final} {
    set windowValues [lindex [slice $times $values $from $to] 1]
    set largest 0.0
    foreach v $windowValues {
        set largest [expr {max($largest, abs($v - $final))}]
    }
    return $largest
}

proc measure::ring_db {times values step delay window} {
    lassign [series $times $values measure::ring_db] times values
    set step [number $step "measure::ring_db: step time"]
    set delay [positive $delay "measure::ring_db: delay"]
    set window [positive $window "measure::ring_db: window"]
    set last [lindex $times end]
    inside $times [expr {$last - $window}] $last "measure::ring_db: final value"
    inside $times $step [expr {$step + $delay + $window}] "measure::ring_db: ringing"

    set final [mean $times $values [expr {$last - $window}] $last]
    set first [deviation $times $values $step [expr {$step + $delay}] $final]
    set late [deviation $times $values [expr {$step + $delay}] [expr {$step + $delay + $window}] $final]

    # Treat excursions at rounding level as zero
    set floor [expr {1e-12 * [scale $values]}]
    if {$first <= $floor} {
        error "measure::ring_db: no step in \[$step, [expr {$step + $delay}]\], the first excursion is zero"
    }
    if {$late <= $floor} {
        error "measure::ring_db: the late excursion is zero, the ratio has no dB value"
    }
    return [expr {20.0 * log10($late / $first)}]
}

proc measure::start_time {times values start fraction} {
    lassign [series $times $values measure::start_time] times values
    set start [number $start "measure::start_time: start"]
    set fraction [positive $fraction "measure::start_time: fraction"]
    if {$fraction > 1} {
        error "measure::start_time: fraction $fraction is above 1"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$start < $first || $start >= $last} {
        error "measure::start_time: start $start lies outside the data \[$first, $last\)"
    }

    # Settle on the last 5 % of the record
    set final [mean $times $values [expr {$last - 0.05 * ($last - $first)}] $last]
    set initial [at $times $values $start]
    if {abs($final - $initial) <= 1e-12 * [scale $values]} {
        error "measure::start_time: the final value equals the value at $start, no direction"
    }
    set rising [expr {$final > $initial}]
    set threshold [expr {$fraction * $final}]

    # Find the last sample on the wrong side of the threshold
    set i [locate $times $start]
    set ts [concat [list $start] [lrange $times $i+1 end]]
    set vs [concat [list $initial] [lrange $values $i+1 end]]
    set miss -1
    for {set j [expr {[llength $ts] - 1}]} {$j >= 0} {incr j -1} {
        set v [lindex $vs $j]
        if {$rising ? $v < $threshold : $v > $threshold} {
            set miss $j
            break
        }
    }
    if {$miss == [llength $ts] - 1} {
        error "measure::start_time: the value does not reach $fraction of its final $final and stay there by the end of the data"
    }
    if {$miss < 0} {
        return 0.0
    }
    set t0 [lindex $ts $miss]
    set t1 [lindex $ts $miss+1]
    set v0 [lindex $vs $miss]
    set v1 [lindex $vs $miss+1]
    return [expr {$t0 + ($threshold - $v0) * ($t1 - $t0) / ($v1 - $v0) - $start}]
}

# Return the samples from START to the end of the data, led by the value interpolated at START, which must lie
# inside the data
proc measure::after_start {times values start what} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$start < $first || $start >= $last} {
        error "$what: start $start lies outside the data \[$first, $last\)"
    }
    set i [locate $times $start]
    return [list [concat [list $start] [lrange $times $i+1 end]] [concat [list [at $times $values $start]] [lrange $values $i+1 end]]]
}

# Return the time after START from which the values stay within TOLERANCE of LEVEL to the end of the data
proc measure::dwell {times values start level tolerance} {
    lassign [series $times $values measure::dwell] times values
    set start [number $start "measure::dwell: start"]
    set level [number $level "measure::dwell: level"]
    set tolerance [positive $tolerance "measure::dwell: tolerance"]
    lassign [after_start $times $values $start measure::dwell] ts vs
    if {abs([lindex $values end] - $level) > $tolerance} {
        error "measure::dwell: the value ends [lindex $values end], not within $tolerance of $level"
    }

    # Find the last sample outside the band, then interpolate the crossing into it
    for {set j [expr {[llength $ts] - 1}]} {$j >= 0} {incr j -1} {
        if {abs([lindex $vs $j] - $level) > $tolerance} {
            break
        }
    }
    if {$j < 0} {
        return 0.0
    }
    set v0 [lindex $vs $j]
    set v1 [lindex $vs $j+1]
    set edge [expr {$v0 > $level ? $level + $tolerance : $level - $tolerance}]
    set t0 [lindex $ts $j]
    set t1 [lindex $ts $j+1]
    return [expr {$t0 + ($edge - $v0) * ($t1 - $t0) / ($v1 - $v0) - $start}]
}

# Return the times after START at which the values fall through LEVEL, one for each falling edge
proc measure::falls {times values start level} {
    lassign [series $times $values measure::falls] times values
    set start [number $start "measure::falls: start"]
    set level [number $level "measure::falls: level"]
    lassign [after_start $times $values $start measure::falls] ts vs
    set edges {}
    set above [expr {[lindex $vs 0] >= $level}]
    for {set j 1} {$j < [llength $ts]} {incr j} {
        set v [lindex $vs $j]
        if {$above && $v < $level} {
            set t0 [lindex $ts $j-1]
            set v0 [lindex $vs $j-1]
            lappend edges [expr {$t0 + ($level - $v0) * ([lindex $ts $j] - $t0) / ($v - $v0)}]
        }
        set above [expr {$v >= $level}]
    }
    return $edges
}

# Trim search

proc measure::search_code {script target} {
    set target [number $target "measure::search_code: target"]
    set results [dict create]
    set calls 0

    # Binary search for the lowest code at or above the target
    set low 0
    set high 15
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[evaluate $script $middle results calls] < $target} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }

    # Compare the end point with its neighbours
    set best {}
    foreach code [list [expr {$low - 1}] $low [expr {$low + 1}]] {
        if {$code < 0 || $code > 15} {
            continue
        }
        set f0 [evaluate $script $code results calls]
        if {$best eq "" || abs($f0 - $target) < abs([dict get $results $best] - $target)
                || (abs($f0 - $target) == abs([dict get $results $best] - $target) && $code < $best)} {
            set best $code
        }
    }

    # Reject a table that falls with the code
    set previousCode {}
    foreach code [lsort -integer [dict keys $results]] {
        set f0 [dict get $results $code]
        if {$previousCode ne "" && $f0 < [dict get $results $previousCode]} {
            error "measure::search_code: f0 falls from [dict get $results $previousCode] at code $previousCode to $f0 at code $code"
        }
        set previousCode $code
    }
    return [dict create code $best f0 [dict get $results $best] calls $calls]
}

proc measure::evaluate {script code resultsName callsName} {
    upvar 1 $resultsName results
    upvar 1 $callsName calls
    if {[dict exists $results $code]} {
        return [dict get $results $code]
    }
    incr calls
    if {[catch {uplevel #0 [list {*}$script $code]} f0]} {
        error "measure::search_code: the script failed at code $code: $f0"
    }
    set f0 [number $f0 "measure::search_code: f0 at code $code"]
    dict set results $code $f0
    return $f0
}

proc measure::worst {values sense} {
    if {$sense ni {min max}} {
        error "measure::worst: sense must be min or max, got $sense"
    }
    if {[llength $values] == 0} {
        error "measure::worst: no values"
    }
    set values [numbers $values measure::worst]
    set index 0
    for {set i 1} {$i < [llength $values]} {incr i} {
        set v [lindex $values $i]
        if {$sense eq "min" ? $v < [lindex $values $index] : $v > [lindex $values $index]} {
            set index $i
        }
    }
    return [dict create value [lindex $values $index] index $index]
}
