# Buglif core drawing

# Size table: w, l, ng and m as in the core's schematic
array set size {
    M1      {24 2 4 1}
    M2      {0.6 3 1 1}
    M3      {0.4 2 1 1}
    M4      {40 4 4 1}
    MSHIFT  {4 4 1 1}
    MCG     {3.3 4 1 11}
    MCGB0   {3.3 4 1 1}
    MCGB1   {3.3 4 1 2}
    MCGB2   {3.3 4 1 4}
    MCGB3   {3.3 4 1 8}
    MSWC0   {2 0.45 1 1}
    MSWC1   {2 0.45 1 2}
    MSWC2   {2 0.45 1 4}
    MSWC3   {2 0.45 1 8}
    MSINKIN {0.25 8 1 11}
    MSINKB0 {0.25 8 1 1}
    MSINKB1 {0.25 8 1 2}
    MSINKB2 {0.25 8 1 4}
    MSINKB3 {0.25 8 1 8}
    MSWS    {2 0.45 1 11}
    MSWS0   {2 0.45 1 1}
    MSWS1   {2 0.45 1 2}
    MSWS2   {2 0.45 1 4}
    MSWS3   {2 0.45 1 8}
    MCUTIN  {2 0.45 1 11}
    MCUTB0  {2 0.45 1 1}
    MCUTB1  {2 0.45 1 2}
    MCUTB2  {2 0.45 1 4}
    MCUTB3  {2 0.45 1 8}
    MLN2    {0.25 8 1 8}
    MLC3    {0.25 8 1 4}
    MLP2    {1.2 13 1 1}
    MLPC    {19.8 4 1 1}
    MLC2    {0.4 8 1 1}
    MLNS    {60 0.5 8 1}
    MLCK1   {0.15 25 1 1}
    MLCK2   {0.15 25 1 1}
    MLCK3   {0.15 25 1 1}
    MLCK4   {0.15 25 1 1}
    MSINK4  {1 4 1 2}
    MSINKX  {1 4 1 4}
    ML22    {1 4 1 1}
    ML32    {1 4 1 1}
    ML22C   {4.5 2 1 1}
    ML32C   {4.5 2 1 1}
    MLP3    {8 0.45 2 1}
    ML23    {8 0.45 2 1}
    ML33    {8 0.45 2 1}
    MLC4    {1 0.45 1 1}
    MCLAMP  {0.5 0.45 1 1}
    MSRC1   {0.75 8 1 5}
    MLP1    {0.75 8 1 1}
    MSRC2   {2.8 16 1 1}
    ML21    {4 16 1 1}
    MSRC3   {84 8 8 1}
    ML31    {20 8 2 1}
    MLN1    {0.5 6 1 12}
    MLC1    {0.5 6 1 3}
    MLN3    {1 0.45 1 12}
    MLC5    {1 0.45 1 3}
    MCUT1   {8 0.4 2 1}
    MCUT2   {16 0.4 4 1}
    MCUT3   {32 0.4 8 1}
    RFN     {0.5 46 3}
    RFP     {0.5 46 3}
    RF2     {0.5 46 3}
    RFC     {0.5 46 3}
    RF4     {0.5 46 3}
    CFN     {36.5 36.5}
    CFP     {36.5 36.5}
    CF2     {36.5 36.5}
    CFC     {36.5 36.5}
    CF4     {36.5 36.5}
    CUNIT   {10.1 10.1}
    C1      10
    C2      7
}

