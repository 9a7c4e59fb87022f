# Datasheet plots from a sign-off run

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval plots {
    variable full_scale 123.4e-9
    variable corners {tt ss_cold ff_hot}
    variable slope_window {47.3 52.3}
    variable wake_corner ss_cold
    variable wake_span {-10e-6 290e-6}
    variable colours {tt #1f5fa8 ss_cold #2a8a3a ff_hot #c0392b}
}

# compute the ideal output, 15 nA x log2(Iin / 1 nA)
proc plots::ideal {input} {
    expr {15e-9 * log($input / 1e-9) / log(2.0)}
}

proc plots::column {rows index} {
    set values {}
    foreach row $rows { lappend values [lindex $row $index] }
    return $values
}

# compute the error of every point against the ideal law, in % of full scale
proc plots::error_pct {inputs outputs} {
    variable full_scale
    if {[llength $inputs] == 0 || [llength $inputs] != [llength $outputs]} {
        error "error against the ideal law needs matching points, got [llength $inputs] and [llength $outputs]"
    }
    set errors {}
    foreach input $inputs output $outputs {
        if {$input <= 0} {
            error "input must be positive, got $input"
        }
        lappend errors [expr {($output - [ideal $input]) / $full_scale * 100.0}]
    }
    return $errors
}

# refuse a sweep that stops short of 3 nA to 300 nA
proc plots::check_span {path inputs} {
    set low [tcl::mathfunc::min {*}$inputs]
    set high [tcl::mathfunc::max {*}$inputs]
    if {$low > 3e-9 * 1.001 || $high < 300e-9 * 0.999} {
        error [format "%s sweeps %.3g nA to %.3g nA, not 3 nA to 300 nA" $path \
            [expr {$low * 1e9}] [expr {$high * 1e9}]]
    }
}

# read IIN and IOUT of one transfer run (scale, iin_a, iout_a, pin_a)
proc plots::transfer {path} {
    set rows [measure::read_table $path 4]
    set inputs [column $rows 1]
    check_span $path $inputs
    return [dict create inputs $inputs outputs [column $rows 2]]
}

# read IIN, model IOUT and transistor IOUT of one model run
proc plots::model {path} {
    set rows [measure::read_table $path 3]
    set inputs [column $rows 0]
    check_span $path $inputs
    return [dict create inputs $inputs outputs [column $rows 1] transistor [column $rows 2]]
}

# list the mismatch sample folders of one corner in sample order
proc plots::sample_folders {bench corner} {
    set numbers {}
    foreach folder [glob -nocomplain -types d -directory $bench ${corner}_sample_*] {
        if {[regexp {_sample_([0-9]+)$} $folder -> number]} {
            lappend numbers [scan $number %d]
        }
    }
    if {[llength $numbers] < 2} {
        error "$bench holds [llength $numbers] mismatch samples (${corner}_sample_N), at least 2 are needed"
    }
    set numbers [lsort -integer $numbers]
    set folders {}
    set expected 1
    foreach number $numbers {
        if {$number != $expected} {
            error "$bench has no ${corner}_sample_$expected, but samples up to [lindex $numbers end]"
        }
        lappend folders [file join $bench ${corner}_sample_$number]
        incr expected
    }
    return $folders
}

# fit the slope of each sample in nA a decade, as sign-off does
proc plots::sample_slopes {folders} {
    set slopes {}
    foreach folder $folders {
        set curve [transfer [file join $folder transfer.dat]]
        set fit [measure::log_fit [dict get $curve inputs] [dict get $curve outputs]]
        lappend slopes [expr {[dict get $fit slope] * 1e9}]
    }
    return $slopes
}

# take the mean and the sample standard deviation, as sign-off's 3 sigma does
proc plots::spread {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a spread needs at least 2 values, got $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [dict create mean $mean sigma [expr {sqrt($squares / ($count - 1))}]]
}

# read IOUT, its DC reference and READY against time after EN rises
proc plots::wake {path} {
    variable wake_span
    set rows [measure::read_table $path 7]
    set times [column $rows 0]
    set enable [column $rows 3]
    set high [tcl::mathfunc::max {*}$enable]
    set start [measure::crossing $times $enable [expr {$high / 2.0}] rise]
    if {$high < 1.0 || $start eq ""} {
        error "EN never rises in $path"
    }
    lassign $wake_span before after
    if {[lindex $times end] < $start + $after} {
        error [format "%s ends %.1f us after EN rises, short of %.0f us" $path \
            [expr {([lindex $times end] - $start) * 1e6}] [expr {$after * 1e6}]]
    }
    set points {}
    foreach row $rows {
        set time [expr {[lindex $row 0] - $start}]
        if {$time < $before || $time > $after} continue
        lappend points [list [expr {$time * 1e6}] [expr {[lindex $row 1] * 1e9}] \
            [expr {[lindex $row 2] * 1e9}] [lindex $row 4]]
    }
    return [dict create start $start points $points]
}

# read how each cell of a run was netlisted, from the headers of cells.spice
proc plots::netlist {path} {
    if {![file exists $path]} {
        error "missing netlist file $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set extracted {}
    set schematic {}
    set kit 0
    foreach line $lines next [lrange $lines 1 end] {
        if {![regexp {^\* ([A-Za-z_][A-Za-z0-9_]*)(?:, extracted by (.+))?$} $line -> cell tool]} continue
        # count a header only where the cell's own .subckt follows it
        if {![regexp -nocase "^\\.subckt\\s+$cell\\s" $next]} continue
        if {[string match *__* $cell]} {
            incr kit
        } elseif {$tool ne ""} {
            lappend extracted $cell $tool
        } else {
            lappend schematic $cell
        }
    }
    if {[llength $extracted] + [llength $schematic] + $kit == 0} {
        error "$path names no cells"
    }
    return [dict create extracted $extracted schematic $schematic kit $kit]
}

# name every cell and its source, for a caption
proc plots::describe {cells} {
    set parts {}
    foreach {cell tool} [dict get $cells extracted] {
        lappend parts "$cell extracted layout ($tool)"
    }
    if {[llength [dict get $cells schematic]] > 0} {
        lappend parts "[join [dict get $cells schematic] {, }] schematic"
    }
    if {[dict get $cells kit] > 0} {
        lappend parts "[dict get $cells kit] kit standard cells"
    }
    return [join $parts {, }]
}

# say the same in a few words, for the line under a plot
proc plots::brief {cells} {
    set extracted [dict keys [dict get $cells extracted]]
    if {[llength $extracted] == 0} {
        return "schematic"
    }
    set text "[join $extracted {, }] extracted layout"
    if {[llength [dict get $cells schematic]] > 0} {
        append text ", other leaves schematic"
    }
    return $text
}

# read the conditions of a run from the title line of its deck
proc plots::conditions {path} {
    if {![file exists $path]} {
        error "missing deck $path"
    }
    set handle [open $path]
    gets $handle title
    close $handle
    if {![regexp {^\* run at (.+)$} $title -> text]} {
        error "$path does not begin with a run title: $title"
    }
    return $text
}

# name the data file of a run folder, its conditions and netlist, for a caption
proc plots::source_line {root folder file kind} {
    set relative [string trimleft [string range $folder [string length $root] end] /]
    return "[file join $relative $file] ([conditions [file join $folder run.sp]]): $kind"
}

proc plots::write_caption {out name lines} {
    set path [file join $out $name.txt]
    set handle [open $path w]
    puts $handle [join $lines \n]
    puts $handle "Generated with $name.png by scripts/plots.tcl (make plots)."
    close $handle
}

proc plots::quote {text} {
    return '[string map {' ''} $text]'
}

