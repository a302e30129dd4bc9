# Buglif output buffer drawing

# Terminals: drain, gate, source and body; a rail name stands for a dummy with every terminal on that rail
array set pins {
    MCUT  {top PD VDD VDD}
    MSRC  {OUT VBP top VDD}
    MFOL  {VSS N4 OUT OUT}
    MHOLD {OUT PD VSS VSS}
    VDD   {VDD VDD VDD VDD}
}

# Channel tracks from the bottom up, and the ports among them
set tracks {PD VBP N4 top VSS OUT VDD}
set ports {VDD VSS N4 OUT VBP PD}

set pitch 0.6
set gap 1.0
set channel_bottom 1.0

# Geometry helpers
proc fill {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc pad {layer x y w h} {
    fill $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    fill $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

proc snap {value} {
    return [expr {round($value * 100) / 100.0}]
}

# Generate a kit device and note its terminals and extent
proc generate {args} {
    global port_at extent
    set cell [magic::gencell_makecell {*}$args]
    units microns
    load $cell
    select top cell
    set extent($cell) [box values]
    set p [port first]
    while {$p != -1} {
        set name [port $p name]
        findlabel $name
        set port_at($cell,$name) [lrange [box values] 0 1]
        set p [port $p next]
    }
    load buglif_buf
    units microns
    return $cell
}

proc put {cell inst x y} {
    global origin of
    box values $x $y $x $y
    getcell $cell child 0 0
    identify $inst
    set origin($inst) [list $x $y]
    set of($inst) $cell
}

proc at {inst name} {
    global origin of port_at
    lassign $port_at($of($inst),$name) px py
    lassign $origin($inst) ox oy
    return [list [expr {$px + $ox}] [expr {$py + $oy}]]
}

# Drop a net from a via on Metal3 at (x, y) down Metal4 to its channel track
proc drop {net x y} {
    global track_y drops
    set yt $track_y($net)
    pad via3 $x $y 0.29 0.29
    wire metal4 0.3 $x $y $x [expr {$yt + 0.3}]
    pad via3 $x [expr {$yt + 0.3}] 0.29 0.29
    pad via2 $x $yt 0.29 0.29
    wire metal3 0.29 $x $yt $x [expr {$yt + 0.3}]
    lappend drops($net) $x
}

# Drop from Metal1 at (x, y)
proc drop_m1 {net x y} {
    pad via1 $x $y 0.29 0.29
    pad metal2 $x $y 0.5 0.29
    pad via2 $x $y 0.29 0.29
    wire metal3 0.29 $x $y $x [expr {$y - 0.3}]
    drop $net $x [expr {$y - 0.3}]
}

# Widen a source or drain contact outwards, where a narrow unit leaves too little metal
proc terminal_pads {x y side w} {
    fill metal2 $x [expr {$y - 0.145}] [expr {$x + $side * 0.55}] [expr {$y + 0.145}]
    if {$w < 0.5} { fill metal1 $x [expr {$y - 0.105}] [expr {$x + $side * 0.6}] [expr {$y + 0.105}] }
}

# Tie the guard ring at its lower left corner
proc tie_ring {inst net} {
    global origin of extent
    lassign $extent($of($inst)) x1 y1
    lassign $origin($inst) cx cy
    lassign [at $inst B] xb yb
    drop_m1 $net [expr {$cx + $x1 + ($yb - $cy - $y1)}] $yb
}

# Place one column of equal units from x0, drains dropped on the left and sources on the right; return its right edge
proc column {type w l slots x0} {
    global pins pitch gap extent row_bottom
    set m [llength $slots]
    set cell [generate sg13g2::$type w $w l $l nf 1 m $m guard 1]
    lassign $extent($cell) x1 y1 x2 y2

    # Sort the nets of each side
    set left {}
    set right {}
    set gates {}
    foreach device $slots {
        lassign $pins($device) d g s
        if {$d ni $left} { lappend left $d }
        if {$s ni $right} { lappend right $s }
        if {$g ni $gates} { lappend gates $g }
    }
    set lx [expr {$x0 + $gap + ([llength $left] - 1) * $pitch}]
    set cx [snap [expr {$lx + $gap - $x1}]]
    set cy [snap [expr {$row_bottom - $y1}]]
    set inst [string tolower [lindex $slots [expr {$m / 2}]]]
    put $cell $inst $cx $cy

    # Spread the gate drops over the gate
    set count [llength $gates]
    set gx {}
    for {set k 0} {$k < $count} {incr k} { lappend gx [expr {$cx + ($k - ($count - 1) / 2.0) * 1.2}] }

    # Lead every terminal sideways on Metal3 to the drop of its net
    set vias {}
    for {set i 0} {$i < $m} {incr i} {
        lassign $pins([lindex $slots $i]) d g s
        set n [expr {$m == 1 ? "" : $i}]
        lassign [at $inst D$n] xd yd
        set xv [expr {$lx - [lsearch $left $d] * $pitch}]
        terminal_pads $xd $yd -1 $w
        pad via2 $xd $yd 0.2 0.29
        wire metal3 0.29 $xd $yd $xv $yd
        pad via3 $xv $yd 0.29 0.29
        lappend vias [list $d $xv $yd]
        lassign [at $inst S$n] xs ys
        set xv [expr {$cx + $x2 + $gap + [lsearch $right $s] * $pitch}]
        terminal_pads $xs $ys 1 $w
        pad via2 $xs $ys 0.2 0.29
        wire metal3 0.29 $xs $ys $xv $ys
        pad via3 $xv $ys 0.29 0.29
        lappend vias [list $s $xv $ys]
        lassign [at $inst G$n] xg yg
        set xv [lindex $gx [lsearch $gates $g]]
        pad via2 $xv $yg 0.2 0.29
        wire metal3 0.29 $xv $yg $xv [expr {$yg + 0.3}]
        pad via3 $xv [expr {$yg + 0.3}] 0.29 0.29
        lappend vias [list $g $xv [expr {$yg + 0.3}]]
    }

    # Lengthen the gate pads of a short unit, which lie under the Metal2 area
    if {$l < 1} {
        lassign [at $inst G] xg yg
        lassign [at $inst D] xd yd
        set dg [expr {$yg - $yd}]
        fill metal2 [expr {$xg - 0.115}] $yg [expr {$xg + 0.115}] [expr {$yg + 0.485}]
        fill metal2 [expr {$xg - 0.115}] [expr {$yd - $dg - 0.485}] [expr {$xg + 0.115}] [expr {$yd - $dg}]
    }

    # Run each net down to the channel from its highest via
    foreach entry [lsort -real -decreasing -index 2 $vias] {
        lassign $entry net xv yv
        if {[info exists done($net,$xv)]} continue
        set done($net,$xv) 1
        drop $net $xv $yv
    }
    tie_ring $inst [lindex $pins([lindex $slots [expr {$m / 2}]]) 3]
    return [expr {$cx + $x2 + $gap + ([llength $right] - 1) * $pitch + $gap}]
}

# Place a device of several fingers: drains join on Metal3 above the centre and drop on the left, sources below it on the right
proc fingers {type device w l count x0} {
    global pins gap extent row_bottom
    set cell [generate sg13g2::$type w $w l $l nf $count m 1 guard 1]
    lassign $extent($cell) x1 y1 x2 y2
    lassign $pins($device) d g s body
    set lx [expr {$x0 + $gap}]
    set cx [snap [expr {$lx + $gap - $x1}]]
    set cy [snap [expr {$row_bottom - $y1}]]
    set inst [string tolower $device]
    put $cell $inst $cx $cy
    set rx [expr {$cx + $x2 + $gap}]

    # Find the stripes: even ones are drains, odd ones sources
    set first [lindex [at $inst D0] 0]
    set step [expr {[lindex [at $inst S1] 0] - $first}]
    set yd [expr {$cy + $w / 4.0}]
    set ys [expr {$cy - $w / 4.0}]
    set drains {}
    set sources {}
    for {set k 0} {$k <= $count} {incr k} {
        set x [expr {$first + $k * $step}]
        if {$k % 2 == 0} {
            pad via2 $x $yd 0.2 0.29
            lappend drains $x
        } else {
            pad via2 $x $ys 0.2 0.29
            lappend sources $x
        }
    }
    wire metal3 0.29 $lx $yd [tcl::mathfunc::max {*}$drains] $yd
    drop $d $lx $yd
    wire metal3 0.29 [tcl::mathfunc::min {*}$sources] $ys $rx $ys
    drop $s $rx $ys

    # Join the upper gate contacts on Metal3 and take them down through the cell
    set xs {}
    for {set k 0} {$k < $count} {incr k} {
        lassign [at $inst G$k] xg yg
        pad via2 $xg $yg 0.2 0.29
        lappend xs $xg
    }
    set xg [lindex $xs 0]
    wire metal3 0.29 $xg $yg [lindex $xs end] $yg

    # Lengthen every gate pad away from the stripes, since a lone pad is under the Metal2 area
    set yb [expr {2 * $cy - $yg}]
    foreach x $xs {
        fill metal2 [expr {$x - 0.115}] $yg [expr {$x + 0.115}] [expr {$yg + 0.485}]
        fill metal2 [expr {$x - 0.115}] [expr {$yb - 0.485}] [expr {$x + 0.115}] $yb
    }
    wire metal3 0.29 $xg $yg $xg [expr {$yg + 0.3}]
    drop $g $xg [expr {$yg + 0.3}]
    tie_ring $inst $body
    return [expr {$rx + $gap}]
}

# Draw the layout
load buglif_buf
units microns
foreach net $tracks {
    set track_y($net) [expr {$channel_bottom + [lsearch $tracks $net] * $pitch}]
}
set row_bottom [expr {$channel_bottom + [llength $tracks] * $pitch + 2.0}]

# Place the hold switch, the follower in its own n-well, the source with a dummy at each end, and the cut
set x 0.0
set x [column sg13_hv_nmos 0.5 0.45 MHOLD $x]
set x [fingers sg13_lv_pmos MFOL 4 0.5 2 $x]
set x [column sg13_lv_pmos 1 4 {VDD MSRC MSRC MSRC VDD} $x]
set x [column sg13_hv_pmos 2 0.4 MCUT $x]
puts "buglif_buf: row ends at x = $x"

# Run the channel tracks and label the ports
foreach net $tracks {
    set xs [lsort -real $drops($net)]
    set y $track_y($net)
    wire metal2 0.3 [expr {[lindex $xs 0] - 0.3}] $y [expr {[lindex $xs end] + 0.3}] $y
    if {$net in $ports} {
        box values [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.15}] [lindex $xs 0] [expr {$y + 0.15}]
        label $net c metal2
        port make
    }
}

select top cell
puts "buglif_buf: extent [box values]"
gds write buglif_buf.gds
quit -noprompt
