* Bench sources and load of the whole IP

* EN and the 100 kHz clock through 1 kOhm with 10 ns edges
Ren en_drive en 1k
Rclk clk_drive clk 1k
* The clock edge is a stack of 20 pulse sources, each rising 1/20 of the swing in 0.5 ns,
* so every 10 ns edge carries a breakpoint every 0.5 ns in every period. Those breakpoints
* hold the time step short across the edges, and rshunt gives the floating stack nodes inside
* the kit's flip-flops a DC path: without both, the solver takes steps that land the
* flip-flops in wrong states. A repeated PWL loses its breakpoints after the first period.
.option rshunt=1e12
Vclk1 clk_step1 0 pulse(0 {vdd/20} 5.0000u 0.5n 0.5n 4.9995u 10u)
Vclk2 clk_step2 clk_step1 pulse(0 {vdd/20} 5.0005u 0.5n 0.5n 4.9995u 10u)
Vclk3 clk_step3 clk_step2 pulse(0 {vdd/20} 5.0010u 0.5n 0.5n 4.9995u 10u)
Vclk4 clk_step4 clk_step3 pulse(0 {vdd/20} 5.0015u 0.5n 0.5n 4.9995u 10u)
Vclk5 clk_step5 clk_step4 pulse(0 {vdd/20} 5.0020u 0.5n 0.5n 4.9995u 10u)
Vclk6 clk_step6 clk_step5 pulse(0 {vdd/20} 5.0025u 0.5n 0.5n 4.9995u 10u)
Vclk7 clk_step7 clk_step6 pulse(0 {vdd/20} 5.0030u 0.5n 0.5n 4.9995u 10u)
Vclk8 clk_step8 clk_step7 pulse(0 {vdd/20} 5.0035u 0.5n 0.5n 4.9995u 10u)
Vclk9 clk_step9 clk_step8 pulse(0 {vdd/20} 5.0040u 0.5n 0.5n 4.9995u 10u)
Vclk10 clk_step10 clk_step9 pulse(0 {vdd/20} 5.0045u 0.5n 0.5n 4.9995u 10u)
Vclk11 clk_step11 clk_step10 pulse(0 {vdd/20} 5.0050u 0.5n 0.5n 4.9995u 10u)
Vclk12 clk_step12 clk_step11 pulse(0 {vdd/20} 5.0055u 0.5n 0.5n 4.9995u 10u)
Vclk13 clk_step13 clk_step12 pulse(0 {vdd/20} 5.0060u 0.5n 0.5n 4.9995u 10u)
Vclk14 clk_step14 clk_step13 pulse(0 {vdd/20} 5.0065u 0.5n 0.5n 4.9995u 10u)
Vclk15 clk_step15 clk_step14 pulse(0 {vdd/20} 5.0070u 0.5n 0.5n 4.9995u 10u)
Vclk16 clk_step16 clk_step15 pulse(0 {vdd/20} 5.0075u 0.5n 0.5n 4.9995u 10u)
Vclk17 clk_step17 clk_step16 pulse(0 {vdd/20} 5.0080u 0.5n 0.5n 4.9995u 10u)
Vclk18 clk_step18 clk_step17 pulse(0 {vdd/20} 5.0085u 0.5n 0.5n 4.9995u 10u)
Vclk19 clk_step19 clk_step18 pulse(0 {vdd/20} 5.0090u 0.5n 0.5n 4.9995u 10u)
Vclk20 clk_drive clk_step19 pulse(0 {vdd/20} 5.0095u 0.5n 0.5n 4.9995u 10u)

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
