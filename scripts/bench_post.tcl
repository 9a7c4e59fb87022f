# Figures of the benches from the data they write
#
# Usage: tclsh scripts/bench_post.tcl BENCH [FOLDER]
# FOLDER defaults to $SIGNOFF_DIR; the supply comes from $SIGNOFF_VDD.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set full_scale 123.4e-9
set band 2.47e-9
set output_max 130e-9

proc figure {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}

proc columns {rows index} {
    set values {}
    foreach row $rows { lappend values [lindex $row $index] }
    return $values
}

proc supply {} {
    if {![info exists ::env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set"
    }
    return $::env(SIGNOFF_VDD)
}

# ideal output, 15 nA x log2(Iin / 1 nA)
proc ideal {input} {
    expr {15e-9 * log($input / 1e-9) / log(2.0)}
}

proc transfer {folder} {
    set rows [measure::read_table [file join $folder transfer.dat] 4]
    set inputs [columns $rows 1]
    set outputs [columns $rows 2]
    set pins [columns $rows 3]
    puts "transfer curve"
    puts [format "%10s %10s %10s" "Iin nA" "Iout nA" "ideal nA"]
    foreach input $inputs output $outputs {
        puts [format "%10.3f %10.3f %10.3f" [expr {$input * 1e9}] [expr {$output * 1e9}] \
            [expr {[ideal $input] * 1e9}]]
    }
    set fit [measure::log_fit $inputs $outputs]
    figure slope_na_dec [expr {[dict get $fit slope] * 1e9}]
    figure intercept_db [dict get $fit intercept_db]
    figure conformance_db [dict get $fit conformance_db]
    set error [measure::error_fs $inputs $outputs $::full_scale]
    figure error_pct_fs [dict get $error error_pct]
    puts [format "worst error %+.3g %% of full scale at %.3g nA" [dict get $error signed_pct] \
        [expr {[dict get $error worst_input] * 1e9}]]
    figure iin_pin_low_v [lindex $pins 0]
    figure iin_pin_high_v [lindex $pins end]
}

proc tempco {folder} {
    foreach celsius {0 27 70} {
        set rows [measure::read_table [file join $folder tempco_$celsius.dat] 3]
        set fit [measure::log_fit [columns $rows 1] [columns $rows 2]]
        set slope($celsius) [dict get $fit slope]
        figure slope_${celsius}c_na_dec [expr {$slope($celsius) * 1e9}]
    }
    set worst 0.0
    foreach celsius {0 70} {
        set deviation [expr {abs($slope($celsius) / $slope(27) - 1.0) * 100.0}]
        set worst [expr {max($worst, $deviation)}]
    }
    figure slope_dev_pct $worst
}

# read a transient written as time followed by the named columns
proc waveform {folder names} {
    set rows [measure::read_table [file join $folder wave.dat] [expr {[llength $names] + 1}]]
    set result [dict create time [columns $rows 0]]
    set index 1
    foreach name $names {
        dict set result $name [columns $rows $index]
        incr index
    }
    return $result
}

proc window_max {times values from to} {
    set peak -1e99
    foreach time $times value $values {
        if {$time >= $from && $time <= $to && $value > $peak} { set peak $value }
    }
    return $peak
}

proc window_min {times values from to} {
    set low 1e99
    foreach time $times value $values {
        if {$time >= $from && $time <= $to && $value < $low} { set low $value }
    }
    return $low
}

# Plateaus of a stepped input as a list of {level from to}: runs of samples within 1% of
# their first sample that last 5 us or more, so the samples on a step's edge drop out
proc input_levels {times inputs} {
    set levels {}
    set level [lindex $inputs 0]
    set from [lindex $times 0]
    set to $from
    foreach time $times input $inputs {
        if {abs($input - $level) > 0.01 * abs($level)} {
            if {$to - $from >= 5e-6} { lappend levels [list $level $from $to] }
            set level $input
            set from $time
        }
        set to $time
    }
    if {$to - $from >= 5e-6} { lappend levels [list $level $from $to] }
    return $levels
}

# The whole IP wakes at the first input level, which it holds until the wake-up figures are
# decided. Each level is then read over the last 10 us that it is held, while READY is high.
proc function {folder} {
    set vdd [supply]
    set wave [waveform $folder {iout reference control ready restart iin input}]
    set times [dict get $wave time]
    set levels [input_levels $times [dict get $wave input]]
    if {[llength $levels] != 3} {
        error "expected the input at 3 levels, found [llength $levels]"
    }
    wake_figures $wave [lindex $levels 0 2]
    set inputs {}
    set outputs {}
    set worst 0.0
    foreach level $levels {
        lassign $level input from to
        set from [expr {$to - 10e-6}]
        set ready_low [window_min $times [dict get $wave ready] $from $to]
        if {$ready_low < 0.9 * $vdd} {
            puts "READY is low ([format %.3g $ready_low] V) while Iout is read at [format %.0f [expr {$from * 1e6}]] us, so no figure is given"
            return
        }
        set output [measure::window_mean $times [dict get $wave iout] $from $to]
        lappend inputs $input
        lappend outputs $output
        set error [expr {abs($output - [ideal $input]) / $::full_scale * 100.0}]
        set worst [expr {max($worst, $error)}]
        puts [format "Iin %5.0f nA: Iout %.2f nA, ideal %.2f nA, read %.0f us to %.0f us" \
            [expr {$input * 1e9}] [expr {$output * 1e9}] [expr {[ideal $input] * 1e9}] \
            [expr {$from * 1e6}] [expr {$to * 1e6}]]
    }
    figure slope_na_dec [expr {[dict get [measure::log_fit $inputs $outputs] slope] * 1e9}]
    figure error_pct_fs $worst
}

proc power {folder} {
    set vdd [supply]
    set wave [waveform $folder {idd ready}]
    set times [dict get $wave time]
    set ready_low [window_min $times [dict get $wave ready] 300e-6 400e-6]
    figure power_ready [expr {$ready_low >= 0.9 * $vdd ? 1 : 0}] %d
    if {$ready_low < 0.9 * $vdd} {
        puts "READY is low during the averaging window, so no power figure is given"
        return
    }
    set current [measure::window_mean $times [dict get $wave idd] 300e-6 400e-6]
    figure idd_na [expr {$current * 1e9}]
    figure power_uw [expr {$current * $vdd * 1e6}]
}

proc pd {folder} {
    set wave [waveform $folder {idd ready iout ib2 ib4}]
    set times [dict get $wave time]
    set current [measure::window_mean $times [dict get $wave idd] 50e-6 150e-6]
    set magnitude {}
    foreach value [dict get $wave iout] { lappend magnitude [expr {abs($value)}] }
    figure idd_na [expr {$current * 1e9}]

    # current that the bias pins take from their sources, which the supply current leaves out
    set bias_total 0.0
    foreach pin {ib2 ib4} {
        set pin_current [measure::window_mean $times [dict get $wave $pin] 50e-6 150e-6]
        set bias_total [expr {$bias_total + $pin_current}]
        figure ${pin}_pd_na [expr {$pin_current * 1e9}]
    }
    figure ibias_pd_na [expr {$bias_total * 1e9}]
    figure ready_max_v [window_max $times [dict get $wave ready] 0 150e-6]
    figure iout_pd_na [expr {[measure::window_mean $times $magnitude 50e-6 150e-6] * 1e9}]
}

# Supply current with EN low after EN has been high: averaged 50 us to 150 us after each fall
# of EN, the first while restart is still asserted and the second once READY has risen
proc pd_cycle {folder} {
    set half [expr {[supply] / 2}]
    set wave [waveform $folder {idd en ready restart}]
    set times [dict get $wave time]
    set en [dict get $wave en]
    set falls {}
    set after -1e99
    while {[set fall [measure::crossing $times $en $half fall $after]] ne ""} {
        lappend falls $fall
        set after [expr {$fall + 1e-12}]
    }
    if {[llength $falls] != 2} {
        error "EN falls [llength $falls] times, where the run needs two falls"
    }

    # each fall must be the case that its figure names, read 50 ns before EN's midpoint
    lassign $falls first second
    set restart_at_fall [lindex [dict get [before $wave [expr {$first - 50e-9}]] restart] end]
    if {$restart_at_fall < $half} {
        error "restart is low ([format %.3g $restart_at_fall] V) when EN first falls, so that pulse did not end inside restart"
    }
    set ready_at_fall [lindex [dict get [before $wave [expr {$second - 50e-9}]] ready] end]
    if {$ready_at_fall < $half} {
        error "READY is low ([format %.3g $ready_at_fall] V) when EN falls again, so the wake-up had not completed"
    }

    figure en_pulse_us [expr {($first - [measure::crossing $times $en $half rise]) * 1e6}]
    foreach fall $falls name {idd_restart_na idd_ready_na} {
        set current [measure::window_mean $times [dict get $wave idd] [expr {$fall + 50e-6}] [expr {$fall + 150e-6}]]
        figure $name [expr {$current * 1e9}]
    }
}

# supply current of each leaf with EN low
proc leakage {folder} {
    set leaves {stage_in stage_ref muldiv out bias pwr}
    set wave [waveform $folder $leaves]
    set times [dict get $wave time]
    set total 0.0
    foreach leaf $leaves {
        set current [measure::window_mean $times [dict get $wave $leaf] 50e-6 150e-6]
        set total [expr {$total + $current}]
        figure leak_${leaf}_na [expr {$current * 1e9}]
    }
    figure leak_total_na [expr {$total * 1e9}]
}

# time in us from start until IOUT last enters the band around the DC reference's final value;
# an output that never settles reads the run's length and says why
proc settle_after {wave start} {
    set final [lindex [dict get $wave reference] end]
    set result [measure::settle_time [dict get $wave time] [dict get $wave iout] $start $::band final $final]
    if {![dict get $result settled]} {
        puts "output has not settled: [dict get $result reason]"
    }
    puts [format "final value from the DC reference: %.3f nA" [expr {$final * 1e9}]]
    return [expr {[dict get $result time] * 1e6}]
}

# the samples of every column up to a time
proc before {wave stop} {
    set times [dict get $wave time]
    set count 0
    foreach time $times {
        if {$time > $stop} break
        incr count
    }
    set result [dict create]
    dict for {name values} $wave {
        dict set result $name [lrange $values 0 [expr {$count - 1}]]
    }
    return $result
}

# settling and READY of a wake-up or a supply ramp
proc settle {folder} {
    wake_figures [waveform $folder {iout reference control ready restart iin}]
}

# Settling and the output's excess are read up to stop (the end of the run by default), since
# the output leaves its band when a later input step moves it, and READY and restart over the run.
proc wake_figures {wave {stop ""}} {
    set vdd [supply]
    set times [dict get $wave time]
    set start [measure::crossing $times [dict get $wave control] [expr {$vdd / 2}] rise]
    if {$start eq ""} {
        error "the control input never crosses [expr {$vdd / 2}] V"
    }
    set early [expr {$stop eq "" ? $wave : [before $wave $stop]}]
    set settle [settle_after $early $start]
    figure settle_us $settle
    set ready [measure::crossing $times [dict get $wave ready] [expr {$vdd / 2}] rise $start]
    set rises [measure::count_crossings $times [dict get $wave ready] [expr {$vdd / 2}] rise]
    figure ready_rises $rises %d
    if {$ready eq ""} {
        puts "READY never rises"
    } else {
        set ready_us [expr {($ready - $start) * 1e6}]
        figure ready_us $ready_us
        figure ready_margin_us [expr {$ready_us - $settle}]
    }
    set output [measure::excess [dict get $early time] [dict get $early iout] $::output_max]
    figure iout_peak_na [expr {[dict get $output peak] * 1e9}]
    figure iout_excess_pc [expr {[dict get $output charge] * 1e12}]
    set release [measure::crossing $times [dict get $wave restart] [expr {$vdd / 2}] fall $start]
    if {$release eq ""} {
        puts "restart never falls"
    } else {
        figure restart_us [expr {($release - $start) * 1e6}]
        set pin {}
        foreach time $times value [dict get $wave iin] {
            if {$time >= $release} { set pin $value; break }
        }
        figure iin_at_restart_v $pin
    }
}

# samples from a time on
proc samples_from {times values from} {
    set kept {}
    foreach time $times value $values {
        if {$time >= $from} { lappend kept $value }
    }
    return $kept
}

# first rising edge of the input current, which must start low and end high
proc input_step {times inputs} {
    set end [lindex $inputs end]
    if {$end <= 0} {
        error "the input ends at [format %.3g $end] A, not above 0"
    }
    set step [measure::crossing $times $inputs [expr {$end / 2}] rise]
    if {$step eq ""} {
        error "the input never steps up to [format %.3g $end] A"
    }
    return $step
}

# settling after the input steps from 0 to 3 nA with EN held high
proc recovery_en_high {folder} {
    set wave [waveform $folder {iout reference input iin}]
    set times [dict get $wave time]
    set step [input_step $times [dict get $wave input]]
    figure recovery_en_high_us [settle_after $wave $step]
    figure pin_step_v [lindex [samples_from $times [dict get $wave iin] $step] 0]
    figure pin_end_v [lindex [dict get $wave iin] end]
}

# settling and READY after an EN pulse that follows the input step
proc recovery_en_pulse {folder} {
    set vdd [supply]
    set half [expr {$vdd / 2}]
    set wave [waveform $folder {iout reference en ready restart iin input}]
    set times [dict get $wave time]
    set step [input_step $times [dict get $wave input]]
    set ready_at_step [lindex [samples_from $times [dict get $wave ready] $step] 0]
    if {$ready_at_step < 0.9 * $vdd} {
        error "READY is low ([format %.3g $ready_at_step] V) when the input steps, so the macro had not settled"
    }
    set low [measure::crossing $times [dict get $wave en] $half fall $step]
    if {$low eq ""} {
        error "EN never falls after the input step"
    }
    set high [measure::crossing $times [dict get $wave en] $half rise $low]
    if {$high eq ""} {
        error "EN never rises again after it falls"
    }
    figure en_low_us [expr {($high - $low) * 1e6}]
    figure pin_step_v [lindex [samples_from $times [dict get $wave iin] $step] 0]

    set settle [settle_after $wave $high]
    figure recovery_en_pulse_us $settle

    # READY after the pulse
    set ready [measure::crossing $times [dict get $wave ready] $half rise $high]
    if {$ready eq ""} {
        error "READY never rises after EN rises again"
    }
    set later [samples_from $times $times $high]
    figure ready_rises [measure::count_crossings $later [samples_from $times [dict get $wave ready] $high] $half rise] %d
    set ready_us [expr {($ready - $high) * 1e6}]
    figure ready_us $ready_us
    figure ready_margin_us [expr {$ready_us - $settle}]

    # restart and the pin when it ends
    set release [measure::crossing $times [dict get $wave restart] $half fall $high]
    if {$release eq ""} {
        error "restart never falls after EN rises again"
    }
    figure restart_us [expr {($release - $high) * 1e6}]
    figure iin_at_restart_v [lindex [samples_from $times [dict get $wave iin] $release] 0]

    # The run starts from the power-down operating point at zero input, where the pin is about
    # as low as after a long time at zero input with EN high, so the first wake-up shows the
    # restart pull-up lifting a collapsed pin.
    set first [measure::crossing $times [dict get $wave restart] $half fall]
    figure iin_start_v [lindex [dict get $wave iin] 0]
    figure iin_first_restart_v [lindex [samples_from $times [dict get $wave iin] $first] 0]
    set output [measure::excess $later [samples_from $times [dict get $wave iout] $high] $::output_max]
    figure iout_peak_na [expr {[dict get $output peak] * 1e9}]
    figure iout_excess_pc [expr {[dict get $output charge] * 1e12}]
}

# Signal-path devices as drain and source nodes, each a name in the operating-point files
# written by benches/analog_op.sp; vss reads 0 V. Saturation in weak inversion needs about
# 4 U_T of V_DS, so the figure is the smallest |V_DS| of the list. Diode-connected devices
# (M9, M10, M13, la_out's M3 and the top of each stage's self-cascode diode, MP1C) are left
# out, since their V_DS is their own V_GS whatever the headroom: MP1C_ref reads 55 mV at
# ff_hot and moves MP1's V_DS against MP2's by a few millivolts.
proc signal_path_devices {} {
    set devices {}
    foreach {stage pins} {
        in {ia iin da da_in ga ga_in nb nb_in db db_in ix ix}
        ref {ia ia_ref da da_ref ga ga_ref nb nb_ref db db_ref ix iref}
    } {
        set inside "xstage_$stage"
        foreach {device drain source} {
            MF pg ga  MCA ia da  MCB nb db  MS vdd ng  MFB gb fb  MV vs sv  MBS ng sv
            MP1 q1 p1s  MP2 q2 p2s  MP2C pn q2
            MN1 r1 n1s  MN1C nm r1  MN2 r2 n2s  MN2C ix r2
        } {
            # the input stage ties MCB's gate to VDD, so there it is a closed switch
            if {$stage eq "in" && $device eq "MCB"} continue
            set nodes {}
            foreach node [list $drain $source] {
                if {$node eq "vdd"} {
                    lappend nodes vdd
                } elseif {[dict exists $pins $node]} {
                    lappend nodes [dict get $pins $node]
                } elseif {$node in {gb vs}} {
                    lappend nodes ${node}_$stage
                } else {
                    lappend nodes $inside.$node
                }
            }
            lappend devices ${device}_$stage {*}$nodes
        }
    }
    lappend devices MA_in da_in vs_in  MB_in db_in vs_in  MA_ref da_ref vs_ref  MB_ref db_ref vs_ref
    foreach {device drain source} {
        M11 d11 s2  M12 d12 s2  MC11 ib4m d11  MC12 im d12  M14 s2 s3
    } {
        lappend devices $device [expr {[string match {[sd][0-9]*} $drain] ? "xmuldiv.$drain" : $drain}] \
            xmuldiv.$source
    }
    lappend devices M5 xout.d5 xout.a2  M4 xout.a1 vss  M6 xout.a2 vss
    # MM4 is left out: its cascode's gate is the IB4 diode's, so it sits at exactly the V_DS of
    # MI4 that it copies, about 80 mV at ss_cold, and copies without saturation
    lappend devices MO2 vdd nb_in  MA_bias vdd ia_ref  MB_bias vdd nb_ref  MMC4 xbias.dm4 xbias.cm4

    # nodes inside la_analog sit under its instance, the bench's pins at the top
    set result {}
    foreach {device drain source} $devices {
        set nodes {}
        foreach node [list $drain $source] {
            lappend nodes [expr {$node in {iin vdd vss} ? $node : "xdut.$node"}]
        }
        lappend result $device {*}$nodes
    }
    return $result
}

# node voltages of one operating point, written by wrdata with vector names
proc operating_point {path} {
    if {![file exists $path]} {
        error "missing operating-point file $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] != 2} {
        error "$path: expected a header and one row, got [llength $lines] lines"
    }
    lassign $lines header row
    set names [lrange $header 1 end]
    set values [lrange $row 1 end]
    if {[llength $names] != [llength $values]} {
        error "$path: [llength $names] names against [llength $values] values"
    }
    set point [dict create vss 0.0]
    foreach name $names value $values {
        if {![string is double -strict $value]} {
            error "$path: not a number: $value"
        }
        if {![regexp {^v\((.+)\)$} [string tolower $name] -> node]} {
            error "$path: not a node voltage: $name"
        }
        dict set point $node $value
    }
    return $point
}

# smallest |V_DS| of the signal path at 3 nA and 300 nA
proc analog_op {folder} {
    set worst {}
    foreach level {3n 300n} {
        set point [operating_point [file join $folder op_$level.dat]]
        puts "V_DS at IIN = $level, mV:"
        foreach {device drain source} [signal_path_devices] {
            foreach node [list $drain $source] {
                if {![dict exists $point $node]} {
                    error "op_$level.dat has no node $node (device $device)"
                }
            }
            set vds [expr {abs([dict get $point $drain] - [dict get $point $source]) * 1e3}]
            puts [format "  %-8s %7.1f" $device $vds]
            if {$worst eq "" || $vds < [lindex $worst 0]} {
                set worst [list $vds $device $level]
            }
        }
    }
    lassign $worst vds device level
    puts "tightest: $device at IIN = $level"
    figure min_vds_mv $vds
}

lassign $argv bench folder
if {$folder eq ""} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "usage: bench_post.tcl BENCH [FOLDER] (or set SIGNOFF_DIR)"
        exit 2
    }
    set folder $env(SIGNOFF_DIR)
}
set procedures {transfer transfer tempco tempco function function power power pd pd pd_cycle pd_cycle
    leakage leakage
    wakeup settle startup settle startup_3n settle startup_slow settle
    startup_bias settle wakeup_fs settle wakeup_pin settle wakeup_bias settle
    recovery_en_high recovery_en_high recovery_en_pulse recovery_en_pulse analog_op analog_op}
if {![dict exists $procedures $bench]} {
    puts stderr "unknown bench $bench"
    exit 2
}
if {[catch {[dict get $procedures $bench] $folder} message]} {
    puts stderr "error: $message"
    exit 1
}
