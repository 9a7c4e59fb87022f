la_pwr EN rising and falling

.param ten=5u
.param toff=60u
.param edge=10n

* supply and EN pin through 1 kOhm
Vdd vdd 0 {vdd}
Ven en_pin 0 pwl(0 0 {ten} 0 {ten + edge} {vdd} {toff} {vdd} {toff + edge} 0)
Ren en_pin en 1k

* sequencer stand-ins on its own rail
Bseq_rs restart_seq 0 v = v(vdd_seq) * (time < {ten + 30u} ? 1 : 0)
Bseq_rd ready_seq 0 v = v(vdd_seq) * (time > {ten + 40u} ? 1 : 0)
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
.tran 10n 80u
.control
echo "running EN rising at 5 us and falling at 60 us"
run
let vsup = v(vdd)[0]
let half = vsup/2
let low = 0.1*vsup
let high = 0.9*vsup
meas tran t_en when v(en_pin)=$&half rise=1
meas tran t_rst when v(rst_n_seq)=$&half rise=1
meas tran t_seq10 when v(vdd_seq)=$&low rise=1
meas tran t_seq90 when v(vdd_seq)=$&high rise=1
meas tran t_ena when v(en_a)=$&half rise=1
meas tran t_enb when v(en_b)=$&half fall=1
meas tran t_rsf when v(restart)=$&half fall=1
meas tran t_rdy when v(ready)=$&half rise=1
meas tran t_off when v(en_pin)=$&half fall=1
meas tran t_rst_off when v(rst_n_seq)=$&half fall=1
meas tran t_rdy_off when v(ready)=$&half fall=1
meas tran t_rs_on when v(restart)=$&half rise=1
meas tran seq_off find v(vdd_seq) at=79u
meas tran idd_on avg i(vdd) from=50u to=58u
meas tran seq_on avg v(vdd_seq) from=50u to=58u
let reset_delay_us = (t_rst - t_en)*1e6
let rail_rise_ns = (t_seq90 - t_seq10)*1e9
let rail_delay_ns = (t_seq90 - t_en)*1e9
let en_a_delay_ns = (t_ena - t_en)*1e9
let en_b_delay_ns = (t_enb - t_en)*1e9
let restart_end_us = (t_rsf - t_en)*1e6
let ready_us = (t_rdy - t_en)*1e6
let reset_off_ns = (t_rst_off - t_off)*1e9
let ready_off_ns = (t_rdy_off - t_off)*1e9
let restart_on_ns = (t_rs_on - t_off)*1e9
let idd_on_na = -idd_on*1e9 - seq_on/90e6*1e9
let header_drop_mv = (vsup - seq_on)*1000
print reset_delay_us rail_rise_ns rail_delay_ns en_a_delay_ns en_b_delay_ns restart_end_us ready_us
print reset_off_ns ready_off_ns restart_on_ns seq_off header_drop_mv idd_on_na
.endc
.end
