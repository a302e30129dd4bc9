# Buglif power-down cell drawing

# Terminals: drain, gate, source and body; a rail name stands for a dummy with every terminal on that rail
array set pins {
    MINVP   {PDB PD VDD VDD}
    MINVN   {PDB PD VSS VSS}
    MLA     {ga ga VDD VDD}
    MLB     {nb ga xr VDD}
    MLR     {xr gr VDD VDD}
    MLC     {gr gr VDD VDD}
    MNA     {ga nb VSS VSS}
    MNB     {nb nb VSS VSS}
    MNC     {gr nb VSS VSS}
    MST     {nb st VDD VDD}
    MSU     {st ga VDD VDD}
    MSD     {st VSS VSS VSS}
    MIA     {a2 ga VDD VDD}
    PA2     {a1 a1 a2 a2}
    PA1     {VSS VSS a1 a1}
    MIB     {b2 ga VDD VDD}
    B2      {b1 b1 b2 b2}
    B1      {IIN IIN b1 b1}
    MO1     {o a2 t VSS}
    MO2     {om b2 t VSS}
    MOT     {t nb VSS VSS}
    MOM     {om om VDD VDD}
    MOO     {o om VDD VDD}
    MPD     {o o VDD VDD}
    MPU     {IIN o pus VDD}
    MPUC    {pus PDB VDD VDD}
    MSK     {IIN nb skx VSS}
    MSKC    {skx PD VSS VSS}
    MBCUT   {bsup PD VDD VDD}
    MBOOST  {bsup bg N2 VSS}
    MRCUT   {bg PD rsup VDD}
    MRSRC   {rsup VBP VDD VDD}
    MRB     {bg bg r2 VSS}
    MR3     {r2 r2 r1 VSS}
    MR2     {r1 r1 VSS VSS}
    MBCLAMP {bg PD VSS VSS}
    MPLCUT  {ph PD psup VDD}
    MPLOAD  {psup VBP VDD VDD}
    MPDET   {ph VBNQF VSS VSS}
    MPCL    {ph PD VSS VSS}
    MPFCUT  {fsup PD VDD VDD}
    MPF     {fsup ph VBNQF VSS}
    MQDET   {hQ VBPQF VDD VDD}
    MQLOAD1 {hQ VBNQF cQ1 VSS}
    MQLOAD2 {cQ1 VBNQF cQ2 VSS}
    MQLCUT  {cQ2 PDB VSS VSS}
    MQF     {fQ hQ VBPQF VBPQF}
    MQCUT   {fQ PDB VSS VSS}
    VDD     {VDD VDD VDD VDD}
    VSS     {VSS VSS VSS VSS}
    CST     {st VSS}
}

# Code units of the two keeper stacks and their switches, and the two source line pull-downs
foreach bit {0 1 2 3} {
    set pins(K2$bit) [list d2$bit b1 b2 b2]
    set pins(K1$bit) [list d1$bit IIN b1 b1]
    set pins(SB2$bit) [list d2$bit TRIM$bit b1 VSS]
    set pins(SB1$bit) [list d1$bit TRIM$bit IIN VSS]
}
foreach {tag line} {V2 VBP2F V3 VBP3} {
    set pins(M${tag}DET) [list h$tag $line VDD VDD]
    set top h$tag
    foreach unit {1 2 3 4} {
        set pins(M${tag}LOAD$unit) [list $top VBN c$tag$unit VSS]
        set top c$tag$unit
    }
    set pins(M${tag}LCUT) [list $top PDB VSS VSS]
    set pins(M${tag}F) [list f$tag h$tag $line $line]
    set pins(M${tag}CUT) [list f$tag PDB VSS VSS]
}

# Interleave a stack: 11 base units and the 1, 2, 4 and 8 units of the code bits, mirrored about the centre
proc stack_units {side} {
    set units {}
    foreach code {B K3 K2 B K3 B K1 K3 B K2 K3 B B K0 B K3 K2 B K3 K1 B K3 B K2 K3 B} {
        lappend units [expr {$code eq "B" ? "B$side" : "K$side[string index $code 1]"}]
    }
    return $units
}

