# Drawing comparison tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set testDir [file dirname [file normalize [info script]]]
set script [file join $testDir .. layout compare.py]
set writer [file join $testDir draw_gds.py]
set work [file join $testDir .. build tests compare]
file delete -force $work
file mkdir $work
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# Draw a case and return its path
proc draw {name args} {
    global python writer work
    set gds [file join $work $name.gds]
    exec $python $writer $gds top {*}$args
    return $gds
}

# Compare two drawings of the cell: exit code, then output
proc compare {before after {cell top}} {
    global python script
    puts "compare.test: [file tail $before] against [file tail $after]"
    set code [catch {exec $python $script $before $after $cell} output options]
    if {$code == 0} {
        return [list 0 $output]
    }
    set status [dict get $options -errorcode]
    if {[lindex $status 0] ne "CHILDSTATUS"} {
        error "compare.py did not run: $output"
    }
    return [list [lindex $status 2] $output]
}

# Draw the reference: a Metal1 line and a Metal2 pad
set reference [draw reference 8/0:0,0,5,0.3 10/0:1,1,2,2]

test same-flat {the same shapes drawn again are the same} -body {
    lindex [compare $reference [draw again 8/0:0,0,5,0.3 10/0:1,1,2,2]] 0
} -result 0

test same-hierarchy {the same shapes from a placed subcell are the same} -body {
    lindex [compare $reference [draw placed unit/8/0:0,0,5,0.3 unit@0,0 10/0:1,1,2,2]] 0
} -result 0

test same-split {a line drawn in two touching pieces is the same} -body {
    lindex [compare $reference [draw split 8/0:0,0,2,0.3 8/0:2,0,5,0.3 10/0:1,1,2,2]] 0
} -result 0

test moved {a pad moved by 10 nm differs} -body {
    compare $reference [draw moved 8/0:0,0,5,0.3 10/0:1.01,1,2.01,2]
} -match glob -result {1 *layer 10/0 differs*}

test missing-layer {a layer left out differs, in both orders} -body {
    set short [draw short 8/0:0,0,5,0.3]
    list [lindex [compare $reference $short] 0] [lindex [compare $short $reference] 0]
} -result {1 1}

test datatype {the same shape on another datatype differs} -body {
    lindex [compare $reference [draw datatype 8/0:0,0,5,0.3 10/25:1,1,2,2]] 0
} -result 1

test no-file {a missing drawing fails} -body {
    lindex [compare $reference [file join $work none.gds]] 0
} -result 2

test no-cell {a drawing without the cell fails} -body {
    lindex [compare $reference $reference other] 0
} -result 2

test empty {a cell with no shapes fails} -body {
    set empty [draw empty]
    lindex [compare $empty $empty] 0
} -result 2

cleanupTests
