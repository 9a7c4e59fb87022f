Log stage DC transfer and operating points

* devices under test
Xcore da_in ga_in gb_in db_in vs_in da_ref ga_ref gb_ref db_ref vs_ref 0 la_core
Xin iin da_in ga_in gb_in nb_in db_in vs_in ix 0 nb_in vdd en en_b restart restart_b vdd 0 la_stage
Xref ia_ref da_ref ga_ref gb_ref nb_ref db_ref vs_ref iref ga_ref 0 ia_ref en en_b en_b en vdd 0 la_stage

* supply and controls, running
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Ven_b en_b 0 0
Vrestart restart 0 0
Vrestart_b restart_b 0 {vdd}

* input current, set on a log scale by v(lg)
Vlog lg 0 1.4771
Bin vdd iin I=1n*pow(10, v(lg))
Rin iin 0 100G
Cin iin 0 2p

* la_bias stand-ins, the reference pair at 2:1
.param iref_a=45n
Inb_in vdd nb_in dc 1n
Iia_ref vdd ia_ref dc {iref_a}
Inb_ref vdd nb_ref dc {iref_a/2}
Igb_in vdd gb_in dc 20n
Igb_ref vdd gb_ref dc 20n

* la_muldiv stand-ins: M10 and M9 as diodes from s1
Vs1 vdd s1 0.35
Vix s1 s1x 0
XM10 ix ix s1x vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Viref s1 s1r 0
XM9 iref iref s1r vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
* sweep 3 nA to 300 nA, five points a decade
echo "sweeping IIN from 3 nA to 300 nA"
dc vlog 0.47712 2.47712 0.2
let iin = 1n*10^v(lg)
let ix = i(vix)
let iref = i(viref)
let iout = 15n*ix/iref
let ideal = 15n*log10(iin/1n)/log10(2)
let ratio = iout/ideal
print iin ix iref iout ideal ratio

* fit Iout = a + b log10(Iin / 1 nA)
let x = log10(iin/1n)
let b = (mean(x*iout)-mean(x)*mean(iout))/(mean(x*x)-mean(x)^2)
let a = mean(iout)-b*mean(x)
let slope = b/1n
let intercept = -20*a/b
let conformance = maximum(abs(iout-a-b*x))/b*20
let error = maximum(abs(iout-ideal))/1n
let ratio_3n = ratio[0]
let ratio_30n = ratio[5]
let ratio_300n = ratio[10]
echo "slope_na_dec = $&slope"
echo "intercept_db = $&intercept"
echo "conformance_db = $&conformance"
echo "error_vs_ideal_na = $&error"
echo "ix_iref_ratio_3n = $&ratio_3n"
echo "ix_iref_ratio_30n = $&ratio_30n"
echo "ix_iref_ratio_300n = $&ratio_300n"

* list the devices whose saturation matters
set mos = ( )
foreach stage xin xref
 set mos = ( $mos m.{$stage}.xmf.msky130_fd_pr__nfet_01v8_lvt m.{$stage}.xmv.msky130_fd_pr__nfet_01v8 )
 set mos = ( $mos m.{$stage}.xmca1.msky130_fd_pr__nfet_01v8_lvt )
 set mos = ( $mos m.{$stage}.xmbs.msky130_fd_pr__nfet_01v8 m.{$stage}.xms.msky130_fd_pr__nfet_01v8 )
 set mos = ( $mos m.{$stage}.xmfb.msky130_fd_pr__pfet_01v8_lvt )
 set mos = ( $mos m.{$stage}.xmp1_1.msky130_fd_pr__pfet_01v8_lvt m.{$stage}.xmp1c.msky130_fd_pr__pfet_01v8_lvt )
 set mos = ( $mos m.{$stage}.xmp2_1.msky130_fd_pr__pfet_01v8_lvt m.{$stage}.xmp2c.msky130_fd_pr__pfet_01v8_lvt )
 set mos = ( $mos m.{$stage}.xmn1_1.msky130_fd_pr__nfet_01v8 m.{$stage}.xmn1c.msky130_fd_pr__nfet_01v8_lvt )
 set mos = ( $mos m.{$stage}.xmn2_1.msky130_fd_pr__nfet_01v8 m.{$stage}.xmn2c.msky130_fd_pr__nfet_01v8_lvt )
end
set mos = ( $mos m.xref.xmcb.msky130_fd_pr__nfet_01v8_lvt )

* print operating points at three inputs
set worst = 0
foreach level 0.47712 1.47712 2.47712
 alter vlog dc = $level
 op
 let iin_na = 10^v(lg)
 echo
 echo "operating point at iin_na = $&iin_na"
 let copy_in = i(vix)/@m.xin.xmf.msky130_fd_pr__nfet_01v8_lvt[id]
 let copy_ref = i(viref)/@m.xref.xmf.msky130_fd_pr__nfet_01v8_lvt[id]
 echo "copy_gain_in = $&copy_in"
 echo "copy_gain_ref = $&copy_ref"
 echo "input:     ia $&v(iin) da $&v(da_in) ga $&v(ga_in) gb $&v(gb_in) nb $&v(nb_in) db $&v(db_in) vs $&v(vs_in) ix $&v(ix)"
 echo "reference: ia $&v(ia_ref) da $&v(da_ref) ga $&v(ga_ref) gb $&v(gb_ref) nb $&v(nb_ref) db $&v(db_ref) vs $&v(vs_ref) iref $&v(iref)"
 let diff = abs(v(db_ref)-v(da_ref))*1000
 let previous = $worst
 if diff > previous
  set worst = "$&diff"
 end
 echo "reference drain difference, mV: $&diff"
 echo "margins, |vds| and |vds| - |vdsat| in volts:"
 foreach device $mos
  let vds = abs(@{$device}[vds])
  let margin = vds-abs(@{$device}[vdsat])
  echo "  $device vds = $&vds margin = $&margin"
 end
end
echo "ref_drain_diff_mv = $worst"
.endc

.end
