Analog blocks: operating points of the signal path at 3 nA and 300 nA

.include fixture_analog.spice

.control
set wr_singlescale
set wr_vecnames
foreach level 3n 300n
  echo "operating point at IIN = $level"
  alter Iin dc = $level
  op
  wrdata op_{$level}.dat v(iin) v(xdut.da_in) v(xdut.ga_in) v(xdut.gb_in) v(xdut.nb_in) v(xdut.db_in) v(xdut.vs_in) v(xdut.ix) v(xdut.ia_ref) v(xdut.da_ref) v(xdut.ga_ref) v(xdut.gb_ref) v(xdut.nb_ref) v(xdut.db_ref) v(xdut.vs_ref) v(xdut.iref) v(xdut.ib4m) v(xdut.im) v(iout) v(vdd) v(xdut.xstage_in.pg) v(xdut.xstage_in.ng) v(xdut.xstage_in.fb) v(xdut.xstage_in.sv) v(xdut.xstage_in.q1) v(xdut.xstage_in.p1s) v(xdut.xstage_in.q2) v(xdut.xstage_in.p2s) v(xdut.xstage_in.pn) v(xdut.xstage_in.r1) v(xdut.xstage_in.n1s) v(xdut.xstage_in.nm) v(xdut.xstage_in.r2) v(xdut.xstage_in.n2s) v(xdut.xstage_ref.pg) v(xdut.xstage_ref.ng) v(xdut.xstage_ref.fb) v(xdut.xstage_ref.sv) v(xdut.xstage_ref.q1) v(xdut.xstage_ref.p1s) v(xdut.xstage_ref.q2) v(xdut.xstage_ref.p2s) v(xdut.xstage_ref.pn) v(xdut.xstage_ref.r1) v(xdut.xstage_ref.n1s) v(xdut.xstage_ref.nm) v(xdut.xstage_ref.r2) v(xdut.xstage_ref.n2s) v(xdut.xmuldiv.s0) v(xdut.xmuldiv.s1) v(xdut.xmuldiv.s2) v(xdut.xmuldiv.s3) v(xdut.xmuldiv.d11) v(xdut.xmuldiv.d12) v(xdut.xout.g) v(xdut.xout.a1) v(xdut.xout.a2) v(xdut.xout.d5) v(xdut.xbias.cm4) v(xdut.xbias.dm4)
end
.endc

.end
