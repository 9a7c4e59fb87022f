* Whole IP with bench sources and load

.include ../spice/la_analog.spice
.include ../spice/logamp.spice
.include ../build/seq/wake_seq.spice

* device under test, WAKE strapped to 24
Xdut iin iout ib2 ib4 en clk 0 0 0 vdd vdd ready vdd 0 logamp

.include fixture_sources.spice