# Terminals: drain, gate, source and body of each transistor, then both ends of each resistor and capacitor
array set pins {
    M1      {n3 n2 n1 n1}
    M2      {n2 N4 VSS VSS}
    M3      {n1 n2 N4 VSS}
    M4      {VDD n2 x x}
    MSHIFT  {n3 n3 x x}
    MCG     {n1 vcg IIN VSS}
    MCGB0   {n1 vcg cgs0 VSS}
    MCGB1   {n1 vcg cgs1 VSS}
    MCGB2   {n1 vcg cgs2 VSS}
    MCGB3   {n1 vcg cgs3 VSS}
    MSWC0   {cgs0 TRIM0 IIN VSS}
    MSWC1   {cgs1 TRIM1 IIN VSS}
    MSWC2   {cgs2 TRIM2 IIN VSS}
    MSWC3   {cgs3 TRIM3 IIN VSS}
    MSINKIN {IIN vbnqf sks VSS}
    MSINKB0 {IIN vbnqf sks0 VSS}
    MSINKB1 {IIN vbnqf sks1 VSS}
    MSINKB2 {IIN vbnqf sks2 VSS}
    MSINKB3 {IIN vbnqf sks3 VSS}
    MSWS    {sks PDB skc VSS}
    MSWS0   {sks0 TRIM0 skc0 VSS}
    MSWS1   {sks1 TRIM1 skc1 VSS}
    MSWS2   {sks2 TRIM2 skc2 VSS}
    MSWS3   {sks3 TRIM3 skc3 VSS}
    MCUTIN  {skc PDB VSS VSS}
    MCUTB0  {skc0 PDB VSS VSS}
    MCUTB1  {skc1 PDB VSS VSS}
    MCUTB2  {skc2 PDB VSS VSS}
    MCUTB3  {skc3 PDB VSS VSS}
    MLN2    {vbnq vbnq VSS VSS}
    MLC3    {rep vbnq lcx VSS}
    MLP2    {lpc VBN lpx VSS}
    MLPC    {vbpq vcg lpc VSS}
    MLC2    {vcgd vcgd rep VSS}
    MLNS    {vbnqs vbnqs vbnq VSS}
    MLCK1   {vcgd VBN ck1 VSS}
    MLCK2   {ck1 VBN ck2 VSS}
    MLCK3   {ck2 VBN ck3 VSS}
    MLCK4   {ck3 VBN VSS VSS}
    MSINK4  {N4 vbnf VSS VSS}
    MSINKX  {x VBN VSS VSS}
    ML22    {l2c VBN l2x VSS}
    ML32    {l3c VBN l3x VSS}
    ML22C   {vbp2 VBNC l2c VSS}
    ML32C   {vbp3 VBNC l3c VSS}
    MLP3    {lpx PDB VSS VSS}
    ML23    {l2x PDB VSS VSS}
    ML33    {l3x PDB VSS VSS}
    MLC4    {lcx PDB VSS VSS}
    MCLAMP  {n2 PD VSS VSS}
    MSRC1   {n1 vbpqf src1x VDD}
    MLP1    {vbpq vbpq VDD VDD}
    MSRC2   {n2 vbp2f src2x VDD}
    ML21    {vbp2 vbp2 VDD VDD}
    MSRC3   {n3 vbp3 src3x VDD}
    ML31    {vbp3 vbp3 VDD VDD}
    MLN1    {lnx IREF VDD VDD}
    MLC1    {lcy IREF VDD VDD}
    MLN3    {vbnqs PD lnx VDD}
    MLC5    {vcgd PD lcy VDD}
    MCUT1   {src1x PD VDD VDD}
    MCUT2   {src2x PD VDD VDD}
    MCUT3   {src3x PD VDD VDD}
    VSS     {VSS VSS VSS VSS}
    VDD     {VDD VDD VDD VDD}
    RFN     {vbnq vbnqf}
    RFP     {vbpq vbpqf}
    RF2     {vbp2 vbp2f}
    RFC     {vcgd vcg}
    RF4     {VBN vbnf}
    CFN     {vbnqf VSS}
    CFP     {vbpqf VDD}
    CF2     {vbp2f VDD}
    CFC     {vcg VSS}
    CF4     {vbnf VSS}
    C1      {N4 VSS}
    C2      {n2 n1}
}

# Channel tracks, from the bottom up: the core nodes run next to the devices, each with a free track beside it.
# Nets in braces share a track, since their drops lie apart. The drawing stops if their spans meet.
set tracks {
    PD {PDB vbp2} VBN TRIM0 TRIM1 TRIM2 TRIM3 vbnf vcg {lcx vcgd} rep vbnq vbnqf vbpq vbpqf
    lpc vbp2f {l2x VBNC} l2c vbp3 {l3x IREF} l3c src1x src2x src3x
    {cgs0 sks0} {cgs1 sks1} {cgs2 sks2} {cgs3 sks3 lnx} {sks skc3 lcy} {skc vbnqs} {skc0 lpx ck1} {skc1 ck2} {skc2 ck3}
    VSS - IIN - x - n3 - N4 - VDD - n2 - n1
}
set ports {VDD VSS IIN N4 VBN PD PDB n1 n2 x vbnqf vbpqf vbp2f vbp3 VBNC IREF TRIM0 TRIM1 TRIM2 TRIM3 vbnqs}

# Grid of the drawing
set pitch 0.6
set channel_bottom 1.0
set gap 1.0
set unit_gap 1.0

