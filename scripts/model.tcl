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
set bias_ib2 1e-9
set bias_ib4 15e-9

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
set analog [netlist::read_file [file join $root spice la_analog.spice]]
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

# fixtures of the analog blocks, static and with a restart pulse at 20 us
set fixture [netlist::read_file [file join $root benches fixture_analog.spice]]
if {![regsub -line {^\.include .*la_analog\.spice\s*$} $fixture {} fixture]
        || ![regsub -line {^(Xdut .*) la_analog\s*$} $fixture "\\1 [join $probes] la_analog_probed" fixture]} {
    error "benches/fixture_analog.spice has no la_analog include or Xdut line"
}
write_file [file join $run fixture.spice] "$analog\n$fixture\n"
set pulse $fixture
if {![regsub -line {^Vrestart restart 0 .*$} $pulse \
        "Vrestart restart 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)" pulse]
        || ![regsub -line {^Vrestartb restart_b 0 .*$} $pulse \
        "Vrestartb restart_b 0 pwl(0 0 20u 0 20.01u {vdd})" pulse]} {
    error "benches/fixture_analog.spice has no restart sources"
}
write_file [file join $run fixture_settle.spice] "$analog\n$pulse\n"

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

# input loop settling after restart
run_deck settle [deck_text settle]
set taus {}
foreach level {3n 30n 300n} {
    set rows [measure::read_table [file join $run settle_$level.dat] 2]
    set tau [fit::time_constant [column $rows 0] [column $rows 1] 20e-6]
    lappend taus $tau
    puts [format "input loop at %s: time constant %.3g us" $level [expr {$tau * 1e6}]]
}

# reset release of la_pwr
set log [run_deck pwr_wake [deck_text ../blocks/pwr_wake]]
if {![regexp -line {^reset_delay_us\s*=\s*(\S+)} $log -> reset_delay]} {
    error "pwr_wake.log has no reset_delay_us"
}

# parameters for the model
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
    Tau3nUs [expr {[lindex $taus 0] * 1e6}] \
    Tau30nUs [expr {[lindex $taus 1] * 1e6}] \
    Tau300nUs [expr {[lindex $taus 2] * 1e6}] \
    ResetUs $reset_delay \
    ReleaseUs [expr {$release * 1e6}]]
write_file [file join $run params.svh] "// model parameters at $corner, written by scripts/model.tcl\n[fit::parameter_list $parameters]\n"
dict for {name value} $parameters {
    puts "param_[string tolower [regsub -all {([a-z0-9])([A-Z])} $name {\1_\2}]] = [format %.6g $value]"
}

# transistor transfer of la_analog, as the transfer bench runs it
set fixture [netlist::read_file [file join $root benches fixture_analog.spice]]
regsub -line {^\.include .*la_analog\.spice\s*$} $fixture {} fixture
set transfer [deck_text ../transfer]
regsub -line {^\.include fixture_analog\.spice\s*$} $transfer "[netlist::read_file [file join $root spice la_analog.spice]]\n$fixture" transfer
run_deck transistors $transfer
set rows [measure::read_table [file join $run transfer.dat] 3]
set inputs [column $rows 1]
set transistors [column $rows 2]

# run the model in Icarus over a list of inputs
proc run_model {name inputs} {
    global root run env
    write_file [file join $run $name.in] "[join $inputs \n]\n"
    set image [file join $run model.vvp]
    if {![file exists $image]} {
        puts "compiling the model"
        exec iverilog -g2012 -I $run -o $image [file join $root model logamp.sv] \
            [file join $root rtl wake_seq.sv] [file join $root model transfer_tb.sv] 2>@1
    }
    puts "running the model over [llength $inputs] inputs"
    set output [exec vvp -n $image +inputs=[file join $run $name.in] \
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
