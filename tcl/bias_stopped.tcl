# Stopped states of the bias

# Usage: tclsh tcl/bias_stopped.tcl
# Holds VBP of the bias alone at each level from VDD down to 20 mV above its running level and prints
# the current that the hold must give. A level where it gives none is a DC solution, so the start-up
# must pull VBP down at every level, while the bias runs at the free operating point.

set here [file dirname [file normalize [info script]]]
source [file join $here corner.tcl]
source [file join $here run.tcl]
source [file join $here measure.tcl]

namespace eval stopped {}

# Return the least pull on VBP between two levels; a hold that has to give no current there is no pull
proc stopped::least_pull {levels currents from to} {
    lassign [measure::series $levels $currents stopped::least_pull] levels currents
    if {$from >= $to} {
        error "stopped::least_pull: the window from $from to $to V is empty"
    }
    lassign [measure::slice $levels $currents $from $to] window values
    set least [lindex $values 0]
    set where [lindex $window 0]
    foreach level $window value $values {
        if {$value < $least} {
            set least $value
            set where $level
        }
    }
    return [list $least $where]
}

# Return the deck of the bias alone into a copy of the trim mirror's input, running
proc stopped::deck {hold} {
    set lines [list [run::header] ".include \"[run::setting netlist]\""]
    lappend lines "vsupply vdd 0 {vdd}" "vload vddl 0 {vdd}" "xbias vdd 0 pd pdb iref buglif_bias"
    lappend lines "rpd 0 pd 1k" "rpdb vdd pdb 1k" "vsense iref load 0"
    lappend lines "xcascode load 0 input_drain vddl sg13_hv_pmos w=1u l=0.45u ng=1 m=5"
    lappend lines "xinput input_drain load vddl vddl sg13_lv_pmos w=0.5u l=6u ng=1 m=5"
    if {$hold} {
        lappend lines "vhold xbias.vbp 0 {vdd}"
    }
    return [join $lines \n]
}

# Find the running level, then sweep the hold from 20 mV above it up to VDD
proc stopped::corner {name process temp vdd} {
    corner::prepare bias_stopped $process $temp $vdd
    set log [run::ngspice free "[deck 0]
.control
op
print v(xbias.vbp) i(vsense)
.endc"]
    if {![regexp -line {^v\(xbias\.vbp\)\s*=\s*(\S+)} $log -> running] || ![regexp -line {^i\(vsense\)\s*=\s*(\S+)} $log -> sense]} {
        error "stopped: the free operating point at $name printed no VBP or IREF"
    }
    set running [measure::number $running "VBP at $name"]
    set iref [expr {-[measure::number $sense "IREF at $name"] * 1e6}]
    set data [file join [run::setting dir] hold.dat]
    file delete $data
    set from [expr {$running + 0.02}]
    run::ngspice hold "[deck 1]
.control
set wr_singlescale
set wr_vecnames
dc vhold $from $vdd 0.005
let pull = -i(vhold)
let kick = v(xbias.kick)
let up = v(xbias.running)
wrdata $data pull kick up
.endc"
    set table [measure::read $data]
    set levels [measure::column $table v-sweep]
    set pulls [measure::column $table pull]
    lassign [least_pull $levels $pulls $from [lindex $levels end]] least where
    set last [expr {[llength $levels] - 1}]
    puts [format "stopped: %-16s IREF %.3f uA, VBP runs at VDD - %.3f V, least pull %.3g uA at VDD - %.3f V; VBP held at VDD: pull %.3g uA, kick %.3f V, running %.3f V" \
        $name $iref [expr {$vdd - $running}] [expr {$least * 1e6}] [expr {$vdd - $where}] \
        [expr {[lindex $pulls $last] * 1e6}] [lindex [measure::column $table kick] $last] [lindex [measure::column $table up] $last]]
    return [list $name $iref [expr {$vdd - $running}] [expr {$least * 1e6}] [expr {$vdd - $where}] [expr {[lindex $pulls $last] * 1e6}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set rows {}
    foreach {name process temp vdd} {
        tt tt 27 1.2  slow ss -40 1.08  fast ff 85 1.32
        ss-hot ss 85 1.08  ff-cold ff -40 1.32
        sf-cold sf -40 1.08  sf-hot sf 85 1.32  fs-cold fs -40 1.08  fs-hot fs 85 1.32
    } {
        lappend rows [stopped::corner $name $process $temp $vdd]
    }
    puts "\n| Corner | IREF (uA) | VDD - VBP running (V) | Least pull (uA) | at VDD - VBP (V) | Pull at VBP = VDD (uA) |"
    puts "|---|---|---|---|---|---|"
    foreach row $rows {
        puts [format "| %s | %.3f | %.3f | %.3g | %.3f | %.3g |" {*}$row]
    }
}
