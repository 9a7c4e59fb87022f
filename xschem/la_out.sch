v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -300 0 0 {name=p_im lab=im}
C {devices/opin.sym} -300 -260 0 0 {name=p_iout lab=iout}
C {devices/ipin.sym} -300 -220 0 0 {name=p_en lab=en}
C {devices/ipin.sym} -300 -180 0 0 {name=p_en_b lab=en_b}
C {devices/ipin.sym} -300 -140 0 0 {name=p_restart lab=restart}
C {devices/ipin.sym} -300 -100 0 0 {name=p_restart_b lab=restart_b}
C {devices/iopin.sym} -300 -60 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -300 -20 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l1 lab=im}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l2 lab=g}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l3 lab=en}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l4 lab=vss}
T {series power-down switch, opened by en} 260 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=M2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l5 lab=g}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l7 lab=en_b}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l8 lab=vss}
T {gate clamp, long L for low leakage out of g} 760 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=M3 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l9 lab=g}
C {devices/lab_pin.sym} 220 130 0 1 {name=l10 lab=a1}
C {devices/lab_pin.sym} 180 100 0 0 {name=l11 lab=g}
C {devices/lab_pin.sym} 220 100 0 1 {name=l12 lab=vss}
T {lvt cascode over the regular-VT pair holds a1 and a2 near 0.16 V} 260 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 100 0 0 {name=M5 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 1 {name=l13 lab=d5}
C {devices/lab_pin.sym} 720 130 0 1 {name=l14 lab=a2}
C {devices/lab_pin.sym} 680 100 0 0 {name=l15 lab=g}
C {devices/lab_pin.sym} 720 100 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M4_1 W=4 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l17 lab=a1}
C {devices/lab_pin.sym} 220 330 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 180 300 0 0 {name=l19 lab=g}
C {devices/lab_pin.sym} 220 300 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=M6_1 W=4 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 1 {name=l21 lab=a2}
C {devices/lab_pin.sym} 720 330 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 680 300 0 0 {name=l23 lab=g}
C {devices/lab_pin.sym} 720 300 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 440 0 0 {name=M4_2 W=4 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 410 0 1 {name=l25 lab=a1}
C {devices/lab_pin.sym} 220 470 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 180 440 0 0 {name=l27 lab=g}
C {devices/lab_pin.sym} 220 440 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 440 0 0 {name=M6_2 W=4 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 410 0 1 {name=l29 lab=a2}
C {devices/lab_pin.sym} 720 470 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 680 440 0 0 {name=l31 lab=g}
C {devices/lab_pin.sym} 720 440 0 1 {name=l32 lab=vss}
T {two 4/20 units a side keep the mirror mismatch near 0.7%} 260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M7 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l33 lab=d5}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l34 lab=iout}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l35 lab=restart_b}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M8 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l37 lab=d5}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l38 lab=iout}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l39 lab=restart}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l40 lab=vdd}
T {transmission gate holds IOUT at 0 until restart falls,} 1260 90 0 0 0.2 0.2 {}
T {while the mirror is already biased} 1260 120 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 100 0 0 {name=CW_g value=5f}
C {devices/lab_pin.sym} 1700 70 0 1 {name=l41 lab=g}
C {devices/lab_pin.sym} 1700 130 0 1 {name=l42 lab=vss}
C {devices/capa.sym} 1850 100 0 0 {name=CW_d5 value=2f}
C {devices/lab_pin.sym} 1850 70 0 1 {name=l43 lab=d5}
C {devices/lab_pin.sym} 1850 130 0 1 {name=l44 lab=vss}
C {devices/capa.sym} 2000 100 0 0 {name=CW_iout value=3f}
C {devices/lab_pin.sym} 2000 70 0 1 {name=l45 lab=iout}
C {devices/lab_pin.sym} 2000 130 0 1 {name=l46 lab=vss}
