Input out of range: IOUT and the IIN pin at 0, 300 pA, 1 uA and 3 uA

.include fixture_analog.spice

* step from 3 nA to 1 uA for the transient check, 0 at the operating point
Istep 0 iin pwl(0 0 20u 0 21u 997n)

* Each figure is an operating point. The 1 uA point is checked against a transient, a step
* from 3 nA that has settled within 200 us, and both are printed. At 0 and 300 pA the pin
* sits where leakage balances, which no transient of a practical length reaches.
.control
set wr_singlescale

* solve each input on its own
foreach point 0 300p 1u 3u
  alter Iin dc = $point
  op
  let iout_na = i(Vsense) * 1e9
  let pin_v = v(iin)
  echo "iout_{$point}_na = $&iout_na"
  echo "pin_{$point}_v = $&pin_v"
  destroy all
end

* check the 1 uA point from a step
alter Iin dc = 3n
tran 100n 300u
let last = length(time) - 1
let iout_tran_na = i(Vsense)[last] * 1e9
let pin_tran_v = v(iin)[last]
echo "iout_1u_tran_na = $&iout_tran_na"
echo "pin_1u_tran_v = $&pin_tran_v"
.endc

.end
