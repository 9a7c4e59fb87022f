# Measurement tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# make the ideal transfer at 5 points a decade
proc ideal_points {{shape {}}} {
    set inputs {}
    set outputs {}
    for {set step 0} {$step <= 10} {incr step} {
        set input [expr {3e-9 * pow(10.0, $step / 5.0)}]
        set output [expr {15.0 * log($input / 1e-9) / log(2.0)}]
        if {$shape ne ""} {
            set output [expr {$output + [apply $shape [expr {log10($input / 3e-8)}]]}]
        }
        lappend inputs $input
        lappend outputs $output
    }
    return [list $inputs $outputs]
}

proc near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance}
}

test log-fit-slope {ideal law gives 49.83 nA a decade and 0 dB} -body {
    lassign [ideal_points] inputs outputs
    set fit [measure::log_fit $inputs $outputs]
    list [near [dict get $fit slope] [expr {15.0 / log10(2.0)}] 1e-9] \
        [near [dict get $fit intercept_db] 0.0 1e-9] [near [dict get $fit conformance_db] 0.0 1e-9]
} -result {1 1 1}

test log-fit-intercept {an intercept of 2 nA reads +6.02 dB} -body {
    lassign [ideal_points {{x} {expr {-15.0 * log(2.0) / log(2.0)}}}] inputs outputs
    set fit [measure::log_fit $inputs $outputs]
    format %.2f [dict get $fit intercept_db]
} -result 6.02

test log-fit-intercept-sign {an intercept of 0.5 nA reads -6.02 dB} -body {
    lassign [ideal_points {{x} {expr {15.0}}}] inputs outputs
    format %.2f [dict get [measure::log_fit $inputs $outputs] intercept_db]
} -result -6.02

test log-fit-bow {a bow of 5 nA over the decade squared reads 1.20 dB at the ends} -body {
    lassign [ideal_points {{x} {expr {5.0 * $x * $x}}}] inputs outputs
    set fit [measure::log_fit $inputs $outputs]
    list [format %.3f [dict get $fit conformance_db]] [expr {[dict get $fit worst_input] == 3e-9}] \
        [near [dict get $fit slope] [expr {15.0 / log10(2.0)}] 1e-9]
} -result {1.204 1 1}

test log-fit-worst-last {an outlier at the last point is found} -body {
    lassign [ideal_points] inputs outputs
    lset outputs end [expr {[lindex $outputs end] + 3.0}]
    set forward [measure::log_fit $inputs $outputs]
    set backward [measure::log_fit [lreverse $inputs] [lreverse $outputs]]
    list [expr {[dict get $forward worst_input] == [lindex $inputs end]}] \
        [near [dict get $forward conformance_db] [dict get $backward conformance_db] 1e-12]
} -result {1 1}

test log-fit-worst-first {an outlier at the first point is found} -body {
    lassign [ideal_points] inputs outputs
    lset outputs 0 [expr {[lindex $outputs 0] - 3.0}]
    set forward [measure::log_fit $inputs $outputs]
    set backward [measure::log_fit [lreverse $inputs] [lreverse $outputs]]
    list [expr {[dict get $forward worst_input] == [lindex $inputs 0]}] \
        [expr {[dict get $backward worst_input] == [lindex $inputs 0]}]
} -result {1 1}

test log-fit-falling {a falling output is refused} -body {
    lassign [ideal_points] inputs outputs
    measure::log_fit $inputs [lreverse $outputs]
} -returnCodes error -match glob -result {*not positive*}

test log-fit-short {two points are refused} -body {
    measure::log_fit {1e-9 2e-9} {1 2}
} -returnCodes error -match glob -result {*at least 3*}

test read-table-good {a table from the cases folder reads} -body {
    llength [measure::read_table [file join $cases transfer_ideal.dat] 3]
} -result 11

test read-table-missing {a missing file fails} -body {
    measure::read_table [file join $cases no_such_file.dat] 2
} -returnCodes error -match glob -result {missing data file*}

test read-table-garbled {a garbled number fails} -body {
    measure::read_table [file join $cases transfer_garbled.dat] 3
} -returnCodes error -match glob -result {*not a number*}

test read-table-short {a short row fails} -body {
    measure::read_table [file join $cases transfer_short.dat] 3
} -returnCodes error -match glob -result {*expected 3 columns*}

test read-table-empty {an empty file fails} -body {
    measure::read_table [file join $cases empty.dat] 2
} -returnCodes error -match glob -result {*no data*}

