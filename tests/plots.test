# Plot data tests

package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts plots.tcl]
source $script

set cases [file join $here cases]
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] plots_test_[pid]]
file delete -force $folder
file mkdir $folder

# slope of the ideal law in nA a decade
set ideal_slope [expr {15.0 / log10(2.0)}]

# write a transfer.dat of gain times the ideal law plus an offset, 5 points a decade
proc write_transfer {path {gain 1.0} {offset 0.0} {points 11}} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    for {set step 0} {$step < $points} {incr step} {
        set input [expr {3e-9 * pow(10.0, $step / 5.0)}]
        set output [expr {$gain * [plots::ideal $input] + $offset}]
        puts $handle [format " %.10e  %.10e  %.10e  %.10e " $step $input $output 0.8]
    }
    close $handle
}

# write a wave.dat of time, iout, reference, EN, READY, restart and iin, 1 us a step
proc write_wave {path enable {stop 500e-6}} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    for {set step 0} {$step * 1e-6 <= $stop} {incr step} {
        set time [expr {$step * 1e-6}]
        set ready [expr {$time > 250e-6 ? 1.6 : 0.0}]
        puts $handle [format "%.6e %.6e %.6e %.6e %.6e %.6e %.6e" $time 20e-9 23.8e-9 \
            [apply $enable $time] $ready 0.0 0.8]
    }
    close $handle
}

# write the run folder of one transistor-level bench
proc write_run {folder corner} {
    file mkdir $folder
    file copy -force [file join $::cases cells_headers.spice] [file join $folder cells.spice]
    set handle [open [file join $folder run.sp] w]
    puts $handle "* run at $corner, 1.8 V, 27 C"
    close $handle
}

proc near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance}
}

proc inputs {} {
    set values {}
    for {set step 0} {$step <= 10} {incr step} {
        lappend values [expr {3e-9 * pow(10.0, $step / 5.0)}]
    }
    return $values
}

test error-ideal {the ideal law reads 0 % everywhere} -body {
    set errors [plots::error_pct [inputs] [lmap input [inputs] {plots::ideal $input}]]
    expr {[tcl::mathfunc::max {*}[lmap value $errors {expr {abs($value)}}]] < 1e-9}
} -result 1

test error-offset {1.234 nA above the ideal law reads +1.000 % of 123.4 nA} -body {
    set outputs [lmap input [inputs] {expr {[plots::ideal $input] + 1.234e-9}}]
    lsort -unique [lmap value [plots::error_pct [inputs] $outputs] {format %.3f $value}]
} -result 1.000

test error-sign {2.468 nA below the ideal law reads -2.000 %} -body {
    set outputs [lmap input [inputs] {expr {[plots::ideal $input] - 2.468e-9}}]
    lsort -unique [lmap value [plots::error_pct [inputs] $outputs] {format %.3f $value}]
} -result -2.000

test error-double {twice the ideal law reads 19.27 % at 3 nA and 100.03 % at 300 nA} -body {
    set outputs [lmap input [inputs] {expr {2.0 * [plots::ideal $input]}}]
    set errors [plots::error_pct [inputs] $outputs]
    list [format %.2f [lindex $errors 0]] [format %.2f [lindex $errors end]]
} -result {19.27 100.03}

test error-unmatched {unequal lists are refused} -body {
    plots::error_pct {3e-9 30e-9} {23.8e-9}
} -returnCodes error -match glob -result {*matching points*}

test transfer-read {a transfer file reads its IIN and IOUT columns} -body {
    set path [file join $::folder transfer_gain.dat]
    write_transfer $path 1.0 1.234e-9
    set curve [plots::transfer $path]
    list [llength [dict get $curve inputs]] [near [lindex [dict get $curve inputs] end] 300e-9 1e-18] \
        [format %.3f [lindex [plots::error_pct [dict get $curve inputs] [dict get $curve outputs]] 5]]
} -result {11 1 1.000}

test transfer-missing {a missing transfer file fails} -body {
    plots::transfer [file join $::folder no_such transfer.dat]
} -returnCodes error -match glob -result {missing data file*}

test transfer-garbled {a transfer file short of its four columns fails} -body {
    plots::transfer [file join $::cases transfer_garbled.dat]
} -returnCodes error -match glob -result {*expected 4 columns*}

