# Loop gain by double injection at a broken wire
#
# The wire is split into a driver side (node a) and a load side (node b). Two AC runs are
# made: a series voltage injection (v(b) - v(a) = 1) gives Tv = -v(a) / v(b), and a
# current injection into node a gives Ti = i_driver / i_load. The loop gain is then
# T = (Tv Ti - 1) / (Tv + Ti + 2) (Middlebrook's double injection, exact for a single wire).

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval loopgain {}

# Control lines that run both injections and write loop.dat (frequency, real, imaginary)
proc loopgain::control {driver load data {start 0.1} {stop 1e8} {points 10} {setup {}}} {
    return [string map [list @A $driver @B $load @DATA $data @START $start @STOP $stop \
        @POINTS $points @SETUP $setup] {
.control
set wr_singlescale
@SETUP
alter Vprobe ac = 1
alter Iprobe ac = 0
ac dec @POINTS @START @STOP
alter Vprobe ac = 0
alter Iprobe ac = 1
ac dec @POINTS @START @STOP
let tv = -ac1.v(@A) / ac1.v(@B)
let iload = -ac2.i(Vprobe)
let ti = (1 - iload) / iload
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata @DATA loop_re loop_im
.endc
}]
}

# Probe elements between driver node a and load node b
proc loopgain::probe {driver load} {
    return "Vprobe $load $driver dc 0 ac 0\nIprobe 0 $driver dc 0 ac 0\n"
}

# Run one deck in a folder and return the phase margin dict
proc loopgain::run {folder name deck} {
    set path [file join $folder $name.sp]
    set handle [open $path w]
    puts $handle $deck
    close $handle
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $path: see $log"
    }
    set rows [measure::read_table [file join $folder $name.dat] 3]
    return [measure::pm_from_loop $rows]
}
