* Bench sources and load of the whole IP

* EN and the 100 kHz clock through 1 kOhm with 10 ns edges
Ren en_drive en 1k
Rclk clk_drive clk 1k
* The clock is a repeated PWL with a vertex every 0.5 ns through each 10 ns edge. The
* vertices hold the time step short across the edges, and rshunt gives the floating stack
* nodes inside the kit's flip-flops a DC path: without both, the solver takes steps that land
* the flip-flops in wrong states.
.option rshunt=1e12
Vclk clk_drive 0 pwl(
+ 0 0 5u 0 5.0005u {0.05*vdd} 5.0010u {0.10*vdd} 5.0015u {0.15*vdd} 5.0020u {0.20*vdd}
+ 5.0025u {0.25*vdd} 5.0030u {0.30*vdd} 5.0035u {0.35*vdd} 5.0040u {0.40*vdd} 5.0045u {0.45*vdd} 5.0050u {0.50*vdd}
+ 5.0055u {0.55*vdd} 5.0060u {0.60*vdd} 5.0065u {0.65*vdd} 5.0070u {0.70*vdd} 5.0075u {0.75*vdd} 5.0080u {0.80*vdd}
+ 5.0085u {0.85*vdd} 5.0090u {0.90*vdd} 5.0095u {0.95*vdd} 5.0100u {vdd} 10u {vdd} 10.0005u {0.95*vdd}
+ 10.0010u {0.90*vdd} 10.0015u {0.85*vdd} 10.0020u {0.80*vdd} 10.0025u {0.75*vdd} 10.0030u {0.70*vdd} 10.0035u {0.65*vdd}
+ 10.0040u {0.60*vdd} 10.0045u {0.55*vdd} 10.0050u {0.50*vdd} 10.0055u {0.45*vdd} 10.0060u {0.40*vdd} 10.0065u {0.35*vdd}
+ 10.0070u {0.30*vdd} 10.0075u {0.25*vdd} 10.0080u {0.20*vdd} 10.0085u {0.15*vdd} 10.0090u {0.10*vdd} 10.0095u {0.05*vdd}
+ 10.0100u 0 15u 0
+ r=5u)

* bias sources, 100 GOhm and 0.2 pF
Iib2 0 ib2 dc 1n
Rib2 ib2 0 100G
Cib2 ib2 0 0.2p
Iib4 0 ib4 dc 15n
Rib4 ib4 0 100G
Cib4 ib4 0 0.2p

* input pin, 100 GOhm and 2 pF
Rin iin 0 100G
Cin iin 0 2p

* output load: diode-connected pfet_01v8, current read in series
Xload load load vload vload sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vsense load iout 0
Cout iout 0 0.5p
