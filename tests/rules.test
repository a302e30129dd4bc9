# Own rule script tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set testDir [file dirname [file normalize [info script]]]
set script [file join $testDir .. layout rules.py]
set writer [file join $testDir draw_gds.py]
set work [file join $testDir .. build tests rules]
file delete -force $work
file mkdir $work
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# Draw a contacted substrate tie of 0.5 um at x, y. Every case is drawn in um on the kit's layers: Activ 1/0,
# Cont 6/0, pSD 14/0, NWell 31/0, Metal1 8/0, Metal2 10/0, Metal3 30/0, Metal4 50/0, Metal5 67/0, TopMetal2 134/0
proc tie {x y} {
    return [list 1/0:$x,$y,[expr {$x + 0.5}],[expr {$y + 0.5}] \
        14/0:[expr {$x - 0.1}],[expr {$y - 0.1}],[expr {$x + 0.6}],[expr {$y + 0.6}] \
        6/0:[expr {$x + 0.17}],[expr {$y + 0.17}],[expr {$x + 0.33}],[expr {$y + 0.33}]]
}

# Give a metal case an N+ area and its tie far from the lines
proc base {} {
    return [list 1/0:-30,-30,-29.7,-29.7 {*}[tie -28 -30]]
}

# Draw a case and run the script on it: exit code, then output
proc check {name shapes {cell top}} {
    global python script writer work
    set gds [file join $work $name.gds]
    exec $python $writer $gds top {*}$shapes
    puts "rules.test: $name"
    set code [catch {exec $python $script $gds $cell} output options]
    if {$code == 0} {
        return [list 0 $output]
    }
    set status [dict get $options -errorcode]
    if {[lindex $status 0] ne "CHILDSTATUS"} {
        error "rules.py did not run: $output"
    }
    return [list [lindex $status 2] $output]
}

# Read the figure and the verdict of one rule from the script's output
proc figure {output rule} {
    foreach line [split $output \n] {
        if {[lindex $line 0] eq $rule && [regexp {(?:tie|space) ([0-9.]+) um} $line -> value]} {
            return $value
        }
    }
    return none
}

proc verdict {output rule} {
    foreach line [split $output \n] {
        if {[lindex $line 0] eq $rule} {
            return [lindex $line 1]
        }
    }
    return missing
}

# Summarise a result as exit code, verdict of the rule and its figure, which stands as expected within 0.01 um
proc outcome {result rule {expected none}} {
    lassign $result code output
    set value [figure $output $rule]
    if {$value ne "none" && $expected ne "none" && abs($value - $expected) <= 0.01} {
        set value $expected
    }
    return [list $code [verdict $output $rule] $value]
}

# Draw a wide line of WIDTH and RUN on LAYER at the origin, with a neighbour 0.2 um wide at SPACE
proc lines {layer width run space} {
    set x [expr {$width + $space}]
    return [list {*}[base] $layer:0,0,$width,$run $layer:$x,0,[expr {$x + 0.2}],$run]
}

# LU.b: the far corner of an N+ square at the origin lies 19.5 or 20.5 um from the tie, along a side or a diagonal
test lu-side-pass {a tie 19.5 um from the far side of an N+ area passes} -body {
    outcome [check lu_side_pass [list 1/0:0,0,0.3,0.3 {*}[tie 19.5 0]]] LU.b 19.5
} -result {0 pass 19.5}

test lu-side-fail {a tie 20.5 um from the far side of an N+ area fails} -body {
    outcome [check lu_side_fail [list 1/0:0,0,0.3,0.3 {*}[tie 20.5 0]]] LU.b 20.5
} -result {1 FAIL 20.5}

test lu-diagonal-pass {a tie 19.5 um from the far corner across the diagonal passes} -body {
    outcome [check lu_diagonal_pass [list 1/0:0,0,0.3,0.3 {*}[tie 13.789 13.789]]] LU.b 19.5
} -result {0 pass 19.5}

test lu-diagonal-fail {a tie 20.5 um from the far corner across the diagonal fails} -body {
    outcome [check lu_diagonal_fail [list 1/0:0,0,0.3,0.3 {*}[tie 14.496 14.496]]] LU.b 20.5
} -result {1 FAIL 20.5}

test lu-far-part {the far end of a long N+ area counts, not its near end} -body {
    outcome [check lu_far_part [list 1/0:0,0,30,0.3 {*}[tie 30.2 0]]] LU.b 30.2
} -result {1 FAIL 30.2}

test lu-well {N+ inside an n-well needs no substrate tie} -body {
    outcome [check lu_well [list 1/0:0,0,0.3,0.3 {*}[tie 2 0] 31/0:50,-5,60,5 1/0:55,0,55.3,0.3]] LU.b 2.0
} -result {0 pass 2.0}

# Metal1 wider than 0.3 um over a run above 1 um
test m1e-fail {a 0.31 um Metal1 line 0.21 um from a neighbour over 1.1 um fails} -body {
    outcome [check m1e_fail [lines 8/0 0.31 1.1 0.21]] M1.e 0.21
} -result {1 FAIL 0.21}

test m1e-pass {a 0.31 um Metal1 line 0.23 um from a neighbour over 1.1 um passes} -body {
    outcome [check m1e_pass [lines 8/0 0.31 1.1 0.23]] M1.e 0.23
} -result {0 pass 0.23}

