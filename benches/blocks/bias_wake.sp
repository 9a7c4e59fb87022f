la_bias wake-up after EN rises

.param ten=10u
.param trs={ten + 30u}
.param edge=10n

* bias inputs
Ib2 0 ib2 dc 1n
Rb2 ib2 0 100G
Cb2 ib2 0 0.2p
Ib4 0 ib4 dc 15n
Rb4 ib4 0 100G
Cb4 ib4 0 0.2p

* supply and controls
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 {ten} 0 {ten + edge} {vdd})
Venb en_b 0 pwl(0 {vdd} {ten} {vdd} {ten + edge} 0)
Vrs restart 0 pwl(0 {vdd} {trs} {vdd} {trs + edge} 0)
Vrsb restart_b 0 pwl(0 0 {trs} 0 {trs + edge} {vdd})

* outputs held at mid-range
Vnb nb_in 0 1.075
Via ia_ref 0 1.0
Vnr nb_ref 0 1.075
Vgi gb_in 0 0.45
Vgr gb_ref 0 0.45
Vpu ipu 0 {(vdd - 0.25)/2}
Vm4 ib4m 0 {vdd - 0.8}

Xbias ib2 ib4 nb_in ia_ref nb_ref gb_in gb_ref ipu ib4m en en_b restart restart_b vdd 0 la_bias

.option method=gear
.tran 20n 600u
.control
echo "running EN rising at 10 us, restart falling at 40 us"
run
let ten = 10u

* settling of each output against its final value
let nb_in_err = abs(i(vnb)/1n - 1)
let ia_ref_err = abs(i(via)/i(via)[length(time) - 1] - 1)
let nb_ref_err = abs(i(vnr)/i(vnr)[length(time) - 1] - 1)
let ib4m_err = abs(i(vm4)/i(vm4)[length(time) - 1] - 1)
meas tran t_nb_in when nb_in_err=0.02 cross=last
meas tran t_ia_ref when ia_ref_err=0.02 cross=last
meas tran t_nb_ref when nb_ref_err=0.02 cross=last
meas tran t_ib4m when ib4m_err=0.02 cross=last
let nb_in_settle_us = (t_nb_in - ten)*1e6
let ia_ref_settle_us = (t_ia_ref - ten)*1e6
let nb_ref_settle_us = (t_nb_ref - ten)*1e6
let ib4m_settle_us = (t_ib4m - ten)*1e6
print nb_in_settle_us ia_ref_settle_us nb_ref_settle_us ib4m_settle_us

* levels before EN and at the end
meas tran pg2_off find v(xbias.pg2) at=9u
meas tran pg4_off find v(xbias.pg4) at=9u
meas tran pg2_on find v(xbias.pg2) at=590u
meas tran pg4_on find v(xbias.pg4) at=590u
meas tran ipu_restart_na find i(vpu) at=39u
meas tran nb_in_end_na find i(vnb) at=590u
let ipu_restart_na = ipu_restart_na*1e9
let nb_in_end_na = nb_in_end_na*1e9
print pg2_off pg2_on pg4_off pg4_on ipu_restart_na nb_in_end_na
.endc
.end
