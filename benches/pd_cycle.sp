Whole IP: supply current with EN low after EN has been high

.include fixture_logamp.spice
.include fixture_rtl.spice

* supply, and EN high for 1 us from 10 us, which ends inside restart, then from 170 us until
* READY has risen, falling at 450 us; the run ends 151 us after that fall
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Ven en_drive 0 pwl(0 0 10u 0 10.01u {vdd} 11u {vdd} 11.01u 0 170u 0 170.01u {vdd} 450u {vdd} 450.01u 0)
Iin 0 iin dc 3n

.control
set wr_singlescale
save i(Vdd) v(en) v(ready) v(xdut.restart)
* steps up to 1 us where the tolerances allow, in place of the print step's 100 ns cap
tran 100n 601u 0 1u
let idd = -i(Vdd)
wrdata wave.dat idd v(en) v(ready) v(xdut.restart)
.endc

.end