# Spread a matched row: dummies at both ends, the line units at the centre
proc matched {rail main others} {
    global size
    set units [expr {[lindex $size($main) 2] * [lindex $size($main) 3]}]
    set half [expr {$units / 2}]
    set slots [list $rail]
    for {set i 0} {$i < $half} {incr i} { lappend slots $main }
    foreach other $others {
        for {set i 0} {$i < [lindex $size($other) 2] * [lindex $size($other) 3]} {incr i} { lappend slots $other }
    }
    for {set i $half} {$i < $units} {incr i} { lappend slots $main }
    lappend slots $rail
    return $slots
}

# Expand devices into their units
proc unit_slots {devices} {
    global size
    set slots {}
    foreach device $devices {
        lassign $size($device) w l ng m
        for {set i 0} {$i < $ng * $m} {incr i} { lappend slots $device }
    }
    return $slots
}

# Spell a column from a pattern of one letter a unit, with a dummy at each end
proc pattern {rail letters key} {
    set slots [list $rail]
    foreach letter [split $letters {}] { lappend slots [dict get $key $letter] }
    lappend slots $rail
    return $slots
}

# Common-gate units in three columns, each code's units mirrored through the centre unit of the middle column.
# The 27 places hold 26 units, so one base unit faces a dummy.
set cg {S MCG 0 MCGB0 1 MCGB1 2 MCGB2 3 MCGB3 D VSS}
set cg_columns [list [pattern VSS S2S313D3S $cg] [pattern VSS S3S202S3S $cg] [pattern VSS S3S313S2S $cg]]

# Input sink units in one column, mirrored about its centre with the line units MLN2 and MLC3 next to it.
# The single unit of code bit 0 faces a base unit across the centre.
set sink {S MSINKIN 0 MSINKB0 1 MSINKB1 2 MSINKB2 3 MSINKB3 L MLN2 R MLC3}
set sink_column [pattern VSS S32S31S3S23SLRLLRL0SLRLLRLS32S3S13S23S $sink]

# Row from left to right. A lane keeps a place free for the drops of a capacitor that lies over the row.
# MSRC3 is split around its two line fingers, and the cuts of the three sources share two columns.
set msrc3 [unit_slots MSRC3]
set mcut [unit_slots {MCUT1 MCUT2 MCUT3}]
set half [expr {[llength $msrc3] / 2}]
set row [list \
    {lane array N4 VSS} \
    [list stack [list [list sg13_lv_nmos [unit_slots MSINK4]] [list sg13_lv_nmos [unit_slots M2]] \
        [list sg13_lv_nmos [unit_slots M3]] [list sg13_hv_nmos [unit_slots MCLAMP]]]] \
    {well n1 {{fingers sg13_lv_nmos M1 4}}} \
    {lane array n1 n2} \
    [list stack [list [list sg13_lv_pmos [unit_slots MSRC2]] [list sg13_lv_nmos [unit_slots MLPC]]]] \
    [list column sg13_lv_pmos [matched VDD MSRC1 MLP1]] \
    [list column sg13_lv_nmos [lindex $cg_columns 0]] \
    [list column sg13_lv_nmos [lindex $cg_columns 1]] \
    [list column sg13_lv_nmos [lindex $cg_columns 2]] \
    [list stack [list [list sg13_hv_nmos [unit_slots MSWC3]]]] \
    [list stack [list [list sg13_hv_nmos [unit_slots MSWC0]] [list sg13_hv_nmos [unit_slots MSWC1]] \
        [list sg13_hv_nmos [unit_slots MSWC2]]]] \
    {well x {{fingers sg13_lv_nmos M4 4} {fingers sg13_lv_nmos MSHIFT 1}}} \
    {lane cap CFN} {lane cap CFC} \
    [list column sg13_lv_pmos [lrange $msrc3 0 $half-1]] \
    [list column sg13_lv_pmos [unit_slots ML31]] \
    [list column sg13_lv_pmos [lrange $msrc3 $half end]] \
    {lane cap CFP} {lane cap CF2} \
    [list column sg13_lv_nmos [matched VSS MSINKX {ML22 ML32}]] \
    [list column sg13_lv_nmos $sink_column] \
    [list column sg13_hv_nmos [unit_slots {MSWS MCUTB0 MCUTB1}]] \
    [list column sg13_hv_nmos [unit_slots {MCUTIN MCUTB2}]] \
    [list stack [list [list sg13_hv_nmos [unit_slots MSWS0]] [list sg13_hv_nmos [unit_slots MSWS1]] \
        [list sg13_hv_nmos [unit_slots MSWS2]] [list sg13_hv_nmos [unit_slots MLC4]]]] \
    [list stack [list [list sg13_hv_nmos [unit_slots MSWS3]]]] \
    [list column sg13_hv_nmos [unit_slots MCUTB3]] \
    [list column sg13_hv_nmos [unit_slots {MLP3 ML23 ML33}]] \
    {lane cap CF4} \
    [list stack [list [list sg13_lv_nmos {VSS ML22C ML32C VSS}] [list sg13_lv_pmos [unit_slots ML21]] \
        [list sg13_lv_nmos [unit_slots MLC2]] [list sg13_lv_nmos [unit_slots MLP2]]]] \
    {column sg13_lv_pmos {VDD MLN1 MLN1 MLN1 MLC1 MLN1 MLN1 MLN1 MLC1 MLN1 MLN1 MLN1 MLC1 MLN1 MLN1 MLN1 VDD}} \
    {column sg13_hv_pmos {MLN3 MLN3 MLN3 MLC5 MLN3 MLN3 MLN3 MLC5 MLN3 MLN3 MLN3 MLC5 MLN3 MLN3 MLN3}} \
    {fingers sg13_lv_nmos MLNS 8} \
    [list over sg13_lv_nmos {MLCK1 MLCK2 MLCK3 MLCK4} \
        [list [list sg13_hv_pmos [lrange $mcut 0 6]] [list sg13_hv_pmos [lrange $mcut 7 end]]]] \
    {resistor RFN} {resistor RFP} {resistor RF2} {resistor RFC} {resistor RF4} \
]

