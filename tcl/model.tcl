# Model parameters from block runs

namespace eval model {
    variable pi 3.14159265358979323846
}

# Complex numbers as {re im}

proc model::add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc model::subtract {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc model::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc model::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "model: division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc model::magnitude {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# Invert a square complex matrix, given as a list of rows, by Gauss-Jordan elimination with partial pivoting
proc model::invert {matrix} {
    set n [llength $matrix]
    if {$n == 0} {
        error "model::invert: empty matrix"
    }
    set largest 0.0
    foreach row $matrix {
        if {[llength $row] != $n} {
            error "model::invert: a row of [llength $row] entries in a matrix of $n rows"
        }
        foreach entry $row {
            if {[llength $entry] != 2 || ![string is double -strict [lindex $entry 0]] || ![string is double -strict [lindex $entry 1]]} {
                error "model::invert: \"$entry\" is not a complex number"
            }
            set largest [expr {max($largest, [magnitude $entry])}]
        }
    }

    # Append the unit matrix
    set rows {}
    for {set i 0} {$i < $n} {incr i} {
        set row [lindex $matrix $i]
        for {set j 0} {$j < $n} {incr j} {
            lappend row [expr {$i == $j ? {1.0 0.0} : {0.0 0.0}}]
        }
        lappend rows $row
    }

    # Eliminate column by column
    for {set column 0} {$column < $n} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < $n} {incr i} {
            if {[magnitude [lindex $rows $i $column]] > [magnitude [lindex $rows $pivot $column]]} {
                set pivot $i
            }
        }
        if {[magnitude [lindex $rows $pivot $column]] <= 1e-14 * $largest} {
            error "model::invert: the matrix is singular"
        }
        if {$pivot != $column} {
            set swap [lindex $rows $pivot]
            lset rows $pivot [lindex $rows $column]
            lset rows $column $swap
        }
        set head [lindex $rows $column $column]
        set scaled {}
        foreach entry [lindex $rows $column] {
            lappend scaled [divide $entry $head]
        }
        lset rows $column $scaled
        for {set i 0} {$i < $n} {incr i} {
            if {$i == $column} continue
            set factor [lindex $rows $i $column]
            set row {}
            foreach entry [lindex $rows $i] top $scaled {
                lappend row [subtract $entry [multiply $factor $top]]
            }
            lset rows $i $row
        }
    }

    set inverse {}
    foreach row $rows {
        lappend inverse [lrange $row $n end]
    }
    return $inverse
}

# Return the admittance of the testbench's source at IIN: C in parallel with R in series with the DC block
proc model::source_admittance {source omega} {
    foreach key {r c block} {
        if {![dict exists $source $key]} {
            error "model::source_admittance: the source gives no $key"
        }
    }
    set branch [list [dict get $source r] [expr {-1.0 / ($omega * [dict get $source block])}]]
    return [add [list 0.0 [expr {$omega * [dict get $source c]}]] [divide {1.0 0.0} $branch]]
}

# Nodes of the admittance matrix, in its order
set model::nodes {n1 n2 n4 iin x n3}

# Node pairs whose capacitance the model couples, and the capacitor that each pair holds
set model::couplings {n1 n2 c2 n1 n3 {} n2 n3 {} n2 n4 {} n2 x {} n3 x {}}

