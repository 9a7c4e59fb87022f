# Model fit and comparison tests

package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
source [file join $here .. model fit.tcl]

set cases [file join $here cases]
set work [file join $here .. build tests model]
file mkdir $work

proc near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance * abs($target)}
}

# synthetic stage: ratio 1.02 against Iref = 12 nA, offset 0.5 nA
proc stage_law {inputs} {
    set currents {}
    foreach input $inputs {
        lappend currents [expr {1.02 * 12e-9 / log(2.0) * log($input / 1e-9) + 0.5e-9}]
    }
    return $currents
}

test stage-known {the stage fit returns a known slope-factor ratio and offset} -body {
    set inputs {3e-9 3e-8 3e-7}
    set result [fit::stage $inputs [stage_law $inputs] 12e-9 1e-9]
    list [near [dict get $result ratio] 1.02 1e-3] [near [dict get $result offset] 0.5e-9 1e-3]
} -result {1 1}

test stage-bias {the offset follows the intercept bias} -body {
    set inputs {3e-9 3e-8 3e-7}
    set result [fit::stage $inputs [stage_law $inputs] 12e-9 2e-9]
    near [dict get $result offset] [expr {0.5e-9 + 1.02 * 12e-9}] 1e-3
} -result 1

test stage-falling {a falling stage current is an error} -body {
    fit::stage {3e-9 3e-8 3e-7} {3e-8 2e-8 1e-8} 12e-9 1e-9
} -returnCodes error -match glob -result {*does not rise*}

test stage-bad-input {a zero input is an error} -body {
    fit::stage {0 3e-8 3e-7} {1e-9 2e-8 4e-8} 12e-9 1e-9
} -returnCodes error -match glob -result {*must be positive*}

# synthetic multiplier: gain 0.97, exponent 1.03
proc multiplier_grid {gain exponent} {
    set ixs {}
    set irefs {}
    set outputs {}
    foreach iref {10e-9 12.5e-9 15e-9} {
        foreach ix {15e-9 40e-9 105e-9 140e-9} {
            lappend ixs $ix
            lappend irefs $iref
            lappend outputs [expr {$gain * 15e-9 * pow($ix / $iref, $exponent)}]
        }
    }
    return [list $ixs $irefs $outputs]
}

test multiplier-known {the multiplier fit returns a known gain and exponent} -body {
    lassign [multiplier_grid 0.97 1.03] ixs irefs outputs
    set result [fit::multiplier $ixs $irefs $outputs 15e-9]
    list [near [dict get $result gain] 0.97 1e-3] [near [dict get $result exponent] 1.03 1e-3]
} -result {1 1}

test multiplier-double {a doubled output doubles the gain and keeps the exponent} -body {
    lassign [multiplier_grid 1.94 1.0] ixs irefs outputs
    set result [fit::multiplier $ixs $irefs $outputs 15e-9]
    list [near [dict get $result gain] 1.94 1e-3] [near [dict get $result exponent] 1.0 1e-3]
} -result {1 1}

test multiplier-negative {a negative output is an error} -body {
    fit::multiplier {1e-8 2e-8} {1e-8 1e-8} {1e-8 -1e-9} 15e-9
} -returnCodes error -match glob -result {*positive*}

test mirror-known {the mirror ratio and its top} -body {
    set inputs {}
    set outputs {}
    for {set step 1} {$step <= 30} {incr step} {
        set input [expr {$step * 10e-9}]
        lappend inputs $input
        lappend outputs [expr {min(0.9 * $input, 200e-9)}]
    }
    set ratio [fit::mirror $inputs $outputs 15e-9 135e-9]
    lassign [fit::mirror_top $inputs $outputs $ratio] top clipped
    list [near $ratio 0.9 1e-6] [near $top 200e-9 1e-6] $clipped
} -result {1 1 1}

test mirror-empty {a mirror sweep outside the fit range is an error} -body {
    fit::mirror {1e-6 2e-6} {1e-6 2e-6} 15e-9 135e-9
} -returnCodes error -match glob -result {*0 points*}

