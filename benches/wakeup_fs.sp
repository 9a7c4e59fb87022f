Whole IP: wake-up from power-down at full-scale input, 300 nA

.include fixture_logamp.spice
.include fixture_rtl.spice
.include fixture_reference.spice

* supply, EN rising at 10 us
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Ven en_drive 0 pwl(0 0 10u 0 10.01u {vdd})
Iin 0 iin dc 300n
Iin_ref 0 iin_ref dc 300n

.control
set wr_singlescale
save i(Vsense) i(Vsense_ref) v(en) v(ready) v(xdut.restart) v(iin)
tran 100n 310u
wrdata wave.dat i(Vsense) i(Vsense_ref) v(en) v(ready) v(xdut.restart) v(iin)
.endc

.end
