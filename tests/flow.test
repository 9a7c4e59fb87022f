# Tests of the readers of the OpenROAD flow's reports (scripts/flow_reports.tcl)
#
# The excerpts in tests/cases/flow_* are written for these tests, in the shape of the lines
# that the flow writes to 6_finish.rpt, 5_route_drc.rpt, drt_antennas.log and 6_final.sdc.

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts flow_reports.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc case {name {may_be_empty 0}} {
    flow_reports::read_report [file join $::cases $name] $may_be_empty
}

test flow-slack-exact {setup and hold slack are read back as printed} -body {
    set text [case flow_finish_met.rpt]
    list [flow_reports::worst_slack $text max {slow fast}] \
        [flow_reports::worst_slack $text min {slow fast}]
} -result {7996.87 0.13}

test flow-slack-paths {every path is read with its type and corner} -body {
    flow_reports::path_slacks [case flow_finish_met.rpt]
} -result {{min fast 0.13} {min fast 0.16} {max slow 7998.63} {max slow 7996.87}}

test flow-slack-negative {a violated slack stays negative} -body {
    set text [case flow_finish_violated.rpt]
    list [flow_reports::worst_slack $text max {slow fast}] \
        [flow_reports::worst_slack $text min {slow fast}]
} -result {-0.35 -0.04}

test flow-corners-slow-first {the worse corner wins with the slow paths listed first} -body {
    set text [case flow_corners_slow_first.rpt]
    list [flow_reports::worst_slack $text max {slow fast}] \
        [flow_reports::worst_slack $text min {slow fast}]
} -result {3.18 0.09}

test flow-corners-fast-first {the worse corner wins with the fast paths listed first} -body {
    set text [case flow_corners_fast_first.rpt]
    list [flow_reports::worst_slack $text max {slow fast}] \
        [flow_reports::worst_slack $text min {slow fast}]
} -result {3.18 0.09}

test flow-corner-missing {a report that times only one corner is refused} -body {
    set text [string map {{Corner: fast} {Corner: slow}} [case flow_finish_met.rpt]]
    flow_reports::worst_slack $text min {slow fast}
} -returnCodes error -match glob -result {*no path at corner fast*}

test flow-summary-disagrees {a worst slack max that no path shows is refused} -body {
    set text [string map {{worst slack max 7996.87} {worst slack max 12.50}} \
        [case flow_finish_met.rpt]]
    flow_reports::worst_slack $text max {slow fast}
} -returnCodes error -match glob -result {*disagrees*}

test flow-slack-truncated {a report cut inside a path is refused} -body {
    flow_reports::worst_slack [case flow_finish_truncated.rpt] max {slow fast}
} -returnCodes error -match glob -result {*0 slack lines*}

test flow-slack-garbled {a slack that is not a number is refused} -body {
    set text [string map {{0.13   slack (MET)} {n/a   slack (MET)}} [case flow_finish_met.rpt]]
    flow_reports::worst_slack $text min {slow fast}
} -returnCodes error -match glob -result {*cannot read the slack*}

test flow-report-missing {a missing report is an error} -body {
    case flow_no_such_report.rpt
} -returnCodes error -match glob -result {missing report *}

test flow-report-empty {an empty timing report is an error} -body {
    case empty.dat
} -returnCodes error -match glob -result {empty report *}

test flow-violations-summed {DRC, antenna and unrouted counts add up} -body {
    flow_reports::violations [case flow_route_drc.rpt] [case flow_route_antennas.log] \
        [case flow_query.txt]
} -result {drc 3 antennas 2 unrouted 1 total 6}

test flow-violations-clean {empty DRC and antenna reports count none} -body {
    dict get [flow_reports::violations [case empty.dat 1] [case empty.dat 1] \
        "unrouted_nets = 0\ndesign_is_routed = 1\n"] total
} -result 0

test flow-drc-garbled {a DRC report with no violation entry is refused} -body {
    flow_reports::drc_count [case flow_route_drc_garbled.rpt]
} -returnCodes error -match glob -result {*no 'violation type:' entry*}

test flow-antenna-garbled {an antenna report with no net entry is refused} -body {
    flow_reports::antenna_count "Found 2 net violations.\n"
} -returnCodes error -match glob -result {*no 'Net:' entry*}

test flow-unrouted-disagrees {a routed design with unrouted nets is refused} -body {
    flow_reports::unrouted_count "unrouted_nets = 2\ndesign_is_routed = 1\n"
} -returnCodes error -match glob -result {*counts 2 unrouted nets, but design_is_routed is 1}

test flow-unrouted-missing {a query that printed no count is refused} -body {
    flow_reports::unrouted_count "design_is_routed = 1\n"
} -returnCodes error -match glob -result {*no 'unrouted_nets = N'*}

test flow-derates {the final SDC's early and late derates are read} -body {
    flow_reports::derates [case flow_final.sdc]
} -result {0.95 1.05}

test flow-derates-missing {an SDC with no late derate is refused} -body {
    flow_reports::derates [string map {{set_timing_derate -late 1.0500} {}} [case flow_final.sdc]]
} -returnCodes error -match glob -result {*0 -late derates*}

test flow-cpu {CPU time is user plus system time} -body {
    format %.2f [flow_reports::cpu_seconds [case flow_time.txt]]
} -result 80.85

test flow-cpu-missing {a time report without system time is refused} -body {
    flow_reports::cpu_seconds "cpu_user_s = 68.61\nwall_s = 68.21\n"
} -returnCodes error -match glob -result {*cpu_sys_s*}

cleanupTests
