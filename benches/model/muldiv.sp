Model blocks: multiplier-divider over Ix and Iref, into the output mirror

.include grid.spice

* multiplier-divider loaded by la_out, the current between them read in series
Xmd ix iref ib4m fb im en en_b restart restart_b vdd 0 la_muldiv
Vim im im_out 0
Xout im_out iout en en_b restart restart_b vdd 0 la_out

* supply and controls, running
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Venb en_b 0 0
Vrestart restart 0 0
Vrestart_b restart_b 0 {vdd}

* stand-ins for the stage, reference and bias sinks
Iix ix 0 20n
Iiref iref 0 12n
Iib4m ib4m 0 15n
Vloop ib4m fb 0

* output load, current read in series
Vsense load iout 0
Xload load load vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cload iout 0 0.5p

.control
echo "sweeping the multiplier around Iref = $&iref_center"
foreach scale 0.8 1 1.25
  let reference = iref_center * $scale
  alter Iiref dc = $&reference
  foreach ix 15 25 40 65 105 140
    let current = $ix * 1e-9
    alter Iix dc = $&current
    op
    let im_a = i(Vim)
    echo "grid $&current $&reference $&im_a"
  end
end
.endc

.end
