* Whole IP with bench sources and load

.include ../spice/la_analog.spice
.include ../spice/logamp.spice
.include ../build/seq/wake_seq.spice

* The sequencer's flip-flops are kit cells at transistor level. With ngspice's default
* relative tolerance of 1e-3 a latch has flipped with its input steady (READY 240 us early at
* tt, a one-cycle restart pulse at ff_rhigh); 1e-4 holds them, and the one deck timed both
* ways (wakeup at ff_rhigh, 300 us) ran no slower.
.option reltol=1e-4

* device under test, WAKE strapped to 24
Xdut iin iout ib2 ib4 en clk 0 0 0 vdd vdd ready vdd 0 logamp

.include fixture_sources.spice
