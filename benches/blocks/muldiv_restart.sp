Multiplier-divider wake-up and restart release

* device under test
Xmd ix iref ib4m fb im en en_b restart restart_b vdd 0 la_muldiv
Xout im iout en en_b restart restart_b vdd 0 la_out

* supply, en rising at 5 us, restart falling at 35 us
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 5u 0 5.01u {vdd})
Venb en_b 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
Vrestart restart 0 pwl(0 {vdd} 35u {vdd} 35.01u 0)
Vrestart_b restart_b 0 pwl(0 0 35u 0 35.01u {vdd})

* stand-ins for the sinks, with Ix starting only once restart has ended
Iiref iref 0 pwl(0 0 5u 0 6u 12.5n)
Iib4m ib4m 0 pwl(0 0 5u 0 6u 15n)
Iix ix 0 pwl(0 0 35u 0 37u 20n)
Vloop ib4m fb 0

* output load
Vsense load iout 0
Xload load load vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
Cload iout 0 0.5p

.control
foreach ix 20 105

* run the wake-up for one final Ix
  echo "wake-up with Ix stepping to $ix nA at the restart release"
  let current = $ix * 1e-9
  alter @Iix[pwl] = [ 0 0 35u 0 37u $&current ]
  tran 20n 235u 0 100n
  let out_na = i(Vsense) * 1e9

* read the restart level and the gate G2 on both sides of the release
  meas tran restart_iout find out_na at = 34u
  meas tran g2_restart find v(ix) at = 34u
  meas tran g2_final find v(ix) at = 230u
  meas tran final_iout find out_na at = 230u
  let g2_step_mv = (g2_final - g2_restart) * 1e3
  let band = final_iout * 0.01

* measure settling to 1 % and the overshoot
  let error = abs(out_na - final_iout) - band
  meas tran last_out when error = 0 cross = last

* Start the peak search 1 us after the release, because the transmission gate at the
* pin closes with a spike of about 10 ns that carries well under 1 fC.
  meas tran peak_iout max out_na from = 36u to = 230u
  let settle_us = (last_out - 35u) * 1e6
  let overshoot_pct = (peak_iout / final_iout - 1) * 100
  echo "iout_restart_ix{$ix}_na = $&restart_iout"
  echo "iout_final_ix{$ix}_na = $&final_iout"
  echo "g2_step_ix{$ix}_mv = $&g2_step_mv"
  echo "settle_ix{$ix}_us = $&settle_us"
  echo "overshoot_ix{$ix}_pct = $&overshoot_pct"
end
.endc
.end
