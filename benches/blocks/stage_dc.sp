Log stage DC transfer and operating points

* devices under test
Xcore iin ga_in gb_in nb_in vs_in ia_ref ga_ref gb_ref nb_ref vs_ref 0 la_core
Xin iin ga_in gb_in nb_in vs_in ix en en_b restart restart_b vdd 0 la_stage
Xref ia_ref ga_ref gb_ref nb_ref vs_ref iref en en_b en_b en vdd 0 la_stage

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

* la_bias stand-ins
Inb_in vdd nb_in dc 1n
Iia_ref vdd ia_ref dc 15n
Inb_ref vdd nb_ref dc 7.5n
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
print iin ix iref iout ideal

* fit Iout = a + b log10(Iin / 1 nA)
let x = log10(iin/1n)
let b = (mean(x*iout)-mean(x)*mean(iout))/(mean(x*x)-mean(x)^2)
let a = mean(iout)-b*mean(x)
let slope = b/1n
let intercept = -20*a/b
let conformance = maximum(abs(iout-a-b*x))/b*20
let error = maximum(abs(iout-ideal))/1n
echo "slope_na_dec = $&slope"
echo "intercept_db = $&intercept"
echo "conformance_db = $&conformance"
echo "error_vs_ideal_na = $&error"

* list the devices whose saturation matters
set mos = ( m.xcore.xma_in1.msky130_fd_pr__nfet_01v8 m.xcore.xmb_in1.msky130_fd_pr__nfet_01v8 )
set mos = ( $mos m.xcore.xma_ref1.msky130_fd_pr__nfet_01v8 m.xcore.xmb_ref1.msky130_fd_pr__nfet_01v8 )
foreach stage xin xref
 set mos = ( $mos m.{$stage}.xmf.msky130_fd_pr__nfet_01v8_lvt m.{$stage}.xmv.msky130_fd_pr__nfet_01v8 )
 set mos = ( $mos m.{$stage}.xmbs.msky130_fd_pr__nfet_01v8 m.{$stage}.xms.msky130_fd_pr__nfet_01v8 )
 set mos = ( $mos m.{$stage}.xmfb.msky130_fd_pr__pfet_01v8_lvt )
 set mos = ( $mos m.{$stage}.xmp1.msky130_fd_pr__pfet_01v8_lvt m.{$stage}.xmp1c.msky130_fd_pr__pfet_01v8_lvt )
 set mos = ( $mos m.{$stage}.xmp2.msky130_fd_pr__pfet_01v8_lvt m.{$stage}.xmp2c.msky130_fd_pr__pfet_01v8_lvt )
 set mos = ( $mos m.{$stage}.xmn1.msky130_fd_pr__nfet_01v8 m.{$stage}.xmn1c.msky130_fd_pr__nfet_01v8_lvt )
 set mos = ( $mos m.{$stage}.xmn2.msky130_fd_pr__nfet_01v8 m.{$stage}.xmn2c.msky130_fd_pr__nfet_01v8_lvt )
end

* print operating points at three inputs
foreach level 0.47712 1.47712 2.47712
 alter vlog dc = $level
 op
 let iin_na = 10^v(lg)
 echo
 echo "operating point at iin_na = $&iin_na"
 show m : id vgs vds vdsat gm
 let copy_in = i(vix)/@m.xin.xmf.msky130_fd_pr__nfet_01v8_lvt[id]
 let copy_ref = i(viref)/@m.xref.xmf.msky130_fd_pr__nfet_01v8_lvt[id]
 echo "copy_gain_in = $&copy_in"
 echo "copy_gain_ref = $&copy_ref"
 echo "node voltages: ia $&v(iin) ga $&v(ga_in) gb $&v(gb_in) nb $&v(nb_in) vs $&v(vs_in) ix $&v(ix)"
 echo "reference:     ia $&v(ia_ref) ga $&v(ga_ref) gb $&v(gb_ref) nb $&v(nb_ref) vs $&v(vs_ref) iref $&v(iref)"
 echo "margins, |vds| and |vds| - |vdsat| in volts:"
 foreach device $mos
  let vds = abs(@{$device}[vds])
  let margin = vds-abs(@{$device}[vdsat])
  echo "  $device vds = $&vds margin = $&margin"
 end
end
.endc

.end
