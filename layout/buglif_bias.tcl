# Buglif bias drawing

# Terminals: drain, gate, source and body; a rail name stands for a dummy with every terminal on that rail
array set pins {
    MP1    {vbc vbp head1 VDD}
    MP2A   {vbp vbp head2 VDD}
    MP2B   {vbp vbp head2 VDD}
    MNC    {vbc vbc vbn VSS}
    MNC2A  {vbp vbc drain2 VSS}
    MNC2B  {vbp vbc drain2 VSS}
    MNC2C  {vbp vbc drain2 VSS}
    MNC2D  {vbp vbc drain2 VSS}
    MN1    {vbn vbn foot1 VSS}
    MN2A   {drain2 vbn rtop VSS}
    MN2B   {drain2 vbn rtop VSS}
    MN2C   {drain2 vbn rtop VSS}
    MN2D   {drain2 vbn rtop VSS}
    MN2E   {drain2 vbn rtop VSS}
    MN2F   {drain2 vbn rtop VSS}
    MN2G   {drain2 vbn rtop VSS}
    MN2H   {drain2 vbn rtop VSS}
    MNCO   {IREF vbc out_drain VSS}
    MOUT   {out_drain vbn foot_out VSS}
    MSWP1  {head1 PD VDD VDD}
    MSWP2A {head2 PD VDD VDD}
    MSWP2B {head2 PD VDD VDD}
    MSW1   {foot1 PDB VSS VSS}
    MSW2A  {foot2 PDB VSS VSS}
    MSW2B  {foot2 PDB VSS VSS}
    MSWO   {foot_out PDB VSS VSS}
    MCLP   {vbp PDB VDD VDD}
    MCLN   {vbn PD VSS VSS}
    MSTART {vbp kick foot_start VSS}
    MHOLD  {vbn kick VSS VSS}
    MXUP2  {kick_up VSS VDD VDD}
    MXUP   {kick VSS kick_up VDD}
    MXDN   {kick vbn foot_start VSS}
    MXSET  {kick PDB VDD VDD}
    MFOOT  {foot_start PDB VSS VSS}
    VDD    {VDD VDD VDD VDD}
    VSS    {VSS VSS VSS VSS}
    R      {rtop foot2 VSS}
    CP     {vbp VDD}
    CX     {kick VDD}
}

# Row from left to right: kind, device type, unit width and length, then the units from the bottom up.
# MXDN is drawn as two 4 um units in parallel, and the resistor as four straight rppd segments in series.
set row {
    {column sg13_lv_nmos 4 4 {VSS MN2A MN2B MN2C MN2D MN1 MOUT MN2E MN2F MN2G MN2H VSS}}
    {column sg13_lv_nmos 4 4 {VSS MXDN MNC2A MNC2B MNC MNCO MNC2C MNC2D MXDN VSS}}
    {resistor R 0.5 23.77 4}
    {column sg13_lv_pmos 2 4 {VDD MP2A MP1 MP2B VDD}}
    {column sg13_hv_pmos 2 0.4 {MSWP2A MSWP1 MSWP2B}}
    {narrow sg13_hv_pmos 0.3 0.4 MCLP}
    {narrow sg13_hv_pmos 0.3 0.4 MXSET}
    {column sg13_hv_nmos 2 0.45 {MSW2A MSW1 MSWO MSW2B}}
    {column sg13_hv_nmos 1 0.45 MFOOT}
    {narrow sg13_hv_nmos 0.3 0.45 MCLN}
    {narrow sg13_hv_nmos 0.3 2 MSTART}
    {narrow sg13_hv_nmos 0.3 10 MHOLD}
    {narrow sg13_lv_pmos 0.15 10 MXUP2}
    {narrow sg13_lv_pmos 0.15 10 MXUP}
    {capacitor CX 5 5}
    {capacitor CP 10 10}
}

# Channel tracks from the bottom up, and the ports among them
set tracks {
    PD PDB IREF kick kick_up foot_start foot_out out_drain foot1 foot2 head1 head2 drain2 rtop vbc vbn vbp VSS VDD
}
set ports {VDD VSS PD PDB IREF}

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
    load buglif_bias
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

