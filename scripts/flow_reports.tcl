# Readers of the OpenROAD flow reports

namespace eval flow_reports {}

# Text of a report; a missing file is an error, and so is an empty one unless it may be empty
proc flow_reports::read_report {path {may_be_empty 0}} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {!$may_be_empty && [string trim $text] eq ""} {
        error "empty report $path"
    }
    return $text
}

# A finite number in ns as OpenSTA prints it, or an error naming what it belongs to
proc flow_reports::number {text what} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text]
        || [string match -nocase *inf* $text]} {
        error "cannot read $what from '$text'"
    }
    return [expr {double($text)}]
}

# Every path of an OpenSTA report_checks listing (6_finish.rpt), as {type corner slack}
#
# A path starts at 'Startpoint:' and carries 'Path Type: min|max', 'Corner: NAME' (the flow
# has more than one corner) and one 'slack (MET|VIOLATED)' line. Unconstrained paths are left out.
proc flow_reports::path_slacks {text} {
    set paths {}
    set starts [regexp -all -inline -indices -line {^Startpoint: } $text]
    lappend starts [list [string length $text] [string length $text]]
    for {set index 0} {$index < [llength $starts] - 1} {incr index} {
        set from [lindex $starts $index 0]
        set to [expr {[lindex $starts [expr {$index + 1}] 0] - 1}]
        set block [string range $text $from $to]
        if {[string first "(Path is unconstrained)" $block] >= 0} {
            continue
        }
        if {![regexp -line {^Path Type: (min|max)\s*$} $block -> type]} {
            error "path [expr {$index + 1}] has no 'Path Type: min|max' line"
        }
        if {![regexp -line {^Corner: (\S+)\s*$} $block -> corner]} {
            error "path [expr {$index + 1}] has no 'Corner:' line"
        }
        set slacks [regexp -all -inline -line {^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$} $block]
        if {[llength $slacks] != 2} {
            error "path [expr {$index + 1}] has [expr {[llength $slacks] / 2}] slack lines, not one"
        }
        set slack [number [lindex $slacks 1] "the slack of path [expr {$index + 1}]"]
        lappend paths [list $type $corner $slack]
    }
    return $paths
}

# Worst slack in ns of the paths of one type (max: setup and recovery, min: hold and removal)
# over the corners named; each corner must be timed somewhere in the report
proc flow_reports::worst_slack {text type corners} {
    if {$type ni {min max}} {
        error "path type $type is neither min nor max"
    }
    foreach corner $corners {
        if {![regexp -line "^Corner: [string map {. \\.} $corner]\\s*\$" $text]} {
            error "the report times no path at corner $corner"
        }
    }
    set worst {}
    foreach path [path_slacks $text] {
        lassign $path path_type corner slack
        if {$path_type ne $type} {
            continue
        }
        if {$corner ni $corners} {
            error "a path is timed at corner $corner, which is not one of $corners"
        }
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    if {$worst eq ""} {
        error "the report has no $type path"
    }
    # the report's own summary of setup must agree with its paths, to its 2 decimals
    if {$type eq "max"} {
        if {![regexp -line {^worst slack max (\S+)\s*$} $text -> summary]} {
            error "the report has no 'worst slack max' line"
        }
        set summary [number $summary "the worst slack max"]
        if {abs($summary - $worst) > 0.0051} {
            error "worst slack max $summary disagrees with the worst max path, $worst"
        }
    }
    return $worst
}

# The derates of a written SDC (6_final.sdc), as {early late}; both must be set
proc flow_reports::derates {text} {
    set found {}
    foreach edge {early late} {
        set lines [regexp -all -inline -line "^set_timing_derate\\s+-$edge\\s+(\\S+)\\s*\$" $text]
        if {[llength $lines] != 2} {
            error "the SDC sets [expr {[llength $lines] / 2}] -$edge derates on all delays, not one"
        }
        lappend found [number [lindex $lines 1] "the -$edge derate"]
    }
    return $found
}

# Violations in the detailed router's DRC report (5_route_drc.rpt): one 'violation type:' each;
# the router leaves the file empty when it is clean
proc flow_reports::drc_count {text} {
    set count [regexp -all -line {^\s*violation type:} $text]
    if {$count == 0 && [string trim $text] ne ""} {
        error "the DRC report holds no 'violation type:' entry, yet is not empty"
    }
    return $count
}

# Nets with antenna violations in check_antennas' report (drt_antennas.log): one 'Net: NAME'
# line each, under which its pins and layers follow; empty when every net passes
proc flow_reports::antenna_count {text} {
    set count [regexp -all -line {^Net: \S+} $text]
    if {$count == 0 && [string trim $text] ne ""} {
        error "the antenna report holds no 'Net:' entry, yet is not empty"
    }
    return $count
}

# Unrouted signal nets from the output of the database query in seq_flow.tcl, which prints
# 'unrouted_nets = N' and 'design_is_routed = 0|1'; the two must agree
proc flow_reports::unrouted_count {text} {
    if {![regexp -line {^unrouted_nets = (\d+)\s*$} $text -> count]} {
        error "the database query printed no 'unrouted_nets = N' line"
    }
    if {![regexp -line {^design_is_routed = ([01])\s*$} $text -> routed]} {
        error "the database query printed no 'design_is_routed = 0|1' line"
    }
    if {($count == 0) != $routed} {
        error "the database query counts $count unrouted nets, but design_is_routed is $routed"
    }
    return $count
}

# All that the route leaves to mend: DRC violations, nets with antenna violations and unrouted
# nets, from the texts of 5_route_drc.rpt, drt_antennas.log and the database query, as a dict
# with drc, antennas, unrouted and their sum, total
proc flow_reports::violations {drc_text antenna_text query_text} {
    set counts [dict create drc [drc_count $drc_text] antennas [antenna_count $antenna_text] \
        unrouted [unrouted_count $query_text]]
    dict set counts total [tcl::mathop::+ {*}[dict values $counts]]
    return $counts
}

# CPU seconds, user and system, of a run timed by /usr/bin/time -f 'cpu_user_s = %U ...'
proc flow_reports::cpu_seconds {text} {
    set total 0.0
    foreach name {cpu_user_s cpu_sys_s} {
        if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value]} {
            error "the time report has no '$name = number' line"
        }
        set total [expr {$total + [number $value $name]}]
    }
    return $total
}