# make an exponential tail 23.8 nA - 10 nA exp(-t / 150 us) over 1 ms
proc tail {{stop 1e-3} {offset 0.0}} {
    set times {}
    set values {}
    for {set step 0} {$step <= 10000} {incr step} {
        set time [expr {$step * $stop / 10000}]
        lappend times $time
        lappend values [expr {23.8e-9 - 10e-9 * exp(-$time / 150e-6) + $offset}]
    }
    return [list $times $values]
}

test settle-tail {the 150 us tail settles at 210 us} -body {
    lassign [tail] times values
    set result [measure::settle_time $times $values 0.0 2.47e-9]
    list [dict get $result settled] [near [dict get $result time] 210e-6 2e-6]
} -result {1 1}

test settle-tail-reference {against its true final value the tail reads 209.8 us} -body {
    lassign [tail] times values
    set result [measure::settle_time $times $values 0.0 2.47e-9 final 23.8e-9]
    format %.1f [expr {[dict get $result time] * 1e6}]
} -result 209.8

test settle-start {settling counts from the start time} -body {
    lassign [tail] times values
    set result [measure::settle_time $times $values 100e-6 2.47e-9 final 23.8e-9]
    format %.1f [expr {[dict get $result time] * 1e6}]
} -result 109.8

test settle-short-run {a 400 us run of the tail has not settled} -body {
    lassign [tail 400e-6] times values
    set result [measure::settle_time $times $values 0.0 2.47e-9]
    list [dict get $result settled] [near [dict get $result time] 400e-6 1e-9]
} -result {0 1}

test settle-short-reference {a 300 us run of the tail against its true final value reads 209.8 us} -body {
    lassign [tail 300e-6] times values
    set result [measure::settle_time $times $values 0.0 2.47e-9 final 23.8e-9]
    list [dict get $result settled] [format %.1f [expr {[dict get $result time] * 1e6}]]
} -result {1 209.8}

test settle-late-exit {a 5 nA excursion from 280 us to 285 us moves settling to its end} -body {
    lassign [tail 300e-6] times values
    set moved {}
    foreach time $times value $values {
        lappend moved [expr {$time >= 280e-6 && $time < 285e-6 ? $value + 5e-9 : $value}]
    }
    set result [measure::settle_time $times $moved 0.0 2.47e-9 final 23.8e-9]
    list [dict get $result settled] [near [dict get $result time] 285e-6 0.1e-6]
} -result {1 1}

test settle-short-wrong-level {a 300 us run that ends 3.6 nA from its reference has not settled} -body {
    lassign [tail 300e-6 5e-9] times values
    set result [measure::settle_time $times $values 0.0 2.47e-9 final 23.8e-9]
    list [dict get $result settled] [near [dict get $result time] 300e-6 1e-9]
} -result {0 1}

test settle-stuck {an output stuck at 0 against a 73.6 nA reference reads the run length} -body {
    set times {0 1e-4 5e-4 1e-3}
    set values {0 0 0 0}
    set result [measure::settle_time $times $values 1e-5 2.47e-9 final 73.6e-9]
    list [dict get $result settled] [near [dict get $result time] 990e-6 1e-9]
} -result {0 1}

test settle-falling {a falling tail settles at 210 us too} -body {
    lassign [tail] times values
    set mirrored {}
    foreach value $values { lappend mirrored [expr {47.6e-9 - $value}] }
    set result [measure::settle_time $times $mirrored 0.0 2.47e-9 final 23.8e-9]
    format %.1f [expr {[dict get $result time] * 1e6}]
} -result 209.8

test settle-bad-start {a start after the run fails} -body {
    lassign [tail] times values
    measure::settle_time $times $values 2e-3 2.47e-9
} -returnCodes error -match glob -result {*outside the run*}

test window-mean-ramp {the mean of a ramp is its middle} -body {
    format %.6f [measure::window_mean {0 1 2 3 4} {0 1 2 3 4} 1.0 3.0]
} -result 2.000000

test window-mean-outside {a window past the run fails} -body {
    measure::window_mean {0 1 2} {0 1 2} 1.0 5.0
} -returnCodes error -match glob -result {*outside the run*}

test crossing-edges {rising and falling edges are told apart} -body {
    set times {0 1 2 3 4 5 6}
    set values {0 0 2 2 0 2 2}
    list [measure::crossing $times $values 1.0 rise] [measure::crossing $times $values 1.0 fall] \
        [measure::count_crossings $times $values 1.0 rise] [measure::count_crossings $times $values 1.0 fall]
} -result {1.5 3.5 2 1}

