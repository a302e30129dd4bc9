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

set layout_cell buglif_buf
source [file join [file dirname [info script]] drawing.tcl]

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
set x [column sg13_lv_pmos 1 4 {VDD MSRC MSRC VDD} $x]
set x [column sg13_hv_pmos 2 0.4 MCUT $x]
puts "buglif_buf: row ends at x = $x"

# Run the channel tracks and label the ports
run_tracks $tracks $ports

select top cell
puts "buglif_buf: extent [box values]"
gds write buglif_buf.gds
quit -noprompt
