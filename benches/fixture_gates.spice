* Gate-level sequencer and its clock

.include ../build/seq/wake_seq.spice

* The sequencer's flip-flops are kit cells at transistor level. With ngspice's default
* relative tolerance of 1e-3 a latch has flipped with its input steady (READY 240 us early at
* tt, a one-cycle restart pulse at ff_rhigh); 1e-4 holds them, and the one deck timed both
* ways (wakeup at ff_rhigh, 300 us) ran no slower.
.option reltol=1e-4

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
