# Small-signal runs of the whole macro

namespace eval response {
    # Node voltages of the last operating point that converged, used as the next run's starting guess
    variable guess {}
    # Relative tolerance of the operating point when the header's own does not converge, else empty
    variable tolerance ""
}

# Return the starting guess for the next operating point
proc response::nodeset {} {
    variable guess
    if {[llength $guess] == 0} {
        return [run::nodeset]
    }
    set lines {}
    foreach {node value} $guess {
        lappend lines "+ v($node)=$value"
    }
    return ".nodeset\n[join $lines \n]"
}

# Keep the node voltages that an operating point printed, and fail where it did not truly converge
proc response::remember {log name} {
    variable guess
    if {[string match "*Transient op finished*" $log]} {
        error "response: the operating point of $name converged only by ngspice's transient fallback, which can stop short of DC; see [run::setting dir]/$name.log"
    }
    set found {}
    foreach line [split $log \n] {
        if {[regexp {^(xdut\.[\w.]+|iin|out|block)\s+=\s+(\S+)$} [string trim $line] -> node value]
            && ![string match *#branch $node] && ![regexp {\.(dt|1)$} $node] && [string is double -strict $value]} {
            lappend found $node [format %.5f $value]
        }
    }
    if {[llength $found] < 20} {
        error "response: the operating point of $name printed too few nodes"
    }

    # Refuse the dead state, in which n2 sits near VDD and M3 and the common-gate device are in triode
    if {![regexp -line {^vdd\s+=\s+(\S+)$} $log -> supply] || ![dict exists $found xdut.n2] || ![dict exists $found xdut.n4]} {
        error "response: the operating point of $name printed no vdd, n2 or n4"
    }
    set n2 [dict get $found xdut.n2]
    set n4 [dict get $found xdut.n4]
    if {$n2 > $supply - 0.1 || $n2 - $n4 < 0.2} {
        error [format "response: the operating point of %s is not the working state (n2 %.3f V, N4 %.3f V at %.3f V)" $name $n2 $n4 $supply]
    }
    set guess $found
}

# Find an operating point by a sweep from a known state, and keep its last point as the guess
# Away from 27 C the temperature is swept first from the last guess, since the supply ramp can stall on the
# isolated wells' diodes at -40 C; the supply sweep from 0.5 V is the second way and a supply ramp in time the third.
proc response::ramp {code header name} {
    variable guess
    set folder [run::setting dir]
    set data [file join $folder $name.ramp.dat]
    set sweeps {}
    if {[regexp -line {^\.temp (\S+)$} $header -> temp] && $temp != 27 && [llength $guess]} {
        set step [expr {$temp < 27 ? -1 : 1}]
        lappend sweeps temperature "dc temp 27 $temp $step" [string map [list [run::nodeset] [nodeset]] [run::testbench $code]]
    }
    lappend sweeps supply "dc vsupply 0.5 [run::supply $header] 0.01" [run::testbench $code]

    # Ramp the supply in time from 0 V as the last way, since the DC sweep can stall on the well diodes
    # and a running macro comes up from a supply ramp in the working state. The run lasts 5 ms, since at
    # slow and -40 C the level-shift node n3 still moves by a millivolt per 100 us after 600 us.
    set ramped [string map [list "vsupply vdd 0 {vdd}" "vsupply vdd 0 pwl(0 0 20u {vdd})"] [run::testbench $code]]
    lappend sweeps "supply ramp in time" "tran 50u 5m 0 2u" $ramped
    set failure ""
    foreach {kind sweep testbench} $sweeps {
        file delete $data
        set text "$header\n[run::cells]\n$testbench
vpd pd_drive 0 0
.options sparse
.control
set wr_singlescale
set wr_vecnames
$sweep
wrdata $data all
.endc"
        if {[catch {run::ngspice $name.ramp $text} log]} {
            set failure "response: the $kind sweep of $name failed: $log"
            puts $failure
            continue
        }
        # A transient start of the sweep is allowed, because the operating point that follows must converge on its own
        if {![file exists $data]} {
            set failure "response: the $kind sweep of $name wrote no table"
            puts $failure
            continue
        }
        set failure ""
        break
    }
    if {$failure ne ""} {
        error $failure
    }
    # Read the names and the last row only, since ngspice repeats some device columns under one name
    set handle [open $data]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set names [lindex $lines 0]
    set last [lindex $lines end]
    if {[llength $lines] < 3 || [llength $names] != [llength $last]} {
        error "response: the sweep of $name wrote a garbled table in $data"
    }
    set found {}
    foreach node $names value $last {
        if {[regexp {^(xdut\.[\w.]+|iin|out|block)$} $node] && ![regexp {\.(dt|1)$} $node]} {
            if {![string is double -strict $value]} {
                error "response: the sweep of $name wrote $value for $node"
            }
            lappend found $node [format %.5f $value]
        }
    }
    if {[llength $found] < 20} {
        error "response: the sweep of $name wrote too few nodes"
    }
    set guess $found
}

# Return the deck up to its control section: models, cells, testbench, a running macro and the AC source
proc response::small_signal {code header} {
    variable tolerance
    set testbench [string map [list [run::nodeset] [nodeset]] [run::testbench $code]]
    set options [expr {$tolerance eq "" ? "sparse" : "sparse reltol=$tolerance"}]
    return "$header\n[run::cells]\n$testbench
vpd pd_drive 0 0
iac 0 iin dc 0 ac 1
.options $options"
}

# Write and run an AC sweep at one code, return the band-pass figures
proc response::sweep {code header name} {
    set folder [run::setting dir]
    set data [file join $folder $name.dat]

    # Retry a failed operating point from the fixed starting guesses, since the last operating point can lie
    # several codes away, and then from the end of a supply ramp, which carries the solution along.
    # The last way keeps the ramp's end as the guess and loosens the operating point's relative tolerance
    # from the header's 1e-4 to 1e-3: in one slow mismatch sample Newton reaches the working state only so,
    # even from a guess settled over 5 ms. The figures then say so, and the noise run keeps that tolerance.
    variable guess
    variable tolerance
    set tolerance ""
    set last $guess
    foreach attempt {first fresh ramped coarse} {
        if {$attempt eq "fresh"} {
            if {[llength $last] == 0} continue
            set guess {}
        }
        if {$attempt eq "ramped"} {
            set guess $last
            ramp $code $header $name
        }
        if {$attempt eq "coarse"} {
            set tolerance 1e-3
            puts "response: operating point of $name at reltol $tolerance from the end of the supply ramp"
        }
        file delete $data
        set text "[small_signal $code $header]
.control
set wr_singlescale
set wr_vecnames
op
print all
ac dec 80 100k 10meg
wrdata $data mag(v(out))
.endc"
        # Go on to the next way where ngspice stops, as it does when its transient fallback fails as well
        if {[catch {run::ngspice $name $text} log]} {
            set message $log
            puts "response: $message"
            continue
        }
        if {![catch {remember $log $name} message]} {
            set message ""
            break
        }
        puts "response: $message"
    }
    if {$message ne ""} {
        error $message
    }
    set table [measure::read $data]
    set figures [measure::bandpass [measure::column $table frequency] [measure::column $table mag(v(out))]]
    # The relative tolerance that the operating point met: this deck's own, else the header's, else ngspice's 1e-3
    if {$tolerance ne ""} {
        dict set figures reltol $tolerance
    } elseif {[regexp {reltol=([0-9.eE+-]+)} $header -> value]} {
        dict set figures reltol $value
    } else {
        dict set figures reltol 1e-3
    }
    puts [format "response: code %d f0 %.4f MHz q %.3f" $code [expr {[dict get $figures f0] / 1e6}] [dict get $figures q]]
    return $figures
}

# Return f0 at one code, for the search
proc response::f0 {header code} {
    return [dict get [sweep $code $header search$code] f0]
}

# Run .noise at one frequency and return the log, which prints the vectors asked for
proc response::noise {code header f0 name vectors} {
    set text "[small_signal $code $header]
.control
noise v(out) iac lin 1 $f0 $f0 1
setplot noise1
print $vectors
.endc"
    set log [run::ngspice $name $text]
    if {[string match "*Transient op finished*" $log]} {
        error "response: the operating point of $name converged only by ngspice's transient fallback"
    }
    return $log
}

# Measure f0, q, peak and the input-referred noise at f0
proc response::measure {code header} {
    set figures [sweep $code $header response]
    set log [noise $code $header [dict get $figures f0] noise inoise_spectrum]
    if {![regexp {(?m)^inoise_spectrum\s*=\s*(\S+)} $log -> noise] || ![string is double -strict $noise]} {
        error "response: the noise run printed no input-referred spectrum"
    }
    dict set figures noise $noise
    return $figures
}

# Sweep the input-referred noise from 100 kHz to 10 MHz into noise_spectrum.dat, at the operating point of the last sweep
proc response::noise_spectrum {code header} {
    set data [file join [run::setting dir] noise_spectrum.dat]
    file delete $data
    set text "[small_signal $code $header]
.control
set wr_singlescale
set wr_vecnames
noise v(out) iac dec 20 100k 10meg
setplot noise1
wrdata $data inoise_spectrum onoise_spectrum
.endc"
    set log [run::ngspice noise_spectrum $text]
    if {[string match "*Transient op finished*" $log]} {
        error "response: the operating point of noise_spectrum converged only by ngspice's transient fallback"
    }
    set table [measure::read $data]
    set frequencies [measure::column $table frequency]
    measure::column $table inoise_spectrum
    puts [format "response: noise spectrum of %d points from %.0f kHz to %.1f MHz in %s" [llength $frequencies] \
        [expr {[lindex $frequencies 0] / 1e3}] [expr {[lindex $frequencies end] / 1e6}] $data]
    return $data
}
