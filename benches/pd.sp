Whole IP: supply current with EN low

.include fixture_logamp.spice
.include fixture_gates.spice

* supply, EN held low
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Ven en_drive 0 0
Iin 0 iin dc 300n

* bias sources through ammeters, so the current that the bias pins take in power-down is read
Iib2_pd 0 ib2_src dc 1n
Vib2_pd ib2_src ib2 0
Iib4_pd 0 ib4_src dc 15n
Vib4_pd ib4_src ib4 0

.control
set wr_singlescale
* the fixture's bias sources give way to the ones behind the ammeters
alter Iib2 dc = 0
alter Iib4 dc = 0
save i(Vdd) v(ready) i(Vsense) i(Vib2_pd) i(Vib4_pd)
tran 100n 150u
let idd = -i(Vdd)
wrdata wave.dat idd v(ready) i(Vsense) i(Vib2_pd) i(Vib4_pd)
.endc

.end