test m1e-narrow {a 0.30 um Metal1 line 0.21 um from a neighbour is not wide} -body {
    outcome [check m1e_narrow [lines 8/0 0.30 1.1 0.21]] M1.e
} -result {0 pass none}

test m1e-short {a 0.31 um Metal1 line 0.21 um from a neighbour over 0.9 um is too short a run} -body {
    outcome [check m1e_short [lines 8/0 0.31 0.9 0.21]] M1.e
} -result {0 pass none}

test m1e-subcell {a wide Metal1 line in a subcell is checked} -body {
    outcome [check m1e_subcell [list {*}[base] line/8/0:0,0,0.31,1.1 line/8/0:0.52,0,0.72,1.1 line@5,5]] M1.e 0.21
} -result {1 FAIL 0.21}

# Metal2 to Metal5 wider than 0.39 um over a run above 1 um
test m2e-fail {a 0.40 um Metal2 line 0.23 um from a neighbour fails} -body {
    outcome [check m2e_fail [lines 10/0 0.40 1.1 0.23]] M2.e 0.23
} -result {1 FAIL 0.23}

test m2e-pass {a 0.40 um Metal2 line 0.25 um from a neighbour passes} -body {
    outcome [check m2e_pass [lines 10/0 0.40 1.1 0.25]] M2.e 0.25
} -result {0 pass 0.25}

test m2e-narrow {a 0.39 um Metal2 line 0.23 um from a neighbour is not wide} -body {
    outcome [check m2e_narrow [lines 10/0 0.39 1.1 0.23]] M2.e
} -result {0 pass none}

foreach {rule layer} {M3.e 30/0 M4.e 50/0 M5.e 67/0} {
    test [string tolower [string map {. {}} $rule]]-fail "a 0.40 um line 0.23 um from a neighbour fails $rule" -body {
        outcome [check [string map {. _} $rule]_fail [lines $layer 0.40 1.1 0.23]] $rule 0.23
    } -result {1 FAIL 0.23}
}

# Width and run both above 10 um
test m1f-fail {a Metal1 line 10.5 um wide 0.55 um from a neighbour over 11 um fails} -body {
    outcome [check m1f_fail [lines 8/0 10.5 11 0.55]] M1.f 0.55
} -result {1 FAIL 0.55}

test m1f-pass {a Metal1 line 10.5 um wide 0.65 um from a neighbour over 11 um passes} -body {
    outcome [check m1f_pass [lines 8/0 10.5 11 0.65]] M1.f 0.65
} -result {0 pass 0.65}

test m1f-short {a Metal1 line 10.5 um wide 0.55 um from a neighbour over 9.5 um is too short a run} -body {
    outcome [check m1f_short [lines 8/0 10.5 9.5 0.55]] M1.f
} -result {0 pass none}

test m3f-fail {a Metal3 line 10.5 um wide 0.55 um from a neighbour over 11 um fails} -body {
    outcome [check m3f_fail [lines 30/0 10.5 11 0.55]] M3.f 0.55
} -result {1 FAIL 0.55}

test m3f-pass {a Metal3 line 10.5 um wide 0.65 um from a neighbour over 11 um passes} -body {
    outcome [check m3f_pass [lines 30/0 10.5 11 0.65]] M3.f 0.65
} -result {0 pass 0.65}

# TopMetal2 wider than 5 um over a run above 50 um
test tm2-fail {a TopMetal2 line 5.5 um wide 4.9 um from a neighbour over 51 um fails} -body {
    outcome [check tm2_fail [lines 134/0 5.5 51 4.9]] TM2.bR 4.9
} -result {1 FAIL 4.9}

test tm2-pass {a TopMetal2 line 5.5 um wide 5.1 um from a neighbour over 51 um passes} -body {
    outcome [check tm2_pass [lines 134/0 5.5 51 5.1]] TM2.bR 5.1
} -result {0 pass 5.1}

# Inputs the script must refuse
test missing-gds {a missing GDS fails} -body {
    set code [catch {exec $python $script [file join $work absent.gds] top} output]
    list $code [string match "*no GDS*" $output]
} -result {1 1}

test unreadable-gds {a file that is no GDS fails} -body {
    set path [file join $work garbled.gds]
    set channel [open $path w]
    puts $channel "not a stream file"
    close $channel
    set code [catch {exec $python $script $path top} output]
    list $code [string match "*cannot read*" $output]
} -result {1 1}

test missing-cell {a cell name that the GDS does not hold fails} -body {
    lassign [check missing_cell [list 1/0:0,0,0.3,0.3 {*}[tie 2 0]] nocell] code output
    list $code [string match "*holds no cell nocell*" $output]
} -result {2 1}

test no-tie {a cell with N+ and no tie fails} -body {
    lassign [check no_tie [list 1/0:0,0,0.3,0.3 8/0:0,0,1,1]] code output
    list $code [string match "*no contacted substrate tie*" $output]
} -result {2 1}

test uncontacted-tie {a p+ area without a contact is no tie} -body {
    lassign [check uncontacted_tie [list 1/0:0,0,0.3,0.3 1/0:2,0,2.5,0.5 14/0:1.9,-0.1,2.6,0.6]] code output
    list $code [string match "*no contacted substrate tie*" $output]
} -result {2 1}

test no-nplus {a cell with a tie and no N+ fails} -body {
    lassign [check no_nplus [tie 0 0]] code output
    list $code [string match "*no N+ area*" $output]
} -result {2 1}

cleanupTests
