la_pwr and la_bias supply current with EN low

* separate supplies to split the current by cell
Vdp vdd_pwr 0 {vdd}
Vdb vdd_bias 0 {vdd}
Ven en_pin 0 0
Ren en_pin en 1k

* sequencer rail and outputs while unpowered
Rseq vdd_seq 0 90Meg
Cseq vdd_seq 0 5f

Xpwr en restart_seq ready_seq vdd_seq rst_n_seq en_a en_b restart restart_b ready vdd_pwr 0 la_pwr

* bias inputs stay on through power-down
Ib2 0 ib2 dc 1n
Rb2 ib2 0 100G
Cb2 ib2 0 0.2p
Ib4 0 ib4 dc 15n
Rb4 ib4 0 100G
Cb4 ib4 0 0.2p

* bias outputs into blocked nodes, IIN held by its hold stack
Rnb nb_in 0 1T
Ria ia_ref 0 1T
Rnr nb_ref 0 1T
Rgi gb_in 0 1T
Rgr gb_ref 0 1T
Vpu ipu 0 1.0
Vm4 ib4m 0 {vdd - 0.8}

Xbias ib2 ib4 nb_in ia_ref nb_ref gb_in gb_ref ipu ib4m en_a en_b restart restart_b vdd_bias 0 la_bias

.control
echo "operating point with EN low"
op
let pwr_na = -i(vdp)*1e9
let header_na = v(vdd_seq)/90e6*1e9
let gates_na = pwr_na - header_na
let bias_na = -i(vdb)*1e9
let warm_na = (@m.xbias.xmd2_1.msky130_fd_pr__pfet_01v8[id]*2 + @m.xbias.xmd4_1.msky130_fd_pr__pfet_01v8[id]*4)*1e9
let total_na = pwr_na + bias_na
print pwr_na header_na gates_na bias_na warm_na total_na
print v(en_a) v(en_b) v(restart) v(restart_b) v(ready) v(rst_n_seq) v(vdd_seq) v(restart_seq) v(ready_seq)
.endc
.end
