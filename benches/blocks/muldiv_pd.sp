Multiplier-divider and output mirror, power-down leakage

* device under test
Xmd ix iref ib4m fb im en en_b restart restart_b vdd 0 la_muldiv
Xout im iout en en_b restart restart_b vdd 0 la_out

* power-down state with the neighbours' sinks open
Vdd vdd 0 {vdd}
Ven en 0 0
Venb en_b 0 {vdd}
Vrestart restart 0 {vdd}
Vrestart_b restart_b 0 0
Vloop ib4m fb 0

* output load on its own supply, so the pin current is read apart
Vload vdd_load 0 {vdd}
Vsense load iout 0
Xload load load vdd_load vdd_load sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
Cload iout 0 0.5p

.control
echo "power-down transient, en low"
tran 100n 150u 0 1u

* average the last 100 us
meas tran supply_avg avg i(Vdd) from = 50u to = 150u
meas tran pin_avg avg i(Vsense) from = 50u to = 150u
let idd_na = -supply_avg * 1e9
let iout_na = pin_avg * 1e9
echo "idd_na = $&idd_na"
echo "iout_pd_na = $&iout_na"
.endc
.end