set layout_cell buglif_core
source [file join [file dirname [info script]] drawing.tcl]

# Place one column of units of the size table, from x; return its right edge
proc sized_column {type slots x0 {bottom {}}} {
    global size
    set first [lindex $slots 0]
    if {$first in {VSS VDD}} { set first [lindex $slots 1] }
    lassign $size($first) w l ng
    set w [expr {$w / double($ng)}]
    foreach device $slots {
        if {$device in {VSS VDD}} continue
        lassign $size($device) wd ld ngd
        if {abs($wd / double($ngd) - $w) > 1e-6 || $ld != $l} { error "column: $device differs from $first" }
    }
    return [column $type $w $l $slots $x0 $bottom]
}

# Place one device of the size table with its fingers side by side in one cell, for the small isolated wells
proc sized_fingers {type device count x0 {bottom {}}} {
    global size
    lassign $size($device) w l ng
    return [fingers $type $device [expr {$w / double($ng)}] $l $count $x0 $bottom]
}

# Lay a narrow stack of the size table over two columns, whose drops pass either side of the stack's gate drop
proc over {type slots columns x0} {
    global size pitch gap extent port_at
    lassign $size([lindex $slots 0]) w l

    # Find the gate, body and right drops of the stack as narrow draws them
    set cell [generate sg13g2::$type w $w l $l nf 1 m [llength $slots] guard 0 viagate 0 viasrc 0 viadrn 0]
    lassign $extent($cell) x1 y1 x2 y2
    lassign [side_nets $slots] left right
    set cx [snap [expr {$x0 + 2 * $gap + ([llength $left] - 1) * $pitch + 0.6 - $x1}]]
    set xg [expr {$cx + [lindex $port_at($cell,G0) 0]}]
    set xt [expr {$cx + ($x1 + $x2) / 2.0 - max(($x2 - $x1) / 2.0 - 0.4, 1.0) + 0.2}]
    set xr [expr {$cx + $x2 + 0.6 + $gap}]

    # Place one column on each side of the gate drop
    lassign $columns first second
    set end [sized_column {*}$first [expr {$xt + 0.6 - $gap}]]
    set top $::last_top
    if {$end > $xg} { error "over: the first column runs past the gate drop at x = $xg" }
    set end [sized_column {*}$second $xg]
    set top [expr {max($top, $::last_top)}]
    if {$end - $gap + 0.6 > $xr} { error "over: the second column runs past the right drops at x = $xr" }

    # Raise the stack clear of both columns
    set edge [narrow $type $w $l $slots $x0 0.16 0.6 stack [expr {$top + 2.0}]]
    return [expr {max($edge, $end)}]
}

