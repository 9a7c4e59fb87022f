Multiplier-divider and output mirror, DC transfer and operating points

* device under test, the current between the two blocks read in series
Xmd ix iref ib4m fb im en en_b restart restart_b vdd 0 la_muldiv
Vim im im_out 0
Xout im_out iout en en_b restart restart_b vdd 0 la_out

* supply and controls
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Venb en_b 0 0
Vrestart restart 0 0
Vrestart_b restart_b 0 {vdd}

* stand-ins for the stage, reference and bias sinks
Iix ix 0 20n
Iiref iref 0 12.5n
Iib4m ib4m 0 15n
Vloop ib4m fb 0

* output load, current read in series
Vsense load iout 0
Xload load load vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
Cload iout 0 0.5p

.control
set saturated = ( m.xmd.xm9_1.msky130_fd_pr__pfet_01v8_lvt m.xmd.xm10_1.msky130_fd_pr__pfet_01v8_lvt m.xmd.xm11_1.msky130_fd_pr__pfet_01v8_lvt m.xmd.xm12_1.msky130_fd_pr__pfet_01v8_lvt m.xmd.xmc11.msky130_fd_pr__pfet_01v8_lvt m.xmd.xmc12_1.msky130_fd_pr__pfet_01v8_lvt m.xmd.xm13.msky130_fd_pr__pfet_01v8_lvt m.xmd.xm14.msky130_fd_pr__pfet_01v8_hvt m.xout.xm3.msky130_fd_pr__nfet_01v8_lvt m.xout.xm4_1.msky130_fd_pr__nfet_01v8 m.xout.xm5.msky130_fd_pr__nfet_01v8_lvt m.xout.xm6_1.msky130_fd_pr__nfet_01v8 )
set switches = ( m.xmd.xm15.msky130_fd_pr__nfet_01v8 m.xmd.xm20.msky130_fd_pr__pfet_01v8_hvt m.xmd.xm18.msky130_fd_pr__pfet_01v8_hvt m.xmd.xm19.msky130_fd_pr__nfet_01v8 m.xmd.xm16.msky130_fd_pr__pfet_01v8 m.xmd.xm17.msky130_fd_pr__nfet_01v8 m.xout.xm1.msky130_fd_pr__nfet_01v8 m.xout.xm2.msky130_fd_pr__nfet_01v8 m.xout.xm7.msky130_fd_pr__nfet_01v8 m.xout.xm8.msky130_fd_pr__pfet_01v8 )

* sweep the input stage current at the nominal reference
foreach ix 20 40 60 80 105
  let current = $ix * 1e-9
  alter Iix dc = $&current
  op
  echo "operating point at Ix = $ix nA, Iref = 12.5 nA, Ib4 = 15 nA"
  let out_na = i(Vsense) * 1e9
  let ratio = out_na / (15 * $ix / 12.5)
  let core_ratio = i(Vim) * 1e9 / (15 * $ix / 12.5)
  let mirror = out_na / (i(Vim) * 1e9)
  let s1_mv = (v(vdd) - v(xmd.s1)) * 1e3
  let s2_mv = (v(vdd) - v(xmd.s2)) * 1e3
  let ix_volts = v(ix)
  let iref_volts = v(iref)
  let fb_volts = v(fb)
  let supply_na = (-i(Vdd) - i(Vsense)) * 1e9
  echo "iout_ix{$ix}_na = $&out_na"
  echo "ratio_ix{$ix} = $&ratio"
  echo "core_ratio_ix{$ix} = $&core_ratio"
  echo "mirror_ix{$ix} = $&mirror"
  echo "s1_headroom_ix{$ix}_mv = $&s1_mv"
  echo "s2_headroom_ix{$ix}_mv = $&s2_mv"
  echo "vix_ix{$ix}_v = $&ix_volts"
  echo "viref_ix{$ix}_v = $&iref_volts"
  echo "vfb_ix{$ix}_v = $&fb_volts"
  echo "supply_ix{$ix}_na = $&supply_na"

* print the saturated devices with vds less vdsat as margin
  foreach device $saturated
    let id = abs(@{$device}[id])
    let vgs = abs(@{$device}[vgs])
    let vds = abs(@{$device}[vds])
    let margin = vds - abs(@{$device}[vdsat])
    echo "  $device id $&id vgs $&vgs vds $&vds margin $&margin"
  end
  foreach device $switches
    let id = abs(@{$device}[id])
    let vgs = @{$device}[vgs]
    let vds = @{$device}[vds]
    echo "  $device (switch) id $&id vgs $&vgs vds $&vds"
  end
end

* cover the reference and input ranges, keeping the worst deviation
* each op starts a new plot, so the worst is kept in a shell variable
set worst_pct = 0
foreach iref 10 13 18
  let reference = $iref * 1e-9
  alter Iiref dc = $&reference
  foreach ix 15 50 140
    let current = $ix * 1e-9
    alter Iix dc = $&current
    op
    let ratio = i(Vsense) * 1e9 / (15 * $ix / $iref)
    let deviation_pct = abs(ratio - 1) * 100
    let vds11 = abs(@m.xmd.xm11_1.msky130_fd_pr__pfet_01v8_lvt[vds])
    let vds12 = abs(@m.xmd.xm12_1.msky130_fd_pr__pfet_01v8_lvt[vds])
    let vsg9 = v(xmd.s1) - v(iref)
    let vsg10 = v(xmd.s1) - v(ix)
    let ix_volts = v(ix)
    echo "ratio_iref{$iref}_ix{$ix} = $&ratio"
    echo "  Iref $iref nA, Ix $ix nA: diodes vsg $&vsg9 $&vsg10, outputs vds $&vds11 $&vds12, ix at $&ix_volts V"
    if deviation_pct > $worst_pct
      set worst_pct = "$&deviation_pct"
    end
  end
end
echo "ratio_dev_pct = $worst_pct"
alter Iiref dc = 12.5n

* repeat the ratio at both temperature ends
foreach temperature 0 70
  option temp = $temperature
  foreach ix 20 60 105
    let current = $ix * 1e-9
    alter Iix dc = $&current
    op
    let ratio = i(Vsense) * 1e9 / (15 * $ix / 12.5)
    echo "ratio_ix{$ix}_t{$temperature} = $&ratio"
  end
end
.endc
.end
