v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Log stage amplifiers and switches} 0 -160 0 0 0.5 0.5 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=ia}
C {devices/opin.sym} -200 40 0 0 {name=p2 lab=ga}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=gb}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=nb}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vs}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=ix}
C {devices/ipin.sym} -200 240 0 0 {name=p7 lab=en}
C {devices/ipin.sym} -200 280 0 0 {name=p8 lab=en_b}
C {devices/ipin.sym} -200 320 0 0 {name=p9 lab=restart}
C {devices/ipin.sym} -200 360 0 0 {name=p10 lab=restart_b}
C {devices/iopin.sym} -200 400 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -200 440 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MRS W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 lab=restart}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 lab=pv}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 lab=vdd}
T {standard VT: restart header, low leakage} 145 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 150 0 0 {name=MP1 W=3 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 120 0 1 {name=l5 lab=pv}
C {devices/lab_pin.sym} 80 150 0 0 {name=l6 lab=pg}
C {devices/lab_pin.sym} 120 180 0 1 {name=l7 lab=q1}
C {devices/lab_pin.sym} 120 150 0 1 {name=l8 lab=vdd}
T {L=12: copy matching} 145 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 300 0 0 {name=MP1C W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 1 {name=l9 lab=q1}
C {devices/lab_pin.sym} 80 300 0 0 {name=l10 lab=pg}
C {devices/lab_pin.sym} 120 330 0 1 {name=l11 lab=pg}
C {devices/lab_pin.sym} 120 300 0 1 {name=l12 lab=vdd}
T {W/L 40x MP1: MP1 sees 0.14 V to 0.23 V} 145 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 450 0 0 {name=MF W=50 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 420 0 1 {name=l13 lab=pg}
C {devices/lab_pin.sym} 80 450 0 0 {name=l14 lab=ia}
C {devices/lab_pin.sym} 120 480 0 1 {name=l15 lab=ga}
C {devices/lab_pin.sym} 120 450 0 1 {name=l16 lab=vss}
T {W/L 100: IIN below 1.25 V at ss_cold} 145 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MP2 W=3 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l17 lab=pv}
C {devices/lab_pin.sym} 480 0 0 0 {name=l18 lab=pg}
C {devices/lab_pin.sym} 520 30 0 1 {name=l19 lab=q2}
C {devices/lab_pin.sym} 520 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 150 0 0 {name=MP2C W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 120 0 1 {name=l21 lab=q2}
C {devices/lab_pin.sym} 480 150 0 0 {name=l22 lab=pg}
C {devices/lab_pin.sym} 520 180 0 1 {name=l23 lab=pn}
C {devices/lab_pin.sym} 520 150 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MSP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 1 {name=l25 lab=pn}
C {devices/lab_pin.sym} 480 300 0 0 {name=l26 lab=en}
C {devices/lab_pin.sym} 520 330 0 1 {name=l27 lab=nm}
C {devices/lab_pin.sym} 520 300 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 450 0 0 {name=MNK W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 420 0 1 {name=l29 lab=nm}
C {devices/lab_pin.sym} 480 450 0 0 {name=l30 lab=en_b}
C {devices/lab_pin.sym} 520 480 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 520 450 0 1 {name=l32 lab=vss}
T {holds the copy off while en=0} 545 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=MN1C W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l33 lab=nm}
C {devices/lab_pin.sym} 880 0 0 0 {name=l34 lab=nm}
C {devices/lab_pin.sym} 920 30 0 1 {name=l35 lab=r1}
C {devices/lab_pin.sym} 920 0 0 1 {name=l36 lab=vss}
T {lvt and W/L 40x MN1: MN1 sees about 0.18 V} 945 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=MN1 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 120 0 1 {name=l37 lab=r1}
C {devices/lab_pin.sym} 880 150 0 0 {name=l38 lab=nm}
C {devices/lab_pin.sym} 920 180 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 920 150 0 1 {name=l40 lab=vss}
T {L=8: copy matching} 945 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 300 0 0 {name=MN2C W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l41 lab=ix}
C {devices/lab_pin.sym} 880 300 0 0 {name=l42 lab=nm}
C {devices/lab_pin.sym} 920 330 0 1 {name=l43 lab=r2}
C {devices/lab_pin.sym} 920 300 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 450 0 0 {name=MN2 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 420 0 1 {name=l45 lab=r2}
C {devices/lab_pin.sym} 880 450 0 0 {name=l46 lab=nm}
C {devices/lab_pin.sym} 920 480 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 920 450 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MV W=0.5 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l49 lab=vs}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l50 lab=ga}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l51 lab=sv}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l52 lab=vss}
T {W/L 1/100 of MA: vs = UT ln 100 at every corner} 1345 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 150 0 0 {name=MBS W=0.5 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 120 0 1 {name=l53 lab=ng}
C {devices/lab_pin.sym} 1280 150 0 0 {name=l54 lab=ga}
C {devices/lab_pin.sym} 1320 180 0 1 {name=l55 lab=sv}
C {devices/lab_pin.sym} 1320 150 0 1 {name=l56 lab=vss}
T {half of MV: bias for MS} 1345 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=MSV W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l57 lab=sv}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l58 lab=en}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 450 0 0 {name=MKN W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 420 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1280 450 0 0 {name=l62 lab=en_b}
C {devices/lab_pin.sym} 1320 480 0 1 {name=l63 lab=nb}
C {devices/lab_pin.sym} 1320 450 0 1 {name=l64 lab=vss}
T {parks nb high while en=0} 1345 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MS W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l66 lab=nb}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l67 lab=ng}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l68 lab=vss}
T {level shift: nb sits near IIN} 1745 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 150 0 0 {name=MFB W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 120 0 1 {name=l69 lab=gb}
C {devices/lab_pin.sym} 1680 150 0 0 {name=l70 lab=ng}
C {devices/lab_pin.sym} 1720 180 0 1 {name=l71 lab=fb}
C {devices/lab_pin.sym} 1720 150 0 1 {name=l72 lab=gb}
T {own well at gb} 1745 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=MSB W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 270 0 1 {name=l73 lab=fb}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l74 lab=en}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=MSH1 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l77 lab=ia}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l78 lab=restart_b}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l79 lab=ht}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l80 lab=vdd}
T {lvt: passes IIN down to 0.5 V at ff_hot} 2145 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 150 0 0 {name=MSH2 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 120 0 1 {name=l81 lab=ia}
C {devices/lab_pin.sym} 2080 150 0 0 {name=l82 lab=en}
C {devices/lab_pin.sym} 2120 180 0 1 {name=l83 lab=ht}
C {devices/lab_pin.sym} 2120 150 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 300 0 0 {name=MH3 W=50 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l85 lab=ht}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l86 lab=ht}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l87 lab=h2}
C {devices/lab_pin.sym} 2120 300 0 1 {name=l88 lab=vss}
T {replica of MF} 2145 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 450 0 0 {name=MH2 W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 420 0 1 {name=l89 lab=h2}
C {devices/lab_pin.sym} 2080 450 0 0 {name=l90 lab=h2}
C {devices/lab_pin.sym} 2120 480 0 1 {name=l91 lab=h1}
C {devices/lab_pin.sym} 2120 450 0 1 {name=l92 lab=vss}
T {replica of MA} 2145 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=MH1 W=0.5 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l93 lab=h1}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l94 lab=h2}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l96 lab=vss}
T {replica of MV} 2145 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MTN W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l97 lab=ga}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l98 lab=restart}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l99 lab=gb}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 150 0 0 {name=MTP W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 120 0 1 {name=l101 lab=ga}
C {devices/lab_pin.sym} 2480 150 0 0 {name=l102 lab=restart_b}
C {devices/lab_pin.sym} 2520 180 0 1 {name=l103 lab=gb}
C {devices/lab_pin.sym} 2520 150 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 350 0 0 {name=CNB model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 320 0 1 {name=l105 lab=nb}
C {devices/lab_pin.sym} 2500 380 0 1 {name=l106 lab=vss}
T {phase margin of the reference B loop} 2525 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 350 0 0 {name=CIA model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 320 0 1 {name=l107 lab=ia}
C {devices/lab_pin.sym} 2800 380 0 1 {name=l108 lab=vss}
T {phase margin of the reference A loop} 2825 385 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 550 0 0 {name=CW_ia value=5f}
C {devices/lab_pin.sym} 2500 520 0 1 {name=l109 lab=ia}
C {devices/lab_pin.sym} 2500 580 0 1 {name=l110 lab=vss}
C {devices/capa.sym} 2580 550 0 0 {name=CW_ga value=5f}
C {devices/lab_pin.sym} 2580 520 0 1 {name=l111 lab=ga}
C {devices/lab_pin.sym} 2580 580 0 1 {name=l112 lab=vss}
C {devices/capa.sym} 2660 550 0 0 {name=CW_gb value=5f}
C {devices/lab_pin.sym} 2660 520 0 1 {name=l113 lab=gb}
C {devices/lab_pin.sym} 2660 580 0 1 {name=l114 lab=vss}
C {devices/capa.sym} 2740 550 0 0 {name=CW_nb value=5f}
C {devices/lab_pin.sym} 2740 520 0 1 {name=l115 lab=nb}
C {devices/lab_pin.sym} 2740 580 0 1 {name=l116 lab=vss}
C {devices/capa.sym} 2820 550 0 0 {name=CW_vs value=5f}
C {devices/lab_pin.sym} 2820 520 0 1 {name=l117 lab=vs}
C {devices/lab_pin.sym} 2820 580 0 1 {name=l118 lab=vss}
C {devices/capa.sym} 2900 550 0 0 {name=CW_ix value=5f}
C {devices/lab_pin.sym} 2900 520 0 1 {name=l119 lab=ix}
C {devices/lab_pin.sym} 2900 580 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 0 0 0 {name=MKA W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -30 0 1 {name=l201 lab=ga}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l202 lab=en_b}
C {devices/lab_pin.sym} 3120 30 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 3120 0 0 1 {name=l204 lab=vss}
T {holds MA off in power-down: leakage into ga and gb would turn MA and MB on} 3145 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 150 0 0 {name=MKB W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 120 0 1 {name=l205 lab=gb}
C {devices/lab_pin.sym} 3080 150 0 0 {name=l206 lab=en_b}
C {devices/lab_pin.sym} 3120 180 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 3120 150 0 1 {name=l208 lab=vss}
T {holds MB off in power-down} 3145 185 0 0 0.2 0.2 {}