# Stack short cells of one unit width in one place, every terminal led sideways on Metal3 to a drop beside the stack
proc stack {cells x0} {
    global size pins pitch gap extent
    set left {}
    set right {}
    set made {}
    foreach entry $cells {
        lassign $entry type slots
        set first [lindex $slots [expr {[lindex $slots 0] in {VSS VDD} ? 1 : 0}]]
        lassign $size($first) w l ng
        set w [expr {$w / double($ng)}]
        set guard [expr {$w < 0.5 ? 0 : 1}]
        set cell [generate sg13g2::$type w $w l $l nf 1 m [llength $slots] guard $guard]
        lappend made [list $cell $slots $w $l $guard]
        foreach device $slots {
            lassign $pins($device) d g s body
            foreach net [list $d $g $body] {
                if {$net ni $left} { lappend left $net }
            }
            if {$s ni $right} { lappend right $s }
        }
    }
    set lx [expr {$x0 + $gap + ([llength $left] - 1) * $pitch}]
    set edge [expr {$lx + $gap}]
    set rx $edge
    set y $::row_bottom
    set top {}
    foreach entry $made {
        lassign $entry cell slots w l guard
        lassign $extent($cell) x1 y1 x2 y2
        set cx [snap [expr {$edge - $x1}]]
        set cy [snap [expr {$y - $y1}]]
        set m [llength $slots]
        set inst [instance_name [lindex $slots [expr {$m / 2}]]]
        put $cell $inst $cx $cy
        set y [expr {$cy + $y2 + 1.5}]
        lappend placed [list $inst $slots $w $l $guard $cx $x1 $cy $y1]
        set rx [expr {max($rx, $cx + $x2 + $gap)}]
    }
    foreach entry $placed {
        lassign $entry inst slots w l guard cx x1 cy y1
        set m [llength $slots]
        for {set i 0} {$i < $m} {incr i} {
            lassign $pins([lindex $slots $i]) d g s body
            set n [expr {$m == 1 ? "" : $i}]
            lassign [at $inst D$n] xd yd
            set xv [expr {$lx - [lsearch $left $d] * $pitch}]
            terminal_pads $xd $yd -1 $w
            pad via2 $xd $yd 0.2 0.29
            wire metal3 0.29 $xd $yd $xv $yd
            pad via3 $xv $yd 0.29 0.29
            lappend top [list $d $xv $yd]
            lassign [at $inst S$n] xs ys
            set xv [expr {$rx + [lsearch $right $s] * $pitch}]
            terminal_pads $xs $ys 1 $w
            pad via2 $xs $ys 0.2 0.29
            wire metal3 0.29 $xs $ys $xv $ys
            pad via3 $xv $ys 0.29 0.29
            lappend top [list $s $xv $ys]
            lassign [at $inst G$n] xg yg
            set xv [expr {$lx - [lsearch $left $g] * $pitch}]
            pad via2 $xg $yg 0.2 0.29
            wire metal3 0.29 $xg $yg $xg [expr {$yg + 0.5}]
            wire metal3 0.29 $xg [expr {$yg + 0.5}] $xv [expr {$yg + 0.5}]
            pad via3 $xv [expr {$yg + 0.5}] 0.29 0.29
            lappend top [list $g $xv [expr {$yg + 0.5}]]
        }
        if {$l < 1} {
            set names [unit_names $m]
            set xg [lindex [at $inst G[lindex $names 0]] 0]
            gate_pads $inst $names $xg

            # Lengthen both ends of the gate chain, which fall short of the Metal2 area at a gate of 0.3 um
            lassign [at $inst D[lindex $names 0]] - y0
            lassign [at $inst D[lindex $names end]] - yn
            set dg [expr {[lindex [at $inst G[lindex $names 0]] 1] - $y0}]
            fill metal2 [expr {$xg - 0.115}] [expr {$y0 - $dg - 0.65}] [expr {$xg + 0.115}] [expr {$y0 - $dg}]
            fill metal2 [expr {$xg - 0.115}] [expr {$yn + $dg}] [expr {$xg + 0.115}] [expr {$yn + $dg + 0.65}]
        }
        if {$guard} {
            lassign [at $inst B] xb yb
            set xb [expr {$cx + $x1 + ($yb - $cy - $y1)}]
            set xv [expr {$lx - [lsearch $left $body] * $pitch}]
            pad via1 $xb $yb 0.29 0.29
            pad metal2 $xb $yb 0.5 0.29
            pad via2 $xb $yb 0.29 0.29
            wire metal3 0.29 $xb $yb $xv $yb
            pad via3 $xv $yb 0.29 0.29
            lappend top [list $body $xv $yb]
        }
    }
    drop_vias $top
    set ::last_top $y
    return [expr {$rx + ([llength $right] - 1) * $pitch + $gap}]
}

