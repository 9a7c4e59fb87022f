# Sequencer testbench around the model

set root [pwd]
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build seq]}]
file mkdir $folder
set image [file join $folder logamp_tb.vvp]
set log [file join $folder logamp_tb.log]

# compile the model with the sequencer's RTL and the bench
puts "compiling model/logamp.sv, rtl/wake_seq.sv and tests/seq/logamp_tb.sv"
if {[catch {exec iverilog -g2012 -o $image [file join $root model logamp.sv] \
        [file join $root rtl wake_seq.sv] [file join $root tests seq logamp_tb.sv] 2>@1} message]} {
    puts stderr "error: iverilog failed: $message"
    exit 1
}

# run it and keep the whole log
puts "running the sequencer testbench"
if {[catch {exec vvp -n $image > $log 2>@1} message]} {
    puts stderr "error: vvp failed: $message (see $log)"
    exit 1
}
set handle [open $log]
set text [read $handle]
close $handle
foreach line [split $text \n] {
    if {[string match FAIL* $line]} { puts $line }
}

# report the bench's own counts
foreach name {failures unknown_outputs} {
    if {![regexp -line "^$name = (\\d+)\$" $text -> value]} {
        puts stderr "error: $log has no $name line"
        exit 1
    }
    puts "$name = $value"
}
if {![regexp -line {^(\d+) passed, (\d+) failed$} $text -> passed failed]} {
    puts stderr "error: $log has no summary line"
    exit 1
}
puts "$passed checks passed, $failed failed"
