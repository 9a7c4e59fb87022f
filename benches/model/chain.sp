Model blocks: log stages and bias copies in place, chain currents read in series

.include fixture.spice

* ammeters on the wires between the blocks
Vix ix_m ix 0
Viref iref_m iref 0
Vib4 ib4m ib4m_b 0
Vim im im_o 0

* sweep 300 pA to 10 uA at 4 points a decade: Iin = 3 nA x 10^(k/4)
Vstep step 0 0
Bsweep 0 iin i = 3n * pow(10, v(step) / 4)

.control
set wr_singlescale
alter Iin dc = 0
echo "sweeping IIN from 300 pA to 10 uA"
dc Vstep -4 14 1
let iin_a = 3n * 10 ^ (v(step) / 4)
let ix_a = i(Vix)
let iref_a = i(Viref)
let ib4_a = i(Vib4)
let im_a = i(Vim)
let iout_a = i(Vsense)
let pin_a = v(iin)
wrdata chain.dat iin_a ix_a iref_a ib4_a im_a iout_a pin_a
print iin_a ix_a iref_a im_a iout_a pin_a
.endc

.end
