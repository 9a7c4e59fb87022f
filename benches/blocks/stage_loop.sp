Log stage loop gain

* devices under test, each loop opened by a probe between the cells
Xcore da_in_c ga_in gb_in_c db_in vs_in da_ref_c ga_ref gb_ref_c db_ref vs_ref 0 la_core
Xin iin da_in_s ga_in gb_in_s nb_in db_in vs_in ix 0 nb_in vdd en en_b restart restart_b vdd 0 la_stage
Xref ia_ref da_ref_s ga_ref gb_ref_s nb_ref db_ref vs_ref iref ga_ref 0 ia_ref en en_b en_b en vdd 0 la_stage

* supply and controls, running
.param iin_dc=30n voltage=1 iref_a=45n
.param probe_a_in=0 probe_b_in=0 probe_a_ref=0 probe_b_ref=0
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Ven_b en_b 0 0
Vrestart restart 0 0
Vrestart_b restart_b 0 {vdd}

* Middlebrook probes: a series voltage and a shunt current into the load side.
* The A loops open at the core's A drain wire, which the core drives. The B loops
* open at the gb wire, which the stage drives.
Vpa_in da_in_s da_in_c dc 0 ac {probe_a_in*voltage}
Ipa_in 0 da_in_s dc 0 ac {probe_a_in*(1-voltage)}
Vpb_in gb_in_c gb_in_s dc 0 ac {probe_b_in*voltage}
Ipb_in 0 gb_in_c dc 0 ac {probe_b_in*(1-voltage)}
Vpa_ref da_ref_s da_ref_c dc 0 ac {probe_a_ref*voltage}
Ipa_ref 0 da_ref_s dc 0 ac {probe_a_ref*(1-voltage)}
Vpb_ref gb_ref_c gb_ref_s dc 0 ac {probe_b_ref*voltage}
Ipb_ref 0 gb_ref_c dc 0 ac {probe_b_ref*(1-voltage)}

* input current
Iin vdd iin dc {iin_dc}
Rin iin 0 100G
Cin iin 0 2p

* la_bias stand-ins
Inb_in vdd nb_in dc 1n
Iia_ref vdd ia_ref dc {iref_a}
Inb_ref vdd nb_ref dc {iref_a/2}
Igb_in vdd gb_in_c dc 20n
Igb_ref vdd gb_ref_c dc 20n

* la_muldiv stand-ins: M10 and M9 as diodes from s1
Vs1 vdd s1 0.35
XM10 ix ix s1 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM9 iref iref s1 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set loops = ( a_in b_in a_ref b_ref )
set drivers = ( da_in_c gb_in_s da_ref_c gb_ref_s )
set loads = ( da_in_s gb_in_c da_ref_s gb_ref_c )
set levels = ( 3n 30n 300n )
let k = 1
while k le 4
 let m = 1
 while m le 3
  set kk = "$&k"
  set mm = "$&m"
  set loop = $loops[$kk]
  set driver = $drivers[$kk]
  set load = $loads[$kk]
  set level = $levels[$mm]
  alterparam iin_dc = $level
  alterparam probe_a_in = 0
  alterparam probe_b_in = 0
  alterparam probe_a_ref = 0
  alterparam probe_b_ref = 0
  alterparam probe_{$loop} = 1

  * voltage injection
  alterparam voltage = 1
  reset
  ac dec 20 10 100meg
  let tv = -v($driver)/v($load)
  set first = $curplot

  * current injection
  alterparam voltage = 0
  reset
  ac dec 20 10 100meg
  let i_driver = -i(vp{$loop})
  let ti = -i_driver/(i_driver+1)

  * combine the two runs into the return ratio
  let tvv = {$first}.tv
  let t = (tvv*ti-1)/(tvv+ti+2)
  let t_mag = mag(t)
  let t_phase = 180/pi*cph(t)
  meas ac f_cross when t_mag=1 fall=1
  meas ac phase_cross find t_phase at=f_cross
  let pm = 180+phase_cross
  let gain_db = 20*log10(t_mag[0])
  echo "loop = $loop iin = $level"
  echo "dc_gain_db = $&gain_db"
  echo "crossover_hz = $&f_cross"
  echo "pm_deg = $&pm"
  destroy all
  let k = $kk
  let m = $mm + 1
 end
 let k = k + 1
end
.endc

.end