proc plots::datablock {name rows} {
    set text "\$$name << EOD\n"
    foreach row $rows {
        append text [join $row] \n
    }
    return "${text}EOD\n"
}

proc plots::zip {args} {
    set rows {}
    set count [llength [lindex $args 0]]
    for {set index 0} {$index < $count} {incr index} {
        lappend rows [lmap values $args {lindex $values $index}]
    }
    return $rows
}

# draw with gnuplot, and keep the picture only if it finished without a word on stderr
proc plots::draw {png script} {
    set partial $png.part
    file delete $partial
    set handle [open |gnuplot w]
    fconfigure $handle -encoding utf-8
    puts $handle "set terminal pngcairo size 640,420 font ',10' noenhanced"
    puts $handle "set output [quote $partial]"
    puts $handle $script
    if {[catch {close $handle} message]} {
        file delete $partial
        error "gnuplot failed on [file tail $png]: $message"
    }
    if {![file exists $partial] || [file size $partial] == 0} {
        error "gnuplot wrote no [file tail $png]"
    }
    file rename -force $partial $png
    puts "wrote $png"
}

# put the run under the plot, leaving room for a key drawn under the axes
proc plots::footer {name text {margin 5}} {
    incr margin
    return "set bmargin $margin\nset label 98 [quote $name] at screen 0.01, screen 0.05 font ',8'\nset label 99 [quote $text] at screen 0.01, screen 0.02 font ',8'\n"
}

# A run folder as the captions show it: from its project's build/ on, so that a caption names
# no machine's temporary folder; a folder outside any build/ is shown as given
proc plots::shown_folder {folder} {
    set parts [file split $folder]
    set at [lsearch -exact -all $parts build]
    if {$at eq {}} {
        return $folder
    }
    return [file join {*}[lrange $parts [lindex $at end] end]]
}