# Rows from the bottom up, each over a channel of its own: kind, device type, unit width and length, then the units from the bottom up.
# MLB, MPU and MRB are drawn as units in parallel, which LVS merges into the schematic's one device.
set rows [list \
    {{narrow sg13_lv_pmos 0.15 260 {MLR MLR}}} \
    {{narrow sg13_lv_pmos 0.15 200 MLC} {narrow sg13_lv_nmos 0.3 40 MSK} {narrow sg13_hv_pmos 0.3 0.4 MST}
     {narrow sg13_hv_nmos 0.3 0.45 MSD} {narrow sg13_hv_nmos 0.3 0.45 MPCL}} \
    [list [list narrow sg13_lv_pmos 0.3 30 [stack_units 2]] [list narrow sg13_lv_pmos 0.3 30 [stack_units 1]] \
        {narrow sg13_lv_pmos 0.3 30 PA2} {narrow sg13_lv_pmos 0.3 30 PA1} \
        {narrow sg13_lv_nmos 0.3 20 {MNA MNB MOT MNC}} {narrow sg13_lv_nmos 0.3 8.5 MR3} \
        {narrow sg13_lv_nmos 0.15 0.13 SB20} {narrow sg13_lv_nmos 0.15 0.13 SB21} \
        {narrow sg13_lv_nmos 0.15 0.13 SB22} {narrow sg13_lv_nmos 0.15 0.13 SB23} \
        {narrow sg13_lv_nmos 0.15 0.13 SB10} {narrow sg13_lv_nmos 0.15 0.13 SB11} \
        {narrow sg13_lv_nmos 0.15 0.13 SB12} {narrow sg13_lv_nmos 0.15 0.13 SB13} \
        {narrow sg13_lv_nmos 0.15 1 MBOOST} {narrow sg13_lv_nmos 0.15 4 MPF}] \
    {{column sg13_lv_pmos 0.5 8 {VDD MLA MLA MLA MLA MIA MSU MOM MIA MLA MLA MLA MLA VDD}}
     {column sg13_lv_pmos 0.5 8 {VDD MLA MLA MLA MLA MIA MOO MPD MIA MLA MLA MLA MLA VDD}}
     {column sg13_lv_pmos 0.5 8 {MPU MPU MPU MPU MPU MPU MPU MPU MPU MPU MPU MPU MPU}} {column sg13_lv_pmos 0.5 8 {MPU MPU MPU MPU MPU MPU MPU MPU MPU MPU MPU MPU MPU}}
     {column sg13_lv_pmos 0.5 8 {MPU MPU MPU MPU MPU MPU MPU MPU MPU MPU MPU MPU}} {column sg13_lv_pmos 0.5 8 {MPU MPU MPU MPU MPU MPU MPU MPU MPU MPU MPU MPU}}
     {column sg13_lv_pmos 0.5 6.9 MIB} {column sg13_lv_pmos 4 2 {MLB MLB MLB MLB}}
     {column sg13_lv_nmos 2 4 {VSS MO1 MO2 VSS}}
     {column sg13_lv_nmos 7.5 1 {MRB MRB}} {column sg13_lv_nmos 7.5 1 {MRB MRB}} {column sg13_lv_nmos 7.5 1 {MRB MRB}} {column sg13_lv_nmos 7.5 1 {MRB MRB}}
     {column sg13_lv_nmos 0.6 5 MR2} {column sg13_lv_nmos 0.5 8 {MPDET MQLOAD1 MQLOAD2}}
     {column sg13_lv_nmos 1 4 {MV2LOAD1 MV2LOAD2 MV2LOAD3 MV2LOAD4}} {column sg13_lv_nmos 1 4 {MV3LOAD1 MV3LOAD2 MV3LOAD3 MV3LOAD4}}
     {column sg13_lv_pmos 0.75 8 MQDET} {column sg13_lv_pmos 2 8 MV2DET} {column sg13_lv_pmos 10 8 MV3DET}
     {capacitor CST 5 5}} \
    {{column sg13_lv_pmos 1 8 MRSRC} {column sg13_lv_pmos 1 5 MPLOAD}
     {column sg13_lv_pmos 0.5 1 MQF} {column sg13_lv_pmos 0.5 1 MV2F} {column sg13_lv_pmos 1 1 MV3F}
     {column sg13_hv_pmos 1 0.4 {MINVP MBCUT MPFCUT}} {column sg13_hv_pmos 1 0.4 MPUC} {narrow sg13_hv_pmos 0.5 0.4 MRCUT} {narrow sg13_hv_pmos 0.5 0.4 MPLCUT}
     {column sg13_hv_nmos 0.5 0.45 {MINVN MSKC MBCLAMP}}
     {column sg13_hv_nmos 0.5 0.45 {MQLCUT MQCUT MV2LCUT MV2CUT MV3LCUT MV3CUT}}} \
]

