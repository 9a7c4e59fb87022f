* The cells of bench transfer
.subckt la_bias ib2 ib4 vdd vss
.ends la_bias
