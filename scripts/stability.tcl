# Phase margin of every feedback loop of the analog blocks
#
# Run by the stability bench from the project's root. Each loop is broken at the one wire
# between two blocks that it passes through, and its loop gain is read at 3, 30 and 300 nA.

source [file join [file dirname [file normalize [info script]]] loopgain.tcl]

netlist::require_signoff_env

# loop name, instance in la_analog, pin number of the wire's load side
set loops {
    input_iin      Xstage_in   1
    input_b        Xcore       3
    reference_iin  Xstage_ref  1
    reference_b    Xcore       8
    multiplier_s2  Xmuldiv     4
}
set inputs {3n 30n 300n}

set analog [netlist::read_file spice/la_analog.spice]
set fixture [netlist::read_file benches/fixture_analog.spice]
regsub -line {^\.include .*la_analog\.spice\s*$} $fixture {} fixture
if {![regexp -line {^Xdut .* la_analog$} $fixture]} {
    puts stderr "error: no Xdut line in benches/fixture_analog.spice"
    exit 1
}

set failures 0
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
}
if {$failures > 0} {
    puts stderr "error: $failures loop gains could not be read"
    exit 1
}
