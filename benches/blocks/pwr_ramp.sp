la_pwr slow supply ramp with EN tied to VDD

* supply ramps to 1.6 V in 1 ms, EN follows through 1 kOhm
Vdd vdd 0 pwl(0 0 1m 1.6 1.2m 1.6)
Ren vdd en 1k

* sequencer stand-ins: restart while in reset, ready at once
Bseq_rs restart_seq 0 v = v(vdd_seq) * (v(rst_n_seq) < 0.5*v(vdd) ? 1 : 0)
Bseq_rd ready_seq 0 v = v(vdd_seq)
Cseq vdd_seq 0 5f
Rseq vdd_seq 0 90Meg

* outputs loaded as by the analog blocks
Cena en_a 0 50f
Cenb en_b 0 100f
Crs restart 0 50f
Crsb restart_b 0 50f
Crdy ready 0 20f
Crst rst_n_seq 0 50f

Xpwr en restart_seq ready_seq vdd_seq rst_n_seq en_a en_b restart restart_b ready vdd 0 la_pwr

.option method=gear
.tran 100n 1.2m
.control
echo "running the 1 ms supply ramp"
run

* supply level at each control edge
let good_mid = v(xpwr.good) - 0.5*v(vdd)
let rst_mid = v(rst_n_seq) - 0.5*v(vdd)
let ready_mid = v(ready) - 0.5*v(vdd)
let restart_mid = v(restart) - 0.5*v(vdd)
meas tran t_good when good_mid=0 rise=last
meas tran t_rst when rst_mid=0 rise=last
meas tran t_ready when ready_mid=0 rise=last
meas tran t_restart when restart_mid=0 fall=last
meas tran vdd_good find v(vdd) at=t_good
meas tran vdd_rst find v(vdd) at=t_rst
meas tran vdd_ready find v(vdd) at=t_ready
meas tran vdd_restart_end find v(vdd) at=t_restart
meas tran ready_early max v(ready) from=0 to=t_good
let rst_after_good_us = (t_rst - t_good)*1e6
print vdd_good vdd_rst vdd_ready vdd_restart_end rst_after_good_us ready_early
.endc
.end
