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

# Columns of a wake-up table (time first), as one list each
# Fails on a missing, garbled or short table and on times that do not rise.
proc fit::wake_table {path columns} {
    set rows [measure::read_table $path $columns]
    if {[llength $rows] < 10} {
        error "$path holds [llength $rows] samples, too few for a wake-up"
    }
    set previous -1e99
    foreach row $rows {
        if {[lindex $row 0] <= $previous} {
            error "$path: time does not rise at [format %g [lindex $row 0]] s"
        }
        set previous [lindex $row 0]
    }
    set result {}
    for {set index 0} {$index < $columns} {incr index} {
        set values {}
        foreach row $rows {
            lappend values [lindex $row $index]
        }
        lappend result $values
    }
    return $result
}

# Exponential decay C exp(-t / tau) at the end of an excess, fitted in log
# The window runs back from the last sample at or above low in magnitude, over samples of that
# sample's sign, and stops at the first one above high. Returns {C tau} with C signed and
# taken at t = 0, or an empty list when fewer than 3 samples lie in the window.
proc fit::decay {times excess low high} {
    if {[llength $times] != [llength $excess]} {
        error "decay needs matching time and excess lists"
    }
    set last -1
    for {set index [expr {[llength $excess] - 1}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $excess $index]) >= $low} {
            set last $index
            break
        }
    }
    if {$last < 0} {
        return {}
    }
    set sign [expr {[lindex $excess $last] > 0 ? 1.0 : -1.0}]
    set xs {}
    set ys {}
    for {set index $last} {$index >= 0} {incr index -1} {
        set value [expr {$sign * [lindex $excess $index]}]
        if {$value > $high || $value <= 0} break
        if {$value >= $low} {
            lappend xs [lindex $times $index]
            lappend ys [expr {log($value)}]
        }
    }
    if {[llength $xs] < 3} {
        return {}
    }
    lassign [measure::line_fit $xs $ys] offset slope
    if {$slope >= 0} {
        error "the excess grows at the end of the run instead of decaying"
    }
    return [list [expr {$sign * exp($offset)}] [expr {-1.0 / $slope}]]
}

# Means of a sampled signal over bins of one width from the first sample, each placed at its
# bin's middle (trapezoids, linear between samples); a last bin shorter than width is dropped
proc fit::bin_means {times values width} {
    if {[llength $times] != [llength $values] || [llength $times] < 2 || $width <= 0} {
        error "bin means need matching lists of 2 samples or more and a positive width"
    }
    set origin [lindex $times 0]
    set bins [expr {int(floor(([lindex $times end] - $origin) / $width + 1e-9))}]
    set areas [lrepeat $bins 0.0]
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set t0 [lindex $times [expr {$index - 1}]]
        set t1 [lindex $times $index]
        if {$t1 <= $t0} continue
        set v0 [lindex $values [expr {$index - 1}]]
        set v1 [lindex $values $index]
        set from $t0
        while {$from < $t1} {
            set bin [expr {int(floor(($from - $origin) / $width + 1e-9))}]
            if {$bin >= $bins} break
            set to [expr {min($t1, $origin + ($bin + 1) * $width)}]
            set va [expr {$v0 + ($v1 - $v0) * ($from - $t0) / ($t1 - $t0)}]
            set vb [expr {$v0 + ($v1 - $v0) * ($to - $t0) / ($t1 - $t0)}]
            lset areas $bin [expr {[lindex $areas $bin] + 0.5 * ($va + $vb) * ($to - $from)}]
            set from $to
        }
    }
    set middles {}
    set means {}
    for {set bin 0} {$bin < $bins} {incr bin} {
        lappend middles [expr {$origin + ($bin + 0.5) * $width}]
        lappend means [expr {[lindex $areas $bin] / $width}]
    }
    return [list $middles $means]
}

# Last time before a limit that a signal rises through a level, interpolated
proc fit::last_rise {times values level limit} {
    set found {}
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set t1 [lindex $times $index]
        if {$t1 > $limit} break
        set v0 [lindex $values [expr {$index - 1}]]
        set v1 [lindex $values $index]
        if {$v0 < $level && $v1 >= $level} {
            set t0 [lindex $times [expr {$index - 1}]]
            set found [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
        }
    }
    return $found
}

