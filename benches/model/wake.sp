Model blocks: la_analog waking up, EN and restart on the model's edges

.include fixture_wake.spice

* Gear integration keeps trapezoidal ringing off the nanoampere branch currents, and the
* tighter tolerance holds the peak after restart (27.5 nA in place of 33.1 nA at 1e-3 in the
* whole-IP wakeup bench at ss_cold)
.option method=gear reltol=1e-4

.control
set wr_singlescale
save i(Vsense) v(en)
foreach level 3n 30n 300n
  echo "EN rises at $&en_rise s and restart falls at $&restart_fall s, IIN = $level"
  alter Iin dc = $level
  tran 100n $&wake_stop
  wrdata wake_{$level}.dat i(Vsense) v(en)
end
.endc

.end
