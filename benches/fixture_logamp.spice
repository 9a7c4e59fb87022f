* Whole IP with bench sources and load

.include ../spice/la_analog.spice
.include ../spice/logamp.spice

* device under test, WAKE strapped to 24
Xdut iin iout ib2 ib4 en clk 0 0 0 vdd vdd ready vdd 0 logamp

* EN and the 100 kHz clock through 1 kOhm, each driven by the sequencer's fixture
Ren en_drive en 1k
Rclk clk_drive clk 1k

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
