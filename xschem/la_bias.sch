v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {la_bias: IB2 and IB4 copies} -400 -120 0 0 0.6 0.6 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=ib2}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=ib4}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=nb_in}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=ia_ref}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=nb_ref}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=gb_in}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=gb_ref}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=ipu}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=ib4m}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=en}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=en_b}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=restart}
C {devices/ipin.sym} -400 480 0 0 {name=p13 lab=restart_b}
C {devices/iopin.sym} -400 520 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -400 560 0 0 {name=p15 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MI2_1 W=2 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=ci2}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=ib2}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {long L: 1 nA copy matching} 140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=MC2_1 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l5 lab=ib2}
C {devices/lab_pin.sym} 500 0 0 0 {name=l6 lab=ib4}
C {devices/lab_pin.sym} 540 30 0 1 {name=l7 lab=ci2}
C {devices/lab_pin.sym} 540 0 0 1 {name=l8 lab=vss}
T {lvt cascode from ib4: bottom VDS near 0.12 V} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MI2_2 W=2 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=ci2}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=ib2}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 0 0 0 {name=MC2_2 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 -30 0 1 {name=l13 lab=ib2}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l14 lab=ib4}
C {devices/lab_pin.sym} 1180 30 0 1 {name=l15 lab=ci2}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1480 0 0 0 {name=MW2_1 W=2 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l17 lab=cw2}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l18 lab=ib2}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1500 0 0 1 {name=l20 lab=vss}
T {no switch: nothing kicks ib2} 1420 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=MWC2_1 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l21 lab=pg2}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l22 lab=ib4}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l23 lab=cw2}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2120 0 0 0 {name=MW2_2 W=2 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 -30 0 1 {name=l25 lab=cw2}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l26 lab=ib2}
C {devices/lab_pin.sym} 2140 30 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 2140 0 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2440 0 0 0 {name=MWC2_2 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2460 -30 0 1 {name=l29 lab=pg2}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l30 lab=ib4}
C {devices/lab_pin.sym} 2460 30 0 1 {name=l31 lab=cw2}
C {devices/lab_pin.sym} 2460 0 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 240 0 0 {name=MD2_1 W=4 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 210 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 180 240 0 0 {name=l34 lab=pg2}
C {devices/lab_pin.sym} 220 270 0 1 {name=l35 lab=pg2}
C {devices/lab_pin.sym} 220 240 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 240 0 0 {name=MD2_2 W=4 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 210 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 500 240 0 0 {name=l38 lab=pg2}
C {devices/lab_pin.sym} 540 270 0 1 {name=l39 lab=pg2}
C {devices/lab_pin.sym} 540 240 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 240 0 0 {name=MO2_1 W=4 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 210 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 820 240 0 0 {name=l42 lab=pg2}
C {devices/lab_pin.sym} 860 270 0 1 {name=l43 lab=nb_in}
C {devices/lab_pin.sym} 860 240 0 1 {name=l44 lab=vdd}
T {L=16: low CLM near 0.25 V} 780 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 240 0 0 {name=MO2_2 W=4 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 210 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1140 240 0 0 {name=l46 lab=pg2}
C {devices/lab_pin.sym} 1180 270 0 1 {name=l47 lab=nb_in}
C {devices/lab_pin.sym} 1180 240 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1480 240 0 0 {name=MI4_1 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 210 0 1 {name=l49 lab=ci4}
C {devices/lab_pin.sym} 1460 240 0 0 {name=l50 lab=ib4}
C {devices/lab_pin.sym} 1500 270 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1500 240 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 240 0 0 {name=MIC4_1 W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 210 0 1 {name=l53 lab=ib4}
C {devices/lab_pin.sym} 1780 240 0 0 {name=l54 lab=ib4}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l55 lab=ci4}
C {devices/lab_pin.sym} 1820 240 0 1 {name=l56 lab=vss}
T {self-cascode top: bottom VDS 0.1 V} 1740 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 240 0 0 {name=MI4_2 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 210 0 1 {name=l57 lab=ci4}
C {devices/lab_pin.sym} 2100 240 0 0 {name=l58 lab=ib4}
C {devices/lab_pin.sym} 2140 270 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 2140 240 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2440 240 0 0 {name=MIC4_2 W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 210 0 1 {name=l61 lab=ib4}
C {devices/lab_pin.sym} 2420 240 0 0 {name=l62 lab=ib4}
C {devices/lab_pin.sym} 2460 270 0 1 {name=l63 lab=ci4}
C {devices/lab_pin.sym} 2460 240 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=MM4_1 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 450 0 1 {name=l65 lab=cm4}
C {devices/lab_pin.sym} 180 480 0 0 {name=l66 lab=ib4}
C {devices/lab_pin.sym} 220 510 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 220 480 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 480 0 0 {name=MMC4_1 W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 450 0 1 {name=l69 lab=dm4}
C {devices/lab_pin.sym} 500 480 0 0 {name=l70 lab=ib4}
C {devices/lab_pin.sym} 540 510 0 1 {name=l71 lab=cm4}
C {devices/lab_pin.sym} 540 480 0 1 {name=l72 lab=vss}
T {same pair as the input: exact copy} 460 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 480 0 0 {name=MM4_2 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 450 0 1 {name=l73 lab=cm4}
C {devices/lab_pin.sym} 820 480 0 0 {name=l74 lab=ib4}
C {devices/lab_pin.sym} 860 510 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 860 480 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1160 480 0 0 {name=MMC4_2 W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 450 0 1 {name=l77 lab=dm4}
C {devices/lab_pin.sym} 1140 480 0 0 {name=l78 lab=ib4}
C {devices/lab_pin.sym} 1180 510 0 1 {name=l79 lab=cm4}
C {devices/lab_pin.sym} 1180 480 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1480 480 0 0 {name=MSM W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 450 0 1 {name=l81 lab=ib4m}
C {devices/lab_pin.sym} 1460 480 0 0 {name=l82 lab=en}
C {devices/lab_pin.sym} 1500 510 0 1 {name=l83 lab=dm4}
C {devices/lab_pin.sym} 1500 480 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 480 0 0 {name=MF4_1 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l85 lab=cf4}
C {devices/lab_pin.sym} 1780 480 0 0 {name=l86 lab=ib4}
C {devices/lab_pin.sym} 1820 510 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2120 480 0 0 {name=MFC4_1 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2140 450 0 1 {name=l89 lab=df4}
C {devices/lab_pin.sym} 2100 480 0 0 {name=l90 lab=ib4}
C {devices/lab_pin.sym} 2140 510 0 1 {name=l91 lab=cf4}
C {devices/lab_pin.sym} 2140 480 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2440 480 0 0 {name=MF4_2 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 450 0 1 {name=l93 lab=cf4}
C {devices/lab_pin.sym} 2420 480 0 0 {name=l94 lab=ib4}
C {devices/lab_pin.sym} 2460 510 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2460 480 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 720 0 0 {name=MFC4_2 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 690 0 1 {name=l97 lab=df4}
C {devices/lab_pin.sym} 180 720 0 0 {name=l98 lab=ib4}
C {devices/lab_pin.sym} 220 750 0 1 {name=l99 lab=cf4}
C {devices/lab_pin.sym} 220 720 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 720 0 0 {name=MF4_3 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 690 0 1 {name=l101 lab=cf4}
C {devices/lab_pin.sym} 500 720 0 0 {name=l102 lab=ib4}
C {devices/lab_pin.sym} 540 750 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 540 720 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 720 0 0 {name=MFC4_3 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 690 0 1 {name=l105 lab=df4}
C {devices/lab_pin.sym} 820 720 0 0 {name=l106 lab=ib4}
C {devices/lab_pin.sym} 860 750 0 1 {name=l107 lab=cf4}
C {devices/lab_pin.sym} 860 720 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1160 720 0 0 {name=MF4_4 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 690 0 1 {name=l109 lab=cf4}
C {devices/lab_pin.sym} 1140 720 0 0 {name=l110 lab=ib4}
C {devices/lab_pin.sym} 1180 750 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1180 720 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 720 0 0 {name=MFC4_4 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1500 690 0 1 {name=l113 lab=df4}
C {devices/lab_pin.sym} 1460 720 0 0 {name=l114 lab=ib4}
C {devices/lab_pin.sym} 1500 750 0 1 {name=l115 lab=cf4}
C {devices/lab_pin.sym} 1500 720 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 720 0 0 {name=MS4 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 690 0 1 {name=l117 lab=pg4}
C {devices/lab_pin.sym} 1780 720 0 0 {name=l118 lab=en}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l119 lab=df4}
C {devices/lab_pin.sym} 1820 720 0 1 {name=l120 lab=vss}
T {drain-side switches keep ib4 quiet} 1740 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 720 0 0 {name=MW4 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 690 0 1 {name=l121 lab=pg4}
C {devices/lab_pin.sym} 2100 720 0 0 {name=l122 lab=ib4}
C {devices/lab_pin.sym} 2140 750 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 2140 720 0 1 {name=l124 lab=vss}
T {keeps pg4 warm with about 1 nA} 2060 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 720 0 0 {name=MD4_1 W=4 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 690 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 2420 720 0 0 {name=l126 lab=pg4}
C {devices/lab_pin.sym} 2460 750 0 1 {name=l127 lab=pg4}
C {devices/lab_pin.sym} 2460 720 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 960 0 0 {name=MD4_2 W=4 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 930 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 180 960 0 0 {name=l130 lab=pg4}
C {devices/lab_pin.sym} 220 990 0 1 {name=l131 lab=pg4}
C {devices/lab_pin.sym} 220 960 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 960 0 0 {name=MD4_3 W=4 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 930 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 500 960 0 0 {name=l134 lab=pg4}
C {devices/lab_pin.sym} 540 990 0 1 {name=l135 lab=pg4}
C {devices/lab_pin.sym} 540 960 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 960 0 0 {name=MD4_4 W=4 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 930 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 820 960 0 0 {name=l138 lab=pg4}
C {devices/lab_pin.sym} 860 990 0 1 {name=l139 lab=pg4}
C {devices/lab_pin.sym} 860 960 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1160 960 0 0 {name=MA_1 W=4 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 930 0 1 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 1140 960 0 0 {name=l142 lab=pg4}
C {devices/lab_pin.sym} 1180 990 0 1 {name=l143 lab=ia_ref}
C {devices/lab_pin.sym} 1180 960 0 1 {name=l144 lab=vdd}
T {2 units against 1 for ln 2} 1100 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 960 0 0 {name=MA_2 W=4 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 930 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 1460 960 0 0 {name=l146 lab=pg4}
C {devices/lab_pin.sym} 1500 990 0 1 {name=l147 lab=ia_ref}
C {devices/lab_pin.sym} 1500 960 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 960 0 0 {name=MB W=4 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 1780 960 0 0 {name=l150 lab=pg4}
C {devices/lab_pin.sym} 1820 990 0 1 {name=l151 lab=nb_ref}
C {devices/lab_pin.sym} 1820 960 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2120 960 0 0 {name=MGI_1 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 930 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 2100 960 0 0 {name=l154 lab=pg4}
C {devices/lab_pin.sym} 2140 990 0 1 {name=l155 lab=gb_in}
C {devices/lab_pin.sym} 2140 960 0 1 {name=l156 lab=vdd}
T {smaller unit: about 20 nA} 2060 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 960 0 0 {name=MGI_2 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 930 0 1 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 2420 960 0 0 {name=l158 lab=pg4}
C {devices/lab_pin.sym} 2460 990 0 1 {name=l159 lab=gb_in}
C {devices/lab_pin.sym} 2460 960 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=MGR_1 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l162 lab=pg4}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l163 lab=gb_ref}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 1200 0 0 {name=MGR_2 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1170 0 1 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l166 lab=pg4}
C {devices/lab_pin.sym} 540 1230 0 1 {name=l167 lab=gb_ref}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 1200 0 0 {name=MFU W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1170 0 1 {name=l169 lab=du1}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l170 lab=ib4}
C {devices/lab_pin.sym} 860 1230 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 860 1200 0 1 {name=l172 lab=vss}
T {small: little charge into ib4} 780 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1200 0 0 {name=MSU1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1170 0 1 {name=l173 lab=du2}
C {devices/lab_pin.sym} 1140 1200 0 0 {name=l174 lab=en}
C {devices/lab_pin.sym} 1180 1230 0 1 {name=l175 lab=du1}
C {devices/lab_pin.sym} 1180 1200 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1200 0 0 {name=MSU2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1170 0 1 {name=l177 lab=pgu}
C {devices/lab_pin.sym} 1460 1200 0 0 {name=l178 lab=restart}
C {devices/lab_pin.sym} 1500 1230 0 1 {name=l179 lab=du2}
C {devices/lab_pin.sym} 1500 1200 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=MDU W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l182 lab=pgu}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l183 lab=pgu}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l184 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2120 1200 0 0 {name=MU W=1 L=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1170 0 1 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 2100 1200 0 0 {name=l186 lab=pgu}
C {devices/lab_pin.sym} 2140 1230 0 1 {name=l187 lab=ipu}
C {devices/lab_pin.sym} 2140 1200 0 1 {name=l188 lab=vdd}
T {one narrow drain: low junction leak into IIN} 2060 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 1200 0 0 {name=MCU1 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 1170 0 1 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l190 lab=restart}
C {devices/lab_pin.sym} 2460 1230 0 1 {name=l191 lab=pgu}
C {devices/lab_pin.sym} 2460 1200 0 1 {name=l192 lab=vdd}
T {gate clamp} 2380 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1440 0 0 {name=MCU2 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1410 0 1 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 180 1440 0 0 {name=l194 lab=en}
C {devices/lab_pin.sym} 220 1470 0 1 {name=l195 lab=pgu}
C {devices/lab_pin.sym} 220 1440 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1440 0 0 {name=CK4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1410 0 1 {name=l197 lab=ib4}
C {devices/lab_pin.sym} 520 1470 0 1 {name=l198 lab=en_b}
T {cancels the charge the switched copies put on ib4 at EN rise} 460 1490 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 1440 0 0 {name=CW_ib2 value=5f}
C {devices/lab_pin.sym} 840 1410 0 1 {name=l199 lab=ib2}
C {devices/lab_pin.sym} 840 1470 0 1 {name=l200 lab=vss}
C {devices/capa.sym} 1160 1440 0 0 {name=CW_ib4 value=5f}
C {devices/lab_pin.sym} 1160 1410 0 1 {name=l201 lab=ib4}
C {devices/lab_pin.sym} 1160 1470 0 1 {name=l202 lab=vss}
C {devices/capa.sym} 1480 1440 0 0 {name=CW_pg2 value=5f}
C {devices/lab_pin.sym} 1480 1410 0 1 {name=l203 lab=pg2}
C {devices/lab_pin.sym} 1480 1470 0 1 {name=l204 lab=vss}
C {devices/capa.sym} 1800 1440 0 0 {name=CW_pg4 value=5f}
C {devices/lab_pin.sym} 1800 1410 0 1 {name=l205 lab=pg4}
C {devices/lab_pin.sym} 1800 1470 0 1 {name=l206 lab=vss}
C {devices/capa.sym} 2120 1440 0 0 {name=CW_nb_in value=5f}
C {devices/lab_pin.sym} 2120 1410 0 1 {name=l207 lab=nb_in}
C {devices/lab_pin.sym} 2120 1470 0 1 {name=l208 lab=vss}
