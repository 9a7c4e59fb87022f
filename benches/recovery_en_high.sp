Input out of range: recovery from 0 to 3 nA with EN held high

.include fixture_analog.spice
.include fixture_reference.spice

* input step from 0 to 3 nA at 20 us, and the DC reference at 3 nA
Istep 0 iin pwl(0 0 20u 0 20.01u 3n)
Iin_ref 0 iin_ref dc 3n

* The run starts from the operating point at 0 input, where the pin has collapsed to its
* leakage level; a transient from 3 nA would take seconds to get there.
.control
set wr_singlescale
alter Iin dc = 0
save i(Vsense) i(Vsense_ref) @istep[current] v(iin)
tran 100n 2.02m
wrdata wave.dat i(Vsense) i(Vsense_ref) @istep[current] v(iin)
.endc

.end
