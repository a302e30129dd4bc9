# Corners outside signoff

namespace eval corner {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Take the cells from the folder that BUGLIF_NETLISTS names, extracted ones for example, else from the schematics
    variable cells [file join $root build netlist]
    if {[info exists ::env(BUGLIF_NETLISTS)] && $::env(BUGLIF_NETLISTS) ne ""} {
        set cells [file normalize $::env(BUGLIF_NETLISTS)]
    }
}

# Say where the cells of a record come from
proc corner::source_words {} {
    variable root
    variable cells
    if {$cells eq [file join $root build netlist]} {
        return "schematic netlists (xschem leaf cells with estimated wire loads)"
    }
    return "the netlists in [string map [list $root/ {}] $cells]"
}

# Write a run folder with the corner's header, the cells and a start-up file, and point the bench settings at it
proc corner::prepare {name process temp vdd {seed ""}} {
    variable root
    variable cells
    if {$process ni {tt ss ff sf fs}} {
        error "corner: $process is not a process corner of this kit (tt ss ff sf fs)"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]

    # Pair the passives with the process as the sign-off corners do
    set passive [dict get {tt typ sf typ fs typ ss wcs ff bcs} $process]
    set diodes [expr {$process in {ss ff} ? $process : "tt"}]

    set folder [file join $root build sim $name-$process-$temp-$vdd[expr {$seed eq "" ? "" : "-$seed"}]]
    set spread [expr {$seed eq "" ? "" : "_mismatch"}]
    file mkdir $folder
    set header [open [file join $folder header.spice] w]
    puts $header "* $name at $process $vdd V $temp C"
    foreach {file section} [list MOSlv mos_$process$spread MOShv mos_$process$spread RES res_$passive$spread CAP cap_$passive$spread HBT hbt_$passive$spread DIO dio_$diodes] {
        puts $header ".lib $kit/models/corner$file.lib $section"
    }
    puts $header ".include $kit/models/sg13g2_bondpad.lib"
    puts $header ".option seed=[expr {$seed eq "" ? 1 : $seed}] reltol=1e-4 gmin=1e-14 rshunt=1e15"
    puts $header ".temp $temp"
    puts $header ".param vdd=$vdd"
    close $header

    set deck [open [file join $folder cells.spice] w]
    foreach cell {buglif_bias buglif_trim buglif_core buglif_buf buglif_pd} {
        set path [file join $cells $cell.spice]
        if {![file readable $path]} {
            close $deck
            error "corner: $path is missing; run make netlist, or name a folder that holds all five cells"
        }
        set handle [open $path]
        puts $deck [read $handle]
        close $handle
    }
    close $deck

    set init [open [file join $folder .spiceinit] w]
    puts $init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=15"
    foreach osdi [lsort [glob [file join $kit osdi *.osdi]]] {
        puts $init "osdi $osdi"
    }
    close $init

    array set ::env [list SIGNOFF_CORNER $process SIGNOFF_PROCESS $process SIGNOFF_TEMP $temp SIGNOFF_VDD $vdd \
        SIGNOFF_RES $passive SIGNOFF_CAP $passive SIGNOFF_SEED $seed SIGNOFF_DIR $folder \
        SIGNOFF_NETLIST [file join $folder cells.spice] SIGNOFF_HEADER [file join $folder header.spice] \
        SPICE_USERINIT_DIR $folder PDK ihp-sg13g2]
    return $folder
}