test transfer-number {a garbled IOUT in a transfer file fails} -body {
    set path [file join $::folder transfer_number.dat]
    write_transfer $path
    set handle [open $path]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [regsub {(\n\s+\S+\s+\S+\s+)([0-9.]+)e} $text {\1\2Oe}]
    close $handle
    plots::transfer $path
} -returnCodes error -match glob -result {*line 2: not a number*}

test transfer-partial {a sweep that stops at 119 nA fails} -body {
    set path [file join $::folder transfer_partial.dat]
    write_transfer $path 1.0 0.0 9
    plots::transfer $path
} -returnCodes error -match glob -result {*not 3 nA to 300 nA*}

test model-read {the model case reads +1.000 % for the model and 0 % for the transistors} -body {
    set model [plots::model [file join $::cases model_transfer.dat]]
    set inputs [dict get $model inputs]
    list [llength $inputs] \
        [lsort -unique [lmap value [plots::error_pct $inputs [dict get $model outputs]] {format %.3f $value}]] \
        [lsort -unique [lmap value [plots::error_pct $inputs [dict get $model transistor]] {format %.3f [expr {abs($value)}]}]]
} -result {11 1.000 0.000}

test model-missing {a missing model file fails} -body {
    plots::model [file join $::cases no_such_model_transfer.dat]
} -returnCodes error -match glob -result {missing data file*}

test model-garbled {a garbled model number fails} -body {
    plots::model [file join $::cases model_garbled.dat]
} -returnCodes error -match glob -result {*line 8: not a number*}

test model-columns {a model file of two columns fails} -body {
    plots::model [file join $::cases model_columns.dat]
} -returnCodes error -match glob -result {*expected 3 columns*}

test model-partial {a model sweep that stops at 119 nA fails} -body {
    plots::model [file join $::cases model_partial.dat]
} -returnCodes error -match glob -result {*not 3 nA to 300 nA*}

test slope-samples {each sample reads its own slope, in sample order past 9} -body {
    set bench [file join $::folder slopes]
    for {set number 1} {$number <= 12} {incr number} {
        write_transfer [file join $bench tt_sample_$number transfer.dat] [expr {1.0 + ($number - 6) / 100.0}]
    }
    set slopes [plots::sample_slopes [plots::sample_folders $bench tt]]
    list [llength $slopes] \
        [near [lindex $slopes 0] [expr {0.95 * $::ideal_slope}] 1e-6] \
        [near [lindex $slopes 1] [expr {0.96 * $::ideal_slope}] 1e-6] \
        [near [lindex $slopes 9] [expr {1.04 * $::ideal_slope}] 1e-6] \
        [near [lindex $slopes 11] [expr {1.06 * $::ideal_slope}] 1e-6]
} -result {12 1 1 1 1}

test slope-double {a sample at twice the gain reads twice the slope} -body {
    set bench [file join $::folder double]
    write_transfer [file join $bench tt_sample_1 transfer.dat] 1.0
    write_transfer [file join $bench tt_sample_2 transfer.dat] 2.0
    lassign [plots::sample_slopes [plots::sample_folders $bench tt]] single double
    list [format %.2f $single] [format %.2f $double]
} -result {49.83 99.66}

test slope-offset {an offset leaves the slope alone} -body {
    set bench [file join $::folder offset]
    write_transfer [file join $bench tt_sample_1 transfer.dat] 1.0 5e-9
    write_transfer [file join $bench tt_sample_2 transfer.dat] 1.0 -5e-9
    lmap slope [plots::sample_slopes [plots::sample_folders $bench tt]] {format %.2f $slope}
} -result {49.83 49.83}

test slope-gap {a missing sample number fails} -body {
    set bench [file join $::folder gap]
    foreach number {1 2 4} {
        write_transfer [file join $bench tt_sample_$number transfer.dat]
    }
    plots::sample_folders $bench tt
} -returnCodes error -match glob -result {*no tt_sample_3*}

test slope-none {a bench folder without samples fails} -body {
    set bench [file join $::folder none]
    write_transfer [file join $bench tt transfer.dat]
    plots::sample_folders $bench tt
} -returnCodes error -match glob -result {*holds 0 mismatch samples*}

