# Measurement procedures for the benches

namespace eval measure {
    namespace export read_table line_fit log_fit settle_time window_mean pm_from_loop error_fs excess
}

# Read a whitespace table of numbers, one row a line; fail on anything else
proc measure::read_table {path columns} {
    if {![file exists $path]} {
        error "missing data file $path"
    }
    set handle [open $path]
    set rows {}
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < $columns} {
            close $handle
            error "$path line $number: expected $columns columns, got [llength $fields]"
        }
        set row {}
        foreach field [lrange $fields 0 [expr {$columns - 1}]] {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                    || [string match -nocase *inf* $field]} {
                close $handle
                error "$path line $number: not a number: $field"
            }
            lappend row [expr {double($field)}]
        }
        lappend rows $row
    }
    close $handle
    if {[llength $rows] == 0} {
        error "$path holds no data"
    }
    return $rows
}

# Least-squares line y = offset + slope x; returns {offset slope}
proc measure::line_fit {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "line fit needs at least 2 matching points, got $count and [llength $ys]"
    }
    set sum_x 0.0
    set sum_y 0.0
    foreach x $xs y $ys {
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set dx [expr {$x - $mean_x}]
        set sxx [expr {$sxx + $dx * $dx}]
        set sxy [expr {$sxy + $dx * ($y - $mean_y)}]
    }
    if {$sxx == 0} {
        error "line fit needs more than one distinct point"
    }
    set slope [expr {$sxy / $sxx}]
    return [list [expr {$mean_y - $slope * $mean_x}] $slope]
}

# Fit Iout = a + b log10(Iin) by least squares
# Returns a dict: slope (unit of Iout per decade), intercept_db (20 log10 of I0 / unit_in),
# conformance_db (worst |Iout - fit| / b in dB of input) and worst_input.
proc measure::log_fit {inputs outputs {unit_in 1e-9}} {
    set count [llength $inputs]
    if {$count < 3 || $count != [llength $outputs]} {
        error "log fit needs at least 3 matching points, got $count and [llength $outputs]"
    }
    set xs {}
    foreach input $inputs {
        if {$input <= 0} {
            error "log fit input must be positive, got $input"
        }
        lappend xs [expr {log10($input)}]
    }
    if {[llength [lsort -unique -real $xs]] < 2} {
        error "log fit needs more than one input value"
    }
    lassign [line_fit $xs $outputs] offset slope
    if {$slope <= 0} {
        error "log fit slope is not positive ($slope): the output does not rise with the input"
    }
    set zero [expr {pow(10.0, -$offset / $slope)}]
    set worst 0.0
    set worst_input [lindex $inputs 0]
    foreach input $inputs output $outputs {
        set error_db [expr {abs($output - $offset - $slope * log10($input)) / $slope * 20.0}]
        if {$error_db > $worst} {
            set worst $error_db
            set worst_input $input
        }
    }
    return [dict create slope $slope offset $offset \
        intercept_db [expr {20.0 * log10($zero / $unit_in)}] \
        conformance_db $worst worst_input $worst_input]
}

# Time average of a sampled signal between two times (trapezoids, linear between samples)
proc measure::window_mean {times values from to} {
    if {$to <= $from} {
        error "empty averaging window $from to $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "averaging window $from to $to lies outside the run ([lindex $times 0] to [lindex $times end])"
    }
    set area 0.0
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set t0 [lindex $times [expr {$index - 1}]]
        set t1 [lindex $times $index]
        if {$t1 <= $from || $t0 >= $to || $t1 <= $t0} continue
        set v0 [lindex $values [expr {$index - 1}]]
        set v1 [lindex $values $index]
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
        set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
        set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
    }
    return [expr {$area / ($to - $from)}]
}

# Settling time from start to the last exit from final +/- band
# Without a given final value, the final value is the mean of the last window, and the
# output has not settled (the run's length after start is returned) when that mean differs
# by more than drift from the mean of the window that ends lag earlier. A given final value
# (a DC reference) needs no such run-out: the output has not settled when the mean of the
# last window lies outside the band around it, and otherwise the last exit counts, so an
# output that leaves the band before the end of the run still reads late.
proc measure::settle_time {times values start band args} {
    set options [dict merge {final {} window 20e-6 lag 200e-6 drift 0.1e-9} $args]
    dict with options {}
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "settling needs matching time and value lists"
    }
    set stop [lindex $times end]
    if {$start < [lindex $times 0] || $start >= $stop} {
        error "start $start lies outside the run"
    }
    set last_mean [window_mean $times $values [expr {$stop - $window}] $stop]
    set length [expr {$stop - $start}]
    set result [dict create length $length last_mean $last_mean settled 1]
    if {$final eq ""} {
        set early_mean [window_mean $times $values [expr {$stop - $lag - $window}] [expr {$stop - $lag}]]
        dict set result early_mean $early_mean
        if {abs($last_mean - $early_mean) > $drift} {
            dict set result settled 0
            dict set result reason "still moving: [format %.3g $last_mean] against [format %.3g $early_mean] $lag earlier"
        }
        set final $last_mean
    } elseif {abs($last_mean - $final) > $band} {
        dict set result settled 0
        dict set result reason "ends at [format %.4g $last_mean], outside $band of [format %.4g $final]"
    }
    dict set result final $final
    if {![dict get $result settled]} {
        dict set result time $length
        return $result
    }
    # walk back to the last sample outside the band
    set exit $start
    for {set index [expr {[llength $times] - 1}]} {$index > 0} {incr index -1} {
        set time [lindex $times $index]
        if {$time < $start} break
        set value [lindex $values $index]
        if {abs($value - $final) > $band} {
            # interpolate the crossing towards the next sample
            set next [expr {$index + 1}]
            set exit $time
            if {$next < [llength $times]} {
                set t1 [lindex $times $next]
                set v1 [lindex $values $next]
                set e0 [expr {abs($value - $final) - $band}]
                set e1 [expr {abs($v1 - $final) - $band}]
                if {$e0 != $e1} {
                    set exit [expr {$time + ($t1 - $time) * $e0 / ($e0 - $e1)}]
                }
            }
            break
        }
    }
    dict set result time [expr {max(0.0, $exit - $start)}]
    return $result
}

