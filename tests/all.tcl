# Run every tcltest suite

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach suite [lsort [glob -directory $here *.test]] {
    puts "running [file tail $suite]"
    set output [exec tclsh $suite 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "no summary from [file tail $suite]"
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
    incr failed $skip
}
# add the sequencer's bench, run just before by make
set log [file join $here .. build seq logamp_tb.log]
if {[file exists $log]} {
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp -line {^(\d+) passed, (\d+) failed$} $text -> pass fail]} {
        puts "logamp_tb: $pass passed, $fail failed"
        incr passed $pass
        incr failed $fail
    } else {
        puts "no summary in $log"
        incr failed
    }
} else {
    puts "missing $log: run make seq_sim first"
    incr failed
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
