la_bias supply current with EN low

* bias inputs stay on through power-down
Ib2 0 ib2 dc 1n
Rb2 ib2 0 100G
Cb2 ib2 0 0.2p
Ib4 0 ib4 dc 15n
Rb4 ib4 0 100G
Cb4 ib4 0 0.2p

* supply and controls in power-down
Vdd vdd 0 {vdd}
Ven en 0 0
Venb en_b 0 {vdd}
Vrs restart 0 {vdd}
Vrsb restart_b 0 0

* outputs into blocked nodes, IIN held by its hold stack
Rnb nb_in 0 1T
Ria ia_ref 0 1T
Rnr nb_ref 0 1T
Rgi gb_in 0 1T
Rgr gb_ref 0 1T
Vpu ipu 0 1.0
Vm4 ib4m 0 {vdd - 0.8}

Xbias ib2 ib4 nb_in ia_ref nb_ref gb_in gb_ref ipu ib4m en en_b restart restart_b vdd 0 la_bias

.control
echo "operating point with EN low"
op
let idd_na = -i(vdd)*1e9
let ipu_leak_pa = i(vpu)*1e12
let ib4m_leak_pa = -i(vm4)*1e12
let warm_ib2_na = @m.xbias.xmd2_1.msky130_fd_pr__pfet_01v8[id]*2e9
let warm_pg4_na = @m.xbias.xmd4_1.msky130_fd_pr__pfet_01v8[id]*4e9
print idd_na warm_ib2_na warm_pg4_na ipu_leak_pa ib4m_leak_pa
print v(nb_in) v(ia_ref) v(nb_ref) v(gb_in) v(gb_ref) v(xbias.pg2) v(xbias.pg4) v(xbias.pgu)
.endc
.end
