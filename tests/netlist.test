# Netlist edit tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts netlist.tcl]

test rename-pin {the named pin of one instance is renamed} -body {
    lassign [netlist::rename_pin "Xa n1 n2 cell\nXb n2 n3 cell" Xb 1 _brk] text node
    list $text $node
} -result [list "Xa n1 n2 cell\nXb n2_brk n3 cell" n2]

test rename-pin-missing {a missing instance fails} -body {
    netlist::rename_pin "Xa n1 n2 cell" Xc 1 _brk
} -returnCodes error -match glob -result {*found 0 times*}

test rename-pin-past {a pin past the nodes fails} -body {
    netlist::rename_pin "Xa n1 n2 cell" Xa 3 _brk
} -returnCodes error -match glob -result {*no pin 3*}

test add-ports {ports go at the end of the .subckt line} -body {
    netlist::add_ports ".subckt top a b\nXa a b cell\n.ends" top {c d}
} -result ".subckt top a b c d\nXa a b cell\n.ends"

test add-ports-missing {a missing .subckt fails} -body {
    netlist::add_ports ".subckt top a b" other {c}
} -returnCodes error -match glob -result {*no .subckt other*}

test add-nodes {nodes go ahead of the cell name} -body {
    netlist::add_nodes "Xa a b cell\nXb b c cell" Xa {c d}
} -result "Xa a b c d cell\nXb b c cell"

test port-pin-named {the supply pin is found by its port name where two pins share the net} -body {
    netlist::port_pin "Xa vdd en vdd vss cell" Xa ".subckt cell cg en vdd vss\n.ends" vdd
} -result 3

test port-pin-first {a port listed first reads pin 1} -body {
    netlist::port_pin "Xa vdd en vdd vss cell" Xa ".subckt cell cg en vdd vss\n.ends" cg
} -result 1

test port-pin-missing {a cell without the port fails} -body {
    netlist::port_pin "Xa en vss cell" Xa ".subckt cell en vss\n.ends" vdd
} -returnCodes error -match glob -result {*no port vdd*}

test port-pin-no-cell {an instance of an unknown cell fails} -body {
    netlist::port_pin "Xa en vss other" Xa ".subckt cell en vss\n.ends" vdd
} -returnCodes error -match glob -result {*no .subckt other*}

cleanupTests
