# Buglif bias drawing

# Terminals: drain, gate, source and body; a rail name stands for a dummy with every terminal on that rail
array set pins {
    MP1     {vbc vbp head1 VDD}
    MP2     {vbp vbp head2 VDD}
    MNC     {vbc vbc vbn VSS}
    MNC2A   {vbp vbc drain2 VSS}
    MNC2B   {vbp vbc drain2 VSS}
    MN1     {vbn vbn foot1 VSS}
    MN2A    {drain2 vbn rtop VSS}
    MN2B    {drain2 vbn rtop VSS}
    MN2C    {drain2 vbn rtop VSS}
    MN2D    {drain2 vbn rtop VSS}
    MNCO    {IREF vbc out_drain VSS}
    MOUT    {out_drain vbn foot_out VSS}
    MSWP1   {head1 PD VDD VDD}
    MSWP2   {head2 PD VDD VDD}
    MSW1    {foot1 PDB VSS VSS}
    MSW2    {foot2 PDB VSS VSS}
    MSWO    {foot_out PDB VSS VSS}
    MCLP    {vbp PDB VDD VDD}
    MCLN    {vbn PD VSS VSS}
    MSTART  {vbp kick foot_start VSS}
    MHOLD   {vbn kick VSS VSS}
    MXUP2   {kick_up VSS VDD VDD}
    MXUP    {kick running kick_up VDD}
    MXSENSE {running vbp VDD VDD}
    MXSINK  {running VSS VSS VSS}
    MXDN    {kick vbn foot_start VSS}
    MXSET   {kick PDB VDD VDD}
    MFOOT   {foot_start PDB VSS VSS}
    VDD     {VDD VDD VDD VDD}
    VSS     {VSS VSS VSS VSS}
    R       {rtop foot2 VSS}
    CP      {vbp VDD}
    CX      {kick VDD}
}

# Row from left to right: kind, device type, unit width and length, then the units from the bottom up.
# MXDN is drawn as two 4 um units in parallel, and the resistor as eight straight rppd segments in series.
set row {
    {column sg13_lv_nmos 4 4 {VSS MN2A MN2B MN1 MOUT MN2C MN2D VSS}}
    {column sg13_lv_nmos 4 4 {VSS MXDN MNC2A MNC MNCO MNC2B MXDN VSS}}
    {resistor rppd R 0.5 23.77 8}
    {column sg13_lv_pmos 4 8 {VDD MP1 MP2 VDD}}
    {column sg13_hv_pmos 2 0.4 {MSWP1 MSWP2}}
    {narrow sg13_hv_pmos 0.3 0.4 MCLP}
    {narrow sg13_hv_pmos 0.3 0.4 MXSET}
    {column sg13_hv_nmos 2 0.45 {MSW1 MSWO MSW2}}
    {column sg13_hv_nmos 1 0.45 MFOOT}
    {narrow sg13_hv_nmos 0.3 0.45 MCLN}
    {narrow sg13_hv_nmos 0.3 2 MSTART}
    {narrow sg13_hv_nmos 0.3 10 MHOLD}
    {narrow sg13_lv_pmos 0.15 10 MXUP2}
    {narrow sg13_lv_pmos 0.15 10 MXUP}
    {narrow sg13_lv_pmos 0.15 2 MXSENSE}
    {column sg13_lv_nmos 1 1 MXSINK}
    {capacitor CX 5 5}
    {capacitor CP 10 10}
}

# Channel tracks from the bottom up, and the ports among them
set tracks {
    PD PDB IREF running kick kick_up foot_start foot_out out_drain foot1 foot2 head1 head2 drain2 rtop vbc vbn vbp VSS VDD
}
set ports {VDD VSS PD PDB IREF}

set pitch 0.6
set gap 1.0
set channel_bottom 1.0

set layout_cell buglif_bias
source [file join [file dirname [info script]] drawing.tcl]

# Draw the layout
load buglif_bias
units microns
foreach net $tracks {
    set track_y($net) [expr {$channel_bottom + [lsearch $tracks $net] * $pitch}]
}
set row_bottom [expr {$channel_bottom + [llength $tracks] * $pitch + 2.0}]
puts "buglif_bias: [llength $tracks] channel tracks, row from y = $row_bottom"

# Place the row. The narrow units keep Metal1 gate leads of 0.29 um and an n-well that reaches up to the unit.
set style(narrow) {0.29 0.3 strip}
set x 0.0
foreach item $row {
    set kind [lindex $item 0]
    set x [$kind {*}[lrange $item 1 end] $x {*}[expr {[info exists style($kind)] ? $style($kind) : {}}]]
    puts "buglif_bias: [lindex $item 0] [lindex $item end] ends at x = $x"
}

# Run the channel tracks and label the ports
run_tracks $tracks $ports

select top cell
puts "buglif_bias: extent [box values]"
gds write buglif_bias.gds
quit -noprompt
