v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {la_muldiv: translinear multiplier-divider} -300 -560 0 0 0.6 0.6 {}
C {devices/iopin.sym} -300 -400 0 0 {name=p_ix lab=ix}
C {devices/iopin.sym} -300 -360 0 0 {name=p_iref lab=iref}
C {devices/iopin.sym} -300 -320 0 0 {name=p_ib4m lab=ib4m}
C {devices/ipin.sym} -300 -280 0 0 {name=p_fb lab=fb}
C {devices/opin.sym} -300 -240 0 0 {name=p_im lab=im}
C {devices/ipin.sym} -300 -200 0 0 {name=p_en lab=en}
C {devices/ipin.sym} -300 -160 0 0 {name=p_en_b lab=en_b}
C {devices/ipin.sym} -300 -120 0 0 {name=p_restart lab=restart}
C {devices/ipin.sym} -300 -80 0 0 {name=p_restart_b lab=restart_b}
C {devices/iopin.sym} -300 -40 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -300 0 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M9_1 W=7 L=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=s1}
C {devices/lab_pin.sym} 220 30 0 1 {name=l2 lab=iref}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 lab=iref}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 140 0 0 {name=M9_2 W=7 L=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 110 0 1 {name=l5 lab=s1}
C {devices/lab_pin.sym} 220 170 0 1 {name=l6 lab=iref}
C {devices/lab_pin.sym} 180 140 0 0 {name=l7 lab=iref}
C {devices/lab_pin.sym} 220 140 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 280 0 0 {name=M9_3 W=7 L=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 250 0 1 {name=l9 lab=s1}
C {devices/lab_pin.sym} 220 310 0 1 {name=l10 lab=iref}
C {devices/lab_pin.sym} 180 280 0 0 {name=l11 lab=iref}
C {devices/lab_pin.sym} 220 280 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 420 0 0 {name=M9_4 W=7 L=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 390 0 1 {name=l13 lab=s1}
C {devices/lab_pin.sym} 220 450 0 1 {name=l14 lab=iref}
C {devices/lab_pin.sym} 180 420 0 0 {name=l15 lab=iref}
C {devices/lab_pin.sym} 220 420 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=M10_1 W=7 L=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l17 lab=s1}
C {devices/lab_pin.sym} 540 30 0 1 {name=l18 lab=ix}
C {devices/lab_pin.sym} 500 0 0 0 {name=l19 lab=ix}
C {devices/lab_pin.sym} 540 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 140 0 0 {name=M10_2 W=7 L=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 110 0 1 {name=l21 lab=s1}
C {devices/lab_pin.sym} 540 170 0 1 {name=l22 lab=ix}
C {devices/lab_pin.sym} 500 140 0 0 {name=l23 lab=ix}
C {devices/lab_pin.sym} 540 140 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 280 0 0 {name=M10_3 W=7 L=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 250 0 1 {name=l25 lab=s1}
C {devices/lab_pin.sym} 540 310 0 1 {name=l26 lab=ix}
C {devices/lab_pin.sym} 500 280 0 0 {name=l27 lab=ix}
C {devices/lab_pin.sym} 540 280 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 420 0 0 {name=M10_4 W=7 L=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 390 0 1 {name=l29 lab=s1}
C {devices/lab_pin.sym} 540 450 0 1 {name=l30 lab=ix}
C {devices/lab_pin.sym} 500 420 0 0 {name=l31 lab=ix}
C {devices/lab_pin.sym} 540 420 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 560 0 0 {name=M10_5 W=7 L=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 530 0 1 {name=l33 lab=s1}
C {devices/lab_pin.sym} 540 590 0 1 {name=l34 lab=ix}
C {devices/lab_pin.sym} 500 560 0 0 {name=l35 lab=ix}
C {devices/lab_pin.sym} 540 560 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 700 0 0 {name=M10_6 W=7 L=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 670 0 1 {name=l37 lab=s1}
C {devices/lab_pin.sym} 540 730 0 1 {name=l38 lab=ix}
C {devices/lab_pin.sym} 500 700 0 0 {name=l39 lab=ix}
C {devices/lab_pin.sym} 540 700 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 840 0 0 {name=M10_7 W=7 L=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 810 0 1 {name=l41 lab=s1}
C {devices/lab_pin.sym} 540 870 0 1 {name=l42 lab=ix}
C {devices/lab_pin.sym} 500 840 0 0 {name=l43 lab=ix}
C {devices/lab_pin.sym} 540 840 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 980 0 0 {name=M10_8 W=7 L=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 950 0 1 {name=l45 lab=s1}
C {devices/lab_pin.sym} 540 1010 0 1 {name=l46 lab=ix}
C {devices/lab_pin.sym} 500 980 0 0 {name=l47 lab=ix}
C {devices/lab_pin.sym} 540 980 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 0 0 0 {name=M11_1 W=7 L=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l49 lab=s2}
C {devices/lab_pin.sym} 860 30 0 1 {name=l50 lab=d11}
C {devices/lab_pin.sym} 820 0 0 0 {name=l51 lab=iref}
C {devices/lab_pin.sym} 860 0 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 140 0 0 {name=M11_2 W=7 L=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 110 0 1 {name=l53 lab=s2}
C {devices/lab_pin.sym} 860 170 0 1 {name=l54 lab=d11}
C {devices/lab_pin.sym} 820 140 0 0 {name=l55 lab=iref}
C {devices/lab_pin.sym} 860 140 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 280 0 0 {name=M11_3 W=7 L=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 250 0 1 {name=l57 lab=s2}
C {devices/lab_pin.sym} 860 310 0 1 {name=l58 lab=d11}
C {devices/lab_pin.sym} 820 280 0 0 {name=l59 lab=iref}
C {devices/lab_pin.sym} 860 280 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 420 0 0 {name=M11_4 W=7 L=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 390 0 1 {name=l61 lab=s2}
C {devices/lab_pin.sym} 860 450 0 1 {name=l62 lab=d11}
C {devices/lab_pin.sym} 820 420 0 0 {name=l63 lab=iref}
C {devices/lab_pin.sym} 860 420 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 560 0 0 {name=M11_5 W=7 L=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 530 0 1 {name=l65 lab=s2}
C {devices/lab_pin.sym} 860 590 0 1 {name=l66 lab=d11}
C {devices/lab_pin.sym} 820 560 0 0 {name=l67 lab=iref}
C {devices/lab_pin.sym} 860 560 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 0 0 0 {name=M12_1 W=7 L=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 -30 0 1 {name=l69 lab=s2}
C {devices/lab_pin.sym} 1180 30 0 1 {name=l70 lab=d12}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l71 lab=ix}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 140 0 0 {name=M12_2 W=7 L=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 110 0 1 {name=l73 lab=s2}
C {devices/lab_pin.sym} 1180 170 0 1 {name=l74 lab=d12}
C {devices/lab_pin.sym} 1140 140 0 0 {name=l75 lab=ix}
C {devices/lab_pin.sym} 1180 140 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 280 0 0 {name=M12_3 W=7 L=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 250 0 1 {name=l77 lab=s2}
C {devices/lab_pin.sym} 1180 310 0 1 {name=l78 lab=d12}
C {devices/lab_pin.sym} 1140 280 0 0 {name=l79 lab=ix}
C {devices/lab_pin.sym} 1180 280 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 420 0 0 {name=M12_4 W=7 L=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 390 0 1 {name=l81 lab=s2}
C {devices/lab_pin.sym} 1180 450 0 1 {name=l82 lab=d12}
C {devices/lab_pin.sym} 1140 420 0 0 {name=l83 lab=ix}
C {devices/lab_pin.sym} 1180 420 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 560 0 0 {name=M12_5 W=7 L=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 530 0 1 {name=l85 lab=s2}
C {devices/lab_pin.sym} 1180 590 0 1 {name=l86 lab=d12}
C {devices/lab_pin.sym} 1140 560 0 0 {name=l87 lab=ix}
C {devices/lab_pin.sym} 1180 560 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 700 0 0 {name=M12_6 W=7 L=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 670 0 1 {name=l89 lab=s2}
C {devices/lab_pin.sym} 1180 730 0 1 {name=l90 lab=d12}
C {devices/lab_pin.sym} 1140 700 0 0 {name=l91 lab=ix}
C {devices/lab_pin.sym} 1180 700 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 840 0 0 {name=M12_7 W=7 L=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 810 0 1 {name=l93 lab=s2}
C {devices/lab_pin.sym} 1180 870 0 1 {name=l94 lab=d12}
C {devices/lab_pin.sym} 1140 840 0 0 {name=l95 lab=ix}
C {devices/lab_pin.sym} 1180 840 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 980 0 0 {name=M12_8 W=7 L=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 950 0 1 {name=l97 lab=s2}
C {devices/lab_pin.sym} 1180 1010 0 1 {name=l98 lab=d12}
C {devices/lab_pin.sym} 1140 980 0 0 {name=l99 lab=ix}
C {devices/lab_pin.sym} 1180 980 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 1120 0 0 {name=M12_9 W=7 L=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 1090 0 1 {name=l101 lab=s2}
C {devices/lab_pin.sym} 1180 1150 0 1 {name=l102 lab=d12}
C {devices/lab_pin.sym} 1140 1120 0 0 {name=l103 lab=ix}
C {devices/lab_pin.sym} 1180 1120 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 1260 0 0 {name=M12_10 W=7 L=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 1230 0 1 {name=l105 lab=s2}
C {devices/lab_pin.sym} 1180 1290 0 1 {name=l106 lab=d12}
C {devices/lab_pin.sym} 1140 1260 0 0 {name=l107 lab=ix}
C {devices/lab_pin.sym} 1180 1260 0 1 {name=l108 lab=vdd}
T {unit 7/14 runs above 1 nA a square, so the diodes keep 0.18 V of V_SD at ff_hot} 200 -130 0 0 0.2 0.2 {}
T {4, 5, 8 and 10 units (M9, M11, M10, M12) give equal density at Ix = 2 Iref and s1 = s2 at Iref = 12 nA} 200 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MC11 W=60 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l109 lab=d11}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l110 lab=ib4m}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l111 lab=fb}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 140 0 0 {name=MC12_1 W=60 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 110 0 1 {name=l113 lab=d12}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l114 lab=im}
C {devices/lab_pin.sym} 1580 140 0 0 {name=l115 lab=fb}
C {devices/lab_pin.sym} 1620 140 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 280 0 0 {name=MC12_2 W=60 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l117 lab=d12}
C {devices/lab_pin.sym} 1620 310 0 1 {name=l118 lab=im}
C {devices/lab_pin.sym} 1580 280 0 0 {name=l119 lab=fb}
C {devices/lab_pin.sym} 1620 280 0 1 {name=l120 lab=vdd}
T {M11 and M12 drains one V_SG above fb at any VDD,} 1660 20 0 0 0.2 0.2 {}
T {so their DIBL no longer sets the ratio} 1660 50 0 0 0.2 0.2 {}
T {short L keeps the gate load on fb small} 1660 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 0 0 0 {name=M13 W=12 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l121 lab=s0}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l122 lab=s1}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l123 lab=s1}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l124 lab=vdd}
T {s1 at least 0.15 V below VDD at ff_hot} 2360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2300 160 0 0 {name=M18 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 130 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 2320 190 0 1 {name=l126 lab=s0}
C {devices/lab_pin.sym} 2280 160 0 0 {name=l127 lab=en_b}
C {devices/lab_pin.sym} 2320 160 0 1 {name=l128 lab=vdd}
T {the one switch of s1, open in power-down only, hvt for low leakage} 2360 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2300 320 0 0 {name=M14 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 290 0 1 {name=l129 lab=s3}
C {devices/lab_pin.sym} 2320 350 0 1 {name=l130 lab=s2}
C {devices/lab_pin.sym} 2280 320 0 0 {name=l131 lab=fb}
C {devices/lab_pin.sym} 2320 320 0 1 {name=l132 lab=vdd}
T {hvt 1/4 puts fb about 1.15 V below VDD at ss_cold, room for the cascodes} 2360 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2300 480 0 0 {name=M20 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 450 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 2320 510 0 1 {name=l134 lab=s3}
C {devices/lab_pin.sym} 2280 480 0 0 {name=l135 lab=en_b}
C {devices/lab_pin.sym} 2320 480 0 1 {name=l136 lab=vdd}
T {power-down switch of the s2 feed, hvt for low leakage} 2360 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 640 0 0 {name=M15 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 610 0 1 {name=l137 lab=fb}
C {devices/lab_pin.sym} 2320 670 0 1 {name=l138 lab=vss}
C {devices/lab_pin.sym} 2280 640 0 0 {name=l139 lab=en_b}
C {devices/lab_pin.sym} 2320 640 0 1 {name=l140 lab=vss}
T {holds fb low in power-down, so M14 drives s2 hard at wake-up} 2360 630 0 0 0.2 0.2 {}
T {and the gates cannot kick s2 above VDD} 2360 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 800 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 770 0 1 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 2300 830 0 1 {name=l142 lab=fb}
T {sets the s2 loop crossover} 2360 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 0 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -30 0 1 {name=l143 lab=iref}
C {devices/lab_pin.sym} 3120 30 0 1 {name=l144 lab=ix}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l145 lab=restart_b}
C {devices/lab_pin.sym} 3120 0 0 1 {name=l146 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3100 160 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 130 0 1 {name=l147 lab=ix}
C {devices/lab_pin.sym} 3120 190 0 1 {name=l148 lab=iref}
C {devices/lab_pin.sym} 3080 160 0 0 {name=l149 lab=restart}
C {devices/lab_pin.sym} 3120 160 0 1 {name=l150 lab=vss}
T {join ix and iref during restart} 3160 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 320 0 0 {name=M19 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 290 0 1 {name=l151 lab=iref}
C {devices/lab_pin.sym} 3120 350 0 1 {name=l152 lab=vss}
C {devices/lab_pin.sym} 3080 320 0 0 {name=l153 lab=en_b}
C {devices/lab_pin.sym} 3120 320 0 1 {name=l154 lab=vss}
T {holds both gates low in power-down: at EN they start below their level, where the diodes pull them up fast} 3160 310 0 0 0.2 0.2 {}
C {devices/capa.sym} 3100 600 0 0 {name=CW_s1 value=15f}
C {devices/lab_pin.sym} 3100 570 0 1 {name=l155 lab=s1}
C {devices/lab_pin.sym} 3100 630 0 1 {name=l156 lab=vss}
C {devices/capa.sym} 3250 600 0 0 {name=CW_s2 value=15f}
C {devices/lab_pin.sym} 3250 570 0 1 {name=l157 lab=s2}
C {devices/lab_pin.sym} 3250 630 0 1 {name=l158 lab=vss}
C {devices/capa.sym} 3400 600 0 0 {name=CW_fb value=5f}
C {devices/lab_pin.sym} 3400 570 0 1 {name=l159 lab=fb}
C {devices/lab_pin.sym} 3400 630 0 1 {name=l160 lab=vss}
C {devices/capa.sym} 3550 600 0 0 {name=CW_ix value=20f}
C {devices/lab_pin.sym} 3550 570 0 1 {name=l161 lab=ix}
C {devices/lab_pin.sym} 3550 630 0 1 {name=l162 lab=vss}
C {devices/capa.sym} 3700 600 0 0 {name=CW_iref value=10f}
C {devices/lab_pin.sym} 3700 570 0 1 {name=l163 lab=iref}
C {devices/lab_pin.sym} 3700 630 0 1 {name=l164 lab=vss}
C {devices/capa.sym} 3850 600 0 0 {name=CW_d11 value=3f}
C {devices/lab_pin.sym} 3850 570 0 1 {name=l165 lab=d11}
C {devices/lab_pin.sym} 3850 630 0 1 {name=l166 lab=vss}
C {devices/capa.sym} 4000 600 0 0 {name=CW_d12 value=5f}
C {devices/lab_pin.sym} 4000 570 0 1 {name=l167 lab=d12}
C {devices/lab_pin.sym} 4000 630 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 900 0 0 {name=MRK W=4 L=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 870 0 1 {name=lrk_1 lab=iref}
C {devices/lab_pin.sym} 3080 900 0 0 {name=lrk_2 lab=im}
C {devices/lab_pin.sym} 3120 930 0 1 {name=lrk_3 lab=rk}
C {devices/lab_pin.sym} 3120 900 0 1 {name=lrk_4 lab=vss}
T {4/2.5 on the output diode: about 75 nA while restart joins the gates, since Iout is then 2 Ib4} 3160 870 0 0 0.2 0.2 {}
T {so iref and ix sit just below their level, and s2, fb, d11 and d12 stay near theirs} 3160 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 1060 0 0 {name=MRKS W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 1030 0 1 {name=lrks_1 lab=rk}
C {devices/lab_pin.sym} 3080 1060 0 0 {name=lrks_2 lab=restart}
C {devices/lab_pin.sym} 3120 1090 0 1 {name=lrks_3 lab=vss}
C {devices/lab_pin.sym} 3120 1060 0 1 {name=lrks_4 lab=vss}
T {ground-side switch of the restart sink} 3160 1050 0 0 0.2 0.2 {}
