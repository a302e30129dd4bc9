# Datasheet plots

# Usage: tclsh tcl/plots.tcl RUN run|none|FOLDER
set here [file dirname [info script]]
set root [file normalize [file join $here ..]]
source [file join $here measure.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tcl/plots.tcl RUN run|none|FOLDER"
    exit 2
}
lassign $argv run model
if {$model ni {run none}} {
    set model [file normalize $model]
}
cd $root
set origin [expr {[file isfile [file join $run report.json]] ? "sign-off run" : "signoff sim run"}]

set corners {tt slow fast}
set colours {tt "#1f5fa8" slow "#2e8b3a" fast "#c0392b"}
set conditions {tt "tt, 1.2 V, 27 C" slow "ss, 1.08 V, -40 C" fast "ff, 1.32 V, 85 C"}
set searched {tt "tt" slow "ss, wcs passives" fast "ff, bcs passives"}
set work [file join build plots]
file mkdir $work

# PD falls at these times in the wake bench
set wakeTimes {wake 102.002e-6 wake_cold 2.001e-6}

# Return the run folder of a bench at a corner
proc folder {bench corner} {
    global run
    return [file join $run spec $bench $corner]
}

# Return the command that fills a run folder, all benches at once since signoff empties the folder first
proc command {} {
    global run model
    set benches [expr {$model eq "run" ? "trim wake model" : "trim wake"}]
    if {[file normalize $run] eq [file normalize build/signoff/buglif]} {
        return "signoff run signoff/buglif.toml"
    }
    return "signoff sim signoff/buglif.toml $benches --corner tt,slow,fast --samples 0 -j 1 --out $run"
}

# Return the path of a data file, and stop when the run did not write it
proc data {bench corner file} {
    set path [file join [folder $bench $corner] $file]
    if {![file isfile $path]} {
        error "plots: no $file from the $bench bench at $corner (looked for $path); run `[command]` first"
    }
    return $path
}

# Return a printed figure of a bench run
proc printed {bench corner name} {
    set path [data $bench $corner command.log]
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        error "plots: $path prints no $name"
    }
    return $value
}

# Name the netlists of a run from the cell headers that signoff writes
proc netlists {bench corner} {
    set path [data $bench $corner cells.spice]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set extracted {}
    set schematic {}
    foreach {line cell how} [regexp -all -inline -line {^\* buglif_(\w+)(, extracted by Magic)?$} $text] {
        if {$how eq ""} {
            lappend schematic $cell
        } else {
            lappend extracted $cell
        }
    }
    if {[llength $extracted] + [llength $schematic] == 0} {
        error "plots: $path names no buglif cell"
    }
    if {[llength $schematic] == 0} {
        return "extracted layout"
    }
    if {[llength $extracted] == 0} {
        return "schematic"
    }
    return "extracted [spoken $extracted], schematic [spoken $schematic]"
}

# Name cells in words, in the order of the signal path
proc spoken {cells} {
    set names {}
    foreach {cell name} {core core trim "trim mirror" bias bias buf buffer pd "power-down cell"} {
        if {$cell in $cells} {
            lappend names $name
        }
    }
    foreach cell $cells {
        if {$cell ni {core trim bias buf pd}} {
            lappend names $cell
        }
    }
    if {[llength $names] < 2} {
        return [join $names]
    }
    return "[join [lrange $names 0 end-1] ", "] and [lindex $names end]"
}

# Return what the three corners of a bench were simulated on, and stop where they differ
proc netlists_of {bench} {
    global corners
    set kinds [lsort -unique [lmap corner $corners {netlists $bench $corner}]]
    if {[llength $kinds] != 1} {
        error "plots: the corners of the $bench bench come from different netlists ([join $kinds {; }])"
    }
    return [lindex $kinds 0]
}

# Return the date of a run from its log
proc dated {bench corner} {
    return [clock format [file mtime [data $bench $corner command.log]] -format %Y-%m-%d -gmt 1]
}

# Write rows of numbers into a table for gnuplot
proc table {name rows} {
    global work
    set path [file join $work $name]
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
    return $path
}