# IOUT of the model's settling law at each time after restart falls, as model/logamp.sv
# computes it: zero until release, then a bump final bump e^(-(t - release)/bump_tau) until
# the recovery starts (delay), and from then on
# final (1 - (1 + spike + tail) e^(-t/rise) + spike e^(-t/spike_tau) + tail e^(-t/tail_tau))
# with t counted from that start
proc fit::settling_response {law final release times} {
    set law [dict merge {bump 0.0 bump_tau 1e-6} $law]
    dict with law {}
    set lead [expr {1.0 + $spike + $tail}]
    set values {}
    foreach time $times {
        if {$time < $release} {
            lappend values 0.0
            continue
        }
        set since [expr {$time - $delay}]
        if {$since < 0} {
            set value [expr {$final * $bump * exp(-($time - $release) / $bump_tau)}]
        } else {
            set value [expr {$final * (1.0 - $lead * exp(-$since / $rise)
                + $spike * exp(-$since / $spike_tau) + $tail * exp(-$since / $tail_tau))}]
        }
        lappend values [expr {max(0.0, $value)}]
    }
    return $values
}

# Law from the features of a wake-up: the recovery starts rise ln 2 before the output's last
# rise through half its top (half_time), and an overshoot's excess at its peak is shared
# between the tail and the spike, each carried back from the peak to the start. An approach
# from below keeps the tail's own amplitude at the start (creep).
proc fit::settling_law {features final} {
    dict with features {}
    set start [expr {max(0.0, $half_time - $rise * log(2.0))}]
    set carry [expr {$peak_time - $start}]
    return [dict create delay $start rise $rise \
        spike [expr {$spike_share * $excess / $final * exp($carry / $spike_tau)}] \
        spike_tau $spike_tau \
        tail [expr {$tail_share * $excess / $final * exp($carry / $tail_tau) + $creep}] \
        tail_tau $tail_tau]
}

# Settling time (settle) or peak (peak) of the law of some features, read as the transistors'
proc fit::law_figure {figure final release times band features} {
    # a time constant far below the peak's delay carries the amplitude back to the start past
    # the range of a double; such a law is no candidate, so it reads as never settling and as
    # an unbounded peak, which steers the search away from it
    if {[catch {fit::settling_response [fit::settling_law $features $final] $final $release $times} \
            values options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "ARITH"} {
            return -options $options $values
        }
        return [expr {$figure eq "peak" ? 1.0 : [lindex $times end]}]
    }
    if {$figure eq "peak"} {
        return [tcl::mathfunc::max {*}$values]
    }
    dict get [measure::settle_time $times $values 0.0 $band final $final] time
}

# Scale one feature by 1/span to span until a figure of its law, which must rise with the
# feature, meets the goal; returns {features factor}, keeping the nearer end when no factor
# in the span meets it
proc fit::scale_feature {features name span figure goal} {
    set base [dict get $features $name]
    set lower [expr {-log($span)}]
    set upper [expr {log($span)}]
    dict set features $name [expr {$base * exp($lower)}]
    set lower_error [expr {[{*}$figure $features] - $goal}]
    dict set features $name [expr {$base * exp($upper)}]
    set upper_error [expr {[{*}$figure $features] - $goal}]
    if {$lower_error >= 0} {
        set exponent $lower
    } elseif {$upper_error <= 0} {
        set exponent $upper
    } else {
        for {set step 0} {$step < 30} {incr step} {
            set exponent [expr {0.5 * ($lower + $upper)}]
            dict set features $name [expr {$base * exp($exponent)}]
            if {[{*}$figure $features] < $goal} {
                set lower $exponent
            } else {
                set upper $exponent
            }
        }
    }
    dict set features $name [expr {$base * exp($exponent)}]
    return [list $features [expr {exp($exponent)}]]
}