# exponential excess of known amplitude and time constant
proc exponential {amplitude tau} {
    set times {}
    set values {}
    for {set step 0} {$step <= 400} {incr step} {
        set time [expr {$step * 0.5e-6}]
        lappend times $time
        lappend values [expr {$amplitude * exp(-$time / $tau)}]
    }
    return [list $times $values]
}

test decay-known {the decay fit returns a known amplitude and time constant} -body {
    lassign [exponential 12e-9 40e-6] times values
    lassign [fit::decay $times $values 0.1e-9 7e-9] amplitude tau
    list [near $amplitude 12e-9 1e-6] [near $tau 40e-6 1e-6]
} -result {1 1}

test decay-negative {an excess below the final value keeps its sign} -body {
    lassign [exponential -6e-9 25e-6] times values
    lassign [fit::decay $times $values 0.1e-9 7e-9] amplitude tau
    list [near $amplitude -6e-9 1e-6] [near $tau 25e-6 1e-6]
} -result {1 1}

test decay-growing {a growing excess is an error} -body {
    lassign [exponential 0.5e-9 -100e-6] times values
    fit::decay $times $values 0.1e-9 7e-9
} -returnCodes error -match glob -result {*grows*}

test bin-means-glitch {0.5 us means spread a 10 ns glitch over its bin} -body {
    set times {0 1e-6 1.2e-6 1.2001e-6 1.2099e-6 1.21e-6 3e-6}
    set values {20e-9 20e-9 20e-9 70e-9 70e-9 20e-9 20e-9}
    lassign [fit::bin_means $times $values 0.5e-6] middles means
    list [llength $means] [format %.3g [lindex $middles 2]] [format %.4g [expr {[lindex $means 2] * 1e9}]] \
        [format %.4g [expr {[lindex $means 1] * 1e9}]]
} -result {6 1.25e-06 20.99 20}

# IOUT of a known law on a 0.1 us grid from 35 us before restart falls to 215 us after it
proc wake_response {law {final 23e-9}} {
    set times {}
    for {set step -350} {$step <= 2150} {incr step} {
        lappend times [expr {$step * 0.1e-6}]
    }
    return [list $times [fit::settling_response $law $final 13e-6 $times]]
}

proc settle_of {times values {final 23e-9}} {
    dict get [measure::settle_time $times $values 0.0 2.47e-9 final $final] time
}

set spiked {delay 30e-6 rise 1e-6 spike 1.5 spike_tau 6e-6 tail 0.4 tail_tau 50e-6}

test settling-known {the law fitted to a known law settles and peaks with it and keeps its tail} -body {
    lassign [wake_response $spiked] times values
    set law [fit::settling $times $values 23e-9 13e-6 2.47e-9]
    set fitted [fit::settling_response $law 23e-9 13e-6 $times]
    list [expr {abs([settle_of $times $fitted] - [settle_of $times $values]) < 0.2e-6}] \
        [near [tcl::mathfunc::max {*}$fitted] [tcl::mathfunc::max {*}$values] 0.01] \
        [near [dict get $law delay] 30e-6 0.02] [near [dict get $law tail] 0.4 0.1] \
        [near [dict get $law tail_tau] 50e-6 0.1] [expr {[dict get $law spike] > 0.5}]
} -result {1 1 1 1 1 1}

test settling-bump {a bump after release keeps its peak and charge} -body {
    lassign [wake_response [dict merge $spiked {bump 2.0 bump_tau 5e-6}]] times values
    set law [fit::settling $times $values 23e-9 13e-6 2.47e-9]
    list [near [dict get $law bump] 2.0 0.1] [near [dict get $law bump_tau] 5e-6 0.1] \
        [near [dict get $law tail_tau] 50e-6 0.1]
} -result {1 1 1}

test settling-slow-tail {a tail twice as slow is fitted twice as slow} -body {
    lassign [wake_response [dict replace $spiked tail_tau 100e-6]] times values
    set law [fit::settling $times $values 23e-9 13e-6 2.47e-9]
    list [near [dict get $law tail] 0.4 0.1] [near [dict get $law tail_tau] 100e-6 0.1]
} -result {1 1}