proc plots::main {run model_run out name} {
    variable corners
    variable colours
    variable slope_window
    variable wake_corner
    variable wake_span
    set spec [file join $run spec]
    set model_spec [file join $model_run spec]
    foreach folder [list $spec $model_spec] {
        if {![file isdirectory $folder]} {
            error "$folder is not a folder"
        }
    }

    # read every input before drawing anything
    foreach corner $corners {
        set folder [file join $spec transfer $corner]
        puts "reading $folder"
        set curve($corner) [transfer [file join $folder transfer.dat]]
        set cells($corner) [netlist [file join $folder cells.spice]]
        set about($corner) [source_line $run $folder transfer.dat [describe $cells($corner)]]
        set folder [file join $model_spec model $corner]
        puts "reading $folder"
        set model($corner) [model [file join $folder model_transfer.dat]]
        set model_about($corner) "[file join spec model $corner model_transfer.dat]: model (model bench at $corner)"
    }
    set transfer_cells [lsort -unique [lmap corner $corners {set cells($corner)}]]
    if {[llength $transfer_cells] != 1} {
        error "the transfer corners were not all netlisted alike"
    }
    set transfer_cells [lindex $transfer_cells 0]

    set samples [sample_folders [file join $spec transfer] tt]
    puts "reading [llength $samples] samples in [file join $spec transfer]"
    set slopes [sample_slopes $samples]
    set sample_cells [lsort -unique [lmap folder $samples {netlist [file join $folder cells.spice]}]]
    if {[llength $sample_cells] != 1} {
        error "the tt samples were not all netlisted alike"
    }
    set sample_cells [lindex $sample_cells 0]
    set sample_conditions [conditions [file join [lindex $samples 0] run.sp]]
    set statistics [spread $slopes]

    set wake_folder [file join $spec wakeup $wake_corner]
    puts "reading $wake_folder"
    set wave [wake [file join $wake_folder wave.dat]]
    set wake_cells [netlist [file join $wake_folder cells.spice]]
    set wake_about [source_line $run $wake_folder wave.dat [describe $wake_cells]]

    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (make plots installs gnuplot-nox)"
    }
    file mkdir $out

    # draw the transfer at the three corners against the ideal law
    set script {}
    set series {}
    # the input axis of the transfer and error plots, 3 nA to 300 nA
    set input_axis "set logscale x\nset xrange \[3:300\]\nset xtics (3, 10, 30, 100, 300)\nset xlabel 'IIN (nA)'\n"
    foreach corner $corners {
        append script [datablock $corner [zip \
            [lmap value [dict get $curve($corner) inputs] {expr {$value * 1e9}}] \
            [lmap value [dict get $curve($corner) outputs] {expr {$value * 1e9}}]]]
        lappend series "\$$corner using 1:2 with linespoints pt 7 ps 0.6\
            lc rgb '[dict get $colours $corner]' title '$corner'"
    }
    lappend series "15 * log(x) / log(2) with lines dashtype 2 lc rgb 'black'\
        title '15 nA x log2(Iin / 1 nA)'"
    append script [footer $name "transfer bench, [brief $transfer_cells]"]
    append script $input_axis "set ylabel 'IOUT (nA)'
set key top left
set grid
set title 'Transfer at tt, ss_cold and ff_hot'
plot [join $series {, }]
"
    draw [file join $out transfer.png] $script
    write_caption $out transfer [list \
        "IOUT against IIN at tt, ss_cold and ff_hot from the transfer bench, with the ideal law 15 nA x log2(Iin / 1 nA)." \
        "Run: $name, files under [shown_folder $run]:" {*}[lmap corner $corners {set about($corner)}]]

    # draw the error in % of full scale, with the model dashed
    set script {}
    set series {}
    foreach corner $corners {
        set inputs [dict get $curve($corner) inputs]
        append script [datablock $corner [zip \
            [lmap value $inputs {expr {$value * 1e9}}] \
            [error_pct $inputs [dict get $curve($corner) outputs]]]]
        set inputs [dict get $model($corner) inputs]
        append script [datablock model_$corner [zip \
            [lmap value $inputs {expr {$value * 1e9}}] \
            [error_pct $inputs [dict get $model($corner) outputs]]]]
        lappend series "\$$corner using 1:2 with linespoints pt 7 ps 0.6\
            lc rgb '[dict get $colours $corner]' title '$corner'"
        lappend series "\$model_$corner using 1:2 with lines dashtype 2 lw 1.5\
            lc rgb '[dict get $colours $corner]' title '$corner model'"
    }
    append script [footer $name "transfer bench, [brief $transfer_cells], with the model bench" 7]
    append script $input_axis "set ylabel 'IOUT - ideal (% of 123.4 nA)'
