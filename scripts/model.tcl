# Real-number model from block benches, and its comparison with the transistors

set here [file dirname [file normalize [info script]]]
source [file join $here netlist.tcl]
source [file join $here measure.tcl]
source [file join $here .. model fit.tcl]

netlist::require_signoff_env
set root [pwd]
set run $env(SIGNOFF_DIR)
set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "unknown"}]
set full_scale 123.4e-9
set band 2.47e-9
set bias_ib2 1e-9
set bias_ib4 15e-9
set levels {3n 3e-9 30n 3e-8 300n 3e-7}
set wake_length 250e-6

proc figure {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Run one deck in the run folder with the sign-off models and cells ahead of its body
proc run_deck {name body} {
    global env run
    set lines [split $body \n]
    set deck "[lindex $lines 0]\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
    append deck [join [lrange $lines 1 end] \n]
    write_file [file join $run $name.sp] $deck
    puts "running $name.sp"
    set previous [pwd]
    cd $run
    set failed [catch {exec ngspice -b $name.sp > $name.log 2>@1}]
    cd $previous
    set log [netlist::read_file [file join $run $name.log]]
    if {$failed || [regexp -line {^\s*Error|simulation\(s\) aborted|no such vector|doAnalyses: } $log]} {
        error "ngspice failed on $name.sp, see [file join $run $name.log]"
    }
    return $log
}

proc column {rows index} {
    set values {}
    foreach row $rows { lappend values [lindex $row $index] }
    return $values
}

# probe the wires between the blocks of la_analog
set plain [netlist::read_file [file join $root spice la_analog.spice]]
set analog $plain
set cells [netlist::read_file $env(SIGNOFF_NETLIST)]
set probes {}
foreach {instance port} {Xmuldiv ix Xmuldiv iref Xbias ib4m Xout im} {
    set suffix [expr {$instance eq "Xmuldiv" ? "_m" : ($instance eq "Xbias" ? "_b" : "_o")}]
    set pin [netlist::port_pin $analog $instance $cells $port]
    lassign [netlist::rename_pin $analog $instance $pin $suffix] analog node
    lappend probes $node $node$suffix
}
regsub {\.subckt la_analog } $analog {.subckt la_analog_probed } analog
regsub {\.ends la_analog} $analog {.ends la_analog_probed} analog
set analog [netlist::add_ports $analog la_analog_probed $probes]

# fixture of the analog blocks, probed and static
set fixture [netlist::read_file [file join $root benches fixture_analog.spice]]
if {![regsub -line {^\.include .*la_analog\.spice\s*$} $fixture {} fixture]} {
    error "benches/fixture_analog.spice has no la_analog include"
}
set probed $fixture
if {![regsub -line {^(Xdut .*) la_analog\s*$} $probed "\\1 [join $probes] la_analog_probed" probed]} {
    error "benches/fixture_analog.spice has no Xdut line"
}
write_file [file join $run fixture.spice] "$analog\n$probed\n"

proc deck_text {name} {
    netlist::read_file [file join $::root benches model $name.sp]
}

# stages and bias copies in place
run_deck chain [deck_text chain]
set rows [measure::read_table [file join $run chain.dat] 8]
set chain {}
foreach row $rows { lappend chain [lrange $row 1 end] }
set main [fit::rows_at $chain {3e-9 3e-8 3e-7}]
set reference 0.0
set copy 0.0
foreach row [fit::rows_at $chain {3e-9 9.48683e-9 3e-8 9.48683e-8 3e-7}] {
    set reference [expr {$reference + [lindex $row 2] / 5.0}]
    set copy [expr {$copy + [lindex $row 3] / 5.0 / $bias_ib4}]
}
set stage [fit::stage [column $main 0] [column $main 1] $reference $bias_ib2]
set ix_max 0.0
foreach row $chain { set ix_max [expr {max($ix_max, [lindex $row 1])}] }
puts [format "stage fit: %.4g nA per e-fold, offset %.3g nA, Iref %.4g nA, Ib4 copy %.4f" \
    [expr {[dict get $stage slope] * 1e9}] [expr {[dict get $stage offset] * 1e9}] \
    [expr {$reference * 1e9}] $copy]

# multiplier-divider over a grid around the corner's own Iref
write_file [file join $run grid.spice] ".csparam iref_center=$reference\n"
set log [run_deck muldiv [deck_text muldiv]]
lassign [fit::grid $log 18] ixs irefs outputs
set multiplier [fit::multiplier $ixs $irefs $outputs $bias_ib4]
puts [format "multiplier fit: gain %.4f, exponent %.4f" \
    [dict get $multiplier gain] [dict get $multiplier exponent]]

# output mirror and its release after restart
run_deck out [deck_text out]
set rows [measure::read_table [file join $run mirror.dat] 2]
set mirror [fit::mirror [column $rows 0] [column $rows 1] 15e-9 135e-9]
lassign [fit::mirror_top [column $rows 0] [column $rows 1] $mirror] out_max clipped
set rows [measure::read_table [file join $run release.dat] 2]
set release [fit::rise_time [column $rows 0] [column $rows 1] 10e-6 [expr {0.5 * $mirror * 30e-9}]]
puts [format "mirror fit: ratio %.4f, top %.4g nA%s, released %.3g us after restart" $mirror \
    [expr {$out_max * 1e9}] [expr {$clipped ? "" : " (no clip in the sweep)"}] [expr {$release * 1e6}]]

# reset release of la_pwr
set log [run_deck pwr_wake [deck_text ../blocks/pwr_wake]]
if {![regexp -line {^reset_delay_us\s*=\s*(\S+)} $log -> reset_delay]} {
    error "pwr_wake.log has no reset_delay_us"
}

# transistor transfer of la_analog, as the transfer bench runs it
set transfer [deck_text ../transfer]
regsub -line {^\.include fixture_analog\.spice\s*$} $transfer "$plain\n$fixture" transfer
run_deck transistors $transfer
set rows [measure::read_table [file join $run transfer.dat] 3]
set inputs [column $rows 1]
set transistors [column $rows 2]
set transfer_points {}
foreach input $inputs output $transistors {
    lappend transfer_points [list $input $output]
}

# parameters of the transfer and the delays
set parameters [dict create \
    IrefNa [expr {$reference * 1e9}] \
    SlopeRatio [dict get $stage ratio] \
    OffsetNa [expr {[dict get $stage offset] * 1e9}] \
    IxMaxNa [expr {$ix_max * 1e9}] \
    BiasCopy $copy \
    MulGain [dict get $multiplier gain] \
    MulExponent [dict get $multiplier exponent] \
    Mirror $mirror \
    OutMaxNa [expr {$out_max * 1e9}] \
    ResetUs $reset_delay \
    ReleaseUs [expr {$release * 1e6}]]

proc write_parameters {parameters} {
    global run corner
    write_file [file join $run params.svh] \
        "// model parameters at $corner, written by scripts/model.tcl\n[fit::parameter_list $parameters]\n"
}

proc compile_model {} {
    global root run
    puts "compiling the model"
    exec iverilog -g2012 -I $run -o [file join $run model.vvp] [file join $root model logamp.sv] \
        [file join $root rtl wake_seq.sv] [file join $root model transfer_tb.sv] 2>@1
}

# Wake the model at one input, EN rising 10 us into the run as model/transfer_tb.sv has it;
# returns a dict of time, iout, en and restart_fall
proc model_wake {name level} {
    global run env wake_length
    set path [file join $run $name.dat]
    puts "waking the model at $level A"
    exec vvp -n [file join $run model.vvp] +wave=$path +level=$level \
        +stop_us=[expr {10.0 + $wake_length * 1e6}] +vdd=$env(SIGNOFF_VDD) 2>@1
    lassign [fit::wake_table $path 4] times iout restart en
    set en [measure::crossing $times $en 0.5 rise]
    set fall [measure::crossing $times $restart 0.5 fall]
    if {$en eq "" || $fall eq ""} {
        error "EN never rises or restart never falls in the model's wake-up at $level A"
    }
    return [dict create time $times iout $iout en $en restart_fall $fall]
}

# The model's own EN and restart edges come from its sequencer. They are snapped to 0.1 us,
# since the model's samples lie 50 ns off its steps.
write_parameters $parameters
compile_model
set edges [model_wake model_edges 3e-9]
set en_rise [expr {round([dict get $edges en] * 1e7) * 1e-7}]
set restart_fall [expr {round([dict get $edges restart_fall] * 1e7) * 1e-7}]
puts [format "model: EN rises at %.2f us and restart falls %.2f us later" \
    [expr {$en_rise * 1e6}] [expr {($restart_fall - $en_rise) * 1e6}]]

# la_analog through the same EN and restart, with 10 ns edges
set driven $fixture
foreach {source line} {
    Ven "Ven en 0 pwl(0 0 {en_rise} 0 {en_rise + 10n} {vdd})"
    Venb "Venb en_b 0 pwl(0 {vdd} {en_rise} {vdd} {en_rise + 10n} 0)"
    Vrestart "Vrestart restart 0 pwl(0 {vdd} {restart_fall} {vdd} {restart_fall + 10n} 0)"
    Vrestartb "Vrestartb restart_b 0 pwl(0 0 {restart_fall} 0 {restart_fall + 10n} {vdd})"
} {
    if {![regsub -line "^$source \\S+ 0 .*\$" $driven $line driven]} {
        error "benches/fixture_analog.spice has no $source source"
    }
}
append driven [format ".param en_rise=%.6g restart_fall=%.6g\n" $en_rise $restart_fall]
append driven [format ".csparam en_rise=%.6g restart_fall=%.6g wake_stop=%.6g\n" \
    $en_rise $restart_fall [expr {$en_rise + $wake_length}]]
write_file [file join $run fixture_wake.spice] "$plain\n$driven"
run_deck wake [deck_text wake]

# wake-up law at each level from IOUT after restart falls
set circuit_waves [dict create]
foreach {level input} $levels {
    lassign [fit::wake_table [file join $run wake_$level.dat] 3] times values en
    set en [measure::crossing $times $en [expr {$env(SIGNOFF_VDD) / 2.0}] rise]
    if {$en eq ""} {
        error "EN never rises in wake_$level.dat"
    }
    set final [lindex [fit::rows_at $transfer_points [list $input]] 0 1]
    set shifted {}
    foreach time $times {
        lappend shifted [expr {$time - $restart_fall - 5e-9}]
    }
    set law [fit::settling $shifted $values $final $release $band]
    puts [format "wake-up at %s: bump %.3f of %.1f us, recovery %.1f us after restart with\
rise %.2f us, spike %.3f of %.1f us, tail %.3f of %.1f us (trimmed by %.3f), settled %.1f us after restart" \
        $level [dict get $law bump] [expr {[dict get $law bump_tau] * 1e6}] \
        [expr {[dict get $law delay] * 1e6}] [expr {[dict get $law rise] * 1e6}] \
        [dict get $law spike] [expr {[dict get $law spike_tau] * 1e6}] [dict get $law tail] \
        [expr {[dict get $law tail_tau] * 1e6}] [dict get $law trim] [expr {[dict get $law settle] * 1e6}]]
    lassign [fit::bin_means $times $values 0.5e-6] middles means
    dict set circuit_waves $level [dict create time $times iout $values en $en final $final \
        mean_peak [tcl::mathfunc::max {*}$means]]
    dict set parameters Bump${level} [dict get $law bump]
    dict set parameters BumpTau${level}Us [expr {[dict get $law bump_tau] * 1e6}]
    dict set parameters Delay${level}Us [expr {[dict get $law delay] * 1e6}]
    dict set parameters Rise${level}Us [expr {[dict get $law rise] * 1e6}]
    dict set parameters Spike${level} [dict get $law spike]
    dict set parameters SpikeTau${level}Us [expr {[dict get $law spike_tau] * 1e6}]
    dict set parameters Tail${level} [dict get $law tail]
    dict set parameters TailTau${level}Us [expr {[dict get $law tail_tau] * 1e6}]
}

# parameters for the model
write_parameters $parameters
dict for {name value} $parameters {
    puts "param_[string tolower [regsub -all {([a-z0-9])([A-Z])} $name {\1_\2}]] = [format %.6g $value]"
}
compile_model

# run the model in Icarus over a list of inputs
proc run_model {name inputs} {
    global run env
    write_file [file join $run $name.in] "[join $inputs \n]\n"
    puts "running the model over [llength $inputs] inputs"
    set output [exec vvp -n [file join $run model.vvp] +inputs=[file join $run $name.in] \
        +outputs=[file join $run $name.out] +vdd=$env(SIGNOFF_VDD) 2>@1]
    puts $output
    set rows [measure::read_table [file join $run $name.out] 2]
    if {[llength $rows] != [llength $inputs]} {
        error "the model wrote [llength $rows] points for [llength $inputs] inputs"
    }
    return [column $rows 1]
}

set model [run_model main $inputs]
lassign [fit::agreement $inputs $model $transistors $full_scale] agreement worst_input
set handle [open [file join $run model_transfer.dat] w]
puts "model against transistors"
puts [format "%10s %10s %10s" "Iin nA" "model nA" "circuit nA"]
foreach input $inputs a $model b $transistors {
    puts $handle [format "%.6e %.6e %.6e" $input $a $b]
    puts [format "%10.3f %10.3f %10.3f" [expr {$input * 1e9}] [expr {$a * 1e9}] [expr {$b * 1e9}]]
}
close $handle
puts [format "worst difference at %.3g nA" [expr {$worst_input * 1e9}]]
figure agreement_pct $agreement

# wide range from the model alone, 300 pA to 1 uA at 5 points a decade
set wide {}
for {set step 0} {$step <= 18} {incr step} {
    lappend wide [expr {3e-10 * pow(10.0, $step / 5.0)}]
}
lappend wide 1e-6
set wide_out [run_model wide $wide]
set fit [measure::log_fit $wide $wide_out]
puts [format "model from 300 pA to 1 uA: %.4g nA a decade, worst at %.3g nA" \
    [expr {[dict get $fit slope] * 1e9}] [expr {[dict get $fit worst_input] * 1e9}]]
figure conformance_wide_db [dict get $fit conformance_db]

# the same range on the transistors, from the chain sweep
set circuit_inputs {}
set circuit_outputs {}
foreach row $chain {
    if {[lindex $row 0] >= 2.9e-10 && [lindex $row 0] <= 1.01e-6} {
        lappend circuit_inputs [lindex $row 0]
        lappend circuit_outputs [lindex $row 5]
    }
}
set circuit_fit [measure::log_fit $circuit_inputs $circuit_outputs]
set circuit_model [run_model chain $circuit_inputs]
lassign [fit::agreement $circuit_inputs $circuit_model $circuit_outputs $full_scale] wide_agreement wide_input
puts [format "circuit from 300 pA to 1 uA: %.4g nA a decade, model within %.3g%% of full scale (worst at %.3g nA)" \
    [expr {[dict get $circuit_fit slope] * 1e9}] $wide_agreement [expr {$wide_input * 1e9}]]
figure circuit_conformance_wide_db [dict get $circuit_fit conformance_db]
figure agreement_wide_pct $wide_agreement

# Settling from EN's midpoint into the band around each one's own DC output at the input, and
# the peak after restart; a run that ends outside the band reads as its length after EN
proc wake_figures {wave final} {
    set result [measure::settle_time [dict get $wave time] [dict get $wave iout] [dict get $wave en] \
        $::band final $final]
    if {![dict get $result settled]} {
        puts "output has not settled: [dict get $result reason]"
    }
    return [list [expr {[dict get $result time] * 1e6}] \
        [expr {[tcl::mathfunc::max {*}[dict get $wave iout]] * 1e9}]]
}

# wake-up of the model against la_analog, on the same EN and restart edges
set model_rows {}
foreach input $inputs value $model {
    lappend model_rows [list $input $value]
}
foreach {level input} $levels {
    set wave [model_wake model_wake_$level $input]
    set model_final [lindex [fit::rows_at $model_rows [list $input]] 0 1]
    set circuit [dict get $circuit_waves $level]
    set figures($level) [concat [wake_figures $circuit [dict get $circuit final]] \
        [wake_figures $wave $model_final] [expr {[dict get $circuit mean_peak] * 1e9}]]
}
puts "wake-up: settling from EN into +-[format %.3g [expr {$band * 1e9}]] nA of each one's DC output,\
and the peaks of IOUT (the circuit's of 0.5 us means in the last column, without the glitch at release)"
puts [format "%6s %12s %12s %12s %12s %12s" "Iin" "circuit us" "model us" "circuit nA" "model nA" "means nA"]
foreach {level input} $levels {
    lassign $figures($level) circuit_settle circuit_peak model_settle model_peak mean_peak
    puts [format "%6s %12.1f %12.1f %12.2f %12.2f %12.2f" $level $circuit_settle $model_settle \
        $circuit_peak $model_peak $mean_peak]
}
lassign $figures(3n) circuit_settle circuit_peak model_settle
figure settle_circuit_us $circuit_settle
figure settle_model_us $model_settle
figure settle_agreement_us [expr {abs($model_settle - $circuit_settle)}]
foreach level {3n 300n} {
    lassign $figures($level) circuit_settle circuit_peak model_settle model_peak mean_peak
    figure iout_peak_circuit_${level}_na $circuit_peak
    figure iout_peak_circuit_means_${level}_na $mean_peak
    figure iout_peak_model_${level}_na $model_peak
}