# Map the admittance matrix of n1, n2, N4, IIN, x and n3 onto the core's small-signal circuit.
# Y(j,k) is the current that leaves node j into the circuit for 1 V on node k, with the
# testbench's source still in Y(IIN, IIN), at the angular frequency omega. The capacitors C1
# and C2 as the netlist holds them are given, so that the rest of each node's capacitance
# remains as its parasitics, grouped as in Eq. 11 of "Transimpedance type MOS-C bandpass
# analog filter core circuits" (Section 3). Couplings to other nodes are counted to ground.
proc model::core {admittance omega source c1 c2} {
    variable nodes
    variable couplings
    set count [llength $nodes]
    if {[llength $admittance] != $count} {
        error "model::core: the admittance matrix has [llength $admittance] rows, not $count"
    }
    foreach row $admittance {
        if {[llength $row] != $count} {
            error "model::core: a row of the admittance matrix has [llength $row] entries, not $count"
        }
    }
    if {$omega <= 0} {
        error "model::core: the angular frequency $omega is not positive"
    }
    foreach j $nodes row $admittance {
        foreach k $nodes entry $row {
            set g($j,$k) [lindex $entry 0]
            set b($j,$k) [expr {[lindex $entry 1] / $omega}]
        }
    }
    set input [source_admittance $source $omega]

    # Common-gate stage: what IIN passes to n1, and what n1 feeds back
    dict set p gm_cg [expr {-$g(n1,iin)}]
    dict set p gds_cg [expr {-$g(iin,n1)}]
    dict set p g_in [expr {$g(iin,iin) - [lindex $input 0] - [dict get $p gm_cg]}]

    # M1 from n3 to n1, M3 from n1 to N4, M2 into n2, M4 and MSHIFT into x
    dict set p gm1 $g(n3,n2)
    dict set p gds1 [expr {-$g(n1,n3)}]
    dict set p gm2 $g(n2,n4)
    dict set p gm3 [expr {-$g(n4,n2)}]
    dict set p gds3 [expr {-$g(n4,n1)}]
    dict set p gmb3 [expr {-$g(n1,n4) - [dict get $p gm3] - [dict get $p gds3]}]
    dict set p gm4 [expr {-$g(x,n2)}]
    dict set p gshift [expr {-($g(x,n3) + $g(n3,x)) / 2.0}]

    # Conductances of the nodes
    dict set p g1 [expr {$g(n1,n1) - [dict get $p gm1] - [dict get $p gds1] - [dict get $p gds3] - [dict get $p gds_cg]}]
    dict set p g2 $g(n2,n2)
    dict set p g3 [expr {$g(n3,n3) - [dict get $p gds1] - [dict get $p gshift]}]
    dict set p g4 [expr {$g(n4,n4) - [dict get $p gm3] - [dict get $p gmb3] - [dict get $p gds3]}]
    dict set p gx [expr {$g(x,x) - [dict get $p gm4] - [dict get $p gshift]}]

    # Capacitors, couplings as each end sees them, and the rest to ground
    dict set p c1 $c1
    dict set p c2 $c2
    foreach node $nodes {
        set ground($node) $b($node,$node)
    }
    set ground(n4) [expr {$ground(n4) - $c1}]
    set ground(iin) [expr {$ground(iin) - [lindex $input 1] / $omega}]
    foreach {a z capacitor} $couplings {
        set held [expr {$capacitor eq "" ? 0.0 : [set $capacitor]}]
        foreach {from to} [list $a $z $z $a] {
            set coupling [expr {-$b($from,$to)}]
            set ground($from) [expr {$ground($from) - $coupling}]
            dict set p [coupling_name $from $to] [expr {$coupling - $held}]
        }
    }
    foreach node $nodes {
        dict set p [expr {$node eq "iin" ? "cin" : "c[name $node]"}] $ground($node)
    }
    foreach name {gm_cg gm1 gm2 gm3 gm4 gshift} {
        if {[dict get $p $name] <= 0} {
            error [format "model::core: %s of %.4g S is not positive, so the core is not at its working point" $name [dict get $p $name]]
        }
    }
    return $p
}

# Short names of the nodes in parameter names: cn21 couples n2 to n1, cnx2 couples x to n2
proc model::name {node} {
    return [dict get {n1 n1 n2 n2 n4 n4 n3 n3 x nx iin in} $node]
}

proc model::coupling_name {from to} {
    return "c[name $from][string range [name $to] end end]"
}

# Add a conductance G and a capacitance C from the current at node J to the voltage at node K, blank for ground
proc model::stamp {name omega j k g c} {
    upvar 1 $name y
    if {$j eq "" || $k eq ""} return
    set y($j,$k) [add $y($j,$k) [list $g [expr {$omega * $c}]]]
}

# Add a current G (V(plus) - V(minus)) from node FROM to node TO, blank for ground
proc model::branch {name from to plus minus g} {
    upvar 1 $name y
    foreach node [list $from $to] sign {1 -1} {
        stamp y 0.0 $node $plus [expr {$sign * $g}] 0.0
        stamp y 0.0 $node $minus [expr {-$sign * $g}] 0.0
    }
}