set key at screen 0.5, screen 0.105 center center horizontal maxrows 2
set grid
set title 'Error against 15 nA x log2(Iin / 1 nA)'
plot [join $series {, }]
"
    draw [file join $out error.png] $script
    write_caption $out error [list \
        "IOUT minus 15 nA x log2(Iin / 1 nA) in % of 123.4 nA at tt, ss_cold and ff_hot from the transfer bench, with the model's IOUT dashed." \
        "Run: $name, files under [shown_folder $run]:" {*}[lmap corner $corners {set about($corner)}] \
        "Model bench files under [shown_folder $model_run]:" {*}[lmap corner $corners {set model_about($corner)}]]

    # draw the slope of every mismatch sample at tt
    set count [llength $slopes]
    set mean [dict get $statistics mean]
    set sigma [dict get $statistics sigma]
    set low [expr {$mean - 3 * $sigma}]
    set high [expr {$mean + 3 * $sigma}]
    lassign $slope_window window_low window_high
    set numbers {}
    for {set number 1} {$number <= $count} {incr number} {
        lappend numbers $number
    }
    set script [datablock slopes [zip $numbers $slopes]]
    append script [footer $name "transfer bench, tt samples, [brief $sample_cells]" 7]
    append script "set object 1 rect from graph 0, first $window_low to graph 1, first $window_high\
        behind fillcolor rgb '#e3f1e3' fillstyle solid noborder
set xrange \[0:[expr {$count + 1}]\]
set yrange \[[expr {min($window_low, $low) - 1.5}]:[expr {max($window_high, $high) + 1.5}]\]
set xlabel 'mismatch sample'
set ylabel 'slope (nA per decade)'
set key at screen 0.5, screen 0.105 center center horizontal maxrows 2
set grid
set title 'Slope of $count mismatch samples at tt'
plot \$slopes using 1:2 with points pt 7 ps 0.9 lc rgb '#1f5fa8' title 'sample', \\
     $mean with lines lc rgb 'black' lw 1.5 title [quote [format {mean %.2f nA} $mean]], \\
     $low with lines dashtype 2 lc rgb '#c0392b' title [quote [format "\u00b1 3\u03c3, %.2f to %.2f nA" $low $high]], \\
     $high with lines dashtype 2 lc rgb '#c0392b' notitle, \\
     NaN with boxes fillcolor rgb '#e3f1e3' fillstyle solid noborder title 'window $window_low to $window_high nA'
"
    draw [file join $out slope_spread.png] $script
    write_caption $out slope_spread [list \
        [format "Slope per decade of %d mismatch samples at tt from the transfer bench, by the same least-squares log fit as the sign-off figure: mean %.2f nA, mean \u00b1 3\u03c3 %.2f nA to %.2f nA, against the window of %s nA to %s nA." \
            $count $mean $low $high $window_low $window_high] \
        "Run: $name, files under [shown_folder $run]:" \
        "spec/transfer/tt_sample_1 to tt_sample_$count/transfer.dat ($sample_conditions): [describe $sample_cells]"]

    # draw the wake-up after EN at the slow cold corner
    lassign $wake_span before after
    set script [datablock wave [dict get $wave points]]
    append script [footer $name "wakeup bench, $wake_corner, [brief $wake_cells]"]
    append script "set xrange \[[expr {$before * 1e6}]:[expr {$after * 1e6}]\]
set yrange \[-10:150\]
set y2range \[-0.2:2.2\]
set xlabel 'time after EN rises (us)'
set ylabel 'IOUT (nA)'
set y2label 'READY (V)'
set ytics nomirror
set y2tics
set key top left
set grid
set title 'Wake-up at $wake_corner, IIN = 3 nA'
plot \$wave using 1:2 with lines lw 1.5 lc rgb '#1f5fa8' title 'IOUT', \\
     '' using 1:3 with lines dashtype 2 lc rgb 'black' title 'DC reference', \\
     '' using 1:4 axes x1y2 with lines lw 1.5 lc rgb '#c0392b' title 'READY'
"
    draw [file join $out wakeup.png] $script
    write_caption $out wakeup [list \
        "IOUT and READY against time after EN rises at $wake_corner with IIN = 3 nA from the wakeup bench, with the DC reference dashed." \
        "Run: $name, files under [shown_folder $run]:" $wake_about]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: plots.tcl RUN_FOLDER MODEL_RUN_FOLDER OUT_FOLDER RUN_NAME"
        exit 2
    }
    if {[catch {plots::main {*}$argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
