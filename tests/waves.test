# Whole-IP figures from waveforms

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]

# run the post script on a case folder and return its figures as a dict
proc post {bench case} {
    set output [exec env SIGNOFF_VDD=1.8 tclsh [file join $::root scripts bench_post.tcl] $bench \
        [file join $::cases $case]]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {[string match "output has not settled*" $line]} {
            dict set figures unsettled 1
        }
    }
    return $figures
}

proc near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance}
}

puts "wake-up and function at 3, 30 and 300 nA"

# EN crosses its midpoint at 10.25 us on the 0.5 us grid: settling 30 us ln(10 / 2.47) = 41.95 us
# from 10 us reads 41.70 us, READY at 265 us reads 254.75 us, slope 15 nA log2(10) = 49.83 nA/dec
test function-known {the ideal case reads its settling, READY and 49.83 nA/dec} -body {
    set figures [post function function_ideal]
    list [near [dict get $figures settle_us] 41.70 0.3] [near [dict get $figures ready_us] 254.75 0.1] \
        [dict get $figures restart_us] [dict get $figures ready_rises] [dict exists $figures unsettled] \
        [near [dict get $figures slope_na_dec] 49.83 0.02] [near [dict get $figures error_pct_fs] 0.0 0.05]
} -result {1 1 45 1 0 1 1}

# doubled at 300 nA: 123.43 nA / 123.4 nA = 100.02%; doubled at 3 nA: 23.77 nA / 123.4 nA = 19.27%
test function-worst-high {an output doubled at 300 nA reads 100.02% of full scale} -body {
    set figures [post function function_double_high]
    list [near [dict get $figures error_pct_fs] 100.02 0.05] [dict exists $figures unsettled]
} -result {1 0}

test function-worst-low {an output doubled at 3 nA reads 19.27% and has not settled} -body {
    set figures [post function function_double_low]
    list [near [dict get $figures error_pct_fs] 19.27 0.05] [dict exists $figures unsettled] \
        [near [dict get $figures settle_us] 289.75 0.1]
} -result {1 1 1}

test function-ready-late {READY rising at 305 us gives no function figure} -body {
    set figures [post function function_ready_late]
    list [dict exists $figures error_pct_fs] [dict exists $figures slope_na_dec] \
        [near [dict get $figures ready_us] 294.75 0.1] [dict get $figures ready_rises]
} -result {0 0 1 1}

test function-missing {a missing data file fails} -body {
    post function no_such_case
} -returnCodes error -match glob -result {*missing data file*}

test function-garbled {a garbled number fails} -body {
    post function function_garbled
} -returnCodes error -match glob -result {*not a number: 7.1O8e-08*}

puts "EN held low"

# 2.5 nA of supply, 0.9 nA into IB2 and 14.5 nA into IB4 over 50 us to 150 us
test pd-known {power-down reads the supply and each bias pin apart} -body {
    set figures [post pd pd_known]
    list [near [dict get $figures idd_na] 2.5 0.01] [near [dict get $figures ib2_pd_na] 0.9 0.01] \
        [near [dict get $figures ib4_pd_na] 14.5 0.01] [near [dict get $figures ibias_pd_na] 15.4 0.01]
} -result {1 1 1 1}

test pd-short {a wave without the IB4 column fails} -body {
    post pd pd_short
} -returnCodes error -match glob -result {*expected 6 columns, got 5*}

test pd-missing {a missing data file fails} -body {
    post pd no_such_case
} -returnCodes error -match glob -result {*missing data file*}

puts "EN low after EN has been high"

# EN falls at 11.25 us and 450.25 us on the 0.5 us grid: 3 nA from 61.25 us to 161.25 us and
# 7 nA from 500.25 us to 600.25 us, with 100 nA, 200 nA and 5 uA outside those windows
test pd-cycle-known {each fall reads its own window, 3 nA inside restart and 7 nA after READY} -body {
    set figures [post pd_cycle pd_cycle_known]
    list [near [dict get $figures idd_restart_na] 3.0 0.01] [near [dict get $figures idd_ready_na] 7.0 0.01] \
        [near [dict get $figures en_pulse_us] 1.0 0.01]
} -result {1 1 1}

test pd-cycle-not-ready {a second fall before READY has risen fails} -body {
    post pd_cycle pd_cycle_not_ready
} -returnCodes error -match glob -result {*READY is low*wake-up had not completed*}

test pd-cycle-restart-ended {a first pulse that outlasts restart fails} -body {
    post pd_cycle pd_cycle_restart_ended
} -returnCodes error -match glob -result {*restart is low*did not end inside restart*}

test pd-cycle-one-fall {a run cut off before the second fall fails} -body {
    post pd_cycle pd_cycle_one_fall
} -returnCodes error -match glob -result {*EN falls 1 times*}

