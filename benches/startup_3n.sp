Whole IP: supply ramp in 10 us at 3 nA, input pin starting at 0 V

.include fixture_logamp.spice
.include fixture_rtl.spice
.include fixture_reference.spice

* supply and EN ramp together
Vdd vdd 0 pwl(0 0 1u 0 11u {vdd})
Vload vload 0 pwl(0 0 1u 0 11u {vdd})
Ven en_drive 0 pwl(0 0 1u 0 11u {vdd})
Iin 0 iin pwl(0 0 1u 0 11u 3n)
Iin_ref 0 iin_ref dc 3n

.control
set wr_singlescale
save i(Vsense) i(Vsense_ref) v(vdd) v(ready) v(xdut.restart) v(iin)
tran 100n 310u
wrdata wave.dat i(Vsense) i(Vsense_ref) v(vdd) v(ready) v(xdut.restart) v(iin)
.endc

.end
