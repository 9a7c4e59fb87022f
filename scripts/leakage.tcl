# Supply current of each leaf with EN low
#
# Run by the leakage bench from the project's root. The macro is taken from
# spice/la_analog.spice and spice/logamp.spice as they are, with the supply pin of each leaf
# moved to a net of its own, so every leaf's current is read on its own source.

source [file join [file dirname [file normalize [info script]]] netlist.tcl]

netlist::require_signoff_env

# give each leaf its own supply net and bring it out through both levels
set analog [netlist::read_file spice/la_analog.spice]
set logamp [netlist::read_file spice/logamp.spice]
set cells [netlist::read_file $env(SIGNOFF_NETLIST)]
set leaves {stage_in Xstage_in stage_ref Xstage_ref muldiv Xmuldiv out Xout bias Xbias}
set nets {}
foreach {leaf instance} $leaves {
    set pin [netlist::port_pin $analog $instance $cells vdd]
    lassign [netlist::rename_pin $analog $instance $pin _$leaf] analog node
    lappend nets vdd_$leaf
}
set analog [netlist::add_ports $analog la_analog $nets]
set logamp [netlist::add_nodes $logamp Xanalog $nets]
set pin [netlist::port_pin $logamp Xpwr $cells vdd]
lassign [netlist::rename_pin $logamp Xpwr $pin _pwr] logamp node
lappend nets vdd_pwr
set logamp [netlist::add_ports $logamp logamp $nets]

# take the whole-IP fixture with the edited macro in place of the included one, and the
# gate-level sequencer's fixture with its netlist found from here
set fixture [netlist::read_file benches/fixture_logamp.spice]
regsub -all -line {^\.include \.\./spice/.*$} $fixture {} fixture
set fixture [netlist::add_nodes $fixture Xdut $nets]
set gates [netlist::read_file benches/fixture_gates.spice]
regsub -line {^\.include \.\./build/} $gates ".include [pwd]/build/" gates

set deck "Leakage of each leaf with EN low\n"
append deck ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
if {![string match *sky130_fd_sc_hd__dfrtp_1* [netlist::read_file $env(SIGNOFF_NETLIST)]]} {
    append deck ".include $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n"
}
append deck $analog\n$logamp\n$fixture\n$gates\n
append deck "\n* one supply a leaf, EN held low, full-scale input\nVdd vdd 0 {vdd}\nVload vload 0 {vdd}\n"
append deck "Ven en_drive 0 0\nIin 0 iin dc 300n\n"
set saves {}
set lets {}
set columns {}
foreach net $nets {
    set leaf [string range $net 4 end]
    append deck "V$leaf $net 0 {vdd}\n"
    lappend saves "i(V$leaf)"
    append lets "let $leaf = -i(V$leaf)\n"
    lappend columns $leaf
}
append deck ".control\nset wr_singlescale\nsave [join $saves]\ntran 100n 150u\n$lets"
append deck "wrdata wave.dat [join $columns]\n.endc\n.end\n"

# run the deck and read its figures
set here [pwd]
cd $env(SIGNOFF_DIR)
set handle [open leakage.sp w]
puts $handle $deck
close $handle
puts "running leakage.sp with [llength $nets] leaf supplies"
if {[catch {exec ngspice -b leakage.sp > leakage.log 2>@1}]} {
    puts stderr "error: ngspice failed, see $env(SIGNOFF_DIR)/leakage.log"
    exit 1
}
cd $here
if {[catch {exec tclsh scripts/bench_post.tcl leakage $env(SIGNOFF_DIR)} output]} {
    puts stderr "error: $output"
    exit 1
}
puts $output
