# Datasheet results table tests

package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts results_table.tcl]
set cases [file join $here cases]
set configs [list [file join $here .. signoff logamp.limits.toml] [file join $here .. signoff logamp.toml]]
set out [file join $here .. build tests results.rst]
file mkdir [file dirname $out]

proc run_table {table} {
    global script out configs
    exec tclsh $script $table $out case {*}$configs
    set handle [open $out]
    set text [read $handle]
    close $handle
    return $text
}

test table-rows {each row gets its name, worst value with unit, corner and bench} -body {
    set text [run_table [file join $cases results_table.md]]
    list [regexp {\* - model_agreement\n.*\n     - at most 3\n     - 0.8745 %\n     - ss_cold\n     - model\n} $text] \
        [regexp {\* - conformance_wide\n.*\n     - 7.779 dB\n     - ff_hot temp=70\n     - model\n     - missed on the schematic \(stretch\)} $text]
} -result {1 1}

test table-escaped-pipe {a cell with escaped pipes is one cell, and stays escaped for reStructuredText} -body {
    set text [run_table [file join $cases results_table.md]]
    regexp {\* - muldiv_ratio_worst\n     - Worst \\\|Iout / \(Ib4 Ix / Iref\) - 1\\\| over [^\n]*\n     - at most 2\n     - 3.6138 %\n     - ff_hot\n} $text
} -result 1

test table-garbled {a short table line is an error} -body {
    run_table [file join $cases results_garbled.md]
} -returnCodes error -match glob -result {*unparsed line*}

test table-missing {a missing table is an error} -body {
    run_table [file join $cases no_such_table.md]
} -returnCodes error -match glob -result {*usage*}

set corner_script [file join $here .. scripts corner_table.tcl]

test corners-known {each corner's figure lands in its own column} -body {
    exec tclsh $corner_script [file join $cases corner_values.csv] $out case model_agreement
    set handle [open $out]
    set text [read $handle]
    close $handle
    regexp {\* - model_agreement\n     - 0.7754 %\n     - 0.8745 %\n     - 0.8537 %} $text
} -result 1

test corners-quoted {a quoted place with a comma is one field} -body {
    exec tclsh $corner_script [file join $cases corner_values.csv] $out case model_agreement
} -result "wrote $out with 1 rows"

test corners-range {several items at a corner read as their range, whatever their order} -body {
    exec tclsh $corner_script [file join $cases corner_values.csv] $out case stability
    set handle [open $out]
    set text [read $handle]
    close $handle
    regexp {\* - stability\n     - 65.67 to 84.93 deg\n     - 61.2 to 90.1 deg\n     - 88 deg\n} $text
} -result 1

test corners-named {-corners puts the named corners in its columns, in its order} -body {
    exec tclsh $corner_script -corners ff_hot,tt [file join $cases corner_values.csv] $out case model_agreement
    set handle [open $out]
    set text [read $handle]
    close $handle
    regexp {\* - Row\n     - ff_hot\n     - tt\n   \* - model_agreement\n     - 0.8537 %\n     - 0.7754 %\n} $text
} -result 1

test corners-missing {a row without every corner is an error} -body {
    exec tclsh $corner_script [file join $cases corner_values.csv] $out case conformance
} -returnCodes error -match glob -result {*no conformance at ss_cold*}

cleanupTests
