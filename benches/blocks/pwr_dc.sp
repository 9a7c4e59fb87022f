la_pwr detector threshold and operating points

* supply, EN tied to it
Vdd vdd 0 {vdd}
Ven en vdd 0
Rseq vdd_seq 0 90Meg
Vrs restart_seq 0 0
Vrd ready_seq 0 0

Xpwr en restart_seq ready_seq vdd_seq rst_n_seq en_a en_b restart restart_b ready vdd 0 la_pwr

.control
set pfets = ( mr1 mr10 mp1_1 mp2 )
set nfets = ( mn1_1 mn2 msn1 msn2 )

* threshold on the swept supply
echo "sweeping the supply for the detector threshold"
dc vdd 1.0 2.0 2m
let good_mid = v(xpwr.good) - 0.5*v(vdd)
meas dc vdd_trip when good_mid=0 rise=1
print vdd_trip

* operating point at the corner supply
echo "operating point at the corner supply"
op
let idd_na = (-i(vdd) - v(vdd_seq)/90e6)*1e9
let stack_na = @m.xpwr.xmr1.msky130_fd_pr__pfet_01v8[id]*1e9
let ir_mv = (v(vdd) - v(xpwr.det_t))*1000
print idd_na stack_na ir_mv v(xpwr.det_a) v(xpwr.det_o) v(xpwr.good)
echo "operating points: id (nA), vgs, vds, vds - vdsat (mV), magnitudes for pfet"
foreach dev $pfets
  let id = @m.xpwr.x{$dev}.msky130_fd_pr__pfet_01v8[id]*1e9
  let vgs = @m.xpwr.x{$dev}.msky130_fd_pr__pfet_01v8[vgs]
  let vds = @m.xpwr.x{$dev}.msky130_fd_pr__pfet_01v8[vds]
  let margin = (vds - @m.xpwr.x{$dev}.msky130_fd_pr__pfet_01v8[vdsat])*1000
  echo "$dev id = $&id vgs = $&vgs vds = $&vds margin = $&margin"
end
foreach dev $nfets
  let id = @m.xpwr.x{$dev}.msky130_fd_pr__nfet_01v8[id]*1e9
  let vgs = @m.xpwr.x{$dev}.msky130_fd_pr__nfet_01v8[vgs]
  let vds = @m.xpwr.x{$dev}.msky130_fd_pr__nfet_01v8[vds]
  let margin = (vds - @m.xpwr.x{$dev}.msky130_fd_pr__nfet_01v8[vdsat])*1000
  echo "$dev id = $&id vgs = $&vgs vds = $&vds margin = $&margin"
end
.endc
.end
