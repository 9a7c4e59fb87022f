Log conformance, 3 nA to 300 nA

.include fixture_analog.spice

* sweep the input at 5 points a decade: Iin = 3 nA x 10^(k/5)
Vstep step 0 0
Bsweep 0 iin i = 3n * pow(10, v(step) / 5)

.control
set wr_singlescale
alter Iin dc = 0
dc Vstep 0 10 1
let iin_a = 3n * 10 ^ (v(step) / 5)
let iout_a = i(Vsense)
let pin_a = v(iin)
wrdata transfer.dat iin_a iout_a pin_a
print iin_a iout_a pin_a
.endc

.end