# Place devices in an isolated p-well, the kit's isolbox, with its ring on VDD
proc well {net columns x0} {
    set ox [snap [expr {$x0 + 2.5}]]
    set oy [snap [expr {$::row_bottom + 1.05}]]
    set x [expr {$ox + 0.5}]
    set top 0
    foreach entry $columns {
        set x [sized_[lindex $entry 0] {*}[lrange $entry 1 end] $x [expr {$oy + 1.0}]]
        set top [expr {max($top, $::last_top)}]
    }
    set l [snap [expr {$x + 0.5 - $ox + 2.1}]]
    set w [snap [expr {$top + 1.0 - $oy + 2.1}]]
    kit_cells well_$net.gds isolbox isolbox_$net $l $w
    put isolbox_$net well_$net $ox $oy
    puts "buglif_core: isolated p-well $net drawn as isolbox l=${l}u w=${w}u"
    drop_m1 VDD [expr {$ox + 0.2}] [expr {$oy - 0.54}]
    return [expr {$ox + $l - 1.05 + 1.0}]
}

# Keep a lane free: two drops for a filter capacitor, or the drops that the array asks for
proc lane {args} {
    set x0 [lindex $args end]
    set args [lrange $args 0 end-1]
    if {[lindex $args 0] eq "cap"} {
        lappend ::caps [lindex $args 1] $x0
        return [expr {$x0 + 3.6}]
    }
    foreach net [lrange $args 1 end] {
        set x0 [expr {$x0 + 0.7}]
        set placed 0
        foreach {low high} $::window($net) {
            if {$x0 > $high} continue
            set x0 [expr {max($x0, $low)}]
            set placed 1
            break
        }
        if {!$placed} { error "lane: the drop of $net at x = $x0 lies past every window of the array" }
        set ::array_drop($net) $x0
    }
    return [expr {$x0 + 0.7}]
}

# Place a filter capacitor on the lowest free tier to the right of its lane
proc filter_capacitor {name x0} {
    global size pins
    lassign $size($name) w l
    set cell [generate sg13g2::cap_cmim w $w l $l wmax 40 lmax 40]
    lassign $::extent($cell) x1 y1 x2 y2
    set left [expr {$x0 + 1.9}]
    set tier 0
    while {$left < $::cap_free($tier)} {
        if {[incr tier] > 1} { error "filter_capacitor: no tier is free for $name at x = $x0" }
    }
    set bottom [expr {$::channel_bottom + $tier * ($y2 - $y1 + 1.5)}]
    set cx [snap [expr {$left - $x1}]]
    set cy [snap [expr {$bottom - $y1}]]
    put $cell [string tolower $name] $cx $cy
    set y [expr {$cy + $y1 + 1.5}]
    lassign $pins($name) plate back
    set xt [expr {$x0 + 0.7}]
    wire metal6 1.7 $xt $y [expr {$left + 1.5}] $y
    drop_tm1 $plate $xt $y
    drop_m5 $back [expr {$x0 + 2.9}] $y
    set ::cap_free($tier) [expr {$cx + $x2 + 1.0}]
}

