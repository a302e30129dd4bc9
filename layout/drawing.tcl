# Drawing helpers of the Buglif cells

# Each script sets layout_cell to its top cell, and pins, pitch, gap, track_y and row_bottom as it draws.
# The routing helpers collect each net's drops in drops(NET) for the channel tracks.

# Geometry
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

# Round to a grid of 1/steps um
proc snap {value {steps 100}} {
    return [expr {round($value * $steps) / double($steps)}]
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
    load $::layout_cell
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

# Name an instance after its device; a cell that sets serial numbers them as well
proc instance_name {device} {
    set inst [string tolower $device]
    if {[info exists ::serial]} { append inst _[incr ::serial] }
    return $inst
}

# Drop a net from a via on Metal3 at (x, y), or from Metal4 alone, down Metal4 to its channel track
proc drop {net x y {from via3}} {
    global track_y drops
    set yt $track_y($net)
    if {$from eq "via3"} { pad via3 $x $y 0.29 0.29 }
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

# Drop from Metal5 at (x, y)
proc drop_m5 {net x y} {
    pad via4 $x $y 0.29 0.29
    pad metal4 $x $y 0.5 0.5
    drop $net $x $y metal4
}

# Drop from TopMetal1 at (x, y), outside any MIM plate
proc drop_tm1 {net x y} {
    pad metal6 $x $y 1.7 1.7
    pad via5 $x $y 0.62 0.62
    pad metal5 $x $y 1.0 1.0
    drop_m5 $net $x $y
}

# Run each net down to the channel from its highest via; a via is a list of net, x and y
proc drop_vias {vias} {
    foreach entry [lsort -real -decreasing -index 2 $vias] {
        lassign $entry net xv yv
        if {[info exists done($net,$xv)]} continue
        set done($net,$xv) 1
        drop $net $xv $yv
    }
}

# Run the channel tracks of the nets that have drops, and label the ports at their left ends
proc run_tracks {tracks ports} {
    global track_y drops
    foreach net $tracks {
        if {![info exists drops($net)]} continue
        set xs [lsort -real $drops($net)]
        set y $track_y($net)
        wire metal2 0.3 [expr {[lindex $xs 0] - 0.3}] $y [expr {[lindex $xs end] + 0.3}] $y
        if {$net in $ports} {
            box values [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.15}] [lindex $xs 0] [expr {$y + 0.15}]
            label $net c metal2
            port make
        }
    }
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

# Join the small gate pads of short units on Metal2 at x, since a lone pad is under the least area
proc gate_pads {inst names x} {
    set m [llength $names]
    lassign [at $inst D[lindex $names 0]] xd y0
    lassign [at $inst G[lindex $names 0]] xg yg
    set dg [expr {$yg - $y0}]
    fill metal2 [expr {$x - 0.115}] [expr {$y0 - $dg - 0.485}] [expr {$x + 0.115}] [expr {$y0 - $dg}]
    for {set i 0} {$i < $m} {incr i} {
        lassign [at $inst D[lindex $names $i]] xd yi
        set yn [expr {$i + 1 < $m ? [lindex [at $inst D[lindex $names [expr {$i + 1}]]] 1] - $dg : $yi + $dg + 0.485}]
        fill metal2 [expr {$x - 0.115}] [expr {$yi + $dg}] [expr {$x + 0.115}] $yn
    }
}

# Return the terminal names of m stacked units: D, S and G alone for one unit, D0, S0 and G0 onwards for more
proc unit_names {m} {
    set names {}
    for {set i 0} {$i < $m} {incr i} { lappend names [expr {$m == 1 ? "" : $i}] }
    return $names
}

# Return the drain, source and gate nets of the units, each in the order met
proc side_nets {slots} {
    global pins
    set left {}
    set right {}
    set gates {}
    foreach device $slots {
        lassign $pins($device) d g s
        if {$d ni $left} { lappend left $d }
        if {$s ni $right} { lappend right $s }
        if {$g ni $gates} { lappend gates $g }
    }
    return [list $left $right $gates]
}

# Write kit cells for Magic to copy as they are: the kit's isolbox PCell, or the implants that Magic leaves out of a resistor
proc kit_cells {file args} {
    global env
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    # The kit's PCell library writes each module's code into the temporary folder under a fixed name,
    # so drawings that run side by side (make -j, the fault builds of a sign-off) each get a folder of their own
    set folder [file normalize pycell-[pid]]
    file mkdir $folder
    exec env TMPDIR=$folder $python - $file {*}$args << $::kit_script
    file delete -force $folder
    gds readonly true
    gds read $file
    load $::layout_cell
    units microns
}

set kit_script {
import os, sys
kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]
import pya, sg13g2_pycell_lib
layout = pya.Layout()
layout.dbu = 0.001
args = sys.argv[2:]
while args:
    kind, name = args[:2]
    top = layout.create_cell(name)
    if kind == "isolbox":
        l, w = args[2:4]
        args = args[4:]
        box = layout.create_cell("isolbox", "SG13_dev", {"l": l + "u", "w": w + "u", "cont_ring": "O"})
        top.insert(pya.CellInstArray(box.cell_index(), pya.Trans()))
        top.flatten(True)
    else:
        x1, y1, x2, y2 = map(float, args[2:6])
        args = args[6:]
        # EXTBlock 0.2 um around the poly, and for rhigh nSD as large as the generated pSD
        grown = [(111, 0.2)] if kind == "extblock" else [(7, 0.18), (111, 0.2)]
        for layer, grow in grown:
            top.shapes(layout.layer(layer, 0)).insert(pya.DBox(x1 - grow, y1 - grow, x2 + grow, y2 + grow))
options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(sys.argv[1], options)
}

# Place one column of equal units from x0, drains dropped on the left and sources on the right; return its right edge.
# A short column takes its gate from every unit, or with gates "top" from its top unit alone.
proc column {type w l slots x0 {bottom {}} {gates_from every}} {
    global pins pitch gap extent
    set m [llength $slots]
    # A unit narrower than 0.5 um leaves its contacts too little Metal1 inside a guard ring: the neighbours' rings tie its substrate
    set guard [expr {$w < 0.5 ? 0 : 1}]
    set cell [generate sg13g2::$type w $w l $l nf 1 m $m guard $guard]
    lassign $extent($cell) x1 y1 x2 y2
    set names [unit_names $m]
    lassign [side_nets $slots] left right gates
    set lx [expr {$x0 + $gap + ([llength $left] - 1) * $pitch}]
    set cx [snap [expr {$lx + $gap - $x1}]]
    if {$bottom eq {}} { set bottom $::row_bottom }
    set cy [snap [expr {$bottom - $y1}]]
    set inst [instance_name [lindex $slots [expr {$m / 2}]]]
    put $cell $inst $cx $cy
    set ::last_top [expr {$cy + $y2}]

    # Spread the gate drops over the gate
    set count [llength $gates]
    if {$count > 1 && ($count - 1) * 0.6 > $l / 2.0 - 0.6} { error "column: $count gate nets do not fit a gate of $l um" }
    set gx {}
    for {set k 0} {$k < $count} {incr k} { lappend gx [expr {$cx + ($k - ($count - 1) / 2.0) * 1.2}] }

    # Lead every terminal sideways on Metal3 to the drop of its net
    set vias {}
    foreach device $slots n $names {
        lassign $pins($device) d g s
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
        if {$l < 1 && $gates_from eq "top" && $n ne [lindex $names end]} continue
        lassign [at $inst G$n] xg yg
        set xv [lindex $gx [lsearch $gates $g]]
        pad via2 $xv $yg 0.2 0.29
        wire metal3 0.29 $xv $yg $xv [expr {$yg + 0.3}]
        pad via3 $xv [expr {$yg + 0.3}] 0.29 0.29
        lappend vias [list $g $xv [expr {$yg + 0.3}]]
    }

    # Join the gate pads of short units, whose gates are one net
    if {$l < 1} {
        if {$count > 1} { error "column: short units need one gate net" }
        gate_pads $inst $names [lindex $gx 0]
    }
    drop_vias $vias
    if {$guard} { tie_ring $inst [lindex $pins([lindex $slots [expr {$m / 2}]]) 3] }
    return [expr {$cx + $x2 + $gap + ([llength $right] - 1) * $pitch + $gap}]
}

# Place a device of several fingers: drains join on Metal3 above the centre and drop on the left, sources below it on the right
proc fingers {type device w l count x0 {bottom {}}} {
    global pins gap extent
    set cell [generate sg13g2::$type w $w l $l nf $count m 1 guard 1]
    lassign $extent($cell) x1 y1 x2 y2
    lassign $pins($device) d g s body
    set lx [expr {$x0 + $gap}]
    set cx [snap [expr {$lx + $gap - $x1}]]
    if {$bottom eq {}} { set bottom $::row_bottom }
    set cy [snap [expr {$bottom - $y1}]]
    set inst [instance_name $device]
    put $cell $inst $cx $cy
    set ::last_top [expr {$cy + $y2}]
    set rx [expr {$cx + $x2 + $gap}]

    # Find the stripes: even ones are drains, odd ones sources
    if {$count == 1} {
        set xs [list [lindex [at $inst D] 0] [lindex [at $inst S] 0]]
    } else {
        set first [lindex [at $inst D0] 0]
        set step [expr {[lindex [at $inst S1] 0] - $first}]
        set xs {}
        for {set k 0} {$k <= $count} {incr k} { lappend xs [expr {$first + $k * $step}] }
    }
    set yd [expr {$cy + $w / 4.0}]
    set ys [expr {$cy - $w / 4.0}]
    set drains {}
    set sources {}
    foreach x $xs k [lsearch -all $xs *] {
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

    # Join the gates on Metal3 and take them down through the cell
    set gates {}
    for {set k 0} {$k < $count} {incr k} {
        lassign [at $inst [expr {$count == 1 ? "G" : "G$k"}]] xg yg
        pad via2 $xg $yg 0.2 0.29
        lappend gates $xg
    }
    set xg [lindex $gates 0]
    wire metal3 0.29 $xg $yg [lindex $gates end] $yg

    # Lengthen every gate pad of short fingers away from the stripes, since a lone pad is under the Metal2 area
    if {$l < 1} {
        set yb [expr {2 * $cy - $yg}]
        foreach x $gates {
            fill metal2 [expr {$x - 0.115}] $yg [expr {$x + 0.115}] [expr {$yg + 0.485}]
            fill metal2 [expr {$x - 0.115}] [expr {$yb - 0.485}] [expr {$x + 0.115}] $yb
        }
    }
    wire metal3 0.29 $xg $yg $xg [expr {$yg + 0.3}]
    drop $g $xg [expr {$yg + 0.3}]
    tie_ring $inst $body
    return [expr {$rx + $gap}]
}

# Place a stack of units narrower than 0.5 um with vias of its own outside the contacts and a tie strip below it, since a guard ring leaves its contacts no room.
# The gate lead on Metal1 is lead wide, and the lower gate contact of a short unit is lengthened by reach.
# The stack stands on the row unless bottom gives another floor.
proc narrow {type w l slots x0 {lead 0.16} {reach 0.6} {well stack} {bottom {}}} {
    global pins pitch gap extent row_bottom
    set m [llength $slots]
    set cell [generate sg13g2::$type w $w l $l nf 1 m $m guard 0 viagate 0 viasrc 0 viadrn 0]
    lassign $extent($cell) x1 y1 x2 y2
    set names [unit_names $m]
    lassign [side_nets $slots] left right gates
    if {[llength $gates] > 1} { error "narrow: a stack needs one gate net" }
    set lx [expr {$x0 + $gap + ([llength $left] - 1) * $pitch}]
    set cx [snap [expr {$lx + $gap + 0.6 - $x1}]]
    if {$bottom eq {}} { set bottom $row_bottom }
    set cy [snap [expr {$bottom + 1.3 - $y1}]]
    set inst [instance_name [lindex $slots [expr {$m / 2}]]]
    put $cell $inst $cx $cy
    set ::last_top [expr {$cy + $y2}]
    set rx [expr {$cx + $x2 + 0.6 + $gap}]

    # Lead drain and source out on Metal1 to vias beside the unit, then on Metal3 to the drop of their net; a lead narrower than the contact of a 0.5 um unit leaves a notch
    set vias {}
    foreach device $slots n $names {
        lassign $pins($device) d g s
        foreach {terminal net side} [list D $d -1 S $s 1] {
            lassign [at $inst $terminal$n] x y
            set xa [expr {$x + $side * 0.45}]
            wire metal1 [expr {$w < 0.5 ? 0.21 : 0.29}] $x $y $xa $y
            pad via1 $xa $y 0.29 0.29
            pad metal2 [expr {$x + $side * 0.55}] $y 0.55 0.29
            pad via2 $xa $y 0.29 0.29
            if {$side < 0} {
                set xv [expr {$lx - [lsearch $left $net] * $pitch}]
            } else {
                set xv [expr {$rx + [lsearch $right $net] * $pitch}]
            }
            wire metal3 0.29 $xa $y $xv $y
            pad via3 $xv $y 0.29 0.29
            lappend vias [list $net $xv $y]
        }
    }
    drop_vias $vias

    # Join the gate contacts of the stack on Metal1 and raise the top one to a via above it
    lassign [at $inst G[lindex $names 0]] xg yg
    lassign [at $inst D[lindex $names 0]] - yd
    set dg [expr {$yg - $yd}]
    foreach n [lrange $names 0 end-1] next [lrange $names 1 end] {
        lassign [at $inst G$n] - ya
        lassign [at $inst D$next] - yb
        wire metal1 $lead $xg $ya $xg [expr {$yb - $dg}]
    }
    lassign [at $inst G[lindex $names end]] - ytop
    set yv [expr {$ytop + 0.45}]
    wire metal1 $lead $xg $ytop $xg $yv
    pad via1 $xg $yv 0.29 0.29
    pad metal2 $xg $yv 0.29 0.55
    pad via2 $xg $yv 0.29 0.29
    wire metal3 0.29 $xg $yv $xg [expr {$yv + 0.3}]
    drop [lindex $gates 0] $xg [expr {$yv + 0.3}]

    # Lengthen the lower gate contact of a short unit, whose Metal1 alone is under the least area
    set y [expr {$cy + $y1 - 0.6}]
    set yb [expr {$yd - $dg}]
    if {$l < 1} {
        wire metal1 $lead $xg $yb $xg [expr {$yb - $reach}]
        set y [expr {min($y, $yb - $reach - 0.6)}]
    }

    # Tie the body on a strip of at least 2 um below: the substrate of an NMOS, or an n-well of a PMOS grown over the strip.
    # With well "stack" the n-well covers the units as well, and a stack of several PMOS units gets a second strip above
    # the gate via, so that no P+ lies 20 um from a tie (LU.a); with well "strip" it reaches up to the unit's own.
    set body [lindex $pins([lindex $slots 0]) 3]
    set half [expr {max(($x2 - $x1) / 2.0 - 0.4, 1.0)}]
    set a [expr {$cx + ($x1 + $x2) / 2.0 - $half}]
    set b [expr {$cx + ($x1 + $x2) / 2.0 + $half}]
    set strips [list $y]
    if {[string match *pmos $type]} {
        if {$well eq "strip"} {
            fill nwell [expr {$a - 0.4}] [expr {$y - 0.55}] [expr {$b + 0.4}] [expr {$cy + $y1}]
        } else {
            set top [expr {$cy + $y2}]
            if {$m > 1} {
                set top [expr {max($top + 0.6, $yv + 1.0)}]
                lappend strips $top
                set top [expr {$top + 0.55}]
            }
            fill nwell [expr {min($a - 0.4, $cx + $x1)}] [expr {$y - 0.55}] [expr {max($b + 0.4, $cx + $x2)}] $top
        }
        set diffusion nsd
        set contact nsc
    } else {
        set diffusion psd
        set contact psc
    }
    foreach y $strips {
        fill $diffusion $a [expr {$y - 0.15}] $b [expr {$y + 0.15}]
        fill $contact [expr {$a + 0.07}] [expr {$y - 0.08}] [expr {$b - 0.07}] [expr {$y + 0.08}]
        fill metal1 [expr {$a + 0.02}] [expr {$y - 0.145}] [expr {$b - 0.02}] [expr {$y + 0.145}]
        drop_m1 $body [expr {$a + 0.2}] $y
    }
    return [expr {$rx + ([llength $right] - 1) * $pitch + $gap}]
}

# Place a resistor as straight rppd or rhigh segments in series on Metal1, both ends at the bottom, with the implants that Magic leaves out.
# An rppd lies in a guard ring tied to its body; a guard ring around an rhigh would take the pSD that its nSD must replace.
proc resistor {model name w l count x0} {
    global pins extent gap row_bottom
    if {$count % 2 == 1} { error "resistor: $name needs an even number of segments, so that both ends lie at the bottom" }
    set guard [expr {$model eq "rppd"}]
    set cell [generate sg13g2::$model w $w l $l nx $count snake 0 bar 0 guard $guard vias 0]
    lassign $extent($cell) x1 y1 x2 y2
    load $cell
    select top cell
    select area [expr {$guard ? "ppolyres,poly,polycont" : "xres,pc,poly"}]
    set poly [select bbox]
    load $::layout_cell
    units microns
    set kind [expr {$guard ? "extblock" : "implant"}]
    if {![info exists ::implant($cell)]} {
        kit_cells ${kind}_[string tolower $name].gds $kind ${kind}_$cell {*}$poly
        set ::implant($cell) ${kind}_$cell
    }
    set cx [snap [expr {$x0 + $gap - $x1}]]
    set cy [snap [expr {$row_bottom - $y1}]]
    set inst [string tolower $name]
    put $cell $inst $cx $cy
    put $::implant($cell) ${inst}_$kind $cx $cy
    for {set k 0} {$k < $count - 1} {incr k} {
        set end [expr {$k % 2 == 0 ? "R1" : "R2"}]
        lassign [at $inst ${end}_$k] xa ya
        lassign [at $inst ${end}_[expr {$k + 1}]] xb yb
        wire metal1 0.29 $xa $ya $xb $yb
    }
    lassign $pins($name) a z body
    lassign [at $inst R2_0] x y
    drop_m1 $a $x $y
    lassign [at $inst R2_[expr {$count - 1}]] x y
    drop_m1 $z $x $y
    if {$guard} { tie_ring $inst $body }
    return [expr {$cx + $x2 + $gap}]
}

# Place a MIM capacitor: its top plate leaves on TopMetal1 to a drop on its left, its bottom plate drops inside
proc capacitor {name w l x0} {
    global pins extent row_bottom
    set cell [generate sg13g2::cap_cmim w $w l $l]
    lassign $extent($cell) x1 y1 x2 y2
    set left [expr {$x0 + 1.9}]
    set cx [snap [expr {$left - $x1}]]
    set cy [snap [expr {$row_bottom - $y1}]]
    put $cell [string tolower $name] $cx $cy
    set y [expr {$cy + $y1 + 1.5}]
    lassign $pins($name) plate back
    set xt [expr {$x0 + 0.7}]
    wire metal6 1.7 $xt $y [expr {$left + 1.5}] $y
    drop_tm1 $plate $xt $y
    drop_m5 $back [expr {$x0 + 2.9}] $y
    return [expr {$cx + $x2 + 1.0}]
}
