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
    CST     {st VSS}
    MIA     {a2 ga VDD VDD}
    MIB     {a2 ga VDD VDD}
    PA2     {a1 a1 a2 a2}
    PA1     {VSS VSS a1 a1}
    PB2     {b1 b1 a2 a2}
    PB1     {r r b1 b1}
    MRP     {rn ga VDD VDD}
    MRD     {rn rn VSS VSS}
    MRS     {r rn VSS VSS}
    MFR     {VSS r rs rs}
    MFRB    {rs ga VDD VDD}
    MFI     {VSS IIN is is}
    MFIB    {is ga VDD VDD}
    MOT     {t nb VSS VSS}
    MO1     {o rs t VSS}
    MO2     {om is t VSS}
    MOM     {om om VDD VDD}
    MOO     {o om VDD VDD}
    MPD     {o o VDD VDD}
    MPU     {IIN o pus VDD}
    MPUC    {pus PDB VDD VDD}
    MSK     {IIN nb skx VSS}
    MSKC    {skx PD VSS VSS}
    MKX     {fe o VDD VDD}
    MKN     {fe nb VSS VSS}
    MKI     {fd fe VSS VSS}
    MKJ     {fd fe VDD VDD}
    MKF     {IIN fd kc VDD}
    MKC1    {kc PDB VDD VDD}
    MWU     {tw ga VDD VDD}
    MWR     {tw PD VSS VSS}
    CW      {tw VSS}
    MWP1    {wp PD VDD VDD}
    MWP2    {wkb tw wp VDD}
    MWN1    {wkb PD VSS VSS}
    MWN2    {wkb tw VSS VSS}
    MWF     {tw wkb wp VDD}
    MWSP    {wks wke VDD VDD}
    MWSC    {wks nb wsn VSS}
    MWSN    {wsn wke VSS VSS}
    MWIP    {wke wkb VDD VDD}
    MWIN    {wke wkb VSS VSS}
    MBCUT   {bsup PD VDD VDD}
    MBOOST  {bsup bg N2 VSS}
    MRCUT   {bg PD rsup VDD}
    MRSRC   {rsup VBP VDD VDD}
    MRB     {bg bg r2 VSS}
    MR3     {r2 r2 r1 VSS}
    MR2     {r1 r1 VSS VSS}
    MBCLAMP {bg PD VSS VSS}
    MPF     {VDD VBNQS fsup VSS}
    MPFCUT  {fsup wks VBNQF VSS}
    MQDET   {hQ VBPQF VDD VDD}
    MQLOAD1 {hQ VBNQF cQ1 VSS}
    MQLOAD2 {cQ1 VBNQF cQ2 VSS}
    MQLCUT  {cQ2 wks VSS VSS}
    MQF     {fQ hQ VBPQF VBPQF}
    MQCUT   {fQ PDB VSS VSS}
    VDD     {VDD VDD VDD VDD}
    VSS     {VSS VSS VSS VSS}
}

# Pull-downs of the n2 and n3 source lines: detector, four load units, cut and follower
foreach {tag line} {V2 VBP2F V3 VBP3} {
    set pins(M${tag}DET) [list h$tag $line VDD VDD]
    set top h$tag
    foreach unit {1 2 3 4} {
        set pins(M${tag}LOAD$unit) [list $top VBN c$tag$unit VSS]
        set top c$tag$unit
    }
    set pins(M${tag}LCUT) [list $top wks VSS VSS]
    set pins(M${tag}F) [list f$tag h$tag $line $line]
    set pins(M${tag}CUT) [list f$tag PDB VSS VSS]
}

