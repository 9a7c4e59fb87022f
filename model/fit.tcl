# Parameter extraction for the real-number model

# The line fits use measure::line_fit from scripts/measure.tcl, which the caller sources.
namespace eval fit {}

# Stage law Ix = ratio (Iref / ln 2) ln(Iin / Ib2) + offset, from Ix at several inputs
# Returns a dict: slope (A per e-fold), ratio (against the reference stage) and offset (A).
proc fit::stage {inputs currents reference bias} {
    if {$reference <= 0 || $bias <= 0} {
        error "stage fit needs a positive reference and bias current"
    }
    set xs {}
    foreach input $inputs {
        if {$input <= 0} {
            error "stage fit input must be positive, got $input"
        }
        lappend xs [expr {log($input / $bias)}]
    }
    lassign [measure::line_fit $xs $currents] offset slope
    if {$slope <= 0} {
        error "stage current does not rise with the input (slope $slope)"
    }
    return [dict create slope $slope offset $offset \
        ratio [expr {$slope * log(2.0) / $reference}]]
}

# Multiplier law Iout = gain Ib4 (Ix / Iref)^exponent, from a grid of Ix, Iref and Iout
proc fit::multiplier {ixs irefs outputs bias} {
    set xs {}
    set ys {}
    foreach ix $ixs iref $irefs output $outputs {
        if {$ix <= 0 || $iref <= 0 || $output <= 0} {
            error "multiplier fit needs positive currents, got $ix $iref $output"
        }
        lappend xs [expr {log($ix / $iref)}]
        lappend ys [expr {log($output / $bias)}]
    }
    lassign [measure::line_fit $xs $ys] offset exponent
    return [dict create gain [expr {exp($offset)}] exponent $exponent]
}

# Mirror ratio through the origin, over inputs from low to high
proc fit::mirror {inputs outputs low high} {
    set sxx 0.0
    set sxy 0.0
    set count 0
    foreach input $inputs output $outputs {
        if {$input < $low || $input > $high} continue
        set sxx [expr {$sxx + $input * $input}]
        set sxy [expr {$sxy + $input * $output}]
        incr count
    }
    if {$count < 2} {
        error "mirror fit has $count points between $low and $high"
    }
    return [expr {$sxy / $sxx}]
}

# Top of the mirror's range: the output where it first falls 2% below ratio x input
# Returns the last output of the sweep when it never does, with a flag.
proc fit::mirror_top {inputs outputs ratio} {
    foreach input $inputs output $outputs {
        if {$output < 0.98 * $ratio * $input} {
            return [list $output 1]
        }
    }
    return [list [lindex $outputs end] 0]
}

# Time constant of a first-order response with the same settling into a band
# The band is fraction of the step, which runs from the value just before start to the
# mean of the last window, which must lie within a tenth of the band of the window that
# ends lag earlier; the time of the last exit from the band is divided by
# ln(1 / fraction), so glitches and overshoot count as a first-order lag would.
proc fit::time_constant {times values start {fraction 0.1} {window 20e-6} {lag 100e-6}} {
    set stop [lindex $times end]
    if {[llength $times] != [llength $values] || $start <= [lindex $times 0]
            || $start >= $stop - $lag - $window} {
        error "time constant needs a run that covers start $start and two final windows"
    }
    set initial {}
    set sum 0.0
    set count 0
    foreach time $times value $values {
        if {$time < $start} {
            set initial $value
        }
        if {$time >= $stop - $window} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    set final [expr {$sum / $count}]
    set band [expr {$fraction * abs($final - $initial)}]
    if {$band == 0} {
        error "no step after $start"
    }
    set sum 0.0
    set count 0
    foreach time $times value $values {
        if {$time >= $stop - $lag - $window && $time <= $stop - $lag} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count == 0 || abs($sum / $count - $final) > 0.1 * $band} {
        error "the response has not settled: its last windows differ by more than [expr {$fraction * 10}]% of the step"
    }
    set last $start
    foreach time $times value $values {
        if {$time > $start && abs($value - $final) > $band} {
            set last $time
        }
    }
    if {$last >= $stop - $window} {
        error "the response has not settled by [expr {$stop - $window}]"
    }
    return [expr {($last - $start) / log(1.0 / $fraction)}]
}

# First time a rising signal crosses a level after start
proc fit::rise_time {times values start level} {
    set previous_time {}
    foreach time $times value $values {
        if {$time < $start} continue
        if {$value >= $level} {
            if {$previous_time eq ""} {
                return [expr {$time - $start}]
            }
            set share [expr {($level - $previous_value) / ($value - $previous_value)}]
            return [expr {$previous_time + $share * ($time - $previous_time) - $start}]
        }
        set previous_time $time
        set previous_value $value
    }
    error "the signal never reaches $level after $start"
}

# Worst |model - transistors| in % of full scale; returns {pct input}
proc fit::agreement {inputs model transistors {full_scale 123.4e-9}} {
    if {[llength $inputs] == 0 || [llength $inputs] != [llength $model]
            || [llength $inputs] != [llength $transistors]} {
        error "agreement needs matching points, got [llength $inputs], [llength $model] and [llength $transistors]"
    }
    set worst -1.0
    foreach input $inputs a $model b $transistors {
        set difference [expr {abs($a - $b) / $full_scale * 100.0}]
        if {$difference > $worst} {
            set worst $difference
            set at $input
        }
    }
    return [list $worst $at]
}

# Rows of a table whose first column equals each wanted value, within 1 ppm
proc fit::rows_at {rows wanted} {
    set picked {}
    foreach value $wanted {
        set found 0
        foreach row $rows {
            if {abs([lindex $row 0] - $value) <= 1e-6 * abs($value)} {
                lappend picked $row
                set found 1
                break
            }
        }
        if {!$found} {
            error "no row at $value"
        }
    }
    return $picked
}

# Grid lines "grid Ix Iref Iout" of a log; returns {ixs irefs outputs}
proc fit::grid {log count} {
    set ixs {}
    set irefs {}
    set outputs {}
    foreach line [split $log \n] {
        if {![string match "grid *" $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "garbled grid line: $line"
        }
        foreach value [lrange $fields 1 end] {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                error "garbled grid line: $line"
            }
        }
        lassign $fields label ix iref output
        lappend ixs $ix
        lappend irefs $iref
        lappend outputs $output
    }
    if {[llength $ixs] != $count} {
        error "the log holds [llength $ixs] grid points, not $count"
    }
    return [list $ixs $irefs $outputs]
}

# Model parameters as a SystemVerilog parameter override list
proc fit::parameter_list {parameters} {
    set lines {}
    dict for {name value} $parameters {
        if {![string is double -strict $value]} {
            error "parameter $name is not a number: $value"
        }
        lappend lines [format "  .%s(%.6g)" $name $value]
    }
    return [join $lines ",\n"]
}
