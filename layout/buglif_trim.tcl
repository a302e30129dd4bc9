# Buglif trim mirror layout

set layout_cell buglif_trim
source [file join [file dirname [info script]] drawing.tcl]

# Open the cell in microns
drc off
units microns
load buglif_trim -silent
box 0 0 0 0

set pitch 0.52
set rows {}
set labels {VDD VSS PD PDB IREF TRIM0 TRIM1 TRIM2 TRIM3 VBN VBP VBNC}

proc position {label} {
    findlabel $label
    lassign [box values] x y
    return [list $x $y]
}

# Generate one device at the origin and record its terminals
proc make {name type w l nf} {
    global device
    set stage [expr {1000 + 20 * [llength [array names device *,size]]}]
    box 0 ${stage}um 0 ${stage}um
    magic::gencell sg13g2::$type $name w $w l $l nf $nf topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set suffix [expr {$nf == 1 ? {{D S G}} : {{D0 S1 G0}}}]
    lassign [lindex $suffix 0] first second gate
    lassign [position $name/$first] rx ry
    lassign [position $name/$second] sx sy
    lassign [position $name/$gate] gx gy
    set step [expr {$sx - $rx}]
    set device($name,size) [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    set device($name,regions) {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend device($name,regions) [list [expr {$rx - $x1 + $k * $step}] [expr {$ry - $y1}]]
    }
    set device($name,gates) {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend device($name,gates) [list [expr {$gx - $x1 + $k * $step}] [expr {$gy - $y1}]]
    }
    set device($name,l) $l
    set device($name,at) {0 0}
}

# Return terminal points of a device in cell coordinates
proc points {dev key} {
    global device
    lassign $device($dev,at) ax ay
    set result {}
    foreach point $device($dev,$key) {
        lassign $point px py
        lappend result [list [expr {$px + $ax}] [expr {$py + $ay}]]
    }
    return $result
}

# Describe one row: devices left to right with region nets, gate net and region directions
proc row {name gap strip devices} {
    global rows row
    lappend rows $name
    set row($name,gap) $gap
    set row($name,strip) $strip
    set row($name,devices) {}
    foreach spec $devices {
        lassign $spec dev type w l nf nets gate directions
        if {$directions eq ""} {
            set directions [lrepeat [llength $nets] up]
        }
        if {[llength $nets] != $nf + 1 || [llength $directions] != $nf + 1} {
            error "row $name: $dev needs [expr {$nf + 1}] region nets"
        }
        make $dev $type $w $l $nf
        lappend row($name,devices) [list $dev $nets $gate $directions]
    }
}

# List the terminals of a placed row as net, x, y and direction
proc terminals {name} {
    global row
    set result {}
    foreach spec $row($name,devices) {
        lassign $spec dev nets gate directions
        set regions [points $dev regions]
        set gates [points $dev gates]
        if {$gate eq "tie"} {
            lassign [lindex $regions end] x y
            lappend result [list [lindex $nets end] $x $y up]
            continue
        }
        set gy [lindex $gates 0 1]
        foreach region $regions net $nets direction $directions {
            lassign $region x y
            if {$direction eq "up"} {
                set y [expr {max($y, $gy + 0.45)}]
            }
            lappend result [list $net $x $y $direction]
        }
        lappend result [list $gate {*}[lindex $gates [expr {[llength $gates] / 2}]] down]
    }
    if {[info exists row($name,strip_y)]} {
        lassign $row($name,strip) net type
        lassign $row($name,strip_span) x1 x2
        foreach x [list [expr {$x1 + 0.3}] [expr {$x2 - 0.3}]] {
            lappend result [list $net $x $row($name,strip_y) strip]
        }
    }
    return $result
}

proc nets {terminals directions} {
    set result {}
    foreach terminal $terminals {
        lassign $terminal net x y direction
        if {$direction in $directions && $net ni $result} {
            lappend result $net
        }
    }
    return $result
}

# Move a row into place, centred on x = 0 with its region labels on y; a trial only computes it
proc place {name y {trial 0}} {
    global row device
    set width 0
    foreach spec $row($name,devices) {
        set width [expr {$width + [lindex $device([lindex $spec 0],size) 0] + $row($name,gap)}]
    }
    set row($name,width) [expr {$width - $row($name,gap)}]
    set x [expr {-$row($name,width) / 2.0}]
    set row($name,y) $y
    foreach spec $row($name,devices) {
        set dev [lindex $spec 0]
        set at [list [snap $x 200] [snap [expr {$y - [lindex $device($dev,regions) 0 1]}] 200]]
        set device($dev,at) $at
        if {!$trial} {
            select cell $dev
            move to [lindex $at 0]um [lindex $at 1]um
        }
        set x [expr {$x + [lindex $device($dev,size) 0] + $row($name,gap)}]
    }
}

# Return the reach of a row above and below its y: devices, then vias
proc reach {name} {
    global row device
    set top 0
    set bottom 0
    foreach spec $row($name,devices) {
        set dev [lindex $spec 0]
        lassign $device($dev,size) width height
        set reference [lindex $device($dev,regions) 0 1]
        set top [expr {max($top, $height - $reference)}]
        set bottom [expr {max($bottom, $reference)}]
    }
    set up 0
    set down 0
    foreach terminal [terminals $name] {
        lassign $terminal net x y direction
        set offset [expr {$y - $row($name,y)}]
        if {$direction eq "up"} {
            set up [expr {max($up, $offset + 0.145)}]
        } elseif {$direction eq "down"} {
            set down [expr {max($down, 0.225 - $offset)}]
        }
    }
    return [list $top $bottom $up $down]
}

# Tie the gate and both regions of a dummy together in Metal1
proc tie {dev} {
    global device
    lassign [lindex [points $dev regions] 0] lx ly
    lassign [lindex [points $dev regions] 1] rx ry
    lassign [lindex [points $dev gates] 0] gx gy
    set half [expr {$device($dev,l) / 2.0 - 0.3}]
    fill m1 [expr {$lx - 0.13}] [expr {$gy - 0.08}] [expr {$lx + 0.13}] $ly
    fill m1 [expr {$lx - 0.13}] [expr {$gy - 0.08}] [expr {$gx - $half}] [expr {$gy + 0.08}]
    fill m1 [expr {$rx - 0.13}] [expr {$gy - 0.08}] [expr {$rx + 0.13}] $ry
    fill m1 [expr {$gx + $half}] [expr {$gy - 0.08}] [expr {$rx + 0.13}] [expr {$gy + 0.08}]
}

# Join the gate contacts of a multi-finger device in Metal1
proc gate_bar {dev} {
    lassign [lindex [points $dev gates] 0] x1 y
    lassign [lindex [points $dev gates] end] x2 y
    fill m1 $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
}

# Draw a substrate or well tie strip
proc strip {type y x1 x2} {
    set diffusion [dict get {psc psd nsc nsd} $type]
    fill $type $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    fill $diffusion [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    fill m1 [expr {$x1 - 0.05}] [expr {$y - 0.08}] [expr {$x2 + 0.05}] [expr {$y + 0.08}]
}

# Place the power-down cut, the VBN clamp, the trim switches and the segment switches
set cut_nets {}
for {set k 0} {$k < 16} {incr k} {
    lappend cut_nets [expr {$k % 2 ? "cut" : "VSS"}]
}
lappend cut_nets VSS
set switches [list [list MCUT sg13_hv_nmos 2.5 0.45 16 $cut_nets PDB] \
    {MCLAMP_VBN sg13_lv_nmos 0.15 0.13 1 {VBN VSS} PD}]
for {set bit 0} {$bit < 4} {incr bit} {
    lappend switches [list MT$bit sg13_lv_nmos 0.3 0.3 1 [list bit$bit VBN] TRIM$bit]
}
for {set bit 0} {$bit < 4} {incr bit} {
    lappend switches [list MS$bit sg13_lv_nmos 1 1 1 [list VBP segment$bit] TRIM$bit]
}
row switches 0.6 {VSS psc} $switches

# Place the VBP feed between the two VBN master units, ABA between end dummies
row mirror 0.6 {VSS psc} {
    {MDN1 sg13_lv_nmos 1 4 1 {VSS VSS} tie}
    {MN1 sg13_lv_nmos 1 4 1 {VSS VBN} VBN}
    {MR1 sg13_lv_nmos 1 4 1 {cut mirror} VBN}
    {MN2 sg13_lv_nmos 1 4 1 {VBN VSS} VBN}
    {MDN2 sg13_lv_nmos 1 4 1 {VSS VSS} tie}
}

# Interdigitate the cascodes in pairs of fingers over three rows, each row between end dummies
set pairs {
    REF {VBN VBNC VBN} BASE {VBP mirror VBP} BASE_BIT0 {VBP mirror segment0}
    BIT1 {segment1 mirror segment1} BIT2 {segment2 mirror segment2} BIT3 {segment3 mirror segment3}
}
set count 0
foreach {name layout} {
    cascode1 {BASE REF BIT3 BASE_BIT0 BIT3 REF BASE}
    cascode2 {BIT2 REF BASE REF_SINGLE BASE REF BIT2}
    cascode3 {BIT3 REF BIT1 BASE BIT3}
} {
    set devices [list [list MDC[incr count] sg13_lv_nmos 0.5 2 1 {VSS VSS} tie]]
    foreach group $layout {
        if {$group eq "REF_SINGLE"} {
            lappend devices [list MCAS_REF[incr count] sg13_lv_nmos 0.5 2 1 {VBN VBNC} VBNC]
        } else {
            lappend devices [list MCAS_$group[incr count] sg13_lv_nmos 0.5 2 2 [dict get $pairs $group] VBNC]
        }
    }
    lappend devices [list MDC[incr count] sg13_lv_nmos 0.5 2 1 {VSS VSS} tie]
    row $name 0.6 {VSS psc} $devices
}

# Place the VBP master and the clamps of VBP and IREF
row master 0.6 {VDD nsc} {
    {MDM1 sg13_lv_pmos 1 4 1 {VDD VDD} tie}
    {MP1 sg13_lv_pmos 1 4 1 {VDD VBP} VBP}
    {MDM2 sg13_lv_pmos 1 4 1 {VDD VDD} tie}
    {MCLAMP_VBP sg13_lv_pmos 0.15 0.13 1 {VBP VDD} PDB}
    {MCLAMP_IREF sg13_lv_pmos 0.15 0.13 1 {IREF VDD} PDB}
}

# Place the power-down cascodes, whose low side runs down to the NMOS rows and unit side up to the array
set cascodes {}
foreach {group fingers low high} {
    BIT3 8 bit3 bit3_drain BIT1 2 bit1 bit1_drain IN 10 IREF input_drain
    BASE 11 VBNC base_drain BIT0 1 bit0 bit0_drain BIT2 4 bit2 bit2_drain
} {
    set nets {}
    set directions {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend nets [expr {$k % 2 ? $high : $low}]
        lappend directions [expr {$k % 2 ? "up" : "down"}]
    }
    lappend cascodes [list MH_$group sg13_hv_pmos 1 0.45 $fingers $nets PD $directions]
}
row cascodes 0.3 {VDD nsc} $cascodes

# Lay out the unit array in common centroid inside a ring of dummies; the first line is the top row
set grid {
    {D D D D D D D D}
    {D 3 A B 3 A B D}
    {D 3 2 A B 2 3 D}
    {D B B B 1 A A D}
    {D A A 1 0 B B D}
    {D 3 2 B A 2 3 D}
    {D B A 3 B A 3 D}
    {D D D D D D D D}
}
set drains {A input_drain B base_drain 0 bit0_drain 1 bit1_drain 2 bit2_drain 3 bit3_drain}
set next {A 1 B 1 0 12 1 13 2 15 3 19 D 1}
set line 0
foreach codes [lreverse $grid] {
    incr line
    set units {}
    foreach code $codes {
        set number [dict get $next $code]
        dict incr next $code
        switch $code {
            D {lappend units [list MDP$number sg13_lv_pmos 0.5 6 1 {VDD VDD} tie]}
            A {lappend units [list MI$number sg13_lv_pmos 0.5 6 1 {input_drain VDD} IREF]}
            B {lappend units [list MU${number}_BASE sg13_lv_pmos 0.5 6 1 {base_drain VDD} IREF]}
            default {
                lappend units [list MU${number}_BIT$code sg13_lv_pmos 0.5 6 1 [list [dict get $drains $code] VDD] IREF]
            }
        }
    }
    row unit$line 0.2 [expr {$line in {4 8} ? {VDD nsc} : {}}] $units
}

# Return the least distance from a row up to the next one
proc spacing {below above} {
    global row pitch
    lassign [reach $below] top - up -
    lassign [reach $above] - bottom - down
    set lower [nets [terminals $below] up]
    set floor [expr {$top + 0.8}]
    if {$row($below,strip) ne ""} {
        set net [lindex $row($below,strip) 0]
        if {$net ni $lower} {
            lappend lower $net
        }
        set floor [expr {$top + 1.5}]
    }
    set count [expr {[llength $lower] + [llength [nets [terminals $above] down]]}]
    return [expr {max($floor + $bottom, $up + 0.3 + ($count - 1) * $pitch + 0.35 + $down)}]
}

# Give the channel above a row its tie strip and tracks: the row's own nets low, the next row's high
proc channel {below above} {
    global row pitch left right
    set row($below,above) {}
    if {$below ne ""} {
        lassign [reach $below] top - up -
        set y $row($below,y)
        set lower [nets [terminals $below] up]
        set track [expr {$y + $up + 0.3}]
        if {$row($below,strip) ne ""} {
            set net [lindex $row($below,strip) 0]
            if {$net ni $lower} {
                lappend lower $net
            }
            set row($below,strip_y) [expr {$y + $top + 0.75}]
            set row($below,strip_span) [list $left $right]
            if {$above eq ""} {
                set track [expr {max($track, $row($below,strip_y) + 0.6)}]
            }
        }
        foreach net $lower {
            dict set row($below,above) $net $track
            set track [expr {$track + $pitch}]
        }
    }
    if {$above ne ""} {
        lassign [reach $above] - - - down
        set row($above,below) {}
        set track [expr {$row($above,y) - $down - 0.35}]
        foreach net [lreverse [nets [terminals $above] down]] {
            dict set row($above,below) $net $track
            set track [expr {$track - $pitch}]
        }
    }
}

# Stack the rows from the bottom, the unit array at one pitch so that its centroids hold in um
set width 0
foreach name $rows {
    place $name 0 1
    set width [expr {max($width, $row($name,width) + 1.6)}]
}
set left [expr {-$width / 2.0}]
set right [expr {$width / 2.0}]

set spacings [lmap below [lrange $rows 0 end-1] above [lrange $rows 1 end] {spacing $below $above}]
set array 0
foreach below [lrange $rows 0 end-1] above [lrange $rows 1 end] step $spacings {
    if {[string match unit* $below] && [string match unit* $above]} {
        set array [expr {max($array, $step)}]
    }
}
set y 0
foreach name $rows step [list 0 {*}$spacings] previous [list "" {*}[lrange $rows 0 end-1]] {
    if {[string match unit* $name] && [string match unit* $previous]} {
        set step $array
    }
    set y [expr {$y + $step}]
    place $name $y
}
foreach below [list "" {*}$rows] above [list {*}$rows ""] {
    channel $below $above
}

# Tie dummies, join gates and draw the tie strips
foreach name $rows {
    foreach spec $row($name,devices) {
        lassign $spec dev nets gate
        if {$gate eq "tie"} {
            tie $dev
        } elseif {[llength $nets] > 2} {
            gate_bar $dev
        }
    }
    if {[info exists row($name,strip_y)]} {
        strip [lindex $row($name,strip) 1] $row($name,strip_y) $left $right
    }
}

# Run each terminal straight to its track: Metal2 stubs on Metal3 tracks
array set tracks {}
foreach name $rows {
    foreach terminal [terminals $name] {
        lassign $terminal net x y direction
        set side [expr {$direction eq "down" ? "below" : "above"}]
        set track [dict get $row($name,$side) $net]
        if {$direction eq "down"} {
            fill m1 [expr {$x - 0.145}] [expr {$y - 0.25}] [expr {$x + 0.145}] [expr {$y + 0.08}]
            set y [expr {$y - 0.08}]
        } else {
            fill m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
        }
        pad via1 $x $y 0.2 0.29

        # Lengthen a short stub at its terminal end to reach the Metal2 minimum area
        set low [expr {min($y, $track) - 0.145}]
        set high [expr {max($y, $track) + 0.145}]
        set short [expr {0.75 - ($high - $low)}]
        if {$short > 0} {
            if {$y < $track} {
                set low [expr {$low - $short}]
            } else {
                set high [expr {$high + $short}]
            }
        }
        fill m2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
        pad via2 $x $track 0.2 0.24
        lappend tracks($net,[format %.3f [snap $track 200]]) $x
    }
}

# Join the tracks of each net with a Metal4 riser, in the first free column near its stubs
set risers {}
foreach net [lsort [lsort -unique [lmap key [array names tracks] {lindex [split $key ,] 0}]]] {
    set levels [lsort -real [lmap key [array names tracks $net,*] {lindex [split $key ,] 1}]]
    if {[llength $levels] < 2} {
        continue
    }
    set xs [lsort -real [concat {*}[lmap level $levels {set tracks($net,$level)}]]]
    set home [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / 0.6) * 0.6}]
    set low [lindex $levels 0]
    set high [lindex $levels end]
    for {set step 0} {1} {incr step} {
        set x [expr {$home + (($step % 2) ? 1 : -1) * (($step + 1) / 2) * 0.6}]
        set free 1
        foreach riser $risers {
            lassign $riser other ox olow ohigh
            if {abs($ox - $x) < 0.55 && $olow < $high + 0.6 && $ohigh > $low - 0.6} {
                set free 0
            }
        }
        if {$free} {
            break
        }
    }
    lappend risers [list $net $x $low $high]
    fill m4 [expr {$x - 0.12}] [expr {$low - 0.3}] [expr {$x + 0.12}] [expr {$high + 0.3}]
    foreach level $levels {
        pad via3 $x $level 0.2 0.24
        lappend tracks($net,$level) $x
    }
}

# Draw the tracks and label the ports on them
foreach key [lsort [array names tracks]] {
    lassign [split $key ,] net level
    set xs [lsort -real $tracks($key)]
    fill m3 [expr {[lindex $xs 0] - 0.3}] [expr {$level - 0.12}] [expr {[lindex $xs end] + 0.3}] [expr {$level + 0.12}]
}
foreach net $labels {
    set key [lindex [lsort [array names tracks $net,*]] 0]
    set level [lindex [split $key ,] 1]
    set x [lindex [lsort -real $tracks($key)] 0]
    box [snap [expr {$x - 0.3}] 200]um [snap [expr {$level - 0.12}] 200]um [snap [expr {$x - 0.1}] 200]um [snap [expr {$level + 0.12}] 200]um
    label $net c m3
    port make
}

# Cover the PMOS rows with one n-well
lassign [reach master] - bottom
fill nwell [expr {$left - 0.6}] [expr {$row(master,y) - $bottom}] [expr {$right + 0.6}] \
    [expr {$row([lindex $rows end],strip_y) + 0.6}]

# Write the GDS beside the log
select top cell
gds write buglif_trim
quit -noprompt
