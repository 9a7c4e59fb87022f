Whole IP: wake-up, then 3, 30 and 300 nA

.include fixture_logamp.spice

* supply, EN rising at 10 us
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Ven en_drive 0 pwl(0 0 10u 0 10.01u {vdd})

* input steps after READY
Iin 0 iin pwl(0 3n 420u 3n 420.1u 30n 620u 30n 620.1u 300n)

.control
set wr_singlescale
save i(Vsense) v(ready)
tran 100n 820u
wrdata wave.dat i(Vsense) v(ready)
.endc

.end
