Whole IP: recovery from 0 to 3 nA by an EN pulse

.include fixture_logamp.spice
.include fixture_rtl.spice
.include fixture_reference.spice

* EN rises at 10 us with the input at 0, so READY is high and the pin has fallen by 300 us
.param width=1u
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Ven en_drive 0 pwl(0 0 10u 0 10.01u {vdd} 310u {vdd} 310.01u 0 {310u + width} 0 {310.01u + width} {vdd})

* input step to 3 nA at 300 us, and the DC reference at 3 nA
Iin 0 iin pwl(0 0 300u 0 300.01u 3n)
Iin_ref 0 iin_ref dc 3n

.control
set wr_singlescale
save i(Vsense) i(Vsense_ref) v(en) v(ready) v(xdut.restart) v(iin) @iin[current]
tran 100n 1.03m
wrdata wave.dat i(Vsense) i(Vsense_ref) v(en) v(ready) v(xdut.restart) v(iin) @iin[current]
.endc

.end
