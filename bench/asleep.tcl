# Operating point with PD high

namespace eval asleep {}

# Return the node voltages of a solution that ngspice printed with print all
proc asleep::nodes {log} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp {^(xdut\.[\w.]+|iin|out|block)\s+=\s+(\S+)$} [string trim $line] -> node value]
            && ![string match *#branch $node] && ![regexp {\.dt$} $node] && [string is double -strict $value]} {
            dict set found $node $value
        }
    }
    return $found
}

# Return a nodeset line for a dictionary of node voltages
proc asleep::nodeset {nodes} {
    if {[dict size $nodes] == 0} {
        return ""
    }
    set lines {}
    dict for {node value} $nodes {
        lappend lines "+ v($node)=$value"
    }
    return ".nodeset\n[join $lines \n]"
}

# Return the node voltages after PD has been high for a while, starting from the running macro
proc asleep::seed {code header name} {
    set names [dict keys $response::guess]
    if {[llength $names] < 20} {
        error "asleep: no running operating point to start from; run a small-signal sweep first"
    }
    set prints [join [lmap node $names {string cat "v($node)\[n\]"}] " "]
    set text "$header\n[run::cells]\n[string map [list [run::nodeset] [response::nodeset]] [run::testbench $code]]
vpd pd_drive 0 pwl(0 0 2u 0 2.001u {vdd})
.options method=gear reltol=1e-4
.control
tran 1u 2m 0 20u
let n = length(time) - 1
print $prints
.endc"
    set log [run::ngspice $name $text]
    if {[string match "*Transient op*" $log]} {
        error "asleep: the running operating point of $name converged only by ngspice's transient fallback"
    }
    set found {}
    foreach line [split $log \n] {
        if {[regexp {^v\((\S+)\)\[n\] = (\S+)$} [string trim $line] -> node value]} {
            dict set found $node $value
        }
    }
    if {[dict size $found] != [llength $names]} {
        error "asleep: the run $name printed [dict size $found] of [llength $names] node voltages"
    }
    return $found
}

# Solve the operating point with PD high from a starting guess, or return an empty dictionary
proc asleep::solve {code header name guess} {
    set text "$header\n[run::cells]\n[string map [list [run::nodeset] [nodeset $guess]] [run::testbench $code]]
vpd pd_drive 0 {vdd}
.control
op
print all
.endc"
    if {[catch {run::ngspice $name $text} log]} {
        puts "asleep: $name found no DC solution from its starting guess ($log)"
        return {}
    }
    if {[string match "*Transient op*" $log]} {
        puts "asleep: $name found no DC solution from its starting guess"
        return {}
    }
    set nodes [nodes $log]
    if {[dict size $nodes] < 20} {
        error "asleep: the operating point of $name printed too few nodes"
    }
    return $nodes
}

# Return the settled operating point with PD high: the DC solution of a sleep of any length.
# At -40 C the floating nodes of the cut branches carry femtoamperes and Newton needs a close
# guess, so the guesses are tried in turn: the state after 2 ms asleep, the same with N4 at its
# DC level of a few millivolts, and the DC solution at 85 C. Where none converges (the extracted
# core at ss and -40 C, where Newton runs into the well diodes of the isolbox), the state after a
# sleep of 1 s stands in, and it must have settled. The variable source says which one was used.
proc asleep::settle {code header name} {
    set after [seed $code $header $name.seed]
    set nodes [solve $code $header $name.op $after]
    if {[dict size $nodes] == 0} {
        dict set after xdut.n4 0
        set nodes [solve $code $header $name.op $after]
    }
    if {[dict size $nodes] == 0} {
        if {![regsub -line {^\.temp .*$} $header ".temp 85" hot]} {
            error "asleep: the header holds no .temp line"
        }
        if {[catch {solve $code $hot $name.hot {}} warm]} {
            puts "asleep: the DC solution of $name at 85 C failed as well: $warm"
            set warm {}
        }
        if {[dict size $warm] > 0} {
            set nodes [solve $code $header $name.op $warm]
        }
    }
    variable source
    set source "DC solution"
    if {[dict size $nodes] == 0} {
        set nodes [long $code $header $name.long $after]
        set source "state after a sleep of 1 s"
    }
    puts "asleep: the settled state of $name is the $source"
    return $nodes
}

# Return an .ic line that starts a transient from a dictionary of node voltages
proc asleep::ic {nodes} {
    if {[dict size $nodes] == 0} {
        error "asleep: no node voltages to start from"
    }
    set lines {}
    dict for {node value} $nodes {
        lappend lines "+ v($node)=$value"
    }
    return ".ic\n[join $lines \n]"
}

# Return the node voltages after PD has been high for 1 s, started from a guess of the state asleep.
# The keeper holds the block weakly near its level, so the run fails unless IIN moved by less than
# 0.2 mV over its last quarter.
proc asleep::long {code header name guess} {
    set names [dict keys $guess]
    set prints [join [lmap node $names {string cat "v($node)\[n\]"}] " "]
    set data [file join [run::setting dir] $name.dat]
    file delete $data
    set text "$header\n[run::cells]\n[string map [list [run::nodeset] [ic $guess]] [run::testbench $code]]
vpd pd_drive 0 {vdd}
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran 10m 1 0
wrdata $data v(iin)
let n = length(time) - 1
print $prints
.endc"
    set log [run::ngspice $name $text]
    if {[string match "*Transient op finished*" $log]} {
        error "asleep: the start of the long sleep $name converged only by ngspice's transient fallback"
    }
    set found {}
    foreach line [split $log \n] {
        if {[regexp {^v\((\S+)\)\[n\] = (\S+)$} [string trim $line] -> node value]} {
            dict set found $node $value
        }
    }
    if {[dict size $found] != [llength $names]} {
        error "asleep: the run $name printed [dict size $found] of [llength $names] node voltages"
    }
    set table [measure::read $data]
    set times [measure::column $table time]
    set levels [measure::column $table v(iin)]
    set low Inf
    set high -Inf
    foreach time $times level $levels {
        if {$time >= 0.75} {
            set low [expr {min($low, $level)}]
            set high [expr {max($high, $level)}]
        }
    }
    if {$high < $low || $high - $low >= 0.2e-3} {
        error [format "asleep: IIN of %s moved by %.3f mV over the last quarter of a 1 s sleep, so it has not settled" $name [expr {($high - $low) * 1e3}]]
    }
    return $found
}
