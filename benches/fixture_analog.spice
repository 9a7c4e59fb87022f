* Analog blocks with bench sources and load

.include ../spice/la_analog.spice
Xdut iin iout ib2 ib4 en en_b restart restart_b vdd 0 la_analog

* supply and controls, EN high and restart low
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Venb en_b 0 0
Vrestart restart 0 0
Vrestartb restart_b 0 {vdd}

* input and bias sources, 100 GOhm each
Iin 0 iin dc 30n
Rin iin 0 100G
Cin iin 0 2p
Iib2 0 ib2 dc 1n
Rib2 ib2 0 100G
Cib2 ib2 0 0.2p
Iib4 0 ib4 dc 15n
Rib4 ib4 0 100G
Cib4 ib4 0 0.2p

* output load: diode-connected pfet_01v8, current read in series
Vload vload 0 {vdd}
Xload load load vload vload sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vsense load iout 0
Cout iout 0 0.5p
