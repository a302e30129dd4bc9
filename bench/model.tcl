# Verilog-A model against the transistors

set here [file dirname [info script]]
source [file join $here .. tcl run.tcl]
source [file join $here .. tcl measure.tcl]
source [file join $here .. tcl model.tcl]
source [file join $here response.tcl]

set code 6
set header [run::header]
set folder [run::setting dir]
set supply [run::supply $header]
set frequency 1.0e6
set omega [expr {2.0 * $model::pi * $frequency}]
set testbench [run::testbench $code]

# Read one element of the testbench's source and load, which the model's deck repeats
proc element {testbench name nodes} {
    if {![regexp -line "^$name $nodes (\\S+)\$" $testbench -> value]} {
        error "model: the testbench holds no line \"$name $nodes VALUE\""
    }
    if {![regexp -nocase {^([0-9.eE+-]+)(f|p|n|u|m|k|meg)?$} $value -> number scale]} {
        error "model: $name has the value $value, which is no number"
    }
    set number [measure::number $number "model: $name"]
    if {$scale ne ""} {
        set number [expr {$number * [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} [string tolower $scale]]}]
    }
    return $number
}
set source [dict create \
    r [element $testbench rsource "iin block"] \
    block [element $testbench cblock "block 0"] \
    c [element $testbench csource "iin 0"] \
    load [element $testbench cload "out 0"]]

# Return the lines of a cell's cap_cmim instances between each pair of nets, by name
proc capacitors {netlist cell pairs} {
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    if {![regexp -nocase "\\n\\.subckt $cell \[^\\n\]*\\n(.*?)\\n\\.ends" "\n$text" -> body]} {
        error "model: the netlist $netlist holds no .subckt $cell"
    }
    set found {}
    foreach line [split [string map {"\n+" " "} $body] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 4 || ![string equal -nocase [lindex $fields 3] cap_cmim]} continue
        set ends [lsort [string tolower [lrange $fields 1 2]]]
        foreach {name pair} $pairs {
            if {$ends eq [lsort [string tolower $pair]]} {
                dict lappend found $name [lrange $fields 3 end]
            }
        }
    }
    foreach {name pair} $pairs {
        if {![dict exists $found $name]} {
            error "model: $cell in $netlist holds no cap_cmim between [join $pair " and "]"
        }
    }
    return $found
}

# Return a deck around the compiled model with the testbench's supply, source and load
proc model_deck {osdi parameters supply source lines} {
    set values [join [lmap {name value} $parameters {format "%s=%.8g" $name $value}] " "]
    return ".control
pre_osdi $osdi
.endc
.model buglif_model buglif $values
.param vdd=$supply
vsupply vdd 0 {vdd}
nmacro vdd 0 iin out pd buglif_model
rsource iin block [dict get $source r]
cblock block 0 [dict get $source block]
csource iin 0 [dict get $source c]
cload out 0 [dict get $source load]
[join $lines \n]"
}

# Write an AC curve for the datasheet: frequency in Hz, |Zt| in ohm
proc write_curve {table column path} {
    set handle [open $path w]
    puts $handle "frequency_hz zt_ohm"
    foreach f [measure::column $table frequency] m [measure::column $table $column] {
        puts $handle [format "%.6e %.6e" $f $m]
    }
    close $handle
}