# Write kit layers that Magic leaves out, as a GDS cell for Magic to copy as it is
proc kit_cells {file name layer grow x1 y1 x2 y2} {
    global env
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    exec $python - $file $name $layer $grow $x1 $y1 $x2 $y2 << {
import sys
import klayout.db as db
file, name, layer, grow = sys.argv[1:5]
x1, y1, x2, y2 = map(float, sys.argv[5:9])
layout = db.Layout()
layout.dbu = 0.001
grow = float(grow)
layout.create_cell(name).shapes(layout.layer(int(layer), 0)).insert(db.DBox(x1 - grow, y1 - grow, x2 + grow, y2 + grow))
options = db.SaveLayoutOptions()
options.write_context_info = False
layout.write(file, options)
}
    gds readonly true
    gds read $file
    load buglif_bias
    units microns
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

# Place a unit narrower than 0.5 um with vias of its own outside the contacts and a tie strip below it, since a guard ring leaves its contacts no room
proc narrow {type w l device x0} {
    global pins gap extent row_bottom
    set cell [generate sg13g2::$type w $w l $l nf 1 m 1 guard 0 viagate 0 viasrc 0 viadrn 0]
    lassign $extent($cell) x1 y1 x2 y2
    lassign $pins($device) d g s body
    set lx [expr {$x0 + $gap}]
    set cx [snap [expr {$lx + $gap + 0.6 - $x1}]]
    set cy [snap [expr {$row_bottom + 1.3 - $y1}]]
    set inst [string tolower $device]
    put $cell $inst $cx $cy

    # Lead drain and source out on Metal1 to vias beside the unit
    lassign [at $inst D] xd yd
    wire metal1 0.21 $xd $yd [expr {$xd - 0.45}] $yd
    pad via1 [expr {$xd - 0.45}] $yd 0.29 0.29
    pad metal2 [expr {$xd - 0.55}] $yd 0.55 0.29
    pad via2 [expr {$xd - 0.45}] $yd 0.29 0.29
    wire metal3 0.29 [expr {$xd - 0.45}] $yd $lx $yd
    drop $d $lx $yd
    set rx [expr {$cx + $x2 + 0.6 + $gap}]
    lassign [at $inst S] xs ys
    wire metal1 0.21 $xs $ys [expr {$xs + 0.45}] $ys
    pad via1 [expr {$xs + 0.45}] $ys 0.29 0.29
    pad metal2 [expr {$xs + 0.55}] $ys 0.55 0.29
    pad via2 [expr {$xs + 0.45}] $ys 0.29 0.29
    wire metal3 0.29 [expr {$xs + 0.45}] $ys $rx $ys
    drop $s $rx $ys

    # Raise the gate contact on Metal1 to a via above the unit
    lassign [at $inst G] xg yg
    set yv [expr {$yg + 0.45}]
    wire metal1 0.29 $xg $yg $xg $yv
    pad via1 $xg $yv 0.29 0.29
    pad metal2 $xg $yv 0.29 0.55
    pad via2 $xg $yv 0.29 0.29
    wire metal3 0.29 $xg $yv $xg [expr {$yv + 0.3}]
    drop $g $xg [expr {$yv + 0.3}]

    # Lengthen the lower gate contact of a short unit, whose Metal1 alone is under the least area
    set y [expr {$cy + $y1 - 0.6}]
    if {$l < 1} {
        set yb [expr {2 * $yd - $yg}]
        wire metal1 0.29 $xg $yb $xg [expr {$yb - 0.3}]
        set y [expr {min($y, $yb - 0.9)}]
    }

    # Tie the body on a strip of at least 2 um below: the substrate of an NMOS, or the n-well of a PMOS grown over the strip
    set half [expr {max(($x2 - $x1) / 2.0 - 0.4, 1.0)}]
    set a [expr {$cx + ($x1 + $x2) / 2.0 - $half}]
    set b [expr {$cx + ($x1 + $x2) / 2.0 + $half}]
    if {[string match *pmos $type]} {
        fill nwell [expr {$a - 0.4}] [expr {$y - 0.55}] [expr {$b + 0.4}] [expr {$cy + $y1}]
        set diffusion nsd
        set contact nsc
    } else {
        set diffusion psd
        set contact psc
    }
    fill $diffusion $a [expr {$y - 0.15}] $b [expr {$y + 0.15}]
    fill $contact [expr {$a + 0.07}] [expr {$y - 0.08}] [expr {$b - 0.07}] [expr {$y + 0.08}]
    fill metal1 [expr {$a + 0.02}] [expr {$y - 0.145}] [expr {$b - 0.02}] [expr {$y + 0.145}]
    drop_m1 $body [expr {$a + 0.2}] $y
    return [expr {$rx + $gap}]
}

# Place the rppd as straight segments in series on Metal1, both ends at the bottom, with EXTBlock over it
proc resistor {name w l count x0} {
    global pins extent gap row_bottom
    if {$count % 2 == 1} { error "resistor: $name needs an even number of segments, so that both ends lie at the bottom" }
    set cell [generate sg13g2::rppd w $w l $l nx $count snake 0 bar 0 guard 1 vias 0]
    lassign $extent($cell) x1 y1 x2 y2
    load $cell
    select top cell
    select area ppolyres,poly,polycont
    set poly [select bbox]
    load buglif_bias
    units microns
    kit_cells extblock_[string tolower $name].gds extblock_$cell 111 0.2 {*}$poly
    set cx [snap [expr {$x0 + $gap - $x1}]]
    set cy [snap [expr {$row_bottom - $y1}]]
    set inst [string tolower $name]
    put $cell $inst $cx $cy
    put extblock_$cell ${inst}_extblock $cx $cy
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
    tie_ring $inst $body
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

# Draw the layout
load buglif_bias
units microns
foreach net $tracks {
    set track_y($net) [expr {$channel_bottom + [lsearch $tracks $net] * $pitch}]
}
set row_bottom [expr {$channel_bottom + [llength $tracks] * $pitch + 2.0}]
puts "buglif_bias: [llength $tracks] channel tracks, row from y = $row_bottom"

# Place the row
set x 0.0
foreach item $row {
    set x [[lindex $item 0] {*}[lrange $item 1 end] $x]
    puts "buglif_bias: [lindex $item 0] [lindex $item end] ends at x = $x"
}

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
puts "buglif_bias: extent [box values]"
gds write buglif_bias.gds
quit -noprompt