# Rows from the bottom up, each over a channel of its own: kind, device type, unit width and length, then the units from the bottom up.
# MLB and MRB are drawn as units in parallel, which LVS merges into the schematic's one device.
set rows {
    {
        {narrow sg13_lv_pmos 0.15 260 {MLR MLR}}
    }
    {
        {narrow sg13_lv_pmos 0.15 200 MLC}
        {narrow sg13_lv_nmos 0.3 20 MSK}
        {narrow sg13_hv_pmos 0.3 0.4 MST}
        {narrow sg13_hv_nmos 0.3 0.45 MSD}
    }
    {
        {narrow sg13_lv_nmos 0.3 80 MKN}
        {narrow sg13_lv_pmos 0.15 15 PA1}
        {narrow sg13_lv_pmos 0.15 15 PA2}
        {narrow sg13_lv_pmos 0.15 15 {PB2 PB2 PB2 PB2 PB2}}
        {narrow sg13_lv_pmos 0.15 15 {PB1 PB1 PB1 PB1 PB1}}
        {narrow sg13_lv_nmos 0.3 20 {MNA MNB MNC}}
        {narrow sg13_hv_nmos 0.3 4 {MRD MRS}}
        {narrow sg13_lv_nmos 0.3 20 MOT}
        {narrow sg13_lv_nmos 0.3 20 MWSC}
    }
    {
        {column sg13_lv_pmos 0.5 8 {VDD MLA MLA MLA MLA MIA MRP MIA MLA MLA MLA MLA VDD}}
        {column sg13_lv_pmos 0.5 8 {VDD MLA MLA MLA MLA MIA MSU MIA MLA MLA MLA MLA VDD}}
        {column sg13_lv_pmos 0.5 8 {VDD MFRB MWU MWU MIB MWU MWU MFIB VDD}}
        {column sg13_lv_pmos 0.5 2 {MPU MPU MPU MPU MPD MKX MPU MPU MPU MPU}}
        {column sg13_lv_pmos 0.5 2 {MOM MOO}}
        {column sg13_hv_pmos 1 0.4 {MPUC MKC1}}
        {column sg13_lv_pmos 4 2 {MLB MLB MLB MLB}}
        {column sg13_lv_pmos 2 4 MFR}
        {column sg13_lv_pmos 2 4 MFI}
        {column sg13_lv_nmos 2 4 {VSS MO1 MO2 VSS}}
        {column sg13_lv_nmos 7.5 1 MRB}
        {column sg13_lv_nmos 7.5 1 MRB}
        {column sg13_lv_nmos 7.5 1 MRB}
        {column sg13_lv_nmos 7.5 1 MRB}
        {column sg13_lv_nmos 7.5 1 MRB}
        {column sg13_lv_nmos 7.5 1 MRB}
        {column sg13_lv_nmos 7.5 1 MRB}
        {column sg13_lv_nmos 7.5 1 MRB}
        {column sg13_lv_nmos 0.5 2.5 MR3}
        {column sg13_lv_nmos 0.6 3 MR2}
        {capacitor CST 5 5}
    }
    {
        {column sg13_lv_pmos 1 8 MRSRC}
        {column sg13_lv_nmos 0.5 8 {MQLOAD1 MQLOAD2}}
        {column sg13_lv_nmos 1 4 {MV2LOAD1 MV2LOAD2 MV2LOAD3 MV2LOAD4}}
        {column sg13_lv_nmos 1 4 {MV3LOAD1 MV3LOAD2 MV3LOAD3 MV3LOAD4}}
        {column sg13_lv_pmos 0.75 8 MQDET}
        {column sg13_lv_pmos 2 8 MV2DET}
        {column sg13_lv_pmos 10 8 MV3DET}
        {column sg13_lv_pmos 0.5 1 MQF}
        {column sg13_lv_pmos 0.5 1 MV2F}
        {column sg13_lv_pmos 1 1 MV3F}
        {column sg13_hv_pmos 1 0.4 {MINVP MBCUT}}
        {narrow sg13_hv_pmos 0.5 0.4 MRCUT}
        {narrow sg13_hv_pmos 0.5 0.4 MKJ}
        {narrow sg13_hv_pmos 0.5 0.4 MWP1}
        {narrow sg13_hv_pmos 0.5 0.4 MWP2}
        {narrow sg13_hv_pmos 0.5 0.4 MWIP}
        {narrow sg13_hv_pmos 0.5 0.4 MWSP}
        {column sg13_hv_nmos 0.5 0.45 {MINVN MSKC MWN1 MBCLAMP}}
        {column sg13_hv_nmos 0.5 0.45 MWN2}
        {column sg13_hv_nmos 0.5 0.45 {MQLCUT MV2LCUT MV3LCUT MPFCUT}}
        {column sg13_hv_nmos 0.5 0.45 MWIN}
        {column sg13_hv_nmos 0.5 0.45 MWSN}
        {column sg13_hv_nmos 0.5 0.45 {MQCUT MV2CUT MV3CUT}}
        {narrow sg13_lv_pmos 0.3 3 MKF}
        {narrow sg13_lv_pmos 0.15 8 MWF}
        {narrow sg13_hv_nmos 0.3 0.45 MKI}
        {narrow sg13_hv_nmos 0.3 0.45 MWR}
        {narrow sg13_lv_nmos 0.15 1 MBOOST}
        {column sg13_lv_nmos 1 0.5 MPF}
        {capacitor CW 3 3}
    }
}

# Order of the channel tracks from the bottom up, and the ports; a row takes the tracks of its own nets
set order {
    PD PDB VBN VBP VBNQS IIN N2 VBNQF VBPQF VBP2F VBP3 ga nb gr xr st a1 a2 b1 r rn rs is t om o pus skx kc
    fe fd tw wp wkb wke wks wsn bsup bg rsup r1 r2 fsup hQ cQ1 cQ2 fQ hV2 cV21 cV22 cV23 cV24 fV2
    hV3 cV31 cV32 cV33 cV34 fV3 VSS VDD
}
set ports {VDD VSS PD PDB N2 VBP VBNQF IIN VBN VBPQF VBP2F VBP3 VBNQS}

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