test pd-cycle-garbled {a garbled number fails} -body {
    post pd_cycle pd_cycle_garbled
} -returnCodes error -match glob -result {*not a number: 3.0O0e-09*}

test pd-cycle-missing {a missing data file fails} -body {
    post pd_cycle no_such_case
} -returnCodes error -match glob -result {*missing data file*}

puts "operating points of the signal path"

# every |V_DS| 500 mV or more but M12 at 150 mV at one input and MN2C_in at 120 mV at the other
test op-known {the tightest device is found at 300 nA} -body {
    set output [exec env SIGNOFF_VDD=1.8 tclsh [file join $::root scripts bench_post.tcl] analog_op \
        [file join $::cases op_known]]
    list [regexp {min_vds_mv = 120\n?$} $output] [regexp {tightest: MN2C_in at IIN = 300n} $output]
} -result {1 1}

test op-swapped {the tightest device is found at 3 nA} -body {
    set output [exec env SIGNOFF_VDD=1.8 tclsh [file join $::root scripts bench_post.tcl] analog_op \
        [file join $::cases op_swapped]]
    list [regexp {min_vds_mv = 120\n?$} $output] [regexp {tightest: MN2C_in at IIN = 3n} $output]
} -result {1 1}

test op-garbled {a garbled number fails} -body {
    post analog_op op_garbled
} -returnCodes error -match glob -result {*not a number: 2.4O0e+01*}

test op-short {a missing node fails} -body {
    post analog_op op_short
} -returnCodes error -match glob -result {*has no node xdut.xout.a2*}

test op-missing {a missing operating-point file fails} -body {
    post analog_op no_such_case
} -returnCodes error -match glob -result {*missing operating-point file*}

puts "EN held high"

# output 23.8 nA (1 - exp(-(t - 500 us) / 50 us)), input step at 21 us:
# 500 us + 50 us ln(23.8 / 2.47) - 21 us = 592.27 us
test high-known {the step at 21 us and the 50 us tail read 592.3 us} -body {
    set figures [post recovery_en_high recovery_high]
    list [near [dict get $figures recovery_en_high_us] 592.27 0.5] [dict exists $figures unsettled] \
        [dict get $figures pin_end_v]
} -result {1 0 0.74}

test high-negative {an output of the wrong sign has not settled and reads the run length} -body {
    set figures [post recovery_en_high recovery_high_negative]
    list [dict get $figures unsettled] [dict get $figures recovery_en_high_us]
} -result {1 1479}

test high-falling {an input that falls instead of rising fails} -body {
    post recovery_en_high recovery_high_falling
} -returnCodes error -match glob -result {*not above 0*}

test high-missing {a missing data file fails} -body {
    post recovery_en_high no_such_case
} -returnCodes error -match glob -result {*missing data file*}

test high-garbled {a garbled number fails} -body {
    post recovery_en_high recovery_garbled
} -returnCodes error -match glob -result {*not a number: 2.3O58e-08*}

puts "EN pulse"

# EN low from 110.5 us to 114.5 us, output 23.8 nA (1 - exp(-(t - 180 us) / 30 us)):
# 180 us + 30 us ln(23.8 / 2.47) - 114.5 us = 133.46 us; READY at 364.5 us, restart ends at 159.5 us
test pulse-known {the pulse case reads 133.5 us, READY after 250 us and restart after 45 us} -body {
    set figures [post recovery_en_pulse recovery_pulse]
    list [near [dict get $figures recovery_en_pulse_us] 133.46 0.5] [dict get $figures ready_us] \
        [dict get $figures restart_us] [dict get $figures en_low_us] [dict get $figures ready_rises] \
        [dict exists $figures unsettled] [dict get $figures iin_at_restart_v] \
        [dict get $figures iin_first_restart_v]
} -result {1 250 45 4 1 0 0.74 0.3}

test pulse-negative {an output of the wrong sign has not settled and reads the run length} -body {
    set figures [post recovery_en_pulse recovery_pulse_negative]
    list [dict get $figures unsettled] [dict get $figures recovery_en_pulse_us]
} -result {1 485.5}

test pulse-early {an EN pulse before the input step fails} -body {
    post recovery_en_pulse recovery_pulse_early
} -returnCodes error -match glob -result {*EN never falls after the input step*}

test pulse-ready-stuck {READY that never rises after the pulse fails} -body {
    post recovery_en_pulse recovery_pulse_ready_stuck
} -returnCodes error -match glob -result {*READY never rises*}

test pulse-missing {a missing data file fails} -body {
    post recovery_en_pulse no_such_case
} -returnCodes error -match glob -result {*missing data file*}

test pulse-no-supply {a run without SIGNOFF_VDD fails} -body {
    exec env -u SIGNOFF_VDD tclsh [file join $root scripts bench_post.tcl] recovery_en_pulse \
        [file join $cases recovery_pulse]
} -returnCodes error -match glob -result {*SIGNOFF_VDD is not set*}

cleanupTests