test settling-creep {a slow creep from below is a negative tail} -body {
    set creep {delay 20e-6 rise 1e-6 spike 0 spike_tau 1e-6 tail -0.3 tail_tau 60e-6}
    lassign [wake_response $creep] times values
    set law [fit::settling $times $values 23e-9 13e-6 2.47e-9]
    list [near [dict get $law tail] -0.3 0.05] [near [dict get $law tail_tau] 60e-6 0.05] \
        [near [dict get $law rise] 1e-6 0.3] [expr {[dict get $law trim] > 0.95 && [dict get $law trim] < 1.05}]
} -result {1 1 1 1}

test settling-first-order {a first-order step keeps its time constant and gets no tail} -body {
    set step {delay 20e-6 rise 20e-6 spike 0 spike_tau 20e-6 tail 0 tail_tau 20e-6}
    lassign [wake_response $step] times values
    set law [fit::settling $times $values 23e-9 13e-6 2.47e-9]
    list [near [dict get $law rise] 20e-6 0.02] [dict get $law tail] [dict get $law spike]
} -result {1 0.0 0.0}

test settling-recorded {la_analog at tt and 3 nA: the law settles and peaks with it, its bump apart} -body {
    lassign [fit::wake_table [file join $cases model_wake_tt_3n.dat] 3] times values
    set shifted {}
    foreach time $times {
        lappend shifted [expr {$time - 45.005e-6}]
    }
    set law [fit::settling $shifted $values 23.358e-9 13.47e-6 2.47e-9]
    set fitted [fit::settling_response $law 23.358e-9 13.47e-6 $shifted]
    list [format %.1f [expr {[dict get $law settle] * 1e6}]] \
        [format %.1f [expr {[settle_of $shifted $fitted 23.358e-9] * 1e6}]] \
        [format %.1f [expr {[dict get $law peak] * 1e9}]] \
        [expr {[dict get $law delay] > 35e-6 && [dict get $law delay] < 38e-6}] \
        [format %.2f [dict get $law bump]] [expr {[tcl::mathfunc::max {*}$fitted] < 32e-9}]
} -result {98.9 98.9 31.3 1 1.15 1}

# a tail of 0.1 ns carried back 30 us from its peak overflows a double
test law-figure-overflow {a law that overflows reads as never settling and as an unbounded peak} -body {
    lassign [wake_response $spiked] times values
    set features [dict create half_time 31e-6 rise 1e-6 peak_time 60e-6 excess 5e-9 \
        tail_share 1.0 spike_share 0.0 tail_tau 0.1e-9 spike_tau 1e-6 creep 0.0]
    list [fit::law_figure settle 23e-9 13e-6 $times 2.47e-9 $features] \
        [fit::law_figure peak 23e-9 13e-6 $times 2.47e-9 $features]
} -result {0.000215 1.0}

test settling-unsettled {an output still outside the band at the end is an error} -body {
    lassign [wake_response [dict replace $spiked tail_tau 600e-6]] times values
    fit::settling $times $values 23e-9 13e-6 2.47e-9
} -returnCodes error -match glob -result {*has not settled*}

test settling-garbled {a sample that is not a number is an error} -body {
    lassign [wake_response $spiked] times values
    fit::settling $times [lreplace $values 500 500 nan] 23e-9 13e-6 2.47e-9
} -returnCodes error -match glob -result {*not a number: nan}

test settling-short {unequal time and output lists are an error} -body {
    lassign [wake_response $spiked] times values
    fit::settling $times [lrange $values 1 end] 23e-9 13e-6 2.47e-9
} -returnCodes error -match glob -result {*matching time and output lists*}

test settling-no-final {a final value of zero is an error} -body {
    lassign [wake_response $spiked] times values
    fit::settling $times $values 0 13e-6 2.47e-9
} -returnCodes error -match glob -result {*positive final value*}

