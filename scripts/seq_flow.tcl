# wake_seq through the stock OpenROAD flow

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow_reports.tcl]

set corners {slow fast}
set variant signoff
set work [file join $root build seq_flow]
set design wake_seq
set platform sky130hd

proc say {text} {
    puts "seq_flow: $text"
    flush stdout
}

proc fail {text} {
    puts stderr "seq_flow: error: $text"
    exit 1
}

# tools and kit, or fail before anything runs
set time_bin /usr/bin/time
if {![file executable $time_bin]} {
    fail "$time_bin is not installed, so the flow's CPU time can't be measured"
}
foreach tool {make openroad yosys} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        fail "$name is not set to a folder"
    }
}

# the run's folders, emptied so that every run is a whole one
set dirs [dict create]
foreach {variable kind} {RESULTS_DIR results LOG_DIR logs REPORTS_DIR reports OBJECTS_DIR objects} {
    set dir [file join $work $kind $platform $design $variant]
    file delete -force $dir
    dict set dirs $variable $dir
}
file mkdir $work
set flow_log [file join $work flow.log]
set time_log [file join $work time.txt]
file delete -force $flow_log $time_log

# the flow, one make job and two threads, timed with its children
set make_args [list -C $env(FLOW_HOME) -j 1 finish \
    DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work FLOW_VARIANT=$variant NUM_CORES=2]
dict for {variable dir} $dirs {
    lappend make_args $variable=$dir
}
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain env($name)
}
say "running the flow on flow/config.mk at corners $corners; log in [file join build seq_flow flow.log]"
set started [clock milliseconds]
set log [open $flow_log w]
set pipe [open [list | $time_bin -o $time_log \
    -f "cpu_user_s = %U\ncpu_sys_s = %S\nwall_s = %e" make {*}$make_args 2>@1] r]
while {[gets $pipe line] >= 0} {
    puts $log $line
    if {[regexp {^Running (\S+), stage (\S+)} $line -> step stage]} {
        say [format "%4d s  stage %s (%s)" \
            [expr {([clock milliseconds] - $started) / 1000}] $stage $step]
    }
}
close $log
if {[catch {close $pipe} message]} {
    set handle [open $flow_log]
    set lines [split [string trimright [read $handle]] \n]
    close $handle
    puts stderr [join [lrange $lines end-19 end] \n]
    fail "the flow failed ($message); see build/seq_flow/flow.log"
}
say "flow done in [expr {([clock milliseconds] - $started) / 1000}] s"

set reports [dict get $dirs REPORTS_DIR]
set results [dict get $dirs RESULTS_DIR]

# unrouted nets and the layout's size, asked of the final database
set odb [file join $results 6_final.odb]
if {![file isfile $odb]} {
    fail "missing database $odb"
}
set query [file join $work query.tcl]
set handle [open $query w]
puts $handle [string map [list @ODB@ $odb] {
read_db {@ODB@}
set block [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
        continue
    }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
        continue
    }
    if {[$net getWire] eq "NULL"} {
        puts "unrouted net [$net getName]"
        incr unrouted
    }
}
puts "unrouted_nets = $unrouted"
puts "design_is_routed = [design_is_routed]"
set dbu [expr {double([$block getDbUnitsPerMicron])}]
set die [$block getDieArea]
puts "die_width_um = [expr {[$die dx] / $dbu}]"
puts "die_height_um = [expr {[$die dy] / $dbu}]"
set cells 0
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getType] ni {CORE_SPACER CORE_WELLTAP}} {
        incr cells
    }
}
puts "cells = $cells"
}]
close $handle
say "counting unrouted nets in 6_final.odb"
if {[catch {exec openroad -no_init -no_splash -exit $query 2>@1} answer]} {
    puts stderr $answer
    fail "the database query failed"
}

# the figures, from the flow's reports
if {[catch {
    set finish [flow_reports::read_report [file join $reports 6_finish.rpt]]
    set setup [flow_reports::worst_slack $finish max $corners]
    set hold [flow_reports::worst_slack $finish min $corners]
    lassign [flow_reports::derates [flow_reports::read_report [file join $results 6_final.sdc]]] \
        early late
    if {abs($early - 0.95) > 1e-9 || abs($late - 1.05) > 1e-9} {
        error "the final SDC derates by $early and $late, not 0.95 and 1.05"
    }
    set counts [flow_reports::violations \
        [flow_reports::read_report [file join $reports 5_route_drc.rpt] 1] \
        [flow_reports::read_report [file join $reports drt_antennas.log] 1] $answer]
    set timed [flow_reports::read_report $time_log]
    set cpu [flow_reports::cpu_seconds $timed]
    if {![regexp -line {^wall_s = (\S+)$} $timed -> wall]} {
        error "the time report has no 'wall_s = number' line"
    }
    set wall [flow_reports::number $wall wall_s]
    foreach name {die_width_um die_height_um cells} {
        if {![regexp -line "^$name = (\\S+)\$" $answer -> value]} {
            error "the database query printed no '$name = number' line"
        }
        set layout($name) [flow_reports::number $value $name]
    }
} message]} {
    fail $message
}

say "derates $early early and $late late; die $layout(die_width_um) um x $layout(die_height_um) um,\
    [expr {int($layout(cells))}] cells without fill and taps"
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "drc_violations = [dict get $counts drc]"
puts "antenna_violations = [dict get $counts antennas]"
puts "unrouted_nets = [dict get $counts unrouted]"
puts "violations = [dict get $counts total]"
puts [format "cpu_s = %.1f" $cpu]
puts [format "wall_s = %.1f" $wall]
