Leakage of each leaf with EN low

.include ../build/seq/wake_seq.spice

* the wiring of the macro, one supply net a leaf
Xcore iin ga_in gb_in nb_in vs_in ia_ref ga_ref gb_ref nb_ref vs_ref 0 la_core
Xstage_in iin ga_in gb_in nb_in vs_in ix en_a en_b restart restart_b vdd_stage_in 0 la_stage
Xstage_ref ia_ref ga_ref gb_ref nb_ref vs_ref iref en_a en_b en_b en_a vdd_stage_ref 0 la_stage
Xmuldiv ix iref ib4m ib4m im en_a en_b restart restart_b vdd_muldiv 0 la_muldiv
Xout im iout en_a en_b vdd_out 0 la_out
Xbias ib2 ib4 nb_in ia_ref nb_ref gb_in gb_ref iin ib4m en_a en_b restart restart_b vdd_bias 0 la_bias
Xpwr en restart_seq ready_seq vdd_seq rst_n_seq en_a en_b restart restart_b ready vdd_pwr 0 la_pwr
Xseq clk rst_n_seq 0 0 0 vdd_pwr vdd_pwr restart_seq ready_seq vdd_seq 0 wake_seq

.include fixture_sources.spice

* one supply a leaf, EN held low, full-scale input
Vstage_in vdd_stage_in 0 {vdd}
Vstage_ref vdd_stage_ref 0 {vdd}
Vmuldiv vdd_muldiv 0 {vdd}
Vout vdd_out 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vpwr vdd_pwr 0 {vdd}
Vload vload 0 {vdd}
Ven en_drive 0 0
Iin 0 iin dc 300n

.control
set wr_singlescale
save i(Vstage_in) i(Vstage_ref) i(Vmuldiv) i(Vout) i(Vbias) i(Vpwr)
tran 100n 150u
let stage_in = -i(Vstage_in)
let stage_ref = -i(Vstage_ref)
let muldiv = -i(Vmuldiv)
let out = -i(Vout)
let bias = -i(Vbias)
let pwr = -i(Vpwr)
wrdata wave.dat stage_in stage_ref muldiv out bias pwr
.endc

.end