# Last rise through 50% and 90% of a top before a limit; returns {half_time rise}, with rise
# the time constant of a first-order step that takes as long from 50% to 90%
proc fit::rise_times {times values top limit} {
    set high_time [fit::last_rise $times $values [expr {0.9 * $top}] $limit]
    if {$high_time eq ""} {
        error "the output never rises through [format %.3g [expr {0.9 * $top}]] A after restart"
    }
    set half_time [fit::last_rise $times $values [expr {0.5 * $top}] $high_time]
    if {$half_time eq ""} {
        set half_time $high_time
    }
    return [list $half_time [expr {max(0.1e-6, ($high_time - $half_time) / log(5.0))}]]
}

# Settling law of the model from IOUT of the transistors, with t = 0 where restart falls
# final is the DC output at the same input, release the model's output gate. The start and
# rise come from the last rise through 50% and 90% of the peak, the tail from the log of the
# excess at the end of the run and the spike from the rest of the excess's area. The
# overshoot is then scaled to the peak, and the time constant that decides the last exit
# from the band is trimmed to the transistors' settling time, so the law's two figures are
# the transistors' own. Returns the law in seconds, with the transistors' settling time
# (settle), recovery peak (peak) and the trim factor (trim).
proc fit::settling {times values final release band} {
    if {[llength $times] != [llength $values] || [llength $times] < 10} {
        error "settling fit needs matching time and output lists of 10 samples or more"
    }
    foreach value [concat $times $values] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "settling fit input is not a number: $value"
        }
    }
    if {$final <= 0 || $band <= 0} {
        error "settling fit needs a positive final value and band, got $final and $band"
    }
    if {[lindex $times 0] > 0 || [lindex $times end] <= 0} {
        error "settling fit needs a run that spans the fall of restart at t = 0"
    }

    # transistors' settling time
    set settled [measure::settle_time $times $values 0.0 $band final $final]
    if {![dict get $settled settled]} {
        error "the output has not settled by the end of the run: [dict get $settled reason]"
    }
    set target [dict get $settled time]

    # Take the peak from 0.5 us means after the output last lies below half its final value.
    # The means drop the glitch of some 10 ns when the output is released, and the recovery
    # then leaves out the bump while the output mirror opens before the multiplier recovers.
    lassign [fit::bin_means $times $values 0.5e-6] times values
    set recovery 0.0
    foreach time $times value $values {
        if {$time >= 0 && $value < 0.5 * $final} {
            set recovery $time
        }
    }
    set peak_value -1e99
    foreach time $times value $values {
        if {$time >= $recovery && $value > $peak_value} {
            set peak_value $value
            set peak_time $time
        }
    }
    set excess [expr {$peak_value - $final}]
    set overshoot [expr {$excess > 0.1 * $band}]

    # tail at the end of the run, after the peak or from the recovery on
    set from [expr {$overshoot ? $peak_time : $recovery}]
    set after_times {}
    set after_excess {}
    foreach time $times value $values {
        if {$time >= $from} {
            lappend after_times $time
            lappend after_excess [expr {$value - $final}]
        }
    }
    set high [expr {$overshoot ? min(3.0 * $band, 0.7 * $excess) : 3.0 * $band}]
    set tail [fit::decay $after_times $after_excess [expr {0.05 * $band}] $high]

    # start and rise
    set limit [expr {$overshoot ? $peak_time : [lindex $times end]}]
    lassign [fit::rise_times $times $values [expr {$overshoot ? $peak_value : $final}] $limit] \
        half_time rise
    set features [dict create half_time $half_time rise $rise peak_time $peak_time \
        excess 0.0 tail_share 0.0 spike_share 0.0 tail_tau $rise spike_tau $rise creep 0.0]
    set trimmed rise

    if {$overshoot} {
        # share the excess at the peak between the tail and the spike
        dict set features excess $excess
        set share 1.0
        set tail_tau $rise
        if {[llength $tail] == 2 && [lindex $tail 0] > 0} {
            lassign $tail amplitude tail_tau
            set share [expr {min(1.0, $amplitude * exp(-$peak_time / $tail_tau) / $excess)}]
        } elseif {$excess > $band && $target > $peak_time} {
            set tail_tau [expr {($target - $peak_time) / log($excess / $band)}]
        }
        set tail_tau [expr {max($rise, $tail_tau)}]
        dict set features tail_tau $tail_tau
        dict set features tail_share $share
        if {$share < 0.95} {
            # the tail's area to the end of the run is taken off the excess's
            set area 0.0
            for {set index 1} {$index < [llength $after_times]} {incr index} {
                set step [expr {[lindex $after_times $index] - [lindex $after_times [expr {$index - 1}]]}]
                set area [expr {$area + 0.5 * $step * ([lindex $after_excess $index]
                    + [lindex $after_excess [expr {$index - 1}]])}]
            }
            set span [expr {[lindex $after_times end] - $peak_time}]
            set area [expr {$area - $share * $excess * $tail_tau * (1.0 - exp(-$span / $tail_tau))}]
            set spike_tau [expr {$area / ((1.0 - $share) * $excess)}]
            if {$spike_tau > $rise} {
                dict set features spike_tau [expr {min($tail_tau, $spike_tau)}]
                dict set features spike_share [expr {1.0 - $share}]
            }
        }
        if {$excess > $band && $target > $peak_time} {
            set trimmed tail_tau
        }
    } elseif {[llength $tail] == 2 && [lindex $tail 0] < 0 && [lindex $tail 1] > 1.2 * $rise} {
        # A slow creep from below is a negative tail under a fast part that rises to
        # (1 + creep) of the final value, so the rise is read again against that height.
        lassign $tail amplitude tail_tau
        foreach pass {1 2} {
            set start [expr {max(0.0, $half_time - $rise * log(2.0))}]
            set creep [expr {max(-0.9, $amplitude * exp(-$start / $tail_tau) / $final)}]
            lassign [fit::rise_times $times $values [expr {(1.0 + $creep) * $final}] $limit] \
                half_time rise
        }
        set start [expr {max(0.0, $half_time - $rise * log(2.0))}]
        dict set features half_time $half_time
        dict set features rise $rise
        dict set features tail_tau $tail_tau
        dict set features creep [expr {max(-0.9, $amplitude * exp(-$start / $tail_tau) / $final)}]
        set trimmed tail_tau
    }

    # overshoot scaled to the peak and the deciding time constant to the settling time
    lassign [fit::calibrate $features $trimmed $overshoot $peak_value $target $final $release \
        $times $band] features factor
    foreach name {spike_tau tail_tau} {
        if {[dict get $features $name] < [dict get $features rise]} {
            dict set features $name [dict get $features rise]
        }
    }
    set law [fit::settling_law $features $final]

    # The bump between release and the recovery starts at its peak and keeps its charge.
    set response [fit::settling_response $law $final $release $times]
    set bump_peak 0.0
    set charge 0.0
    foreach time $times value $values model $response {
        if {$time >= $release && $time <= $recovery} {
            set bump_peak [expr {max($bump_peak, $value - $model)}]
            set charge [expr {$charge + ($value - $model) * 0.5e-6}]
        }
    }
    dict set law bump 0.0
    dict set law bump_tau 1e-6
    if {$bump_peak > 0.1 * $band && $charge > 0} {
        dict set law bump [expr {$bump_peak / $final}]
        dict set law bump_tau [expr {max(0.1e-6, $charge / $bump_peak)}]
    }
    dict set law settle $target
    dict set law peak $peak_value
    dict set law trim $factor
    return $law
}

# Overshoot scaled to the peak and one time constant to the settling time, in turns
# Returns {features factor}, with the time constant's factor over its first value.
proc fit::calibrate {features name overshoot peak_value target final release times band} {
    set settle_figure [list fit::law_figure settle $final $release $times $band]
    set peak_figure [list fit::law_figure peak $final $release $times $band]
    set base [dict get $features $name]
    for {set round 0} {$round < ($overshoot ? 4 : 1)} {incr round} {
        if {$overshoot} {
            lassign [fit::scale_feature $features excess 10.0 $peak_figure $peak_value] features
        }
        lassign [fit::scale_feature $features $name 4.0 $settle_figure $target] features
    }
    return [list $features [expr {[dict get $features $name] / $base}]]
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
