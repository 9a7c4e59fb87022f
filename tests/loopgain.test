# Loop gain tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts loopgain.tcl]

set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] loopgain_test_[pid]]
file mkdir $folder
file copy -force [file join [file dirname [file normalize [info script]]] cases spiceinit] [file join $folder .spiceinit]

# two-pole loop: gm1 into R1 C1 at x, gm2 from x into R2 C2 at the driver node a
# the load side b is a 1 MOhm resistor, so the driver sees R2 || 1 MOhm
proc two_pole_deck {name gm1 r1 c1 gm2 r2 c2} {
    set text "Two pole loop\n"
    append text "G1 x 0 b 0 $gm1\nR1 x 0 $r1\nC1 x 0 $c1\n"
    append text "G2 0 a x 0 $gm2\nR2 a 0 $r2\nC2 a 0 $c2\nRb b 0 1meg\n"
    append text [loopgain::probe a b]
    append text [loopgain::control a b $name.dat]
    append text ".end\n"
}

test loopgain-two-pole {a known two-pole loop reads its margin} -body {
    # T = gm1 R1 gm2 Rp / ((1 + s R1 C1)(1 + s Rp C2)), Rp = R2 || 1 MOhm = 0.5 MOhm
    # gain 1e-4 * 1e6 * 2e-5 * 5e5 = 1000, poles 159 Hz and 318 kHz
    set result [loopgain::run $::folder two_pole [two_pole_deck two_pole 1e-4 1meg 1n 2e-5 1meg 1p]]
    set gain [expr {1000.0}]
    set p1 [expr {1.0 / (2 * acos(-1) * 1e6 * 1e-9)}]
    set p2 [expr {1.0 / (2 * acos(-1) * 5e5 * 1e-12)}]
    # find unity by bisection on |T|
    set low 1.0
    set high 1e9
    for {set step 0} {$step < 200} {incr step} {
        set mid [expr {sqrt($low * $high)}]
        set magnitude [expr {$gain / sqrt((1 + ($mid/$p1)**2) * (1 + ($mid/$p2)**2))}]
        if {$magnitude > 1} { set low $mid } else { set high $mid }
    }
    set margin [expr {180.0 - (atan($low/$p1) + atan($low/$p2)) * 180.0 / acos(-1)}]
    list [expr {abs([dict get $result pm_deg] - $margin) < 1.0}] \
        [expr {abs([dict get $result unity_hz] / $low - 1.0) < 0.02}] \
        [expr {abs([dict get $result dc_gain_db] - 60.0) < 0.1}]
} -result {1 1 1}

test loopgain-positive {a loop closed with the wrong sign is refused} -body {
    loopgain::run $::folder positive [two_pole_deck positive -1e-4 1meg 1n 2e-5 1meg 1p]
} -returnCodes error -match glob -result {*wrong sign*}

file delete -force $folder
cleanupTests