# First time a signal crosses a level in one direction (rise or fall), after a time
proc measure::crossing {times values level direction {after -1e99}} {
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set t1 [lindex $times $index]
        if {$t1 < $after} continue
        set v0 [lindex $values [expr {$index - 1}]]
        set v1 [lindex $values $index]
        set hit [expr {$direction eq "rise" ? ($v0 < $level && $v1 >= $level)
                                             : ($v0 > $level && $v1 <= $level)}]
        if {$hit} {
            set t0 [lindex $times [expr {$index - 1}]]
            set time [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
            if {$time > $after} {
                return $time
            }
        }
    }
    return ""
}

# Count crossings of a level in one direction
proc measure::count_crossings {times values level direction} {
    set total 0
    set after -1e99
    while {[set time [crossing $times $values $level $direction $after]] ne ""} {
        incr total
        set after [expr {$time + 1e-12}]
    }
    return $total
}

# Phase margin from a loop gain given as rows of frequency, real, imaginary
# The loop gain T is taken as the return ratio (a stable negative-feedback loop has T > 0 at DC).
# Returns a dict: pm_deg, unity_hz, dc_gain_db. A loop whose gain never falls through 1 is an
# error, since no margin can be read from it.
proc measure::pm_from_loop {rows} {
    if {[llength $rows] < 2} {
        error "loop gain needs at least two frequencies"
    }
    set first [lindex $rows 0]
    set dc [expr {hypot([lindex $first 1], [lindex $first 2])}]
    if {$dc <= 1.0} {
        error "loop gain is [format %.3g $dc] at the lowest frequency: no unity crossing to read"
    }
    if {[lindex $first 1] <= 0} {
        error "loop gain is not positive at the lowest frequency: the loop feeds back with the wrong sign"
    }
    set previous $first
    foreach row [lrange $rows 1 end] {
        lassign $previous f0 re0 im0
        lassign $row f1 re1 im1
        set m0 [expr {hypot($re0, $im0)}]
        set m1 [expr {hypot($re1, $im1)}]
        if {$m0 >= 1.0 && $m1 < 1.0} {
            # interpolate in log magnitude against log frequency
            set share [expr {log($m0) / (log($m0) - log($m1))}]
            set unity [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
            set p0 [expr {atan2($im0, $re0)}]
            set p1 [expr {atan2($im1, $re1)}]
            set step [expr {$p1 - $p0}]
            while {$step > acos(-1)} { set step [expr {$step - 2 * acos(-1)}] }
            while {$step < -acos(-1)} { set step [expr {$step + 2 * acos(-1)}] }
            set phase [expr {$p0 + $share * $step}]
            # margin is the distance of T's phase from -180 degrees
            set degrees [expr {$phase * 180.0 / acos(-1)}]
            while {$degrees > 0} { set degrees [expr {$degrees - 360.0}] }
            while {$degrees <= -360.0} { set degrees [expr {$degrees + 360.0}] }
            return [dict create pm_deg [expr {180.0 + $degrees}] unity_hz $unity \
                dc_gain_db [expr {20.0 * log10($dc)}]]
        }
        set previous $row
    }
    error "loop gain stays above 1 up to [lindex $rows end 0] Hz"
}

# Worst distance of a transfer from 15 nA x log2(Iin / 1 nA), in % of full scale
# Returns a dict: error_pct (the worst magnitude), signed_pct (its sign kept) and worst_input.
proc measure::error_fs {inputs outputs {full_scale 123.4e-9}} {
    if {[llength $inputs] == 0 || [llength $inputs] != [llength $outputs]} {
        error "error against the ideal law needs matching points, got [llength $inputs] and [llength $outputs]"
    }
    set worst -1.0
    foreach input $inputs output $outputs {
        if {$input <= 0} {
            error "input must be positive, got $input"
        }
        set ideal [expr {15e-9 * log($input / 1e-9) / log(2.0)}]
        set signed [expr {($output - $ideal) / $full_scale * 100.0}]
        if {abs($signed) > $worst} {
            set worst [expr {abs($signed)}]
            set result [dict create error_pct $worst signed_pct $signed worst_input $input]
        }
    }
    return $result
}

# Peak of a signal and its charge above a level (trapezoids, crossings interpolated)
proc measure::excess {times values level} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "excess needs matching time and value lists"
    }
    set peak [lindex $values 0]
    set charge 0.0
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set t0 [lindex $times [expr {$index - 1}]]
        set t1 [lindex $times $index]
        set v0 [expr {[lindex $values [expr {$index - 1}]] - $level}]
        set v1 [expr {[lindex $values $index] - $level}]
        set peak [expr {max($peak, [lindex $values $index])}]
        if {$t1 <= $t0 || ($v0 <= 0 && $v1 <= 0)} continue
        if {$v0 >= 0 && $v1 >= 0} {
            set charge [expr {$charge + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        } else {
            # only the part above the level counts
            set high [expr {max($v0, $v1)}]
            set share [expr {double($high) / ($high - min($v0, $v1))}]
            set charge [expr {$charge + 0.5 * $high * $share * ($t1 - $t0)}]
        }
    }
    return [dict create peak $peak charge $charge]
}
