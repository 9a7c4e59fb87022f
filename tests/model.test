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

# first-order step of known time constant, rising and falling
proc step_response {tau from to} {
    set times {}
    set values {}
    for {set step 0} {$step <= 5000} {incr step} {
        set time [expr {$step * 0.2e-6}]
        lappend times $time
        if {$time < 100e-6} {
            lappend values $from
        } else {
            lappend values [expr {$to + ($from - $to) * exp(-($time - 100e-6) / $tau)}]
        }
    }
    return [list $times $values]
}

test tau-rising {a rising first-order step returns its time constant} -body {
    lassign [step_response 30e-6 0 25e-9] times values
    near [fit::time_constant $times $values 100e-6] 30e-6 0.01
} -result 1

test tau-falling {a falling step returns the same time constant} -body {
    lassign [step_response 12e-6 80e-9 20e-9] times values
    near [fit::time_constant $times $values 100e-6] 12e-6 0.01
} -result 1

test tau-unsettled {a step still moving at the end is an error} -body {
    lassign [step_response 600e-6 0 25e-9] times values
    fit::time_constant $times $values 100e-6
} -returnCodes error -match glob -result {*not settled*}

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

cleanupTests
