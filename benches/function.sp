Whole IP: wake-up at 3 nA, then 30 and 300 nA

.include fixture_logamp.spice
.include fixture_rtl.spice
.include fixture_reference.spice

* supply, EN rising at 10 us
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Ven en_drive 0 pwl(0 0 10u 0 10.01u {vdd})

* input steps once the wake-up rows are decided, and the DC reference at 3 nA
Iin 0 iin pwl(0 3n 300u 3n 300.1u 30n 430u 30n 430.1u 300n)
Iin_ref 0 iin_ref dc 3n

.control
set wr_singlescale
save i(Vsense) i(Vsense_ref) v(en) v(ready) v(xdut.restart) v(iin) @iin[current]
tran 100n 570u
wrdata wave.dat i(Vsense) i(Vsense_ref) v(en) v(ready) v(xdut.restart) v(iin) @iin[current]
.endc

.end