# Run a gnuplot script and check the picture it wrote
proc plot {name script} {
    global work
    set png [file join doc $name.png]
    file delete $png
    set path [file join $work $name.gp]
    set handle [open $path w]
    puts $handle "set terminal pngcairo size 800,500 font \"DejaVu Sans,10\""
    puts $handle "set output '$png'"
    puts $handle "set grid"
    puts $handle $script
    puts $handle "unset output"
    close $handle
    if {[catch {exec gnuplot $path 2>@1} message]} {
        error "plots: gnuplot failed on $path: $message"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        error "plots: gnuplot wrote no $png"
    }
    if {[file size $png] > 100000} {
        error "plots: $png is [file size $png] bytes, over 100 kB"
    }
    puts "plots: wrote $png ([file size $png] bytes)"
}

# Stop with the message alone, since a missing run is the common failure
try {
    # Label the frequency axis in kHz and MHz
    set frequencyAxis {set logscale x
    set xrange [1e5:1e7]
    set xtics ("100 kHz" 1e5, "200 kHz" 2e5, "500 kHz" 5e5, "1 MHz" 1e6, "2 MHz" 2e6, "5 MHz" 5e6, "10 MHz" 1e7)
    set xlabel "Frequency"}

    set notes {}

    # Check the transimpedance data
    puts "plots: reading the trim bench's data ($origin)"
    set trimNetlists [netlists_of trim]
    set codes {}
    foreach corner $corners {
        dict set codes $corner [format %d [printed trim $corner code]]
        measure::read [data trim $corner response.dat]
        measure::read [data trim $corner noise_spectrum.dat]
    }
    set modelLabel ""
    set modelFiles {}
    if {$model ne "none"} {
        foreach corner $corners {
            if {$model eq "run"} {
                if {[catch {data model $corner model_ac.dat} path]} {
                    error "$path, or leave the model out with MODEL=none"
                }
            } else {
                set path [file join $model $corner model_ac.dat]
                if {![file isfile $path]} {
                    error "plots: no model_ac.dat of the model at $corner (looked for $path)"
                }
            }
            set table [measure::read $path]
            if {[llength [dict get $table names]] != 2} {
                error "plots: $path holds [llength [dict get $table names]] columns, not frequency and |Zt|"
            }
            dict set modelFiles $corner $path
        }
        set modelLabel [expr {$model eq "run" ? "model bench, [dated model tt]" : "folder $model"}]
    }

    # Measure f0 of every code that the trim search ran
    set searches {}
    foreach corner $corners {
        set found {}
        foreach path [glob -nocomplain -directory [folder trim $corner] search*.dat] {
            if {![regexp {^search(\d+)\.dat$} [file tail $path] -> code]} continue
            set table [measure::read $path]
            set figures [measure::bandpass [measure::column $table frequency] [measure::column $table mag(v(out))]]
            lappend found [list $code [format %.5f [expr {[dict get $figures f0] / 1e6}]]]
        }
        if {[llength $found] < 2} {
            error "plots: the trim search at $corner left [llength $found] AC tables in [folder trim $corner]; run `[command]` first"
        }
        dict set searches $corner [table search_$corner.dat [lsort -integer -index 0 $found]]
    }

    # Check the wake data and shift it to PD falling
    puts "plots: reading the wake bench's data ($origin)"
    set wakeNetlists [netlists_of wake]
    set wakeTables {}
    foreach corner $corners {
        set own [measure::read [data wake $corner own.dat]]
        set f0 [dict get [measure::bandpass [measure::column $own frequency] [measure::column $own mag(v(out))]] f0]
        set period [expr {1.0 / $f0}]
        foreach {transient fall} $wakeTimes {
            set table [measure::read [data wake $corner $transient.dat]]
            set times [measure::column $table time]
            set output [measure::column $table v(out)]
            set end [lindex $times end]
            set settled [measure::mean $times $output [expr {$end - 10 * $period}] $end]
            set rows {}
            foreach time $times value $output {
                set shifted [expr {($time - $fall) * 1e6}]
                if {$shifted >= -1.0 && $shifted <= 12.0} {
                    lappend rows [list [format %.5f $shifted] [format %.4f [expr {($value - $settled) * 1e3}]]]
                }
            }
            dict set wakeTables $transient $corner [table ${transient}_$corner.dat $rows]
            dict set wakeFigures $transient $corner [printed wake $corner [expr {$transient eq "wake" ? "wake_us" : "wake_cold_us"}]]
        }
    }

    # Plot the transimpedance
    set lines {}
    foreach corner $corners {
        set colour [dict get $colours $corner]
        lappend lines "'[data trim $corner response.dat]' skip 1 using 1:(20*log10(\$2)) with lines lw 2 lc rgb '$colour' title '[dict get $conditions $corner], code [dict get $codes $corner]'"
    }
    set title "Transimpedance OUT/IIN, trim bench ($origin, [dated trim tt])\\n$trimNetlists"
    plot transimpedance "$frequencyAxis
    set title \"$title\"
    set yrange \[50:110\]
    set ylabel \"|Zt| (dBohm)\"
    set key bottom left
    plot [join $lines ", \\\n     "]"
    lappend notes transimpedance.png "Transimpedance in dBohm from 100 kHz to 10 MHz at tt, slow and fast, at the code held from the search" \
        $trimNetlists "`response.dat` of the trim bench, [dated trim tt]"

    # Plot the model against the macro, both at the model bench's code 6
    if {$model eq "run"} {
        set lines {}
        foreach corner $corners {
            set colour [dict get $colours $corner]
            measure::read [data model $corner macro_ac.dat]
            lappend lines "'[data model $corner macro_ac.dat]' skip 1 using 1:(20*log10(\$2)) with lines lw 2 lc rgb '$colour' title '[dict get $conditions $corner], transistors'"
            lappend lines "'[dict get $modelFiles $corner]' skip 1 using 1:(20*log10(\$2)) with lines lw 1.5 dt 2 lc rgb '$colour' title 'model, $corner'"
        }
        set modelNetlists [netlists_of model]
        plot model "$frequencyAxis
    set title \"Verilog-A model against the transistors at code 6 ($modelLabel)\\n$modelNetlists\"
    set yrange \[50:110\]
    set ylabel \"|Zt| (dBohm)\"
    set key bottom left
    plot [join $lines ", \\\n     "]"
        lappend notes model.png "Transimpedance of the Verilog-A model (dashed) and of the macro (solid) at code 6 at tt, slow and fast" \
            $modelNetlists "`macro_ac.dat` and `model_ac.dat` of the model bench, [dated model tt]"
    }

    # Plot the input-referred noise
    set lines {}
    foreach corner $corners {
        lappend lines "'[data trim $corner noise_spectrum.dat]' skip 1 using 1:(\$2*1e12) with lines lw 2 lc rgb '[dict get $colours $corner]' title '[dict get $conditions $corner], code [dict get $codes $corner]'"
    }
    lappend lines "3 with lines dt 2 lw 1.5 lc rgb '#555555' title 'limit at f0, 3 pA/rtHz'"
    plot noise "$frequencyAxis
    set logscale y
    set yrange \[1:100\]
    set ytics (\"1\" 1, \"2\" 2, \"3\" 3, \"5\" 5, \"10\" 10, \"20\" 20, \"50\" 50, \"100\" 100)
    set title \"Input-referred noise current, source resistor included, trim bench ($origin, [dated trim tt])\\n$trimNetlists\"
    set ylabel \"Noise (pA/rtHz)\"
    set key top center
    plot [join $lines ", \\\n     "]"
    lappend notes noise.png "Input-referred noise current in pA/rtHz from 100 kHz to 10 MHz at tt, slow and fast, source resistor included" \
        $trimNetlists "`noise_spectrum.dat` of the trim bench, [dated trim tt]"

    # Plot f0 against the trim code
    set lines {}
    foreach corner $corners {
        lappend lines "'[dict get $searches $corner]' using 1:2 with linespoints lw 2 pt 7 ps 1.2 lc rgb '[dict get $colours $corner]' title '[dict get $searched $corner]'"
    }
    lappend lines "0.92 with lines dt 2 lc rgb '#555555' title 'limits 0.92 and 1.08 MHz'" "1.08 with lines dt 2 lc rgb '#555555' notitle" \
        "1.0 with lines dt 3 lc rgb '#555555' title 'target 1.00 MHz'"
    plot trim_codes "set xrange \[-0.5:15.5\]
    set xtics 0,1,15
    set yrange \[0.6:1.4\]
    set xlabel \"Trim code\"
    set ylabel \"f0 (MHz)\"
    set title \"f0 at the codes that the trim search ran, 1.2 V and 27 C, trim bench ($origin, [dated trim tt])\\n$trimNetlists\"
    set key top left
    plot [join $lines ", \\\n     "]"
    lappend notes trim_codes.png "Centre frequency of each code that the trim search ran at 1.2 V and 27 C on the tt, ss and ff processes, each with its corner's passives" \
        $trimNetlists "`search*.dat` of the trim bench, f0 by the bench's own band-pass fit, [dated trim tt]"

    # Plot each wake, with the printed wake-up time marked
    foreach {transient name heading what} {
        wake wake "Wake after 100 us asleep" "after 100 us asleep"
        wake_cold wake_long_sleep "Wake after a sleep of any length" "after a sleep of any length, from the settled operating point with PD high"
    } {
        set lines {}
        set marks {}
        foreach corner $corners {
            set colour [dict get $colours $corner]
            set settle [dict get $wakeFigures $transient $corner]
            lappend lines "'[dict get $wakeTables $transient $corner]' using 1:2 with lines lw 1 lc rgb '$colour' title '[dict get $conditions $corner], [format %.1f $settle] us'"
            lappend marks "set arrow from $settle, graph 0 to $settle, graph 1 nohead dt 2 lc rgb '$colour'"
        }
        plot $name "set xrange \[-1:12\]
    set yrange \[-40:40\]
    set xlabel \"Time after PD falls (us)\"
    set ylabel \"OUT less its settled mean (mV)\"
    set key bottom right opaque title \"wake-up time (dashed)\"
    [join $marks \n]
    set title \"$heading, wake bench ($origin, [dated wake tt])\\n100 nA tone at f0, $wakeNetlists\"
    plot [join $lines ", \\\n     "]"
        lappend notes $name.png "OUT less its settled mean when PD falls $what, with a 100 nA tone at f0, at tt, slow and fast, with the printed wake-up time marked" \
            $wakeNetlists "`$transient.dat` of the wake bench, [dated wake tt]"
    }

    # List the drawn cells' pictures
    foreach script [lsort [glob -directory layout buglif_*.tcl]] {
        set cell [file rootname [file tail $script]]
        if {![file isfile [file join doc $cell.png]]} {
            error "plots: no doc/$cell.png; layout/plot.py draws it from build/layout/$cell.gds"
        }
        lappend notes $cell.png "Drawing of $cell in the kit's layer colours, without labels" "drawn layout" "`build/layout/$cell.gds` from `make layout`, drawn by `layout/plot.py`"
    }

    # Write the note on the plots
    set path [file join doc plots.md]
    set handle [open $path w]
    puts $handle "# Plots\n"
    puts $handle "Generated by `make plots` (`tclsh tcl/plots.tcl $run [expr {$model eq "run" || $model eq "none" ? $model : "FOLDER"}]` and `layout/plot.py`) on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]. Do not edit by hand.\n"
    puts $handle "The curves come from the data that the trim and wake benches write with wrdata in their run folders under `$run`, a $origin. To make them again, run `[command]` and then `make plots RUN=$run[expr {$model eq "run" ? "" : " MODEL=[expr {$model eq "none" ? "none" : "FOLDER"}]"}]`. Slow is ss at 1.08 V and -40 C with wcs rppd and cap_cmim, fast is ff at 1.32 V and 85 C with bcs ones, and the code is searched at 1.2 V and 27 C on each process and held at the corner.\n"
    if {$model eq "none"} {
        puts $handle "There is no model plot, because the model bench's data was left out (`MODEL=none`).\n"
    }
    puts $handle "| Picture | Shows | Netlists | Data |\n|---|---|---|---|"
    foreach {png shows netlists from} $notes {
        puts $handle "| `$png` | $shows | [string toupper [string index $netlists 0]][string range $netlists 1 end] | $from |"
    }
    close $handle
    puts "plots: wrote doc/plots.md"
} on error {message} {
    puts stderr $message
    exit 1
}
