la_bias DC outputs at the ends of their ranges

.param span=1
.param vnb={0.8 + span*0.275}
.param vref={0.8 + span*0.2}
.param vgb={0.2 + span*0.25}
.param vpu={span*(vdd - 0.25)/2}
.param vm4={vdd - 1.1 + span*0.3}

* bias inputs
Ib2 0 ib2 dc 1n
Rb2 ib2 0 100G
Cb2 ib2 0 0.2p
Ib4 0 ib4 dc 15n
Rb4 ib4 0 100G
Cb4 ib4 0 0.2p

* supply and controls
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Venb en_b 0 0
Vrs restart 0 0
Vrsb restart_b 0 {vdd}

* outputs held by ideal sources
Vnb nb_in 0 {vnb}
Via ia_ref 0 {vref}
Vnr nb_ref 0 {vnb}
Vgi gb_in 0 {vgb}
Vgr gb_ref 0 {vgb}
Vpu ipu 0 {vpu}
Vm4 ib4m 0 {vm4}

Xbias ib2 ib4 nb_in ia_ref nb_ref gb_in gb_ref ipu ib4m en en_b restart restart_b vdd 0 la_bias

.control
set nfet_01v8 = ( mi2_1 mi2_2 mw2_1 mw2_2 mi4_1 mic4_1 mi4_2 mic4_2 mm4_1 mmc4_1 mm4_2 mmc4_2 msm mf4_1 mf4_2 mf4_3 mf4_4 ms4 mfk msfk msfe msdk msgk mfu msu1 msu2 )
set nfet_01v8_lvt = ( mc2_1 mc2_2 mwc2_1 mwc2_2 mfc4_1 mfc4_2 mfc4_3 mfc4_4 )
set pfet_01v8 = ( md2_1 md2_2 mo2_1 md4_1 md4_2 md4_3 md4_4 mdk ma_1 ma_2 mb_1 mgi_1 mgi_2 mgr_1 mgr_2 mgrk mdu mu mcu1 mcu2 )
set pfet_outputs = ( mo2_1 ma_1 mb_1 mgi_1 mgr_1 mu )

* sweep each output over its range
foreach span 0 1 2
  alterparam span=$span
  reset
  op
  echo "case = $span (0 low end, 1 mid-range, 2 high end)"
  let nb_in_na = i(vnb)*1e9
  let ia_ref_na = i(via)*1e9
  let nb_ref_na = i(vnr)*1e9
  let ratio = i(via)/i(vnr)
  let gb_in_na = i(vgi)*1e9
  let gb_ref_na = i(vgr)*1e9
  let ipu_off_na = i(vpu)*1e9
  let ib4m_na = -i(vm4)*1e9
  let nb_in_err_pct = (i(vnb)/1n - 1)*100
  let ratio_err_pct = (ratio/2 - 1)*100
  let ib4m_err_pct = (-i(vm4)/15n - 1)*100
  let idd_na = -i(vdd)*1e9
  print nb_in_na nb_in_err_pct ia_ref_na nb_ref_na ratio ratio_err_pct gb_in_na gb_ref_na ipu_off_na ib4m_na ib4m_err_pct idd_na
  foreach dev $pfet_outputs
    let margin_mv = (@m.xbias.x{$dev}.msky130_fd_pr__pfet_01v8[vds] - @m.xbias.x{$dev}.msky130_fd_pr__pfet_01v8[vdsat])*1000
    echo "margin_mv_$dev = $&margin_mv"
  end
  let margin_mv = (@m.xbias.xmmc4_1.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xmmc4_1.msky130_fd_pr__nfet_01v8[vdsat])*1000
  echo "margin_mv_mmc4_1 = $&margin_mv"
end

* pull-up on during restart
echo "mid-range with restart high"
alterparam span=1
reset
alter vrs dc=$&vdd
alter vrsb dc=0
op
let ipu_on_na = i(vpu)*1e9
let idd_restart_na = -i(vdd)*1e9
print ipu_on_na idd_restart_na

* operating points at mid-range with restart high
echo "operating points: id (nA), vgs, vds, vds - vdsat (mV), magnitudes for pfet"
foreach dev $nfet_01v8
  let id = @m.xbias.x{$dev}.msky130_fd_pr__nfet_01v8[id]*1e9
  let vgs = @m.xbias.x{$dev}.msky130_fd_pr__nfet_01v8[vgs]
  let vds = @m.xbias.x{$dev}.msky130_fd_pr__nfet_01v8[vds]
  let margin = (vds - @m.xbias.x{$dev}.msky130_fd_pr__nfet_01v8[vdsat])*1000
  echo "$dev id = $&id vgs = $&vgs vds = $&vds margin = $&margin"
end
foreach dev $nfet_01v8_lvt
  let id = @m.xbias.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[id]*1e9
  let vgs = @m.xbias.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[vgs]
  let vds = @m.xbias.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]
  let margin = (vds - @m.xbias.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1000
  echo "$dev id = $&id vgs = $&vgs vds = $&vds margin = $&margin"
end
foreach dev $pfet_01v8
  let id = @m.xbias.x{$dev}.msky130_fd_pr__pfet_01v8[id]*1e9
  let vgs = @m.xbias.x{$dev}.msky130_fd_pr__pfet_01v8[vgs]
  let vds = @m.xbias.x{$dev}.msky130_fd_pr__pfet_01v8[vds]
  let margin = (vds - @m.xbias.x{$dev}.msky130_fd_pr__pfet_01v8[vdsat])*1000
  echo "$dev id = $&id vgs = $&vgs vds = $&vds margin = $&margin"
end
.endc
.end
