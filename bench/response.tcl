# Small-signal runs of the whole macro

namespace eval response {}

# Write and run an AC sweep at one code, return the band-pass figures
proc response::sweep {code header name} {
    set folder [run::setting dir]
    set data [file join $folder $name.dat]
    file delete $data
    set text "$header\n[run::cells]\n[run::testbench $code]
vpd pd_drive 0 0
iac 0 iin dc 0 ac 1
.options sparse
.control
set wr_singlescale
set wr_vecnames
ac dec 80 100k 10meg
wrdata $data mag(v(out))
.endc"
    run::ngspice $name $text
    set table [measure::read $data]
    set figures [measure::bandpass [measure::column $table frequency] [measure::column $table mag(v(out))]]
    puts [format "response: code %d f0 %.4f MHz q %.3f" $code [expr {[dict get $figures f0] / 1e6}] [dict get $figures q]]
    return $figures
}

# Return f0 at one code, for the search
proc response::f0 {header code} {
    return [dict get [sweep $code $header search$code] f0]
}

# Measure f0, q, peak and the input-referred noise at f0
proc response::measure {code header} {
    set figures [sweep $code $header response]
    set f0 [dict get $figures f0]
    set text "$header\n[run::cells]\n[run::testbench $code]
vpd pd_drive 0 0
iac 0 iin dc 0 ac 1
.options sparse
.control
noise v(out) iac lin 1 $f0 $f0 1
setplot noise1
print inoise_spectrum
.endc"
    set log [run::ngspice noise $text]
    if {![regexp {(?m)^inoise_spectrum\s*=\s*(\S+)} $log -> noise] || ![string is double -strict $noise]} {
        error "response: the noise run printed no input-referred spectrum"
    }
    dict set figures noise $noise
    return $figures
}
