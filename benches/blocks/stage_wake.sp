Log stage wake-up from power-down

* devices under test
Xcore da_in ga_in gb_in db_in vs_in da_ref ga_ref gb_ref db_ref vs_ref 0 la_core
Xin iin da_in ga_in gb_in nb_in db_in vs_in ix 0 nb_in vdd en en_b restart restart_b vdd_stage 0 la_stage
Xref ia_ref da_ref ga_ref gb_ref nb_ref db_ref vs_ref iref ga_ref 0 ia_ref en en_b en_b en vdd_stage 0 la_stage

* supply, with the stages on their own meter
.param t_en=20u t_restart=30u iin_dc=3n iref_a=45n
Vdd vdd 0 {vdd}
Vstage vdd vdd_stage 0

* en rises at t_en, restart falls 30 us later, 10 ns edges
Ven en 0 pwl(0 0 {t_en} 0 {t_en+10n} {vdd})
Ven_b en_b 0 pwl(0 {vdd} {t_en} {vdd} {t_en+10n} 0)
Vrestart restart 0 pwl(0 {vdd} {t_en+t_restart} {vdd} {t_en+t_restart+10n} 0)
Vrestart_b restart_b 0 pwl(0 0 {t_en+t_restart} 0 {t_en+t_restart+10n} {vdd})

* input current
Iin vdd iin dc {iin_dc}
Rin iin 0 100G
Cin iin 0 2p

* la_bias stand-ins, on with en, and the pull-up during restart
Ipull vdd iin pwl(0 0 {t_en} 0 {t_en+10n} 100n {t_en+t_restart} 100n {t_en+t_restart+10n} 0)
Inb_in vdd nb_in pwl(0 0 {t_en} 0 {t_en+10n} 1n)
Iia_ref vdd ia_ref pwl(0 0 {t_en} 0 {t_en+10n} {iref_a})
Inb_ref vdd nb_ref pwl(0 0 {t_en} 0 {t_en+10n} {iref_a/2})
Igb_in vdd gb_in pwl(0 0 {t_en} 0 {t_en+10n} 20n)
Igb_ref vdd gb_ref pwl(0 0 {t_en} 0 {t_en+10n} 20n)

* la_muldiv stand-ins: M10 and M9 as diodes from s1
Vs1 vdd s1 0.35
Vix s1 s1x 0
XM10 ix ix s1x vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Viref s1 s1r 0
XM9 iref iref s1r vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Gear integration avoids the trapezoidal ringing that otherwise shows on
* the nanoampere branch currents of the ideal sources.
.option method=gear

.control
save v(iin) i(vix) i(viref) i(vstage) v(nb_in) v(gb_in)
foreach level 3n 30n 300n
 echo "wake-up at iin = $level"
 alterparam iin_dc = $level
 reset
 tran 0.1u 600u

 * pin voltage as restart falls
 meas tran v_iin_restart find v(iin) at=49.9u

 * final values over the last 20 us, and the same window 200 us earlier
 meas tran ix_final avg i(vix) from=580u to=600u
 meas tran ix_early avg i(vix) from=380u to=400u
 meas tran iref_final avg i(viref) from=580u to=600u
 meas tran idd_stages avg i(vstage) from=580u to=600u

 * settling from the midpoint of the en edge
 let ix_error = abs(i(vix)/ix_final-1)
 meas tran t_settle when ix_error=0.02 fall=last
 let iout_error = abs(15n*(i(vix)/i(viref)-ix_final/iref_final))
 meas tran t_band when iout_error=2.47n fall=last

 let ix_na = ix_final*1e9
 let iref_na = iref_final*1e9
 let drift_pct = 100*(ix_final/ix_early-1)
 let settle_us = (t_settle-20.005u)*1e6
 let band_us = (t_band-20.005u)*1e6
 let idd_na = idd_stages*1e9
 echo "iin = $level"
 echo "v_iin_restart = $&v_iin_restart"
 echo "ix_final_na = $&ix_na"
 echo "iref_final_na = $&iref_na"
 echo "ix_drift_pct = $&drift_pct"
 echo "ix_settle_2pct_us = $&settle_us"
 echo "iout_band_2p47na_us = $&band_us"
 echo "idd_stages_na = $&idd_na"
end
.endc

.end
