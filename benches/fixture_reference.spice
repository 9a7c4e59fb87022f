* DC reference: the analog blocks running, restart low, on a steady supply

Xref iin_ref iout_ref ib2_ref ib4_ref vdd_ref 0 0 vdd_ref vdd_ref 0 la_analog
Vdd_ref vdd_ref 0 {vdd}
Rin_ref iin_ref 0 100G
Iib2_ref 0 ib2_ref dc 1n
Rib2_ref ib2_ref 0 100G
Iib4_ref 0 ib4_ref dc 15n
Rib4_ref ib4_ref 0 100G
Xload_ref load_ref load_ref vdd_ref vdd_ref sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vsense_ref load_ref iout_ref 0