test slope-no-data {a sample folder without its transfer file fails} -body {
    set bench [file join $::folder empty_sample]
    write_transfer [file join $bench tt_sample_1 transfer.dat]
    file mkdir [file join $bench tt_sample_2]
    plots::sample_slopes [plots::sample_folders $bench tt]
} -returnCodes error -match glob -result {missing data file*tt_sample_2*}

test spread-known {49, 50 and 51 give a mean of 50 and a sigma of 1} -body {
    set forward [plots::spread {49.0 50.0 51.0}]
    set backward [plots::spread {51.0 50.0 49.0}]
    list [format %.6f [dict get $forward mean]] [format %.6f [dict get $forward sigma]] \
        [expr {$forward eq $backward}]
} -result {50.000000 1.000000 1}

test spread-one {one value has no spread} -body {
    plots::spread {50.0}
} -returnCodes error -match glob -result {*at least 2*}

test wake-time {time counts from EN rising at 10.5 us, IOUT in nA and READY in V} -body {
    set path [file join $::folder wake_rise wave.dat]
    write_wave $path {{time} {expr {$time > 10.2e-6 ? 1.6 : 0.0}}}
    set wave [plots::wake $path]
    set points [dict get $wave points]
    set last [lindex $points end]
    list [format %.2f [expr {[dict get $wave start] * 1e6}]] [format %.2f [lindex $points 0 0]] \
        [format %.2f [lindex $last 0]] [format %.1f [lindex $last 1]] [format %.1f [lindex $last 2]] \
        [format %.1f [lindex $last 3]]
} -result {10.50 -9.50 289.50 20.0 23.8 1.6}

test wake-edge {EN falling at 5 us and rising at 20 us starts at the rise} -body {
    set path [file join $::folder wake_edges wave.dat]
    write_wave $path {{time} {expr {$time < 5.2e-6 || $time > 20.2e-6 ? 1.6 : 0.0}}}
    format %.2f [expr {[dict get [plots::wake $path] start] * 1e6}]
} -result 20.50

test wake-falling {EN that only falls fails} -body {
    set path [file join $::folder wake_fall wave.dat]
    write_wave $path {{time} {expr {$time < 10.2e-6 ? 1.6 : 0.0}}}
    plots::wake $path
} -returnCodes error -match glob -result {EN never rises*}

test wake-stuck {EN held low, with the solver's noise on it, fails} -body {
    set path [file join $::folder wake_stuck wave.dat]
    write_wave $path {{time} {expr {$time > 10.2e-6 ? 1e-17 : 0.0}}}
    plots::wake $path
} -returnCodes error -match glob -result {EN never rises*}

test wake-short {a wave that ends 289.5 us after EN, short of 290 us, fails} -body {
    set path [file join $::folder wake_short wave.dat]
    write_wave $path {{time} {expr {$time > 10.2e-6 ? 1.6 : 0.0}}} 300e-6
    plots::wake $path
} -returnCodes error -match glob -result {*ends 289.5 us after EN rises*}

test wake-garbled {a wave file short of its seven columns fails} -body {
    plots::wake [file join $::cases transfer_ideal.dat]
} -returnCodes error -match glob -result {*expected 7 columns*}

test wake-missing {a missing wave file fails} -body {
    plots::wake [file join $::folder no_such wave.dat]
} -returnCodes error -match glob -result {missing data file*}

test netlist-headers {cells.spice headers name the extracted, schematic and kit cells} -body {
    set cells [plots::netlist [file join $::cases cells_headers.spice]]
    list [dict get $cells extracted] [dict get $cells schematic] [dict get $cells kit] \
        [plots::describe $cells] [plots::brief $cells]
} -result {{la_core Magic} la_stage 1 {la_core extracted layout (Magic), la_stage schematic, 1 kit standard cells} {la_core extracted layout, other leaves schematic}}

test netlist-schematic {a run without extracted cells reads as schematic} -body {
    plots::brief [dict create extracted {} schematic {la_stage la_out} kit 0]
} -result schematic

test netlist-none {a cells.spice without headers fails} -body {
    plots::netlist [file join $::cases cells_none.spice]
} -returnCodes error -match glob -result {*names no cells}

test netlist-missing {a missing cells.spice fails} -body {
    plots::netlist [file join $::folder no_such cells.spice]
} -returnCodes error -match glob -result {missing netlist file*}

