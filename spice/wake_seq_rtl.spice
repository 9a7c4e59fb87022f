* Wake sequencer as its RTL

* Same pins as the gate-level wake_seq, so logamp takes either. The RTL runs in Icarus through
* d_cosim. Kit cells on the switched rail stand at the edges: an input cell takes each clocked
* pin and an output cell drives la_pwr, so the levels follow vpwr and the edges are the kit's.
.subckt wake_seq clk rst_n wake0 wake1 wake2 wake3 wake4 restart ready vpwr vgnd

* input cells and the rest of the fanout of clk (9 CLK pins) and rst_n (9 reset pins)
Xclk_in clk vgnd vgnd vpwr vpwr clk_cell sky130_fd_sc_hd__clkbuf_1
Xrst_in rst_n vgnd vgnd vpwr vpwr rst_cell sky130_fd_sc_hd__buf_1
Cclk_fanout clk vgnd 14f
Crst_fanout rst_n vgnd 30f

* bridges to logic at half the supply
Ain [clk_cell rst_cell wake4 wake3 wake2 wake1 wake0] [clk_d rst_d wake4_d wake3_d wake2_d wake1_d wake0_d] seq_in
.model seq_in adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd}

* RTL in Icarus; vectors run MSB first within a port. signoff copies the compiled RTL named
* under $ROOT (build/seq/wake_seq.vvp, make seq) into each run folder.
Aseq [clk_d rst_d wake4_d wake3_d wake2_d wake1_d wake0_d] [restart_d ready_d] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/wake_seq.vvp"]

* back to levels with the 0.1 ns edge of a flip-flop output at ss, then the output cells
Aout [restart_d ready_d] [restart_pre ready_pre] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n
Xrestart_out restart_pre vgnd vgnd vpwr vpwr restart sky130_fd_sc_hd__buf_1
Xready_out ready_pre vgnd vgnd vpwr vpwr ready sky130_fd_sc_hd__buf_1

.ends wake_seq
