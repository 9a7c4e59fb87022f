* Logarithmic amplifier, analog blocks

.subckt la_analog iin iout ib2 ib4 en en_b restart restart_b vdd vss

* log devices and resistor array
Xcore da_in ga_in gb_in db_in vs_in da_ref ga_ref gb_ref db_ref vs_ref vss la_core

* input stage
Xstage_in iin da_in ga_in gb_in nb_in db_in vs_in ix vss nb_in vdd en en_b restart restart_b vdd vss la_stage

* reference stage, kept running through restart so Iref is valid when it ends;
* its restart input follows en_b, so its header opens only in power-down
Xstage_ref ia_ref da_ref ga_ref gb_ref nb_ref db_ref vs_ref iref ga_ref vss ia_ref en en_b en_b en vdd vss la_stage

* multiplier-divider, its s2 loop closed at the fb wire
Xmuldiv ix iref ib4m ib4m im en en_b restart restart_b vdd vss la_muldiv

* output mirror
Xout im iout en en_b restart restart_b vdd vss la_out

* bias copies and restart pull-up
Xbias ib2 ib4 nb_in ia_ref nb_ref gb_in gb_ref iin ib4m en en_b restart restart_b vdd vss la_bias

.ends la_analog
