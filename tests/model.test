# Model parameter tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set testDir [file dirname [file normalize [info script]]]
source [file join $testDir .. tcl measure.tcl]
source [file join $testDir .. tcl model.tcl]
set work [file join $testDir .. build tests model]
file delete -force $work
file mkdir $work

# Compare a figure with its expected value
proc near {actual expected tolerance} {
    if {abs($actual - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "got $actual, expected $expected within $tolerance"
}

# Compare two complex matrices entry by entry, against the largest entry of the expected one
proc sameMatrix {actual expected tolerance} {
    set scale 0.0
    foreach row $expected {
        foreach entry $row {
            set scale [expr {max($scale, [model::magnitude $entry])}]
        }
    }
    foreach row $actual expectedRow $expected {
        foreach entry $row expectedEntry $expectedRow {
            if {[model::magnitude [model::subtract $entry $expectedEntry]] > $tolerance * $scale} {
                return "got $entry, expected $expectedEntry"
            }
        }
    }
    return ok
}

proc product {a b} {
    set result {}
    foreach row $a {
        set line {}
        for {set k 0} {$k < [llength $b]} {incr k} {
            set sum {0.0 0.0}
            foreach entry $row other $b {
                set sum [model::add $sum [model::multiply $entry [lindex $other $k]]]
            }
            lappend line $sum
        }
        lappend result $line
    }
    return $result
}

# A core with unequal values everywhere, near those of the macro at tt, and the testbench's source
set omega [expr {2.0 * $model::pi * 1.0e6}]
set source {r 50e3 block 1e-9 c 0.5e-12 load 0.5e-12}
set core {
    gm_cg 61.4e-6 gds_cg 2.24e-6 g_in 0.60e-6 gm1 35.9e-6 gds1 1.16e-6 gm2 5.14e-6 gm3 9.18e-6
    gmb3 1.09e-6 gds3 0.32e-6 gm4 36.1e-6 gshift 14.3e-6 g1 0.072e-6 g2 0.103e-6 g3 0.312e-6
    g4 0.358e-6 gx 1.14e-6 c1 1.73e-12 c2 1.21e-12 cn12 136e-15 cn21 152e-15 cn13 11.3e-15
    cn31 -6.0e-15 cn23 13.6e-15 cn32 31.1e-15 cn24 14.1e-15 cn42 8.7e-15 cn2x 410e-15
    cnx2 352e-15 cn3x 84.3e-15 cnx3 84.4e-15 cn1 251e-15 cn2 61e-15 cn3 119e-15 cn4 94.5e-15
    cnx 462e-15 cin 244e-15
}

puts "---- invert"

test invert-1.1 {two by two complex matrix} {
    set matrix {{{1.0 2.0} {3.0 -1.0}} {{0.5 0.0} {-2.0 4.0}}}
    sameMatrix [product $matrix [model::invert $matrix]] {{{1.0 0.0} {0.0 0.0}} {{0.0 0.0} {1.0 0.0}}} 1e-12
} ok

test invert-1.2 {zero on the diagonal needs a row swap} {
    set matrix {{{0.0 0.0} {2.0 0.0} {1.0 1.0}} {{3.0 0.0} {0.0 0.0} {0.0 -1.0}} {{1.0 0.0} {1.0 0.0} {0.0 0.0}}}
    sameMatrix [model::invert $matrix] [model::invert [model::invert [model::invert $matrix]]] 1e-12
} ok

test invert-1.3 {the inverse of a diagonal matrix} {
    model::invert {{{2.0 0.0} {0.0 0.0}} {{0.0 0.0} {0.0 4.0}}}
} {{{0.5 0.0} {0.0 0.0}} {{0.0 0.0} {0.0 -0.25}}}

test invert-2.1 {singular matrix} -body {
    model::invert {{{1.0 0.0} {2.0 0.0}} {{2.0 0.0} {4.0 0.0}}}
} -returnCodes error -result {model::invert: the matrix is singular}

test invert-2.2 {row of the wrong length} -body {
    model::invert {{{1.0 0.0} {2.0 0.0}} {{2.0 0.0}}}
} -returnCodes error -match glob -result {*a row of 1 entries in a matrix of 2 rows}

test invert-2.3 {entry that is no complex number} -body {
    model::invert {{{1.0 0.0} {2.0 x}} {{2.0 0.0} {4.0 0.0}}}
} -returnCodes error -match glob -result {*"2.0 x" is not a complex number}

test invert-2.4 {empty matrix} -body {
    model::invert {}
} -returnCodes error -result {model::invert: empty matrix}

puts "---- source"

test source-1.1 {50 kOhm and 0.5 pF, with the 1 nF block in series with the resistor} {
    lassign [model::source_admittance $source $omega] g b
    set reactance [expr {1.0 / ($omega * 1e-9)}]
    list [near $g [expr {50e3 / (50e3 ** 2 + $reactance ** 2)}] 1e-12] \
        [near $b [expr {$omega * 0.5e-12 + $reactance / (50e3 ** 2 + $reactance ** 2)}] 1e-12]
} {ok ok}

test source-2.1 {no resistor} -body {
    model::source_admittance {block 1e-9 c 0.5e-12} $omega
} -returnCodes error -result {model::source_admittance: the source gives no r}

puts "---- core"

test core-1.1 {every parameter back from the model's own admittances} {
    set found [model::core [model::admittance $core $omega $source] $omega $source \
        [dict get $core c1] [dict get $core c2]]
    set misses {}
    dict for {name value} $core {
        if {abs([dict get $found $name] - $value) > 1e-9 * abs($value) + 1e-22} {
            lappend misses "$name [dict get $found $name] against $value"
        }
    }
    list [lsort [dict keys $found]] $misses
} [list [lsort [dict keys $core]] {}]

test core-1.2 {a capacitor given twice as large leaves half as much parasitic} {
    set found [model::core [model::admittance $core $omega $source] $omega $source \
        [expr {2 * [dict get $core c1]}] [dict get $core c2]]
    near [dict get $found cn4] [expr {[dict get $core cn4] - [dict get $core c1]}] 1e-9
} ok

test core-1.3 {gm1 and gm3 are told apart by n3 and N4} {
    set swapped [dict replace $core gm1 [dict get $core gm3] gm3 [dict get $core gm1]]
    set found [model::core [model::admittance $swapped $omega $source] $omega $source \
        [dict get $core c1] [dict get $core c2]]
    list [near [dict get $found gm1] [dict get $core gm3] 1e-9] [near [dict get $found gm3] [dict get $core gm1] 1e-9]
} {ok ok}

test core-2.1 {matrix of three nodes} -body {
    model::core {{{1 0} {0 0} {0 0}} {{0 0} {1 0} {0 0}} {{0 0} {0 0} {1 0}}} $omega $source 1e-12 1e-12
} -returnCodes error -match glob -result {*has 3 rows, not 6}

test core-2.2 {M2 with its sign turned, as in a dead operating point} -body {
    model::core [model::admittance [dict replace $core gm2 -5e-6] $omega $source] $omega $source \
        [dict get $core c1] [dict get $core c2]
} -returnCodes error -match glob -result {*gm2 of -5e-06 S is not positive*}

test core-2.3 {no angular frequency} -body {
    model::core [model::admittance $core $omega $source] 0 $source 1e-12 1e-12
} -returnCodes error -match glob -result {*angular frequency 0 is not positive}

puts "---- buffer"

# Sample a one-pole low-pass on a log grid
proc lowPass {gain corner} {
    set freqs {}
    set gains {}
    for {set i 0} {$i <= 60} {incr i} {
        set f [expr {1e4 * 10.0 ** ($i / 15.0)}]
        lappend freqs $f
        lappend gains [expr {$gain / sqrt(1.0 + ($f / $corner) ** 2)}]
    }
    return [list $freqs $gains]
}

test buffer-1.1 {gain 0.95 and a pole at 8.8 MHz} {
    set buffer [model::buffer {*}[lowPass 0.95 8.8e6]]
    list [near [dict get $buffer ab] 0.95 1e-4] [near [dict get $buffer fb] 8.8e6 0.01]
} {ok ok}

test buffer-1.2 {gain 0.5 and a pole at 300 kHz} {
    set buffer [model::buffer {*}[lowPass 0.5 3e5]]
    list [near [dict get $buffer ab] 0.5 1e-3] [near [dict get $buffer fb] 3e5 0.01]
} {ok ok}

test buffer-2.1 {no pole inside the sweep} -body {
    model::buffer {*}[lowPass 0.95 1e12]
} -returnCodes error -match glob -result {*does not fall 3 dB*}

test buffer-2.2 {nan in the gains} -body {
    model::buffer {1e4 1e5 1e6} {0.9 nan 0.1}
} -returnCodes error -match glob -result {*is not a finite number}

test buffer-2.3 {no gain} -body {
    model::buffer {1e4 1e5 1e6} {0 0 0}
} -returnCodes error -match glob -result {*gain 0.0 at 10000.0 Hz is not positive}

puts "---- wake and fall"

test wake-1.1 {a first-order envelope of 2 us is within 1 dB after 4.44 us} {
    near [model::wake_tau [expr {2e-6 * log(1.0 / (1.0 - 10.0 ** (-1.0 / 20.0)))}] 1.0] 2e-6 1e-12
} ok

test wake-1.2 {a tolerance of 3 dB settles sooner for the same time constant} {
    near [model::wake_tau [expr {5e-6 * log(1.0 / (1.0 - 10.0 ** (-3.0 / 20.0)))}] 3.0] 5e-6 1e-12
} ok

test wake-2.1 {no settling time} -body {
    model::wake_tau 0 1.0
} -returnCodes error -match glob -result {*must be positive, got 0}

# Sample a level that holds until START and then falls with time constant TAU
proc fall {level start tau} {
    set times {}
    set values {}
    for {set i 0} {$i <= 400} {incr i} {
        set t [expr {$i * 1e-9 * (1.0 + 0.3 * sin($i))}]
        if {[llength $times] && $t <= [lindex $times end]} continue
        lappend times $t
        lappend values [expr {$t <= $start ? $level : $level * exp(-($t - $start) / $tau)}]
    }
    return [list $times $values]
}

test fall-1.1 {0.65 V falling with 11 ns} {
    near [model::fall_tau {*}[fall 0.65 20e-9 11e-9] 20e-9 0.65] 11e-9 0.03
} ok

test fall-1.2 {a time constant twice as long} {
    near [model::fall_tau {*}[fall 0.65 20e-9 22e-9] 20e-9 0.65] 22e-9 0.03
} ok

test fall-2.1 {no fall by the end} -body {
    model::fall_tau {*}[fall 0.65 20e-9 1e-3] 20e-9 0.65
} -returnCodes error -match glob -result {*does not fall below 1/e*}

test fall-2.2 {already low at the start} -body {
    model::fall_tau {*}[fall 0.1 20e-9 11e-9] 20e-9 0.65
} -returnCodes error -match glob -result {*already below 1/e*}

test fall-2.3 {start outside the data} -body {
    model::fall_tau {*}[fall 0.65 20e-9 11e-9] 1.0 0.65
} -returnCodes error -match glob -result {*lies outside the data}

puts "---- Verilog-A"

# Compile the model and run its AC response at a few frequencies into the testbench's source and load
test va-1.1 {the compiled model gives the transimpedance of its admittance matrix} {
    set osdi [file join $work buglif.osdi]
    exec openvaf [file join $testDir .. va buglif.va] -o $osdi 2>@1
    set values [join [lmap {name value} [dict merge $core {ab 0.97 wb 5.5e7}] {format "%s=%.8g" $name $value}] " "]
    set deck [file join $work model.sp]
    set handle [open $deck w]
    puts $handle "* model AC
.control
pre_osdi $osdi
.endc
.model buglif_model buglif $values
vsupply vdd 0 1.2
nmacro vdd 0 iin out pd buglif_model
rsource iin block 50e3
cblock block 0 1e-9
csource iin 0 0.5e-12
cload out 0 0.5e-12
vpd pd 0 0
iac 0 iin dc 0 ac 1
.control
ac lin 3 0.5meg 1.5meg
print frequency real(v(out)) imag(v(out))
.endc
.end"
    close $handle
    set log [exec ngspice -b $deck 2>@1]
    set results {}
    foreach line [split $log \n] {
        if {[regexp {^\d+\s+(\S+)\s+(\S+)\s+(\S+)$} [string trim $line] -> f re im]} {
            set w [expr {2.0 * $model::pi * $f}]
            set z [model::invert [model::admittance $core $w $source]]
            set expected [model::divide [model::multiply {0.97 0.0} [lindex $z 2 3]] [list 1.0 [expr {$w / 5.5e7}]]]
            lappend results [near [model::magnitude [list $re $im]] [model::magnitude $expected] 1e-6]
        }
    }
    set results
} {ok ok ok}

cleanupTests