# Return the transient of a wake with a tone at FREQ: active from the start, PD high from 2 us to 102 us
proc wake_run {name text freq} {
    set data [file join [run::setting dir] $name.dat]
    file delete $data
    set step [expr {1.0 / $freq / 50.0}]
    set log [run::ngspice $name "$text
itone 0 iin dc 0 sin(0 100n $freq)
vpd pd_drive 0 pulse(0 {vdd} 2u 1n 1n 100u 1)
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran $step 160u 0 $step
wrdata $data v(out)
.endc"]
    if {[string match "*Transient op finished*" $log]} {
        error "model: the operating point of $name converged only by ngspice's transient fallback"
    }
    set table [measure::read $data]
    return [list [measure::column $table time] [measure::column $table v(out)]]
}

# Return the settling time of a wake transient towards the tone's settled amplitude FINAL, the time constants
# that it gives, and the output's level before PD rises. FINAL comes from the AC response at the tone's frequency,
# the operating point with the wake window closed, since the run ends while the window is still open.
proc wake_figures {times output freq final} {
    set period [expr {1.0 / $freq}]
    set settle [measure::settle_time $times $output $freq 102.002e-6 $final 1.0]
    set level [measure::mean $times $output [expr {2.0e-6 - $period}] 2.0e-6]
    return [dict create settle $settle rise [model::wake_tau [expr {$settle + $period / 4.0}] 1.0] \
        fall [model::fall_tau $times $output 2.0005e-6 $level] level $level]
}

# Run the macro at code 6, the response that the model is judged against
puts "model: macro response at code $code"
set macro [response::sweep $code $header macro]
set table [measure::read [file join $folder macro.dat]]
write_curve $table mag(v(out)) [file join $folder macro_ac.dat]

# Measure the core's admittances at its operating point, with a test current into each node in turn
puts "model: core admittances at [expr {$frequency / 1e6}] MHz"
set probes [dict create n1 xdut.n1 n2 xdut.n2 n4 xdut.n4 iin iin x xdut.x n3 xdut.xcore.n3]
set sources {}
set runs {}
foreach node $model::nodes {
    lappend sources "itest_$node 0 [dict get $probes $node] dc 0 ac 0"
    append runs "alter itest_$node acmag=1\nac lin 1 $frequency $frequency\n"
    foreach probe $model::nodes {
        set vector "z_${probe}_$node"
        append runs "let ${vector}_re = real(v([dict get $probes $probe]))\nlet ${vector}_im = imag(v([dict get $probes $probe]))\nprint ${vector}_re ${vector}_im\n"
    }
    append runs "alter itest_$node acmag=0\n"
}
set text "$header\n[run::cells]\n[string map [list [run::nodeset] [response::nodeset]] $testbench]
vpd pd_drive 0 0
[join $sources \n]
.options sparse
.control
op
print all
print [join [lmap node $model::nodes {string cat "v([dict get $probes $node])"}] " "]
${runs}.endc"
set log [run::ngspice core $text]
response::remember $log core
set impedance {}
foreach probe $model::nodes {
    set row {}
    foreach node $model::nodes {
        set entry {}
        foreach part {re im} {
            if {![regexp -line "^z_${probe}_${node}_$part = (\\S+)\$" $log -> value]} {
                error "model: the core run printed no z_${probe}_${node}_$part"
            }
            lappend entry [measure::number $value "model: z_${probe}_${node}_$part"]
        }
        lappend row $entry
    }
    lappend impedance $row
}
set admittance [model::invert $impedance]

# Measure C1 and C2 as the netlist holds them, at the corner
puts "model: capacitors C1 and C2"
set lines {}
dict for {name instances} [capacitors [run::setting netlist] buglif_core {c1 {N4 VSS} c2 {n2 n1}}] {
    lappend lines "v$name t$name 0 dc 0 ac 1"
    set count 0
    foreach instance $instances {
        lappend lines "x${name}_$count t$name 0 $instance"
        incr count
    }
    puts "model: $name is $count cap_cmim instance[expr {$count == 1 ? "" : "s"}] of the netlist"
}
set log [run::ngspice capacitors "$header\n[join $lines \n]
.control
ac lin 1 $frequency $frequency
let c1 = abs(imag(i(vc1))) / $omega
let c2 = abs(imag(i(vc2))) / $omega
print c1 c2
.endc"]
foreach name {c1 c2} {
    if {![regexp -line "^$name = (\\S+)\$" $log -> value]} {
        error "model: the capacitor run printed no $name"
    }
    set capacitance($name) [measure::positive $value "model: $name"]
}

# Map the admittances onto the model, and report how closely the model's own matrix follows them
set parameters [model::core $admittance $omega $source $capacitance(c1) $capacitance(c2)]
set rebuilt [model::admittance $parameters $omega $source]
set worst 0.0
foreach row $admittance rebuiltRow $rebuilt {
    foreach entry $row rebuiltEntry $rebuiltRow {
        set worst [expr {max($worst, [model::magnitude [model::subtract $entry $rebuiltEntry]])}]
    }
}
puts [format "model: the model's admittances differ from the core's by %.4f uS at most" [expr {$worst * 1e6}]]

# Run the buffer alone at its working input level, into its load
puts "model: buffer alone"
foreach node {xdut.n4 xdut.vbp} {
    if {![dict exists $response::guess $node]} {
        error "model: the operating point gave no level of $node"
    }
}
set data [file join $folder buffer.dat]
file delete $data
set log [run::ngspice buffer "$header\n[run::cells]
vsupply vdd 0 {vdd}
xbuf vdd 0 n4 out vbp pd buglif_buf
vinput n4 0 dc [dict get $response::guess xdut.n4] ac 1
vline vbp 0 dc [dict get $response::guess xdut.vbp]
vpd pd 0 0
cload out 0 [dict get $source load]
.options sparse
.control
set wr_singlescale
set wr_vecnames
op
print v(out)
ac dec 80 10k 1g
wrdata $data mag(v(out))
.endc"]
if {![regexp -line {^v\(out\) = (\S+)$} $log -> level]} {
    error "model: the buffer run printed no output level"
}
set table [measure::read $data]
set buffer [model::buffer [measure::column $table frequency] [measure::column $table mag(v(out))]]
dict set parameters ab [dict get $buffer ab]
dict set parameters wb [expr {2.0 * $model::pi * [dict get $buffer fb]}]
dict set parameters v_out [measure::number $level "model: buffer output level"]

# Compile the model
set osdi [file join $folder buglif.osdi]
file delete $osdi
puts "model: openvaf va/buglif.va"
if {[catch {exec openvaf [file normalize [file join $here .. va buglif.va]] -o $osdi 2>@1} message]} {
    error "model: openvaf failed: $message"
}
if {![file exists $osdi]} {
    error "model: openvaf wrote no $osdi"
}

# Run the model at code 6
puts "model: model response"
set data [file join $folder model.dat]
file delete $data
run::ngspice model_response "[model_deck $osdi $parameters $supply $source {{vpd pd 0 0} {iac 0 iin dc 0 ac 1}}]
.control
set wr_singlescale
set wr_vecnames
op
ac dec 80 100k 10meg
wrdata $data mag(v(out))
.endc"
set table [measure::read $data]
set response [measure::bandpass [measure::column $table frequency] [measure::column $table mag(v(out))]]
write_curve $table mag(v(out)) [file join $folder model_ac.dat]

# Compare the two curves point by point over the sweep
set macroTable [measure::read [file join $folder macro.dat]]
set modelFreqs [measure::column $table frequency]
set macroFreqs [measure::column $macroTable frequency]
if {[llength $modelFreqs] != [llength $macroFreqs]} {
    error "model: the sweeps of the model and the macro have [llength $modelFreqs] and [llength $macroFreqs] points"
}
set curveGap 0.0
foreach modelFreq $modelFreqs macroFreq $macroFreqs modelPoint [measure::column $table mag(v(out))] macroPoint [measure::column $macroTable mag(v(out))] {
    if {abs($modelFreq - $macroFreq) > 1e-6 * $macroFreq} {
        error "model: the sweeps of the model and the macro differ at $macroFreq Hz"
    }
    set curveGap [expr {max($curveGap, abs(20.0 * log10($modelPoint / $macroPoint)))}]
}
set f0 [dict get $response f0]
puts [format "model: f0 %.4f MHz q %.3f" [expr {$f0 / 1e6}] [dict get $response q]]

# Wake the macro at code 6 with a tone at the model's f0, as in the wake bench. The envelope settles from
# above, as the DC error rings down, which a first-order state cannot follow: tau_wake is the time constant
# that comes within 1 dB of the tone when the macro does, and tau_off that of the output's fall after PD rises.
# The settling time steps by half a period, so the crossing is taken a quarter period after it.
puts "model: wake of the macro"
lassign [wake_run wake "$header\n[run::cells]\n[string map [list [run::nodeset] [response::nodeset]] $testbench]" $f0] times output
set macroWake [wake_figures $times $output $f0 [expr {100e-9 * [measure::interpolate $macroFreqs [measure::column $macroTable mag(v(out))] $f0]}]]
dict set parameters tau_wake [dict get $macroWake rise]
dict set parameters tau_off [dict get $macroWake fall]

# Wake the model with the same tone
puts "model: wake of the model"
lassign [wake_run model_wake [model_deck $osdi $parameters $supply $source {{rpd pd_drive pd 1k}}] $f0] times output
set modelWake [wake_figures $times $output $f0 [expr {100e-9 * [dict get $response peak]}]]

# Print the figures
set peakModel [expr {20 * log10([dict get $response peak])}]
set peakMacro [expr {20 * log10([dict get $macro peak])}]
puts [format "gap_db = %.4f" [expr {abs($peakModel - $peakMacro)}]]
puts [format "f0_model_mhz = %.5f" [expr {$f0 / 1e6}]]
puts [format "q_model = %.4f" [dict get $response q]]
puts [format "peak_model_dbohm = %.3f" $peakModel]
puts [format "f0_macro_mhz = %.5f" [expr {[dict get $macro f0] / 1e6}]]
puts [format "q_macro = %.4f" [dict get $macro q]]
puts [format "peak_macro_dbohm = %.3f" $peakMacro]
puts [format "f0_gap_pct = %.3f" [expr {100.0 * ($f0 / [dict get $macro f0] - 1.0)}]]
puts [format "q_gap_pct = %.3f" [expr {100.0 * ([dict get $response q] / [dict get $macro q] - 1.0)}]]
puts [format "curve_gap_db = %.4f" $curveGap]
puts [format "alpha = %.4f" [expr {[dict get $parameters gm_cg] / ([dict get $parameters gm_cg] + 1.0 / [dict get $source r])}]]
dict for {name value} $parameters {
    switch -glob $name {
        g* { puts [format "%s_us = %.5g" $name [expr {$value * 1e6}]] }
        c* { puts [format "%s_ff = %.5g" $name [expr {$value * 1e15}]] }
    }
}
puts [format "ab = %.5f" [dict get $parameters ab]]
puts [format "fb_mhz = %.4f" [expr {[dict get $buffer fb] / 1e6}]]
puts [format "v_out_v = %.4f" [dict get $parameters v_out]]
puts [format "tau_wake_us = %.4f" [expr {[dict get $parameters tau_wake] * 1e6}]]
puts [format "tau_off_ns = %.4f" [expr {[dict get $parameters tau_off] * 1e9}]]
puts [format "wake_macro_us = %.4f" [expr {[dict get $macroWake settle] * 1e6}]]
puts [format "wake_model_us = %.4f" [expr {[dict get $modelWake settle] * 1e6}]]
