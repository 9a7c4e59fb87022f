Multiplier-divider s2 loop gain, broken at the fb wire

* device under test
Xmd ix iref ib4m fb im en en_b restart restart_b vdd 0 la_muldiv
Xout im iout en en_b restart restart_b vdd 0 la_out

* supply and controls
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Venb en_b 0 0
Vrestart restart 0 0
Vrestart_b restart_b 0 {vdd}

* stand-ins for the stage, reference and bias sinks
Iix ix 0 16.667n
Iiref iref 0 12.5n
Iib4m ib4m 0 15n

* loop probe, series voltage and shunt current on the ib4m side
Vprobe ib4m fb dc 0 ac 1
Iprobe 0 ib4m dc 0 ac 0

* output load
Vsense load iout 0
Xload load load vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
Cload iout 0 0.5p

.control
* set Ix for each target Iout
foreach target 20 130
  let current = $target * 1e-9 * 12.5 / 15
  alter Iix dc = $&current
  echo "loop gain at Iout = $target nA"

* run voltage injection, then current injection
  alter Vprobe ac = 1
  alter Iprobe ac = 0
  ac dec 20 1 100meg
  set voltage_run = $curplot
  alter Vprobe ac = 0
  alter Iprobe ac = 1
  ac dec 20 1 100meg
  set current_run = $curplot

* combine the two runs into the loop gain (Tian's method)
  let a1 = {$voltage_run}.v(ib4m)
  let b1 = {$voltage_run}.vprobe#branch
  let a2 = {$current_run}.v(ib4m)
  let b2 = {$current_run}.vprobe#branch
  let gain = -1 / (1 - 1 / (2 * (b1 * a2 - a1 * b2) + a1 + b2))
  let gain_db = db(gain)
  let phase = 180 / pi * cph(gain)
  let dc_db = gain_db[0]
  meas ac crossover when gain_db = 0
  meas ac phase_at_crossover find phase at = crossover
  let margin = 180 + phase_at_crossover
  let crossover_khz = crossover / 1e3
  echo "loop_dc_gain_iout{$target}_db = $&dc_db"
  echo "crossover_iout{$target}_khz = $&crossover_khz"
  echo "pm_deg_iout{$target} = $&margin"
end
.endc
.end