# Common-centroid array of unit capacitors for C1 and C2 in a ring of dummy units, over the channel from x0
proc capacitor_array {x0} {
    global size unit_gap gap unit_x unit_y array
    set cell [generate sg13g2::cap_cmim w [lindex $size(CUNIT) 0] l [lindex $size(CUNIT) 1]]
    lassign $::extent($cell) x1 y1 x2 y2
    set side [expr {$x2 - $x1}]
    set step [expr {$side + $unit_gap}]
    set count [expr {$size(C1) + $size(C2)}]
    set rows [expr {max(2, int(sqrt($count / 2.0) + 0.5))}]
    set cols [expr {($count + $rows - 1) / $rows}]
    set cr [expr {($rows - 1) / 2.0}]
    set cc [expr {($cols - 1) / 2.0}]

    # Rank the inner places from the centre out, each followed by its mirror image
    set ranked {}
    for {set i 0} {$i < $cols} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            lappend ranked [list $i $j [format %.4f [expr {hypot($i - $cc, $j - $cr)}]]]
        }
    }
    set places {}
    foreach place [lsort -real -index 2 $ranked] {
        lassign $place i j
        if {[info exists taken($i,$j)]} continue
        set mi [expr {$cols - 1 - $i}]
        set mj [expr {$rows - 1 - $j}]
        set taken($i,$j) 1
        lappend places [list $i $j]
        if {![info exists taken($mi,$mj)]} {
            set taken($mi,$mj) 1
            lappend places [list $mi $mj]
        }
    }
    set nx [expr {$cols + 2}]
    set ny [expr {$rows + 2}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} { set kind($i,$j) D }
    }
    set k 0
    foreach place $places {
        lassign $place i j
        set kind([expr {$i + 1}],[expr {$j + 1}]) [expr {$k < $size(C2) ? "C2" : ($k < $count ? "C1" : "D")}]
        incr k
    }
    for {set j [expr {$ny - 1}]} {$j >= 0} {incr j -1} {
        set line {}
        for {set i 0} {$i < $nx} {incr i} { append line [format %-3s $kind($i,$j)] }
        puts "buglif_core: array $line"
    }

    # Place the units
    set ax [snap [expr {$x0 + $gap}]]
    set ay $::channel_bottom
    for {set i 0} {$i < $nx} {incr i} { set ux($i) [expr {$ax + $side / 2.0 + $i * $step}] }
    for {set j 0} {$j < $ny} {incr j} { set uy($j) [expr {$ay + $side / 2.0 + $j * $step}] }
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            put $cell unit_${i}_$j [snap [expr {$ux($i) - ($x1 + $x2) / 2.0}]] [snap [expr {$uy($j) - ($y1 + $y2) / 2.0}]]
            set bottom($i,$j) [expr {$kind($i,$j) eq "C2" ? "n1" : "VSS"}]
        }
    }
    set h [expr {$side / 2.0}]

    # Join the bottom plates of one net, and the top plates of neighbours of one kind
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            set i1 [expr {$i + 1}]
            set j1 [expr {$j + 1}]
            if {$i1 < $nx && $bottom($i,$j) eq $bottom($i1,$j)} {
                fill metal5 [expr {$ux($i) + $h}] [expr {$uy($j) - $h}] [expr {$ux($i) + $step - $h}] [expr {$uy($j) + $h}]
            }
            if {$j1 < $ny && $bottom($i,$j) eq $bottom($i,$j1)} {
                fill metal5 [expr {$ux($i) - $h}] [expr {$uy($j) + $h}] [expr {$ux($i) + $h}] [expr {$uy($j) + $step - $h}]
            }
            if {$i1 < $nx && $j1 < $ny && $bottom($i,$j) eq "VSS" && $bottom($i1,$j) eq "VSS"
                    && $bottom($i,$j1) eq "VSS" && $bottom($i1,$j1) eq "VSS"} {
                fill metal5 [expr {$ux($i) + $h}] [expr {$uy($j) + $h}] [expr {$ux($i) + $step - $h}] [expr {$uy($j) + $step - $h}]
            }
            if {$i1 < $nx && $kind($i1,$j) eq $kind($i,$j)} { wire metal6 2.0 $ux($i) $uy($j) $ux($i1) $uy($j) }
            if {$j1 < $ny && $kind($i,$j1) eq $kind($i,$j)} { wire metal6 2.0 $ux($i) $uy($j) $ux($i) $uy($j1) }
        }
    }

    # Tie the dummies' top plates to their bottom plates above the array
    set xt $ux(0)
    set yt [expr {$uy([expr {$ny - 1}]) + $h}]
    fill metal5 [expr {$xt - 1.5}] [expr {$yt - 0.5}] [expr {$xt + 1.5}] [expr {$yt + 3.5}]
    wire metal6 2.0 $xt [expr {$yt - 1.0}] $xt [expr {$yt + 2.5}]
    pad via5 $xt [expr {$yt + 2.5}] 0.62 0.62

    # Group the units of C1 and of C2 that touch
    foreach type {C1 C2} {
        set group($type) {}
        for {set i 1} {$i <= $cols} {incr i} {
            for {set j 1} {$j <= $rows} {incr j} {
                if {$kind($i,$j) ne $type || [info exists member($i,$j)]} continue
                set members {}
                set todo [list [list $i $j]]
                set member($i,$j) 1
                while {[llength $todo]} {
                    set todo [lassign $todo place]
                    lappend members $place
                    lassign $place a b
                    foreach {da db} {1 0 -1 0 0 1 0 -1} {
                        set c [expr {$a + $da}]
                        set d [expr {$b + $db}]
                        if {[info exists kind($c,$d)] && $kind($c,$d) eq $type && ![info exists member($c,$d)]} {
                            set member($c,$d) 1
                            lappend todo [list $c $d]
                        }
                    }
                }
                lappend group($type) $members
            }
        }
    }

    # Take each group of C1 up over the dummy ring to a bus on TopMetal2 and down the left side, each group of C2 down over the ring
    set array(exit) [expr {$ay - 2.5}]
    set top [expr {$ny - 1}]
    set array(N4) $ux(0)
    set reach $ux(0)
    foreach members $group(C1) {
        set place [lindex [lsort -integer -index 0 [lsearch -all -inline -index 1 $members $rows]] 0]
        if {$place eq {}} { error "capacitor_array: a group of C1 does not reach the top row" }
        set x $ux([lindex $place 0])
        pad via6 $x [expr {$uy($rows) + 3.0}] 1.9 1.9
        wire metal7 2.0 $x [expr {$uy($rows) + 3.0}] $x $uy($top)
        set reach [expr {max($reach, $x)}]
    }
    wire metal7 2.0 $ux(0) $uy($top) $reach $uy($top)
    wire metal7 2.0 $ux(0) $array(exit) $ux(0) $uy($top)
    if {[llength $group(C2)] != 1} { error "capacitor_array: C2 falls into [llength $group(C2)] groups" }
    set place [lindex [lsort -integer -decreasing -index 0 [lsearch -all -inline -index 1 [lindex $group(C2) 0] 1]] 0]
    if {$place eq {}} { error "capacitor_array: C2 does not reach the bottom row" }
    set array(n2) $ux([lindex $place 0])
    pad via6 $array(n2) [expr {$uy(1) - 3.0}] 1.9 1.9
    wire metal7 2.0 $array(n2) $array(exit) $array(n2) [expr {$uy(1) - 3.0}]

    # Offer windows for the drops: n1 under a C2 plate of the lower row, VSS under the dummy row, the spines anywhere below
    set ::window(n1) {}
    for {set i 1} {$i <= $cols} {incr i} {
        if {$kind($i,1) eq "C2"} { lappend ::window(n1) [expr {$ux($i) - $h + 1.0}] [expr {$ux($i) + $h - 1.0}] }
    }
    set array(y_n1) $uy(1)
    set array(y_VSS) $uy(0)
    set ::window(VSS) [list [expr {$ax + 1.0}] [expr {$ax + $nx * $step - 2.0}]]
    set ::window(N4) [list $ax [expr {$ax + $nx * $step}]]
    set ::window(n2) $::window(N4)
    set ::cap_free(0) [expr {$ax + $nx * $step + 1.0}]
    set ::cap_free(1) $::cap_free(0)
}

