Model blocks: output mirror ratio, range and release after restart

* device under test fed through 100 GOhm
Xout im iout en en_b restart restart_b vdd 0 la_out
Iim vdd im dc 30n
Rim im 0 100G

* supply and controls; restart is low at DC, high from 1 us and falls at 10 us
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Venb en_b 0 0
Vrestart restart 0 pwl(0 0 1u 0 1.01u {vdd} 10u {vdd} 10.01u 0)
Vrestart_b restart_b 0 pwl(0 {vdd} 1u {vdd} 1.01u 0 10u 0 10.01u {vdd})

* output load, current read in series
Vload vload 0 {vdd}
Xload load load vload vload sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vsense load iout 0
Cout iout 0 0.5p

.control
set wr_singlescale

* ratio and range with restart low
echo "sweeping the mirror input from 10 nA to 3 uA"
dc Iim 10n 3u 10n
wrdata mirror.dat i(Vsense)

* release of IOUT after restart falls
echo "restart falls at 10 us with 30 nA in"
save i(Vsense)
tran 100n 80u
wrdata release.dat i(Vsense)
.endc

.end