# Order of the channel tracks from the bottom up, and the ports; a row takes the tracks of its own nets
set order {
    PD PDB TRIM0 TRIM1 TRIM2 TRIM3 VBN VBP IIN N2 VBNQF VBPQF VBP2F VBP3 ga nb gr xr st a1 a2 b1 b2
    d10 d11 d12 d13 d20 d21 d22 d23 o om t pus skx bsup bg rsup r1 r2 ph psup fsup
    hQ cQ1 cQ2 fQ hV2 cV21 cV22 cV23 cV24 fV2 hV3 cV31 cV32 cV33 cV34 fV3 VSS VDD
}
set ports {VDD VSS PD PDB N2 VBP VBNQF IIN TRIM0 TRIM1 TRIM2 TRIM3 VBN VBPQF VBP2F VBP3}

set pitch 0.6
set gap 1.0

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
    load buglif_pd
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

# Drop a net from a via on Metal3 at (x, y), or from Metal4 alone, down Metal4 to its channel track
proc drop {net x y {from via3}} {
    global track_y drops current
    set yt $track_y($net)
    if {$from eq "via3"} { pad via3 $x $y 0.29 0.29 }
    wire metal4 0.3 $x $y $x [expr {$yt + 0.3}]
    pad via3 $x [expr {$yt + 0.3}] 0.29 0.29
    pad via2 $x $yt 0.29 0.29
    wire metal3 0.29 $x $yt $x [expr {$yt + 0.3}]
    lappend drops($current,$net) $x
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

# Widen a source or drain contact outwards, where a narrow unit leaves too little metal
proc terminal_pads {x y side} {
    fill metal2 $x [expr {$y - 0.145}] [expr {$x + $side * 0.55}] [expr {$y + 0.145}]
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
    set names {}
    for {set i 0} {$i < $m} {incr i} { lappend names [expr {$m == 1 ? "" : $i}] }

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
    if {$count > 1 && ($count - 1) * 0.6 > $l / 2.0 - 0.6} { error "column: $count gate nets do not fit a gate of $l um" }
    set gx {}
    for {set k 0} {$k < $count} {incr k} { lappend gx [expr {$cx + ($k - ($count - 1) / 2.0) * 1.2}] }

    # Lead every terminal sideways on Metal3 to the drop of its net
    set vias {}
    foreach device $slots n $names {
        lassign $pins($device) d g s
        lassign [at $inst D$n] xd yd
        set xv [expr {$lx - [lsearch $left $d] * $pitch}]
        terminal_pads $xd $yd -1
        pad via2 $xd $yd 0.2 0.29
        wire metal3 0.29 $xd $yd $xv $yd
        pad via3 $xv $yd 0.29 0.29
        lappend vias [list $d $xv $yd]
        lassign [at $inst S$n] xs ys
        set xv [expr {$cx + $x2 + $gap + [lsearch $right $s] * $pitch}]
        terminal_pads $xs $ys 1
        pad via2 $xs $ys 0.2 0.29
        wire metal3 0.29 $xs $ys $xv $ys
        pad via3 $xv $ys 0.29 0.29
        lappend vias [list $s $xv $ys]

        # Take the gate of a short column from its top unit alone, since the gates join on Metal2 below
        if {$l < 1 && $n ne [lindex $names end]} continue
        lassign [at $inst G$n] xg yg
        set xv [lindex $gx [lsearch $gates $g]]
        pad via2 $xv $yg 0.2 0.29
        wire metal3 0.29 $xv $yg $xv [expr {$yg + 0.3}]
        pad via3 $xv [expr {$yg + 0.3}] 0.29 0.29
        lappend vias [list $g $xv [expr {$yg + 0.3}]]
    }

    # Join the gate pads of short units on Metal2, since a lone pad is under the Metal2 area
    if {$l < 1} {
        if {$count > 1} { error "column: short units need one gate net" }
        lassign [at $inst D[lindex $names 0]] xd y0
        lassign [at $inst G[lindex $names 0]] xg yg
        set dg [expr {$yg - $y0}]
        fill metal2 [expr {$xg - 0.115}] [expr {$y0 - $dg - 0.485}] [expr {$xg + 0.115}] [expr {$y0 - $dg}]
        foreach n $names next [lrange $names 1 end] {
            lassign [at $inst D$n] xd y
            set top [expr {$next ne "" ? [lindex [at $inst D$next] 1] - $dg : $y + $dg + 0.485}]
            fill metal2 [expr {$xg - 0.115}] [expr {$y + $dg}] [expr {$xg + 0.115}] $top
        }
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

# Place a stack of units narrower than 0.5 um with vias of its own outside the contacts and a tie strip below it, since a guard ring leaves its contacts no room
proc narrow {type w l slots x0} {
    global pins pitch gap extent row_bottom
    set m [llength $slots]
    set cell [generate sg13g2::$type w $w l $l nf 1 m $m guard 0 viagate 0 viasrc 0 viadrn 0]
    lassign $extent($cell) x1 y1 x2 y2
    set names {}
    for {set i 0} {$i < $m} {incr i} { lappend names [expr {$m == 1 ? "" : $i}] }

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
    if {[llength $gates] > 1} { error "narrow: a stack needs one gate net" }
    set lx [expr {$x0 + $gap + ([llength $left] - 1) * $pitch}]
    set cx [snap [expr {$lx + $gap + 0.6 - $x1}]]
    set cy [snap [expr {$row_bottom + 1.3 - $y1}]]
    set inst [string tolower [lindex $slots [expr {$m / 2}]]]
    put $cell $inst $cx $cy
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
    foreach entry [lsort -real -decreasing -index 2 $vias] {
        lassign $entry net xv yv
        if {[info exists done($net,$xv)]} continue
        set done($net,$xv) 1
        drop $net $xv $yv
    }

    # Join the gate contacts of the stack on Metal1 and raise the top one to a via above it
    lassign [at $inst G[lindex $names 0]] xg yg
    lassign [at $inst D[lindex $names 0]] - yd
    set dg [expr {$yg - $yd}]
    foreach n [lrange $names 0 end-1] next [lrange $names 1 end] {
        lassign [at $inst G$n] - ya
        lassign [at $inst D$next] - yb
        wire metal1 0.16 $xg $ya $xg [expr {$yb - $dg}]
    }
    lassign [at $inst G[lindex $names end]] - ytop
    set yv [expr {$ytop + 0.45}]
    wire metal1 0.16 $xg $ytop $xg $yv
    pad via1 $xg $yv 0.29 0.29
    pad metal2 $xg $yv 0.29 0.55
    pad via2 $xg $yv 0.29 0.29
    wire metal3 0.29 $xg $yv $xg [expr {$yv + 0.3}]
    drop [lindex $gates 0] $xg [expr {$yv + 0.3}]

    # Lengthen the lower gate contact of a short unit, whose Metal1 alone is under the least area
    set y [expr {$cy + $y1 - 0.6}]
    set yb [expr {$yd - $dg}]
    if {$l < 1} {
        wire metal1 0.16 $xg $yb $xg [expr {$yb - 0.6}]
        set y [expr {min($y, $yb - 1.2)}]
    }

    # Tie the body on a strip of at least 2 um below: the substrate of an NMOS, or one n-well grown over the units of a PMOS stack and the strip
    set body [lindex $pins([lindex $slots 0]) 3]
    set half [expr {max(($x2 - $x1) / 2.0 - 0.4, 1.0)}]
    set a [expr {$cx + ($x1 + $x2) / 2.0 - $half}]
    set b [expr {$cx + ($x1 + $x2) / 2.0 + $half}]
    # A stack of several PMOS units gets a second strip above the gate via, so that no P+ lies 20 um from a tie (LU.a)
    set strips [list $y]
    set top [expr {$cy + $y2}]
    if {[string match *pmos $type]} {
        if {$m > 1} {
            set top [expr {max($top + 0.6, $yv + 1.0)}]
            lappend strips $top
            set top [expr {$top + 0.55}]
        }
        fill nwell [expr {min($a - 0.4, $cx + $x1)}] [expr {$y - 0.55}] [expr {max($b + 0.4, $cx + $x2)}] $top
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

# Return the nets of a row, in the order of the channel tracks
proc row_nets {items} {
    global pins order
    set nets {}
    foreach item $items {
        set units [expr {[lindex $item 0] eq "capacitor" ? [lindex $item 1] : [lindex $item end]}]
        foreach unit $units {
            foreach net $pins($unit) {
                if {$net ni $nets} { lappend nets $net }
            }
        }
    }
    foreach net $nets {
        if {$net ni $order} { error "row_nets: $net has no place in the track order" }
    }
    return [lmap net $order {expr {$net in $nets ? $net : [continue]}}]
}

# Draw the layout
load buglif_pd
units microns
set bottom 1.0
set current 0
foreach items $rows {
    incr current
    set nets($current) [row_nets $items]
    foreach net $nets($current) {
        set track_y($net) [expr {$bottom + [lsearch $nets($current) $net] * $pitch}]
        set level($current,$net) $track_y($net)
    }
    set row_bottom [expr {$bottom + [llength $nets($current)] * $pitch + 2.0}]
    set x 0.0
    foreach item $items {
        set x [[lindex $item 0] {*}[lrange $item 1 end] $x]
    }
    select top cell
    set bottom [expr {[lindex [box values] 3] + 2.0}]
    puts "buglif_pd: row $current, [llength $nets($current)] tracks, ends at x = $x, top at y = [expr {$bottom - 2.0}]"
}

# Join the tracks of a net in several rows on a Metal4 riser left of the rows
set risers 0
foreach net $order {
    set levels {}
    for {set row 1} {$row <= $current} {incr row} {
        if {[info exists level($row,$net)]} { lappend levels $row $level($row,$net) }
    }
    if {[llength $levels] < 4} continue
    set xr [expr {-1.0 - $risers * $pitch}]
    incr risers
    set ys {}
    foreach {row y} $levels {
        pad via2 $xr $y 0.29 0.29
        wire metal3 0.29 $xr $y $xr [expr {$y + 0.3}]
        pad via3 $xr [expr {$y + 0.3}] 0.29 0.29
        lappend drops($row,$net) $xr
        lappend ys [expr {$y + 0.3}]
    }
    wire metal4 0.3 $xr [tcl::mathfunc::min {*}$ys] $xr [tcl::mathfunc::max {*}$ys]
}

# Run the channel tracks and label each port on its lowest track
for {set row 1} {$row <= $current} {incr row} {
    foreach net $nets($row) {
        set xs [lsort -real $drops($row,$net)]
        set y $level($row,$net)
        wire metal2 0.3 [expr {[lindex $xs 0] - 0.3}] $y [expr {[lindex $xs end] + 0.3}] $y
        if {$net in $ports && ![info exists labelled($net)]} {
            set labelled($net) 1
            box values [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.15}] [lindex $xs 0] [expr {$y + 0.15}]
            label $net c metal2
            port make
        }
    }
}

select top cell
puts "buglif_pd: extent [box values]"
gds write buglif_pd.gds
quit -noprompt