# Take the array's nets down to the channel at their lanes
proc array_drops {} {
    global array array_drop
    set y $array(exit)
    foreach net {N4 n2} {
        set x $array_drop($net)
        wire metal7 2.0 $array($net) $y $x $y
        pad via6 $x $y 1.9 1.9
        pad metal7 $x $y 2.0 2.0
        drop_tm1 $net $x $y
    }
    drop_m5 n1 $array_drop(n1) $array(y_n1)
    drop_m5 VSS $array_drop(VSS) $array(y_VSS)
}

# Draw the layout
load buglif_core
units microns
set serial 0
set last_top 0
set track 0
set nets {}
foreach entry $tracks {
    foreach net $entry {
        set track_y($net) [expr {$channel_bottom + $track * $pitch}]
        lappend nets $net
    }
    incr track
}
set row_bottom [expr {$channel_bottom + [llength $tracks] * $pitch + 2.0}]
puts "buglif_core: [llength $tracks] channel tracks, row from y = $row_bottom"

# Place the array, the row and the filter capacitors
set caps {}
capacitor_array 0.0
set x 0.0
foreach item $row {
    switch [lindex $item 0] {
        well { set x [well [lindex $item 1] [lindex $item 2] $x] }
        column { set x [sized_column [lindex $item 1] [lindex $item 2] $x] }
        stack { set x [stack [lindex $item 1] $x] }
        fingers { set x [sized_fingers {*}[lrange $item 1 end] $x] }
        over { set x [over {*}[lrange $item 1 end] $x] }
        resistor {
            lassign $size([lindex $item 1]) w l b
            set x [resistor rhigh [lindex $item 1] $w $l [expr {$b + 1}] $x]
        }
        lane { set x [lane {*}[lrange $item 1 end] $x] }
    }
    puts "buglif_core: [lindex $item 0] ends at x = $x, top at y = $::last_top"
}
array_drops
foreach {name x} $caps { filter_capacitor $name $x }

# Check that the nets of a shared track keep apart
foreach entry $tracks {
    set spans {}
    foreach net $entry {
        if {[info exists drops($net)]} { lappend spans [list $net {*}[lsort -real $drops($net)]] }
    }
    set spans [lsort -real -index 1 $spans]
    foreach a [lrange $spans 0 end-1] b [lrange $spans 1 end] {
        if {[lindex $a end] + 1.2 > [lindex $b 1]} { error "tracks: [lindex $a 0] and [lindex $b 0] meet on one track" }
    }
}
foreach net $nets {
    if {[info exists drops($net)]} { puts "buglif_core: track $net from x = [lindex [lsort -real $drops($net)] 0] to [lindex [lsort -real $drops($net)] end]" }
}

# Run the channel tracks and label the ports
run_tracks $nets $ports

select top cell
puts "buglif_core: extent [box values]"
gds write buglif_core.gds
quit -noprompt
