Log stage power-down current

* devices under test
Xcore da_in ga_in gb_in db_in vs_in da_ref ga_ref gb_ref db_ref vs_ref 0 la_core
Xin iin da_in ga_in gb_in nb_in db_in vs_in ix 0 nb_in vdd en en_b restart restart_b vdd_stage 0 la_stage
Xref ia_ref da_ref ga_ref gb_ref nb_ref db_ref vs_ref iref ga_ref 0 ia_ref en en_b en_b en vdd_stage 0 la_stage

* supply, with the stages on their own meter
.param iin_dc=3n
Vdd vdd 0 {vdd}
Vstage vdd vdd_stage 0

* powered down: en low, restart high, la_bias off
Ven en 0 0
Ven_b en_b 0 {vdd}
Vrestart restart 0 {vdd}
Vrestart_b restart_b 0 0

* input current, held by the hold stack
Iin vdd iin dc {iin_dc}
Rin iin 0 100G
Cin iin 0 2p

* la_muldiv stand-ins: M10 and M9 as diodes from s1
Vs1 vdd s1 0.35
XM10 ix ix s1 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM9 iref iref s1 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.option method=gear

.control
save v(iin) i(vstage)
foreach level 3n 300n
 echo "power-down at iin = $level"
 alterparam iin_dc = $level
 reset
 tran 1u 300u

 * average the stage supply after the start-up transient
 meas tran idd avg i(vstage) from=100u to=300u
 meas tran v_iin_hold avg v(iin) from=100u to=300u
 let pd_na = idd*1e9
 echo "iin = $level"
 echo "pd_stages_na = $&pd_na"
 echo "v_iin_hold = $&v_iin_hold"
end
.endc

.end
