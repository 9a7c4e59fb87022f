Model blocks: input loop settling after restart

.include fixture_settle.spice

* ammeter on the stage output
Vix ix_m ix 0
Vib4 ib4m ib4m_b 0
Viref iref_m iref 0
Vim im im_o 0

* Gear integration keeps trapezoidal ringing off the nanoampere branch currents
.option method=gear

.control
set wr_singlescale
save i(Vix) i(Vsense)
foreach level 3n 30n 300n
  echo "restart falls at 20 us, IIN = $level"
  alter Iin dc = $level
  tran 100n 420u
  wrdata settle_{$level}.dat i(Vix) i(Vsense)
end
.endc

.end
