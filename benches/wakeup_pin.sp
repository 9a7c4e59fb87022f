Whole IP: wake-up at 3 nA with 5 pF on the input pin

.include fixture_logamp.spice
.include fixture_rtl.spice
.include fixture_reference.spice

* a potentiostat's output with its wiring: 3 pF beside the fixture's 2 pF
Cin_wiring iin 0 3p

* supply, EN rising at 10 us
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Ven en_drive 0 pwl(0 0 10u 0 10.01u {vdd})
Iin 0 iin dc 3n
Iin_ref 0 iin_ref dc 3n

.control
set wr_singlescale
save i(Vsense) i(Vsense_ref) v(en) v(ready) v(xdut.restart) v(iin)
tran 100n 310u
wrdata wave.dat i(Vsense) i(Vsense_ref) v(en) v(ready) v(xdut.restart) v(iin)
.endc

.end
