Whole IP: supply power at 30 nA after READY

.include fixture_logamp.spice
.include fixture_gates.spice

* supply, EN rising at 10 us
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Ven en_drive 0 pwl(0 0 10u 0 10.01u {vdd})
Iin 0 iin dc 30n

.control
set wr_singlescale
save i(Vdd) v(ready)
* steps up to 1 us where the tolerances allow, in place of the print step's 100 ns cap
tran 100n 400u 0 1u
let idd = -i(Vdd)
wrdata wave.dat idd v(ready)
.endc

.end
