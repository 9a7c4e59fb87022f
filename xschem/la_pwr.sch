v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {la_pwr: EN buffers, sequencer rail, supply detector, reset delay} -400 -120 0 0 0.6 0.6 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=en}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=restart_seq}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=ready_seq}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vdd_seq}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=rst_n_seq}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=en_a}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=en_b}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=restart}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=restart_b}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=ready}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=vss}
T {Logic gates: nfet 0.42/1 and pfet 0.84/1, drivers 1/0.5 and 2/0.5. Long L keeps the always-on leakage low.} -400 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNEN1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=en_n}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MPEN1 W=0.84 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 500 0 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 540 30 0 1 {name=l7 lab=en_n}
C {devices/lab_pin.sym} 540 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MNEN2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=en_a}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=en_n}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1160 0 0 0 {name=MPEN2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l14 lab=en_n}
C {devices/lab_pin.sym} 1180 30 0 1 {name=l15 lab=en_a}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1480 0 0 0 {name=MNEN3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l17 lab=en_b}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l18 lab=en_a}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1500 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPEN3 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l22 lab=en_a}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l23 lab=en_b}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2120 0 0 0 {name=MH W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2140 -30 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l26 lab=en_b}
C {devices/lab_pin.sym} 2140 30 0 1 {name=l27 lab=vdd_seq}
C {devices/lab_pin.sym} 2140 0 0 1 {name=l28 lab=vdd}
T {header: hvt, 2 um} 2060 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 0 0 0 {name=MCD1 W=10 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 -30 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l30 lab=vdd_seq}
C {devices/lab_pin.sym} 2460 30 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2460 0 0 1 {name=l32 lab=vss}
T {decoupling: about 3.2 pF in all} 2380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=MCD2 W=10 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 210 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 180 240 0 0 {name=l34 lab=vdd_seq}
C {devices/lab_pin.sym} 220 270 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 220 240 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 240 0 0 {name=MCD3 W=10 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 210 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 500 240 0 0 {name=l38 lab=vdd_seq}
C {devices/lab_pin.sym} 540 270 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 540 240 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 240 0 0 {name=MCD4 W=10 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 210 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 820 240 0 0 {name=l42 lab=vdd_seq}
C {devices/lab_pin.sym} 860 270 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 860 240 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1160 240 0 0 {name=MR1 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 210 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1140 240 0 0 {name=l46 lab=en_b}
C {devices/lab_pin.sym} 1180 270 0 1 {name=l47 lab=det_r1}
C {devices/lab_pin.sym} 1180 240 0 1 {name=l48 lab=vdd}
T {pMOS resistor in triode, also the enable} 1100 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 240 0 0 {name=MR2 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 210 0 1 {name=l49 lab=det_r1}
C {devices/lab_pin.sym} 1460 240 0 0 {name=l50 lab=en_b}
C {devices/lab_pin.sym} 1500 270 0 1 {name=l51 lab=det_r2}
C {devices/lab_pin.sym} 1500 240 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 240 0 0 {name=MR3 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 210 0 1 {name=l53 lab=det_r2}
C {devices/lab_pin.sym} 1780 240 0 0 {name=l54 lab=en_b}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l55 lab=det_r3}
C {devices/lab_pin.sym} 1820 240 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2120 240 0 0 {name=MR4 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 210 0 1 {name=l57 lab=det_r3}
C {devices/lab_pin.sym} 2100 240 0 0 {name=l58 lab=en_b}
C {devices/lab_pin.sym} 2140 270 0 1 {name=l59 lab=det_r4}
C {devices/lab_pin.sym} 2140 240 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2440 240 0 0 {name=MR5 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 210 0 1 {name=l61 lab=det_r4}
C {devices/lab_pin.sym} 2420 240 0 0 {name=l62 lab=en_b}
C {devices/lab_pin.sym} 2460 270 0 1 {name=l63 lab=det_r5}
C {devices/lab_pin.sym} 2460 240 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 480 0 0 {name=MR6 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 450 0 1 {name=l65 lab=det_r5}
C {devices/lab_pin.sym} 180 480 0 0 {name=l66 lab=en_b}
C {devices/lab_pin.sym} 220 510 0 1 {name=l67 lab=det_r6}
C {devices/lab_pin.sym} 220 480 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 480 0 0 {name=MR7 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 450 0 1 {name=l69 lab=det_r6}
C {devices/lab_pin.sym} 500 480 0 0 {name=l70 lab=en_b}
C {devices/lab_pin.sym} 540 510 0 1 {name=l71 lab=det_r7}
C {devices/lab_pin.sym} 540 480 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 480 0 0 {name=MR8 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 450 0 1 {name=l73 lab=det_r7}
C {devices/lab_pin.sym} 820 480 0 0 {name=l74 lab=en_b}
C {devices/lab_pin.sym} 860 510 0 1 {name=l75 lab=det_r8}
C {devices/lab_pin.sym} 860 480 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1160 480 0 0 {name=MR9 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 450 0 1 {name=l77 lab=det_r8}
C {devices/lab_pin.sym} 1140 480 0 0 {name=l78 lab=en_b}
C {devices/lab_pin.sym} 1180 510 0 1 {name=l79 lab=det_r9}
C {devices/lab_pin.sym} 1180 480 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1480 480 0 0 {name=MR10 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 450 0 1 {name=l81 lab=det_r9}
C {devices/lab_pin.sym} 1460 480 0 0 {name=l82 lab=en_b}
C {devices/lab_pin.sym} 1500 510 0 1 {name=l83 lab=det_t}
C {devices/lab_pin.sym} 1500 480 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 480 0 0 {name=MP1_1 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l85 lab=det_t}
C {devices/lab_pin.sym} 1780 480 0 0 {name=l86 lab=det_a}
C {devices/lab_pin.sym} 1820 510 0 1 {name=l87 lab=det_a}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l88 lab=vdd}
T {long L: least corner spread} 1740 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 480 0 0 {name=MP1_2 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 450 0 1 {name=l89 lab=det_t}
C {devices/lab_pin.sym} 2100 480 0 0 {name=l90 lab=det_a}
C {devices/lab_pin.sym} 2140 510 0 1 {name=l91 lab=det_a}
C {devices/lab_pin.sym} 2140 480 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2440 480 0 0 {name=MP1_3 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 450 0 1 {name=l93 lab=det_t}
C {devices/lab_pin.sym} 2420 480 0 0 {name=l94 lab=det_a}
C {devices/lab_pin.sym} 2460 510 0 1 {name=l95 lab=det_a}
C {devices/lab_pin.sym} 2460 480 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 720 0 0 {name=MP1_4 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 690 0 1 {name=l97 lab=det_t}
C {devices/lab_pin.sym} 180 720 0 0 {name=l98 lab=det_a}
C {devices/lab_pin.sym} 220 750 0 1 {name=l99 lab=det_a}
C {devices/lab_pin.sym} 220 720 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 720 0 0 {name=MP1_5 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 690 0 1 {name=l101 lab=det_t}
C {devices/lab_pin.sym} 500 720 0 0 {name=l102 lab=det_a}
C {devices/lab_pin.sym} 540 750 0 1 {name=l103 lab=det_a}
C {devices/lab_pin.sym} 540 720 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 720 0 0 {name=MP1_6 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 690 0 1 {name=l105 lab=det_t}
C {devices/lab_pin.sym} 820 720 0 0 {name=l106 lab=det_a}
C {devices/lab_pin.sym} 860 750 0 1 {name=l107 lab=det_a}
C {devices/lab_pin.sym} 860 720 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1160 720 0 0 {name=MP1_7 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 690 0 1 {name=l109 lab=det_t}
C {devices/lab_pin.sym} 1140 720 0 0 {name=l110 lab=det_a}
C {devices/lab_pin.sym} 1180 750 0 1 {name=l111 lab=det_a}
C {devices/lab_pin.sym} 1180 720 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1480 720 0 0 {name=MP1_8 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 690 0 1 {name=l113 lab=det_t}
C {devices/lab_pin.sym} 1460 720 0 0 {name=l114 lab=det_a}
C {devices/lab_pin.sym} 1500 750 0 1 {name=l115 lab=det_a}
C {devices/lab_pin.sym} 1500 720 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 720 0 0 {name=MN1_1 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 690 0 1 {name=l117 lab=det_a}
C {devices/lab_pin.sym} 1780 720 0 0 {name=l118 lab=det_a}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l119 lab=det_s}
C {devices/lab_pin.sym} 1820 720 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2120 720 0 0 {name=MN1_2 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 690 0 1 {name=l121 lab=det_a}
C {devices/lab_pin.sym} 2100 720 0 0 {name=l122 lab=det_a}
C {devices/lab_pin.sym} 2140 750 0 1 {name=l123 lab=det_s}
C {devices/lab_pin.sym} 2140 720 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2440 720 0 0 {name=MSN1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 690 0 1 {name=l125 lab=det_s}
C {devices/lab_pin.sym} 2420 720 0 0 {name=l126 lab=en_a}
C {devices/lab_pin.sym} 2460 750 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 2460 720 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 960 0 0 {name=MCA W=0.84 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 930 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 180 960 0 0 {name=l130 lab=en_a}
C {devices/lab_pin.sym} 220 990 0 1 {name=l131 lab=det_a}
C {devices/lab_pin.sym} 220 960 0 1 {name=l132 lab=vdd}
T {holds det_a high while EN is low} 140 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 960 0 0 {name=MP2 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 930 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 500 960 0 0 {name=l134 lab=det_a}
C {devices/lab_pin.sym} 540 990 0 1 {name=l135 lab=det_o}
C {devices/lab_pin.sym} 540 960 0 1 {name=l136 lab=vdd}
T {1 of 8 against 1 of 2: trip at IR = UT ln 4} 460 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 960 0 0 {name=MN2 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 930 0 1 {name=l137 lab=det_o}
C {devices/lab_pin.sym} 820 960 0 0 {name=l138 lab=det_a}
C {devices/lab_pin.sym} 860 990 0 1 {name=l139 lab=det_so}
C {devices/lab_pin.sym} 860 960 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1160 960 0 0 {name=MSN2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 930 0 1 {name=l141 lab=det_so}
C {devices/lab_pin.sym} 1140 960 0 0 {name=l142 lab=en_a}
C {devices/lab_pin.sym} 1180 990 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1180 960 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1480 960 0 0 {name=MCO W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 930 0 1 {name=l145 lab=det_o}
C {devices/lab_pin.sym} 1460 960 0 0 {name=l146 lab=en_b}
C {devices/lab_pin.sym} 1500 990 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1500 960 0 1 {name=l148 lab=vss}
T {low supply while EN is low} 1420 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 960 0 0 {name=MNGD1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l149 lab=good_b}
C {devices/lab_pin.sym} 1780 960 0 0 {name=l150 lab=det_o}
C {devices/lab_pin.sym} 1820 990 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1820 960 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2120 960 0 0 {name=MPGD1 W=0.84 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 930 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 2100 960 0 0 {name=l154 lab=det_o}
C {devices/lab_pin.sym} 2140 990 0 1 {name=l155 lab=good_b}
C {devices/lab_pin.sym} 2140 960 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2440 960 0 0 {name=MNGD2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 930 0 1 {name=l157 lab=good}
C {devices/lab_pin.sym} 2420 960 0 0 {name=l158 lab=good_b}
C {devices/lab_pin.sym} 2460 990 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 2460 960 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=MPGD2 W=0.84 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l162 lab=good_b}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l163 lab=good}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 1200 0 0 {name=RD1 L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 1170 0 1 {name=l165 lab=good}
C {devices/lab_pin.sym} 520 1230 0 1 {name=l166 lab=delay_r1}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l167 lab=vss}
T {RC delay: 2 MOhm} 460 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 1200 0 0 {name=RD2 L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1170 0 1 {name=l168 lab=delay_r1}
C {devices/lab_pin.sym} 840 1230 0 1 {name=l169 lab=delay_r2}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l170 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1160 1200 0 0 {name=RD3 L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 1170 0 1 {name=l171 lab=delay_r2}
C {devices/lab_pin.sym} 1160 1230 0 1 {name=l172 lab=delay_r3}
C {devices/lab_pin.sym} 1140 1200 0 0 {name=l173 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1480 1200 0 0 {name=RD4 L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 1170 0 1 {name=l174 lab=delay_r3}
C {devices/lab_pin.sym} 1480 1230 0 1 {name=l175 lab=delay_r4}
C {devices/lab_pin.sym} 1460 1200 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 1200 0 0 {name=RD5 L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1170 0 1 {name=l177 lab=delay_r4}
C {devices/lab_pin.sym} 1800 1230 0 1 {name=l178 lab=delay_r5}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l179 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2120 1200 0 0 {name=RD6 L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l180 lab=delay_r5}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l181 lab=delay_r6}
C {devices/lab_pin.sym} 2100 1200 0 0 {name=l182 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2440 1200 0 0 {name=RD7 L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2440 1170 0 1 {name=l183 lab=delay_r6}
C {devices/lab_pin.sym} 2440 1230 0 1 {name=l184 lab=delay_r7}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l185 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1440 0 0 {name=RD8 L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1410 0 1 {name=l186 lab=delay_r7}
C {devices/lab_pin.sym} 200 1470 0 1 {name=l187 lab=delay}
C {devices/lab_pin.sym} 180 1440 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1440 0 0 {name=MCX1 W=10 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1410 0 1 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 500 1440 0 0 {name=l190 lab=delay}
C {devices/lab_pin.sym} 540 1470 0 1 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 540 1440 0 1 {name=l192 lab=vdd}
T {pMOS caps with RD: about 5 us} 460 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1440 0 0 {name=MCX2 W=10 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1410 0 1 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 820 1440 0 0 {name=l194 lab=delay}
C {devices/lab_pin.sym} 860 1470 0 1 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 860 1440 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1440 0 0 {name=MCX3 W=10 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1410 0 1 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 1140 1440 0 0 {name=l198 lab=delay}
C {devices/lab_pin.sym} 1180 1470 0 1 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 1180 1440 0 1 {name=l200 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1440 0 0 {name=MCX4 W=10 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1410 0 1 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 1460 1440 0 0 {name=l202 lab=delay}
C {devices/lab_pin.sym} 1500 1470 0 1 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 1500 1440 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1440 0 0 {name=MCX5 W=10 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1410 0 1 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 1780 1440 0 0 {name=l206 lab=delay}
C {devices/lab_pin.sym} 1820 1470 0 1 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 1820 1440 0 1 {name=l208 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2120 1440 0 0 {name=MCX6 W=10 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1410 0 1 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 2100 1440 0 0 {name=l210 lab=delay}
C {devices/lab_pin.sym} 2140 1470 0 1 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 2140 1440 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2440 1440 0 0 {name=MDX W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 1410 0 1 {name=l213 lab=delay}
C {devices/lab_pin.sym} 2420 1440 0 0 {name=l214 lab=good_b}
C {devices/lab_pin.sym} 2460 1470 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 2460 1440 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1680 0 0 {name=MNDL1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1650 0 1 {name=l217 lab=delay_b}
C {devices/lab_pin.sym} 180 1680 0 0 {name=l218 lab=delay}
C {devices/lab_pin.sym} 220 1710 0 1 {name=l219 lab=vss}
C {devices/lab_pin.sym} 220 1680 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1680 0 0 {name=MPDL1 W=0.84 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1650 0 1 {name=l221 lab=vdd}
C {devices/lab_pin.sym} 500 1680 0 0 {name=l222 lab=delay}
C {devices/lab_pin.sym} 540 1710 0 1 {name=l223 lab=delay_b}
C {devices/lab_pin.sym} 540 1680 0 1 {name=l224 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 1680 0 0 {name=MPRST_1 W=0.84 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1650 0 1 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 820 1680 0 0 {name=l226 lab=delay_b}
C {devices/lab_pin.sym} 860 1710 0 1 {name=l227 lab=rst_1}
C {devices/lab_pin.sym} 860 1680 0 1 {name=l228 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1680 0 0 {name=MNRST_1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1650 0 1 {name=l229 lab=rst_n_seq}
C {devices/lab_pin.sym} 1140 1680 0 0 {name=l230 lab=delay_b}
C {devices/lab_pin.sym} 1180 1710 0 1 {name=l231 lab=vss}
C {devices/lab_pin.sym} 1180 1680 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1680 0 0 {name=MPRST_2 W=0.84 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1650 0 1 {name=l233 lab=rst_1}
C {devices/lab_pin.sym} 1460 1680 0 0 {name=l234 lab=good_b}
C {devices/lab_pin.sym} 1500 1710 0 1 {name=l235 lab=rst_n_seq}
C {devices/lab_pin.sym} 1500 1680 0 1 {name=l236 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1680 0 0 {name=MNRST_2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1650 0 1 {name=l237 lab=rst_n_seq}
C {devices/lab_pin.sym} 1780 1680 0 0 {name=l238 lab=good_b}
C {devices/lab_pin.sym} 1820 1710 0 1 {name=l239 lab=vss}
C {devices/lab_pin.sym} 1820 1680 0 1 {name=l240 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1680 0 0 {name=MCR W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1650 0 1 {name=l241 lab=restart_seq}
C {devices/lab_pin.sym} 2100 1680 0 0 {name=l242 lab=en_b}
C {devices/lab_pin.sym} 2140 1710 0 1 {name=l243 lab=vss}
C {devices/lab_pin.sym} 2140 1680 0 1 {name=l244 lab=vss}
T {clamps: sequencer rail is off} 2060 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 1680 0 0 {name=MCY W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 1650 0 1 {name=l245 lab=ready_seq}
C {devices/lab_pin.sym} 2420 1680 0 0 {name=l246 lab=en_b}
C {devices/lab_pin.sym} 2460 1710 0 1 {name=l247 lab=vss}
C {devices/lab_pin.sym} 2460 1680 0 1 {name=l248 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1920 0 0 {name=MNRS1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1890 0 1 {name=l249 lab=restart_seq_b}
C {devices/lab_pin.sym} 180 1920 0 0 {name=l250 lab=restart_seq}
C {devices/lab_pin.sym} 220 1950 0 1 {name=l251 lab=vss}
C {devices/lab_pin.sym} 220 1920 0 1 {name=l252 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1920 0 0 {name=MPRS1 W=0.84 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1890 0 1 {name=l253 lab=vdd}
C {devices/lab_pin.sym} 500 1920 0 0 {name=l254 lab=restart_seq}
C {devices/lab_pin.sym} 540 1950 0 1 {name=l255 lab=restart_seq_b}
C {devices/lab_pin.sym} 540 1920 0 1 {name=l256 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 1920 0 0 {name=MNRS2_1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1890 0 1 {name=l257 lab=restart_n}
C {devices/lab_pin.sym} 820 1920 0 0 {name=l258 lab=en_a}
C {devices/lab_pin.sym} 860 1950 0 1 {name=l259 lab=rs2_1}
C {devices/lab_pin.sym} 860 1920 0 1 {name=l260 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1920 0 0 {name=MPRS2_1 W=0.84 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1890 0 1 {name=l261 lab=vdd}
C {devices/lab_pin.sym} 1140 1920 0 0 {name=l262 lab=en_a}
C {devices/lab_pin.sym} 1180 1950 0 1 {name=l263 lab=restart_n}
C {devices/lab_pin.sym} 1180 1920 0 1 {name=l264 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1920 0 0 {name=MNRS2_2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1890 0 1 {name=l265 lab=rs2_1}
C {devices/lab_pin.sym} 1460 1920 0 0 {name=l266 lab=good}
C {devices/lab_pin.sym} 1500 1950 0 1 {name=l267 lab=rs2_2}
C {devices/lab_pin.sym} 1500 1920 0 1 {name=l268 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1920 0 0 {name=MPRS2_2 W=0.84 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1890 0 1 {name=l269 lab=vdd}
C {devices/lab_pin.sym} 1780 1920 0 0 {name=l270 lab=good}
C {devices/lab_pin.sym} 1820 1950 0 1 {name=l271 lab=restart_n}
C {devices/lab_pin.sym} 1820 1920 0 1 {name=l272 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1920 0 0 {name=MNRS2_3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1890 0 1 {name=l273 lab=rs2_2}
C {devices/lab_pin.sym} 2100 1920 0 0 {name=l274 lab=restart_seq_b}
C {devices/lab_pin.sym} 2140 1950 0 1 {name=l275 lab=vss}
C {devices/lab_pin.sym} 2140 1920 0 1 {name=l276 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2440 1920 0 0 {name=MPRS2_3 W=0.84 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 1890 0 1 {name=l277 lab=vdd}
C {devices/lab_pin.sym} 2420 1920 0 0 {name=l278 lab=restart_seq_b}
C {devices/lab_pin.sym} 2460 1950 0 1 {name=l279 lab=restart_n}
C {devices/lab_pin.sym} 2460 1920 0 1 {name=l280 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 2160 0 0 {name=MNRS3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2130 0 1 {name=l281 lab=restart_b}
C {devices/lab_pin.sym} 180 2160 0 0 {name=l282 lab=restart_n}
C {devices/lab_pin.sym} 220 2190 0 1 {name=l283 lab=vss}
C {devices/lab_pin.sym} 220 2160 0 1 {name=l284 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 2160 0 0 {name=MPRS3 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2130 0 1 {name=l285 lab=vdd}
C {devices/lab_pin.sym} 500 2160 0 0 {name=l286 lab=restart_n}
C {devices/lab_pin.sym} 540 2190 0 1 {name=l287 lab=restart_b}
C {devices/lab_pin.sym} 540 2160 0 1 {name=l288 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 2160 0 0 {name=MNRS4 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2130 0 1 {name=l289 lab=restart}
C {devices/lab_pin.sym} 820 2160 0 0 {name=l290 lab=restart_b}
C {devices/lab_pin.sym} 860 2190 0 1 {name=l291 lab=vss}
C {devices/lab_pin.sym} 860 2160 0 1 {name=l292 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1160 2160 0 0 {name=MPRS4 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 2130 0 1 {name=l293 lab=vdd}
C {devices/lab_pin.sym} 1140 2160 0 0 {name=l294 lab=restart_b}
C {devices/lab_pin.sym} 1180 2190 0 1 {name=l295 lab=restart}
C {devices/lab_pin.sym} 1180 2160 0 1 {name=l296 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1480 2160 0 0 {name=MNRD1_1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2130 0 1 {name=l297 lab=ready_n}
C {devices/lab_pin.sym} 1460 2160 0 0 {name=l298 lab=en_a}
C {devices/lab_pin.sym} 1500 2190 0 1 {name=l299 lab=rd1_1}
C {devices/lab_pin.sym} 1500 2160 0 1 {name=l300 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2160 0 0 {name=MPRD1_1 W=0.84 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2130 0 1 {name=l301 lab=vdd}
C {devices/lab_pin.sym} 1780 2160 0 0 {name=l302 lab=en_a}
C {devices/lab_pin.sym} 1820 2190 0 1 {name=l303 lab=ready_n}
C {devices/lab_pin.sym} 1820 2160 0 1 {name=l304 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2120 2160 0 0 {name=MNRD1_2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 2130 0 1 {name=l305 lab=rd1_1}
C {devices/lab_pin.sym} 2100 2160 0 0 {name=l306 lab=good}
C {devices/lab_pin.sym} 2140 2190 0 1 {name=l307 lab=rd1_2}
C {devices/lab_pin.sym} 2140 2160 0 1 {name=l308 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2440 2160 0 0 {name=MPRD1_2 W=0.84 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 2130 0 1 {name=l309 lab=vdd}
C {devices/lab_pin.sym} 2420 2160 0 0 {name=l310 lab=good}
C {devices/lab_pin.sym} 2460 2190 0 1 {name=l311 lab=ready_n}
C {devices/lab_pin.sym} 2460 2160 0 1 {name=l312 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 2400 0 0 {name=MNRD1_3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2370 0 1 {name=l313 lab=rd1_2}
C {devices/lab_pin.sym} 180 2400 0 0 {name=l314 lab=ready_seq}
C {devices/lab_pin.sym} 220 2430 0 1 {name=l315 lab=vss}
C {devices/lab_pin.sym} 220 2400 0 1 {name=l316 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 2400 0 0 {name=MPRD1_3 W=0.84 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2370 0 1 {name=l317 lab=vdd}
C {devices/lab_pin.sym} 500 2400 0 0 {name=l318 lab=ready_seq}
C {devices/lab_pin.sym} 540 2430 0 1 {name=l319 lab=ready_n}
C {devices/lab_pin.sym} 540 2400 0 1 {name=l320 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 2400 0 0 {name=MNRD2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2370 0 1 {name=l321 lab=ready}
C {devices/lab_pin.sym} 820 2400 0 0 {name=l322 lab=ready_n}
C {devices/lab_pin.sym} 860 2430 0 1 {name=l323 lab=vss}
C {devices/lab_pin.sym} 860 2400 0 1 {name=l324 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1160 2400 0 0 {name=MPRD2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 2370 0 1 {name=l325 lab=vdd}
C {devices/lab_pin.sym} 1140 2400 0 0 {name=l326 lab=ready_n}
C {devices/lab_pin.sym} 1180 2430 0 1 {name=l327 lab=ready}
C {devices/lab_pin.sym} 1180 2400 0 1 {name=l328 lab=vdd}
C {devices/capa.sym} 1480 2400 0 0 {name=CW_det_a value=5f}
C {devices/lab_pin.sym} 1480 2370 0 1 {name=l329 lab=det_a}
C {devices/lab_pin.sym} 1480 2430 0 1 {name=l330 lab=vss}
C {devices/capa.sym} 1800 2400 0 0 {name=CW_delay value=5f}
C {devices/lab_pin.sym} 1800 2370 0 1 {name=l331 lab=delay}
C {devices/lab_pin.sym} 1800 2430 0 1 {name=l332 lab=vss}
C {devices/capa.sym} 2120 2400 0 0 {name=CW_en_b value=10f}
C {devices/lab_pin.sym} 2120 2370 0 1 {name=l333 lab=en_b}
C {devices/lab_pin.sym} 2120 2430 0 1 {name=l334 lab=vss}
