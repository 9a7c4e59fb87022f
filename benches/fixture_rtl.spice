* Sequencer as its RTL and its clock

.include ../spice/wake_seq_rtl.spice

* Hold the relative tolerance at 1e-4 here too: at 1e-3 the output's peak after restart read
* 27.5 nA in place of 33.1 nA (wakeup at ss_cold).
.option reltol=1e-4

* 100 kHz clock with 10 ns edges
Vclk clk_drive 0 pulse(0 {vdd} 5u 10n 10n 4.99u 10u)