test wake-table-garbled {a garbled wake-up table is an error} -body {
    fit::wake_table [file join $cases model_wake_garbled.dat] 3
} -returnCodes error -match glob -result {*not a number: nan}

test wake-table-backwards {a wake-up table whose time runs back is an error} -body {
    fit::wake_table [file join $cases model_wake_backwards.dat] 3
} -returnCodes error -match glob -result {*time does not rise at 1e-06 s}

test wake-table-missing {a missing wake-up table is an error} -body {
    fit::wake_table [file join $cases model_wake_none.dat] 3
} -returnCodes error -match glob -result {missing data file*}

test agreement-order {the worst difference is found in either order} -body {
    set first [fit::agreement {1 2 3} {10e-9 20e-9 30e-9} {10e-9 26.17e-9 30e-9}]
    set second [fit::agreement {3 2 1} {30e-9 26.17e-9 10e-9} {30e-9 20e-9 10e-9}]
    list [format %.3f [lindex $first 0]] [lindex $first 1] [format %.3f [lindex $second 0]] [lindex $second 1]
} -result {5.000 2 5.000 2}

test agreement-length {unequal point lists are an error} -body {
    fit::agreement {1 2 3} {1 2 3} {1 2}
} -returnCodes error -match glob -result {*matching points*}

test grid-garbled {a garbled grid line is an error} -body {
    fit::grid "grid 1e-8 1e-8 2e-8\ngrid 1e-8 nan 2e-8\n" 2
} -returnCodes error -match glob -result {*garbled*}

test grid-short {a missing grid point is an error} -body {
    fit::grid "grid 1e-8 1e-8 2e-8\n" 2
} -returnCodes error -match glob -result {*1 grid points, not 2*}

test rows-missing {a missing input row is an error} -body {
    fit::rows_at {{3e-9 1} {3e-8 2}} {3e-9 3e-7}
} -returnCodes error -match glob -result {no row at 3e-7}

test block-garbled {a garbled block result file is an error} -body {
    measure::read_table [file join $cases transfer_garbled.dat] 3
} -returnCodes error -match glob -result {*not a number*}

test parameter-garbled {a parameter that is not a number is an error} -body {
    fit::parameter_list {Mirror 1.0 MulGain abc}
} -returnCodes error -match glob -result {*MulGain is not a number*}

# run the model in Icarus with a parameter list and return IOUT at the inputs
proc model_transfer {name parameters inputs} {
    global here work
    set folder [file join $work $name]
    file mkdir $folder
    set handle [open [file join $folder params.svh] w]
    puts $handle [fit::parameter_list $parameters]
    close $handle
    set handle [open [file join $folder points.in] w]
    puts $handle [join $inputs \n]
    close $handle
    puts "running the model with $name parameters"
    exec iverilog -g2012 -I $folder -o [file join $folder model.vvp] \
        [file join $here .. model logamp.sv] [file join $here .. rtl wake_seq.sv] \
        [file join $here .. model transfer_tb.sv] 2>@1
    exec vvp -n [file join $folder model.vvp] +inputs=[file join $folder points.in] \
        +outputs=[file join $folder points.out] +vdd=1.8
    set outputs {}
    foreach row [measure::read_table [file join $folder points.out] 2] {
        lappend outputs [lindex $row 1]
    }
    return $outputs
}

set nominal {IrefNa 12.0 SlopeRatio 1.0 OffsetNa 0.0 BiasCopy 1.0 MulGain 1.0 MulExponent 1.0 Mirror 1.0}
set points {3e-9 1e-8 3e-8 1e-7 3e-7}

test model-ideal {the model at ideal parameters gives 15 nA x log2(Iin / 1 nA)} -body {
    set outputs [model_transfer ideal $nominal $points]
    format %.3f [dict get [measure::error_fs $points $outputs] error_pct]
} -result 0.000

test model-double {a doubled mirror ratio shows in the comparison} -body {
    set good [model_transfer ideal $nominal $points]
    set bad [model_transfer double [dict replace $nominal Mirror 2.0] $points]
    lassign [fit::agreement $points $bad $good] worst at
    list [format %.1f $worst] $at
} -result {100.0 3e-7}