test conditions-title {the deck title gives the conditions} -body {
    write_run [file join $::folder conditions] ss
    plots::conditions [file join $::folder conditions run.sp]
} -result {ss, 1.8 V, 27 C}

test conditions-garbled {a deck without the run title fails} -body {
    plots::conditions [file join $::cases cells_headers.spice]
} -returnCodes error -match glob -result {*does not begin with a run title*}

# write a run folder with every file the plots read
proc write_tree {run} {
    set spec [file join $run spec]
    foreach corner {tt ss_cold ff_hot} {
        set bench [file join $spec transfer $corner]
        write_run $bench $corner
        write_transfer [file join $bench transfer.dat]
        file mkdir [file join $spec model $corner]
        file copy -force [file join $::cases model_transfer.dat] [file join $spec model $corner]
    }
    for {set number 1} {$number <= 3} {incr number} {
        set bench [file join $spec transfer tt_sample_$number]
        write_run $bench tt
        write_transfer [file join $bench transfer.dat] [expr {1.0 + $number / 100.0}]
    }
    set bench [file join $spec wakeup ss_cold]
    write_run $bench ss
    write_wave [file join $bench wave.dat] {{time} {expr {$time > 10.2e-6 ? 1.6 : 0.0}}}
}

test script-missing {a run without the wake-up wave fails and draws nothing} -body {
    set run [file join $::folder tree_missing]
    write_tree $run
    file delete [file join $run spec wakeup ss_cold wave.dat]
    set out [file join $::folder plots_missing]
    set code [catch {exec tclsh $::script $run $run $out {CI run of commit 1234567} 2>@1} message]
    list $code [string match "*error: missing data file*wave.dat*" $message] \
        [llength [glob -nocomplain -directory $out *.png]]
} -result {1 1 0}

test script-model-missing {a model folder without its files fails and draws nothing} -body {
    set run [file join $::folder tree_model]
    write_tree $run
    set out [file join $::folder plots_model]
    set code [catch {exec tclsh $::script $run [file join $::folder tree_missing_model] $out {CI run of commit 1234567} 2>@1} message]
    list $code [string match "*is not a folder*" $message] [llength [glob -nocomplain -directory $out *.png]]
} -result {1 1 0}

test script-complete {a complete run is read in full and drawn} -body {
    set run [file join $::folder tree_complete]
    write_tree $run
    set out [file join $::folder plots_complete]
    set code [catch {exec tclsh $::script $run $run $out {CI run of commit 1234567} 2>@1} message]
    list $code [llength [glob -nocomplain -directory $out *.png]]
} -result {0 4}

test script-run-name {each caption names the run by the name given, and the folder after it} -body {
    set run [file join $::folder tree_named]
    write_tree $run
    set out [file join $::folder plots_named]
    exec tclsh $::script $run $run $out {CI run of commit 1234567} 2>@1
    set named 0
    foreach caption [glob -directory $out *.txt] {
        set handle [open $caption]
        set text [read $handle]
        close $handle
        incr named [string match "*Run: CI run of commit 1234567, files under $run:*" $text]
    }
    set named
} -result 4

test script-build-folder {a run under a build folder is shown from build/ on, without the machine's path} -body {
    set run [file join $::folder clone build signoff logamp]
    write_tree $run
    set out [file join $::folder plots_build]
    exec tclsh $::script $run $run $out {CI run of commit 1234567} 2>@1
    set handle [open [file join $out transfer.txt]]
    set text [read $handle]
    close $handle
    list [string match "*Run: CI run of commit 1234567, files under build/signoff/logamp:*" $text] \
        [string match "*$::folder*" $text]
} -result {1 0}
test shown-folder-last-build {the last build/ in a path counts, and a path without one is kept} -body {
    list [plots::shown_folder /tmp/build/x/build/signoff/logamp] [plots::shown_folder /tmp/runs/logamp]
} -result {build/signoff/logamp /tmp/runs/logamp}
test script-no-name {a call without the run's name fails} -body {
    set run [file join $::folder tree_complete]
    set code [catch {exec tclsh $::script $run $run [file join $::folder plots_unnamed] 2>@1} message]
    list $code [string match "*usage: plots.tcl*RUN_NAME*" $message]
} -result {1 1}

file delete -force $folder
cleanupTests
