# Trim search and small-signal response

set here [file dirname [info script]]
source [file join $here .. tcl run.tcl]
source [file join $here .. tcl measure.tcl]
source [file join $here response.tcl]

# "held": the code is the one that the search gives on the corner's process without mismatch, and each
# mismatch sample keeps it, as a part trimmed per process corner does; otherwise each sample is searched
set held [expr {[lindex $argv 0] eq "held"}]
if {[llength $argv] > 1 || ([llength $argv] == 1 && !$held)} {
    error "trim: usage: tclsh bench/trim.tcl ?held?"
}

# Search the code at 1.2 V and 27 C on this corner's process
set search [run::header 1.2 27]
if {$held} {
    # Without mismatch the seed and the sample's title line change nothing, so they leave the deck
    set search [regsub -all -line {^(\.lib \S+ \S+)_mismatch$} $search {\1}]
    set search [regsub -all -line {^\*.*$} $search {}]
    set search [regsub -all -line {^(\.option.*) seed=\S+} $search {\1}]
}

# Search the code and say after how many runs
proc search {header} {
    set found [measure::search_code [list response::f0 $header] 1.0e6]
    puts "trim: code [dict get $found code] after [dict get $found calls] runs"
    return [dict get $found code]
}

# Held, the code is one for all samples of a corner. Each sample that finds no earlier result searches it and
# leaves it in the folder of its bench runs, under a key of everything the search reads, so later samples of
# the same run read it there instead of searching again. The node voltages of the search's last operating
# point go with it, as the starting guess that a searching sample has.
proc held_code {search} {
    global here
    set inputs $search
    foreach path [list [run::setting netlist] [file join $here .. spice buglif.spice] [file join $here trim.tcl] \
            [file join $here response.tcl] [file join $here .. tcl measure.tcl] [file join $here .. tcl run.tcl]] {
        set handle [open $path]
        append inputs [read $handle]
        close $handle
    }
    set key [lindex [exec sha1sum << $inputs] 0]
    set memo [file join [file dirname [run::setting dir]] held_code_$key.txt]
    if {[file readable $memo]} {
        set handle [open $memo]
        lassign [split [string trim [read $handle]] \n] code guess
        close $handle
        if {![string is integer -strict $code] || $code < 0 || $code > 15 || [llength $guess] < 40} {
            error "trim: $memo holds no code and starting guess"
        }
        set response::guess $guess
        puts "trim: code $code as searched by an earlier sample of this run ($memo)"
        return $code
    }
    set code [search $search]
    set part $memo.[pid]
    set handle [open $part w]
    puts $handle $code
    puts $handle $response::guess
    close $handle
    file rename -force $part $memo
    return $code
}

set code [expr {$held ? [held_code $search] : [search $search]}]

# Measure at the corner's own supply and temperature. With the code held, Q and f0 are the figures of
# the sample, and noise and current have their own rows. The sample's operating point is then first found
# at 1.2 V and 27 C at its code and carried to the corner by a temperature sweep, since Newton failed the
# direct step from 27 C to -40 C in 12 of 60 samples at slow.
set corner [run::header]
if {$held} {
    if {[run::header 1.2 27] ne $corner} {
        response::sweep $code [run::header 1.2 27] start
        response::ramp $code $corner response
    }
    set result [response::sweep $code $corner response]
} else {
    set result [response::measure $code $corner]
}
puts "code = $code"
puts [format "f0_mhz = %.5f" [expr {[dict get $result f0] / 1e6}]]
puts [format "q = %.4f" [dict get $result q]]
puts [format "peak_dbohm = %.3f" [expr {20 * log10([dict get $result peak])}]]
puts [format "op_reltol = %g" [dict get $result reltol]]
if {$held} {
    exit 0
}
puts [format "noise_pa = %.4f" [expr {[dict get $result noise] * 1e12}]]

# Read the supply current from the operating point of that response run
set log [file join [run::setting dir] response.log]
set handle [open $log]
set text [read $handle]
close $handle
if {![regexp -line {^vsupply#branch\s*=\s*(\S+)$} $text -> branch] || ![string is double -strict $branch]} {
    error "trim: $log prints no supply current at code $code"
}
puts [format "idd_nominal_ua = %.4f" [expr {-$branch * 1e6}]]

# Sweep the noise spectrum for the plots, which read the runs without mismatch alone
if {[regexp -line {^\.lib \S+ \S+_mismatch$} [run::header]]} {
    puts "trim: mismatch sample, no noise spectrum"
} else {
    response::noise_spectrum $code [run::header]
}