test model-clip {the model gives no output below the intercept} -body {
    set outputs [model_transfer clip $nominal {3e-10 1e-9 3e-9}]
    list [expr {[lindex $outputs 0] < 1e-15}] [expr {[lindex $outputs 1] < 1e-15}] \
        [expr {abs([lindex $outputs 2] - 15e-9 * log(3.0) / log(2.0)) < 1e-12}]
} -result {1 1 1}

test model-missing-input {a missing input list stops the model run} -body {
    set folder [file join $work ideal]
    set output [exec vvp -n [file join $folder model.vvp] +inputs=[file join $cases missing.in] \
        +outputs=[file join $folder none.out] 2>@1]
} -returnCodes error -match glob -result {*cannot read*}

# wake the model in Icarus at 3 nA with a parameter list; returns {times iout} after restart falls
proc model_wake {name parameters} {
    global here work
    set folder [file join $work $name]
    file mkdir $folder
    set handle [open [file join $folder params.svh] w]
    puts $handle [fit::parameter_list $parameters]
    close $handle
    puts "waking the model with $name parameters"
    exec iverilog -g2012 -I $folder -o [file join $folder model.vvp] \
        [file join $here .. model logamp.sv] [file join $here .. rtl wake_seq.sv] \
        [file join $here .. model transfer_tb.sv] 2>@1
    exec vvp -n [file join $folder model.vvp] +wave=[file join $folder wake.dat] +level=3e-9 \
        +stop_us=260 +vdd=1.8
    lassign [fit::wake_table [file join $folder wake.dat] 4] times iout restart
    set fall [measure::crossing $times $restart 0.5 fall]
    set shifted {}
    foreach time $times {
        lappend shifted [expr {$time - $fall}]
    }
    return [list $shifted $iout]
}

set recovery {Bump3n 0.5 BumpTau3nUs 5 Delay3nUs 30 Rise3nUs 1 Spike3n 1.5 SpikeTau3nUs 6
    Tail3n 0.4 TailTau3nUs 50 ResetUs 4.8 ReleaseUs 13}

# IOUT at the first sample after a time
proc value_after {times values at} {
    foreach time $times value $values {
        if {$time >= $at} { return $value }
    }
}

test model-wake-law {the model wakes up as the fit's law says} -body {
    lassign [model_wake recovery [dict merge $nominal $recovery]] times iout
    set final [expr {15e-9 * log(3.0) / log(2.0)}]
    set law [dict create bump 0.5 bump_tau 5e-6 delay 30e-6 rise 1e-6 spike 1.5 spike_tau 6e-6 \
        tail 0.4 tail_tau 50e-6]
    set expected [fit::settling_response $law $final 13e-6 $times]
    list [expr {abs([settle_of $times $iout $final] - [settle_of $times $expected $final]) < 0.3e-6}] \
        [near [tcl::mathfunc::max {*}$iout] [tcl::mathfunc::max {*}$expected] 0.02] \
        [near [value_after $times $iout 18e-6] [value_after $times $expected 18e-6] 0.03] \
        [format %.2f [expr {[lindex $iout end] / [lindex $expected end]}]]
} -result {1 1 1 1.00}

test model-wake-tail-sign {a negative tail makes the model creep up from below} -body {
    lassign [model_wake creep [dict merge $nominal $recovery {Bump3n 0 Spike3n 0 Tail3n -0.3}]] times iout
    set final [expr {15e-9 * log(3.0) / log(2.0)}]
    list [expr {[tcl::mathfunc::max {*}$iout] < $final}] [expr {[settle_of $times $iout $final] > 60e-6}]
} -result {1 1}

test model-wake-no-level {a wake-up without an input level stops the model run} -body {
    exec vvp -n [file join $work recovery model.vvp] +wave=[file join $work recovery none.dat]
} -returnCodes error -match glob -result {*needs +level*}

cleanupTests
