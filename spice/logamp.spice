* Logarithmic amplifier macro

.subckt logamp iin iout ib2 ib4 en clk wake0 wake1 wake2 wake3 wake4 ready vdd vss

* analog blocks
Xanalog iin iout ib2 ib4 en_a en_b restart restart_b vdd vss la_analog

* power control, isolation and reset release
Xpwr en restart_seq ready_seq vdd_seq rst_n_seq en_a en_b restart restart_b ready vdd vss la_pwr

* wake sequencer on its own switched rail
Xseq clk rst_n_seq wake0 wake1 wake2 wake3 wake4 restart_seq ready_seq vdd_seq vss wake_seq

.ends logamp
