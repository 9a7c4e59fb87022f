Whole IP: supply ramp at 1.6 V a millisecond with EN high at 30 nA

.include fixture_logamp.spice
.include fixture_rtl.spice
.include fixture_reference.spice

* supply and EN ramp together at 1.6 V/ms
.param ramp_end = {1u + vdd / 1.6 * 1m}
Vdd vdd 0 pwl(0 0 1u 0 {ramp_end} {vdd})
Vload vload 0 pwl(0 0 1u 0 {ramp_end} {vdd})
Ven en_drive 0 pwl(0 0 1u 0 {ramp_end} {vdd})
Iin 0 iin dc 30n
Iin_ref 0 iin_ref dc 30n

.control
set wr_singlescale
save i(Vsense) i(Vsense_ref) v(vdd) v(ready) v(xdut.restart) v(iin)
* steps up to 1 us where the tolerances allow, in place of the print step's 100 ns cap
tran 100n 1.35m 0 1u
wrdata wave.dat i(Vsense) i(Vsense_ref) v(vdd) v(ready) v(xdut.restart) v(iin)
.endc

.end
