Whole IP: wake-up at 3 nA with IB2 and IB4 stepping on at EN

.include fixture_logamp.spice
.include fixture_rtl.spice
.include fixture_reference.spice

* supply, EN rising at 10 us, and the chip's bias reference powering up with the macro: its
* two currents step on with EN into the fixture's 100 GOhm and 0.2 pF
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Ven en_drive 0 pwl(0 0 10u 0 10.01u {vdd})
Iib2_step 0 ib2 pwl(0 0 10u 0 10.01u 1n)
Iib4_step 0 ib4 pwl(0 0 10u 0 10.01u 15n)
Iin 0 iin dc 3n
Iin_ref 0 iin_ref dc 3n

.control
set wr_singlescale
* the fixture's steady bias sources give way to the steps
alter Iib2 dc = 0
alter Iib4 dc = 0
save i(Vsense) i(Vsense_ref) v(en) v(ready) v(xdut.restart) v(iin)
tran 100n 310u
wrdata wave.dat i(Vsense) i(Vsense_ref) v(en) v(ready) v(xdut.restart) v(iin)
.endc

.end