# make the loop gain A / ((1 + s/p1)(1 + s/p2)) on a log grid
proc two_pole {gain pole1 pole2 {sign 1.0}} {
    set rows {}
    for {set step 0} {$step <= 400} {incr step} {
        set frequency [expr {pow(10.0, $step / 40.0)}]
        set x1 [expr {$frequency / $pole1}]
        set x2 [expr {$frequency / $pole2}]
        # (1 + j x1)(1 + j x2) = (1 - x1 x2) + j (x1 + x2)
        set re [expr {1.0 - $x1 * $x2}]
        set im [expr {$x1 + $x2}]
        set den [expr {$re * $re + $im * $im}]
        lappend rows [list $frequency [expr {$sign * $gain * $re / $den}] [expr {-$sign * $gain * $im / $den}]]
    }
    return $rows
}

test pm-one-pole {a single pole loop has 90 degrees} -body {
    set result [measure::pm_from_loop [two_pole 1000.0 10.0 1e12]]
    list [near [dict get $result pm_deg] 90.0 0.5] [near [dict get $result unity_hz] 1e4 200]
} -result {1 1}

test pm-two-pole {poles at 10 Hz and 10 kHz with a gain of 1000 give 51.9 degrees} -body {
    set result [measure::pm_from_loop [two_pole 1000.0 10.0 1e4]]
    # unity where 1000 = sqrt(1 + (f/10)^2) sqrt(1 + (f/1e4)^2): f = 7862 Hz
    list [near [dict get $result unity_hz] 7862 40] [near [dict get $result pm_deg] 51.89 0.3]
} -result {1 1}

test pm-wrong-sign {a positive feedback loop is refused} -body {
    measure::pm_from_loop [two_pole 1000.0 10.0 1e4 -1.0]
} -returnCodes error -match glob -result {*wrong sign*}

test pm-no-crossing {a loop below unity is refused} -body {
    measure::pm_from_loop [two_pole 0.5 10.0 1e4]
} -returnCodes error -match glob -result {*no unity crossing*}

test error-fs-ideal {the ideal law is 0 % of full scale away} -body {
    lassign [ideal_points] inputs outputs
    set scaled {}
    foreach output $outputs { lappend scaled [expr {$output * 1e-9}] }
    near [dict get [measure::error_fs $inputs $scaled] error_pct] 0.0 1e-9
} -result 1

test error-fs-gain {a gain 10 % high reads 10.0 % at 300 nA} -body {
    lassign [ideal_points] inputs outputs
    set scaled {}
    foreach output $outputs { lappend scaled [expr {$output * 1.1e-9}] }
    set result [measure::error_fs $inputs $scaled]
    list [format %.2f [dict get $result error_pct]] [format %.2f [dict get $result signed_pct]] \
        [expr {[dict get $result worst_input] == [lindex $inputs end]}]
} -result {10.00 10.00 1}

test error-fs-low-end {a 5 nA shortfall at 3 nA is found in both orders and keeps its sign} -body {
    lassign [ideal_points] inputs outputs
    set scaled {}
    foreach output $outputs { lappend scaled [expr {$output * 1e-9}] }
    lset scaled 0 [expr {[lindex $scaled 0] - 5e-9}]
    lset scaled end [expr {[lindex $scaled end] + 2e-9}]
    set forward [measure::error_fs $inputs $scaled]
    set backward [measure::error_fs [lreverse $inputs] [lreverse $scaled]]
    list [format %.3f [dict get $forward signed_pct]] [format %.3f [dict get $backward signed_pct]] \
        [expr {[dict get $backward worst_input] == 3e-9}]
} -result {-4.052 -4.052 1}

test error-fs-mismatch {unequal lists fail} -body {
    measure::error_fs {3e-9 30e-9} {1e-9}
} -returnCodes error -match glob -result {*matching points*}

test error-fs-bad-input {a zero input fails} -body {
    measure::error_fs {0 30e-9} {1e-9 2e-9}
} -returnCodes error -match glob -result {*must be positive*}

test excess-pulse {a 2 uA, 4 us triangle gives 3.8 pC above 130 nA} -body {
    set result [measure::excess {0 1e-6 3e-6 5e-6 6e-6} {0 0 2e-6 0 0} 130e-9]
    # the triangle above 130 nA has a base of 4 us x (1 - 0.065) and a height of 1.87 uA
    list [format %.3g [dict get $result peak]] [format %.4f [expr {[dict get $result charge] * 1e12}]]
} -result {2e-06 3.4969}

test excess-below {a signal under the level has no charge} -body {
    set result [measure::excess {0 1 2} {10e-9 100e-9 20e-9} 130e-9]
    list [format %.3g [dict get $result peak]] [dict get $result charge]
} -result {1e-07 0.0}

test excess-step {a step through the level counts only the part above it} -body {
    dict get [measure::excess {0 1 2 3} {0 4 4 4} 2] charge
} -result 4.5

test excess-short {one sample fails} -body {
    measure::excess {0} {1} 0.5
} -returnCodes error -match glob -result {*matching*}

cleanupTests
