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

# Take the gate of a short column from its top unit alone, since the gates join on Metal2 below
set short_gates {{} top}

set layout_cell buglif_pd
source [file join [file dirname [info script]] drawing.tcl]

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
        set kind [lindex $item 0]
        set x [$kind {*}[lrange $item 1 end] $x {*}[expr {$kind eq "column" ? $short_gates : {}}]]
    }

    # Keep the row's drops apart from the next row's
    foreach net [array names drops] { set row_drops($current,$net) $drops($net) }
    array unset drops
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
        lappend row_drops($row,$net) $xr
        lappend ys [expr {$y + 0.3}]
    }
    wire metal4 0.3 $xr [tcl::mathfunc::min {*}$ys] $xr [tcl::mathfunc::max {*}$ys]
}

# Run the channel tracks and label each port on its lowest track
for {set row 1} {$row <= $current} {incr row} {
    foreach net $nets($row) {
        set xs [lsort -real $row_drops($row,$net)]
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