# Return the admittance matrix of the model's core for its parameters, in the order of model::nodes,
# with the testbench's source on IIN
proc model::admittance {p omega source} {
    variable nodes
    variable couplings
    foreach j $nodes {
        foreach k $nodes {
            set y($j,$k) {0.0 0.0}
        }
    }

    set input [source_admittance $source $omega]
    set y(iin,iin) [add $y(iin,iin) $input]
    branch y iin "" iin "" [dict get $p g_in]
    branch y iin n1 iin "" [dict get $p gm_cg]
    branch y iin n1 "" n1 [dict get $p gds_cg]
    branch y n3 n1 n2 n1 [dict get $p gm1]
    branch y n3 n1 n3 n1 [dict get $p gds1]
    branch y n1 n4 n2 n4 [dict get $p gm3]
    branch y n1 n4 "" n4 [dict get $p gmb3]
    branch y n1 n4 n1 n4 [dict get $p gds3]
    branch y n2 "" n4 "" [dict get $p gm2]
    branch y "" x n2 x [dict get $p gm4]
    branch y n3 x n3 x [dict get $p gshift]
    foreach {node name} {n1 g1 n2 g2 n3 g3 n4 g4 x gx} {
        branch y $node "" $node "" [dict get $p $name]
    }
    foreach node $nodes {
        stamp y $omega $node $node 0.0 [dict get $p [expr {$node eq "iin" ? "cin" : "c[name $node]"}]]
    }
    stamp y $omega n4 n4 0.0 [dict get $p c1]
    foreach {a z capacitor} $couplings {
        set held [expr {$capacitor eq "" ? 0.0 : [dict get $p $capacitor]}]
        foreach {from to} [list $a $z $z $a] {
            set coupling [expr {[dict get $p [coupling_name $from $to]] + $held}]
            stamp y $omega $from $from 0.0 $coupling
            stamp y $omega $from $to 0.0 [expr {-$coupling}]
        }
    }

    set matrix {}
    foreach j $nodes {
        lappend matrix [lmap k $nodes {set y($j,$k)}]
    }
    return $matrix
}

# Buffer gain at the lowest frequency and its -3 dB frequency, from a sweep of the buffer alone
proc model::buffer {freqs gains} {
    lassign [measure::series $freqs $gains model::buffer 3] freqs gains
    set gain [lindex $gains 0]
    if {$gain <= 0} {
        error "model::buffer: the gain $gain at [lindex $freqs 0] Hz is not positive"
    }
    set level [expr {$gain / sqrt(2.0)}]
    set previous [lindex $freqs 0]
    set above $gain
    foreach f [lrange $freqs 1 end] g [lrange $gains 1 end] {
        if {$g <= $level} {
            set corner [expr {10.0 ** (log10($previous) + (log10($f) - log10($previous)) * ($above - $level) / ($above - $g))}]
            return [dict create ab $gain fb $corner]
        }
        set previous $f
        set above $g
    }
    error "model::buffer: the gain does not fall 3 dB below $gain by [lindex $freqs end] Hz"
}

# Time constant of the first-order settling 1 - exp(-t/tau) that comes within TOLERANCE dB of its end at SETTLE
proc model::wake_tau {settle tolerance} {
    set settle [measure::positive $settle "model::wake_tau: settling time"]
    set tolerance [measure::positive $tolerance "model::wake_tau: tolerance"]
    return [expr {$settle / -log(1.0 - 10.0 ** (-$tolerance / 20.0))}]
}

# Time constant of a fall to zero: the time after START at which the values first fall below 1/e of LEVEL
proc model::fall_tau {times values start level} {
    lassign [measure::series $times $values model::fall_tau] times values
    set start [measure::number $start "model::fall_tau: start"]
    set level [measure::positive $level "model::fall_tau: level"]
    if {$start < [lindex $times 0] || $start >= [lindex $times end]} {
        error "model::fall_tau: start $start lies outside the data"
    }
    set threshold [expr {$level * exp(-1.0)}]
    set i [measure::locate $times $start]
    set t0 $start
    set v0 [measure::at $times $values $start]
    if {$v0 <= $threshold} {
        error "model::fall_tau: the value at $start is already below 1/e of $level"
    }
    foreach t [lrange $times $i+1 end] v [lrange $values $i+1 end] {
        if {$v <= $threshold} {
            return [expr {$t0 + ($threshold - $v0) * ($t - $t0) / ($v - $v0) - $start}]
        }
        set t0 $t
        set v0 $v
    }
    error "model::fall_tau: the value does not fall below 1/e of $level by the end of the data"
}
