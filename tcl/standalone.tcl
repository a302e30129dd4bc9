# Run one command bench outside signoff

# Usage: tclsh tcl/standalone.tcl BENCH PROCESS TEMP VDD
set usage "usage: tclsh tcl/standalone.tcl BENCH tt|ss|ff|sf|fs TEMP VDD (make sim CORNER=ss TEMP=-40 VDD=1.08, for example)"
if {[llength $argv] != 4} {
    puts stderr $usage
    exit 2
}
lassign $argv bench process temp vdd
if {$process ni {tt ss ff sf fs} || ![string is double -strict $temp] || ![string is double -strict $vdd]} {
    puts stderr "standalone: no process '$process' at $temp C and $vdd V"
    puts stderr $usage
    exit 2
}
source [file join [file dirname [info script]] corner.tcl]
if {![file exists [file join $corner::root bench $bench.tcl]]} {
    puts stderr "standalone: no bench $bench in bench/"
    puts stderr $usage
    exit 2
}

# Read the rows of the configurations that take a figure of this bench
proc rows {bench} {
    set rows {}
    foreach file {signoff/buglif.limits.toml signoff/buglif.toml} {
        set handle [open [file join $corner::root $file]]
        set text [read $handle]
        close $handle
        foreach block [lrange [regexp -all -inline -indices {\[\[spec\]\]} $text] 0 end] {
            set start [lindex $block 1]
            set rest [string range $text [expr {$start + 1}] end]
            regexp {^(.*?)(\n\[|$)} $rest -> body
            if {[regexp -line {^samples = } $body]} {
                continue
            }
            set entry {}
            foreach key {name figure min max unit} {
                if {[regexp -line "^$key = \"?(\[^\"\]*)\"?\\s*\$" $body -> value]} {
                    dict set entry $key $value
                }
            }
            if {[dict exists $entry figure] && [string match "$bench.*" [dict get $entry figure]]} {
                lappend rows $entry
            }
        }
    }
    return $rows
}

# Run the bench at the point
set folder [corner::prepare $bench $process $temp $vdd]
puts "standalone: $bench at $process, $vdd V, $temp C in $folder"
cd $corner::root
set pipe [open "|tclsh [file join bench $bench.tcl] 2>@ stderr"]
set output ""
while {[gets $pipe line] >= 0} {
    puts $line
    append output $line \n
}
set status [catch {close $pipe}]
if {$status} {
    puts stderr "standalone: bench $bench failed at $process, $vdd V, $temp C"
    exit 1
}

# Summarise the rows that read this bench
set figures {}
foreach line [split $output \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> key value] && [string is double -strict $value]} {
        dict set figures $key $value
    }
}
puts ""
puts "Rows read at $process, $vdd V, $temp C (one point, not a sign-off)"
puts [format "%-18s %-22s %-14s %s" Row Limit Figure "Within limit"]
foreach row [rows $bench] {
    set key [lindex [split [dict get $row figure] .] 1]
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    set low [expr {[dict exists $row min] ? [dict get $row min] : ""}]
    set high [expr {[dict exists $row max] ? [dict get $row max] : ""}]
    set limit [string trim "[expr {$low ne "" ? ">= $low" : ""}] [expr {$high ne "" ? "<= $high" : ""}]"]
    if {![dict exists $figures $key]} {
        puts [format "%-18s %-22s %-14s %s" [dict get $row name] "$limit$unit" "not printed" "no"]
        set status 1
        continue
    }
    set value [dict get $figures $key]
    set within [expr {($low eq "" || $value >= $low) && ($high eq "" || $value <= $high) ? "yes" : "no"}]
    puts [format "%-18s %-22s %-14s %s" [dict get $row name] "$limit$unit" [format %.4g $value] $within]
}
exit $status
