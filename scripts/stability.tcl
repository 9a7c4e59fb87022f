# Phase margin of every feedback loop of the analog blocks
#
# Run by the stability bench from the project's root. A loop between blocks is broken at the one
# wire between two blocks that it passes through, a loop inside a leaf at the driving pin of
# one device, and each loop gain is read at 3, 30 and 300 nA.

source [file join [file dirname [file normalize [info script]]] loopgain.tcl]

netlist::require_signoff_env

# loop name, instance in la_analog, pin number of the wire's load side
set loops {
    input_iin      Xstage_in   2
    input_b        Xcore       3
    reference_iin  Xstage_ref  2
    reference_b    Xcore       8
    multiplier_s2  Xmuldiv     4
}
set inputs {3n 30n 300n}

# loops inside a leaf: name, leaf, device, pin number of the device's driving pin
set inner_loops {
    bias_ib2       la_bias     XMBF        3
}

set analog [netlist::read_file spice/la_analog.spice]
set fixture [netlist::read_file benches/fixture_analog.spice]
regsub -line {^\.include .*la_analog\.spice\s*$} $fixture {} fixture
if {![regexp -line {^Xdut .* la_analog$} $fixture]} {
    puts stderr "error: no Xdut line in benches/fixture_analog.spice"
    exit 1
}

# Copy of one leaf's subcircuit from the sign-off netlist, renamed
proc leaf_copy {name copy} {
    set text [netlist::read_file $::env(SIGNOFF_NETLIST)]
    set start [string first ".subckt $name " $text]
    if {$start < 0} {
        error "no .subckt $name in $::env(SIGNOFF_NETLIST)"
    }
    set stop [string first ".ends" $text $start]
    set body [string range $text $start [expr {$stop + 4}]]
    regsub {^\.subckt \S+} $body ".subckt $copy" body
    return $body
}

# Loop gain of one loop at every input; returns the number of failed runs
proc measure_loop {loop broken bench driver} {
    global env inputs
    set failures 0
    foreach input $inputs {
        set name "${loop}_$input"
        set deck "Loop gain of $loop at $input\n"
        append deck ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
        append deck $broken\n$bench\n
        append deck [loopgain::probe $driver probe_b]
        append deck [loopgain::control $driver probe_b $name.dat 1 1e9 10 "alter Iin dc = $input"]
        append deck ".end\n"
        puts "running loop $loop at $input"
        if {[catch {loopgain::run $env(SIGNOFF_DIR) $name $deck} result]} {
            puts "loop $loop at $input: $result"
            incr failures
            continue
        }
        puts [format "loop %s at %s: unity %.3g Hz, DC gain %.1f dB" $loop $input \
            [dict get $result unity_hz] [dict get $result dc_gain_db]]
        puts [format "pm_deg = %.2f" [dict get $result pm_deg]]
    }
    return $failures
}

set failures 0

# break each inner loop at its device's pin and bring both sides out through two levels
foreach {loop leaf device pin} $inner_loops {
    set copy ${leaf}_$loop
    lassign [netlist::rename_pin [leaf_copy $leaf $copy] $device $pin _drive] leaf_text node
    set leaf_text [netlist::add_ports $leaf_text $copy [list ${node}_drive $node]]
    set instance ""
    foreach line [split $analog \n] {
        set fields [netlist::fields $line]
        if {[lindex $fields end] eq $leaf} { set instance [lindex $fields 0] }
    }
    if {$instance eq ""} {
        puts stderr "error: no instance of $leaf in la_analog"
        exit 1
    }
    set wrapped [netlist::add_nodes $analog $instance [list probe_a probe_b]]
    regsub -line "^($instance .*) $leaf\$" $wrapped "\\1 $copy" wrapped
    set wrapped [netlist::add_ports $wrapped la_analog {probe_a probe_b}]
    set bench $fixture
    regsub -line {^(Xdut .*) la_analog$} $bench "\\1 probe_a probe_b la_analog" bench
    incr failures [measure_loop $loop "$leaf_text\n$wrapped" $bench probe_a]
}

foreach {loop instance pin} $loops {
    # split the wire and bring both sides out, unless the driver side is a port already
    lassign [netlist::rename_pin $analog $instance $pin _load] broken node
    if {![regexp -line {^\.subckt la_analog (.*)$} $broken -> ports]} {
        puts stderr "error: no .subckt la_analog line"
        exit 1
    }
    set ports [regexp -all -inline {\S+} $ports]
    set position [lsearch -exact $ports $node]
    if {$position >= 0} {
        regexp -line {^Xdut (.*) la_analog$} $fixture -> outside
        set driver [lindex [regexp -all -inline {\S+} $outside] $position]
        set extra "${node}_load"
        set wiring "probe_b"
    } else {
        set driver probe_a
        set extra "$node ${node}_load"
        set wiring "probe_a probe_b"
    }
    regsub -line {^(\.subckt la_analog .*)$} $broken "\\1 $extra" broken
    set bench $fixture
    regsub -line {^(Xdut .*) la_analog$} $bench "\\1 $wiring la_analog" bench
    incr failures [measure_loop $loop $broken $bench $driver]
}
if {$failures > 0} {
    puts stderr "error: $failures loop gains could not be read"
    exit 1
}
