# Test runner

set testDir [file dirname [file normalize [info script]]]
set missFile [file join $testDir known_misses.txt]

# Read the known misses
set misses [dict create]
set channel [open $missFile r]
set lineNumber 0
foreach line [split [read $channel] \n] {
    incr lineNumber
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
        puts "known_misses.txt line $lineNumber: a listed test needs a reason after its name"
        exit 1
    }
    dict set misses $name $reason
}
close $channel

# Note each test's outcome as it finishes
set outcomes [dict create]
set duplicates {}
proc record {file name outcome} {
    global outcomes duplicates
    if {[dict exists $outcomes $name]} {
        lappend duplicates $name
    }
    dict set outcomes $name [list $file $outcome]
}

set files [lsort [glob -nocomplain -directory $testDir *.test]]
if {[llength $files] == 0} {
    puts "no test files in $testDir"
    exit 1
}

# Run each file in its own interpreter
set brokenFiles {}
foreach file $files {
    set tail [file tail $file]
    puts "==== $tail"
    set child [interp create]
    $child eval [list set argv $argv]
    $child eval [list set argc [llength $argv]]
    interp alias $child ::tcltest::Outcome {} record $tail

    # Wrap tcltest's test to see which tests fail. The counters tell the
    # outcome, because test itself returns nothing about it.
    $child eval {
        package require tcltest
        rename ::tcltest::test ::tcltest::PlainTest
        proc ::tcltest::test {name args} {
            variable numTests
            set passed $numTests(Passed)
            set failed $numTests(Failed)
            set code [catch {uplevel 1 [list ::tcltest::PlainTest $name {*}$args]} result options]
            if {$numTests(Failed) > $failed} {
                Outcome $name failed
            } elseif {$numTests(Passed) > $passed} {
                Outcome $name passed
            } else {
                Outcome $name skipped
            }
            return -options $options $result
        }
    }
    if {[catch {$child eval [list source $file]} message]} {
        puts "==== $tail stopped outside a test: $message"
        lappend brokenFiles $tail
    }
    interp delete $child
}

# Sort the outcomes
set counts [dict create passed 0 failed 0 skipped 0]
set unlisted {}
set listedFailed {}
set listedPassed {}
dict for {name entry} $outcomes {
    lassign $entry file outcome
    dict incr counts $outcome
    if {$outcome eq "failed"} {
        if {[dict exists $misses $name]} {
            lappend listedFailed $name
        } else {
            lappend unlisted $name
        }
    } elseif {$outcome eq "passed" && [dict exists $misses $name]} {
        lappend listedPassed $name
    }
}

# Print the summary
puts ""
puts "==== Summary"
puts [format "%d tests: %d passed, %d failed, %d skipped, in %d files" \
    [dict size $outcomes] [dict get $counts passed] [dict get $counts failed] \
    [dict get $counts skipped] [llength $files]]
foreach name $listedFailed {
    puts "listed miss, failed: $name ([dict get $misses $name])"
}
foreach name $listedPassed {
    puts "listed miss, now passes: $name ([dict get $misses $name])"
}
dict for {name reason} $misses {
    if {![dict exists $outcomes $name]} {
        puts "listed miss, not run: $name ($reason)"
    }
}
foreach name $unlisted {
    puts "FAILED: $name ([lindex [dict get $outcomes $name] 0])"
}
foreach tail $brokenFiles {
    puts "FAILED: $tail did not run to its end"
}
foreach name [lsort -unique $duplicates] {
    puts "FAILED: $name is the name of more than one test"
}

if {[llength $unlisted] > 0 || [llength $brokenFiles] > 0 || [llength $duplicates] > 0} {
    puts "==== Result: FAIL"
    exit 1
}
puts "==== Result: PASS"
exit 0
