# Bench runs

namespace eval run {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Read the corner that signoff or the Makefile hands over
proc run::setting {name} {
    set key SIGNOFF_[string toupper $name]
    if {![info exists ::env($key)] || $::env($key) eq ""} {
        error "run: $key is not set, so the bench has no corner to run at"
    }
    return $::env($key)
}

# Return the corner's model header, with the supply and temperature changed where asked
proc run::header {{vdd ""} {temp ""}} {
    set path [setting header]
    if {![file readable $path]} {
        error "run: the header $path cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {$vdd ne ""} {
        if {![regsub -line {^\.param vdd=.*$} $text ".param vdd=$vdd" text]} {
            error "run: the header $path holds no .param vdd line"
        }
    }
    if {$temp ne ""} {
        if {![regsub -line {^\.temp .*$} $text ".temp $temp" text]} {
            error "run: the header $path holds no .temp line"
        }
    }
    return $text
}

# Return the supply voltage that a header sets
proc run::supply {header} {
    if {![regexp -line {^\.param vdd=(\S+)$} $header -> volts] || ![string is double -strict $volts]} {
        error "run: the header sets no numeric vdd"
    }
    return $volts
}

# Return the cells, then the hand-written top cell after them
proc run::cells {} {
    variable root
    set path [setting netlist]
    if {![file readable $path]} {
        error "run: the cell netlist $path cannot be read"
    }
    return ".include \"$path\"\n.include \"[file join $root spice buglif.spice]\"\n"
}

# Run one deck in the bench folder and return its log
proc run::ngspice {name text} {
    set folder [setting dir]
    set deck [file join $folder $name.sp]
    # Print 15 digits: at a breakpoint ngspice places time points femtoseconds apart, and 10 digits
    # print them as one
    set text [string map [list ".control\n" ".control\nset numdgt=15\n"] $text]
    set handle [open $deck w]
    puts $handle "* $name"
    puts $handle $text
    puts $handle ".end"
    close $handle
    set log [file join $folder $name.log]
    puts "run: ngspice $name"
    set failed [catch {exec ngspice -b $deck >& $log} message]
    set handle [open $log]
    set output [read $handle]
    close $handle
    foreach pattern {{(?m)^\s*Error\M} {(?m)^\s*ERROR\M} {simulation\(s\) aborted} {Timestep too small} {Transient op failed} {no such vector}} {
        if {[regexp $pattern $output line]} {
            error "run: ngspice $name failed ($line); see $log"
        }
    }
    if {$failed} {
        error "run: ngspice $name failed ($message); see $log"
    }
    if {[string match "*Transient op finished successfully*" $output]} {
        puts "run: note: the operating point of $name converged only by ngspice's transient fallback"
    }
    return $output
}

# Return the testbench around the macro: source, load, pins
proc run::testbench {code args} {
    set options [dict merge {pd 0 tone 0 freq 1e6 step 0} $args]
    set lines {}
    lappend lines "vsupply vdd 0 {vdd}"
    lappend lines "xdut vdd 0 iin out pd trim0 trim1 trim2 trim3 buglif"
    lappend lines "* mixer: Norton source of 50 kOhm and 0.5 pF, DC returned through 1 nF"
    lappend lines "rsource iin block 50k"
    lappend lines "cblock block 0 1n"
    lappend lines "csource iin 0 0.5p"
    lappend lines "cload out 0 0.5p"
    for {set bit 0} {$bit < 4} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? "{vdd}" : 0}]
        lappend lines "vtrim$bit trim${bit}_drive 0 $level"
        lappend lines "rtrim$bit trim${bit}_drive trim$bit 1k"
    }
    lappend lines "rpd pd_drive pd 1k"
    lappend lines [nodeset]
    return [join $lines \n]
}

# Return starting guesses for the operating point
proc run::nodeset {} {
    # Start the core near its working state: with n2 high and M3 in triode the loop has a second, dead solution.
    # The filtered source lines and the pull-down detectors start near their levels as well, since at slow
    # Newton otherwise falls back on a transient that can end in the dead solution.
    return ".nodeset v(xdut.n1)=0.55 v(xdut.n2)=0.75 v(xdut.xcore.n3)=0.8 v(xdut.n4)=0.3 v(xdut.x)=0.62 v(iin)=0.25 v(block)=0.25
+ v(xdut.vbpqf)={vdd-0.63} v(xdut.vbp2f)={vdd-0.53} v(xdut.vbp3)={vdd-0.45} v(xdut.vbnqf)=0.43
+ v(xdut.xpd.hq)={vdd-0.05} v(xdut.xpd.hv2)={vdd-0.05} v(xdut.xpd.hv3)={vdd-0.05}"
}
