Whole IP: supply and bias currents ramp together in 10 us, EN high, 30 nA

.include fixture_logamp.spice
.include fixture_rtl.spice
.include fixture_reference.spice

* supply, EN and the bias currents ramp together, as the chip's bias generator shares the rail
Vdd vdd 0 pwl(0 0 1u 0 11u {vdd})
Vload vload 0 pwl(0 0 1u 0 11u {vdd})
Ven en_drive 0 pwl(0 0 1u 0 11u {vdd})
Iib2_ramp 0 ib2 pwl(0 0 1u 0 11u 1n)
Iib4_ramp 0 ib4 pwl(0 0 1u 0 11u 15n)
Iin 0 iin dc 30n
Iin_ref 0 iin_ref dc 30n

.control
set wr_singlescale
* the fixture's steady bias sources give way to the ramps
alter Iib2 dc = 0
alter Iib4 dc = 0
save i(Vsense) i(Vsense_ref) v(vdd) v(ready) v(xdut.restart) v(iin)
tran 100n 310u
wrdata wave.dat i(Vsense) i(Vsense_ref) v(vdd) v(ready) v(xdut.restart) v(iin)
.endc

.end
