Whole IP: supply current with EN low

.include fixture_logamp.spice
.include fixture_gates.spice

* supply, EN held low
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Ven en_drive 0 0
Iin 0 iin dc 300n

.control
set wr_singlescale
save i(Vdd) v(ready) i(Vsense)
tran 100n 150u
let idd = -i(Vdd)
wrdata wave.dat idd v(ready) i(Vsense)
.endc

.end
