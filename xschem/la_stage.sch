v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Log stage amplifiers and switches} 0 -160 0 0 0.5 0.5 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=ia}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=da}
C {devices/opin.sym} -200 80 0 0 {name=p3 lab=ga}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=gb}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=nb}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=db}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=vs}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=ix}
C {devices/iopin.sym} -200 320 0 0 {name=p9 lab=ca}
C {devices/iopin.sym} -200 360 0 0 {name=p10 lab=cb}
C {devices/ipin.sym} -200 400 0 0 {name=p11 lab=cg}
C {devices/ipin.sym} -200 440 0 0 {name=p12 lab=en}
C {devices/ipin.sym} -200 480 0 0 {name=p13 lab=en_b}
C {devices/ipin.sym} -200 520 0 0 {name=p14 lab=restart}
C {devices/ipin.sym} -200 560 0 0 {name=p15 lab=restart_b}
C {devices/iopin.sym} -200 600 0 0 {name=p16 lab=vdd}
C {devices/iopin.sym} -200 640 0 0 {name=p17 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=MF W=50 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 lab=pg}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 lab=ia}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 lab=ga}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 lab=vss}
T {W/L 100: IIN below 1.25 V at ss_cold} 145 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 150 0 0 {name=MCA1 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 120 0 1 {name=l5 lab=ia}
C {devices/lab_pin.sym} 80 150 0 0 {name=l6 lab=ia}
C {devices/lab_pin.sym} 120 180 0 1 {name=l7 lab=da}
C {devices/lab_pin.sym} 120 150 0 1 {name=l8 lab=vss}
T {cascode diode of MA at IIN: two units against one of MCB, so the reference pair drains sit at one level} 145 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 300 0 0 {name=MCA2 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 1 {name=l9 lab=ia}
C {devices/lab_pin.sym} 80 300 0 0 {name=l10 lab=ia}
C {devices/lab_pin.sym} 120 330 0 1 {name=l11 lab=da}
C {devices/lab_pin.sym} 120 300 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 450 0 0 {name=MCB W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 420 0 1 {name=l13 lab=nb}
C {devices/lab_pin.sym} 80 450 0 0 {name=l14 lab=cg}
C {devices/lab_pin.sym} 120 480 0 1 {name=l15 lab=db}
C {devices/lab_pin.sym} 120 450 0 1 {name=l16 lab=vss}
T {gate on cg: IIN in the reference stage, vdd in the input stage (a plain switch, no cascode pole in its 1 nA loop)} 145 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MS W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 480 0 0 0 {name=l18 lab=nb}
C {devices/lab_pin.sym} 520 30 0 1 {name=l19 lab=ng}
C {devices/lab_pin.sym} 520 0 0 1 {name=l20 lab=vss}
T {L=16: nb high enough for MCB to keep 100 mV} 545 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 150 0 0 {name=MFB W=40 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 120 0 1 {name=l21 lab=fb}
C {devices/lab_pin.sym} 480 150 0 0 {name=l22 lab=ng}
C {devices/lab_pin.sym} 520 180 0 1 {name=l23 lab=gb}
C {devices/lab_pin.sym} 520 150 0 1 {name=l24 lab=gb}
T {own well at gb} 545 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MSB W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 1 {name=l25 lab=fb}
C {devices/lab_pin.sym} 480 300 0 0 {name=l26 lab=en}
C {devices/lab_pin.sym} 520 330 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 520 300 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 450 0 0 {name=MKN W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 420 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 480 450 0 0 {name=l30 lab=en_b}
C {devices/lab_pin.sym} 520 480 0 1 {name=l31 lab=nb}
C {devices/lab_pin.sym} 520 450 0 1 {name=l32 lab=vss}
T {parks nb high while en=0} 545 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MV W=1.6 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l33 lab=vs}
C {devices/lab_pin.sym} 880 0 0 0 {name=l34 lab=ga}
C {devices/lab_pin.sym} 920 30 0 1 {name=l35 lab=sv}
C {devices/lab_pin.sym} 920 0 0 1 {name=l36 lab=vss}
T {W/L 1/20 of MA: vs about 0.1 V, so MFB can still sink from gb at ss_cold} 945 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=MBS W=0.8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 120 0 1 {name=l37 lab=ng}
C {devices/lab_pin.sym} 880 150 0 0 {name=l38 lab=ga}
C {devices/lab_pin.sym} 920 180 0 1 {name=l39 lab=sv}
C {devices/lab_pin.sym} 920 150 0 1 {name=l40 lab=vss}
T {half of MV: bias for MS} 945 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MSV W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l41 lab=sv}
C {devices/lab_pin.sym} 880 300 0 0 {name=l42 lab=en}
C {devices/lab_pin.sym} 920 330 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 920 300 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MRS W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l45 lab=pv}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l46 lab=restart}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l48 lab=vdd}
T {standard VT: restart header, low leakage} 1345 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 150 0 0 {name=MP1_1 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 120 0 1 {name=l49 lab=q1}
C {devices/lab_pin.sym} 1280 150 0 0 {name=l50 lab=pg}
C {devices/lab_pin.sym} 1320 180 0 1 {name=l51 lab=p1s}
C {devices/lab_pin.sym} 1320 150 0 1 {name=l52 lab=p1s}
T {lvt for headroom at 1.6 V; two units a side behind 2 MOhm divide the copy error by 1 + I R / n UT} 1345 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 300 0 0 {name=MP1_2 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l53 lab=q1}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l54 lab=pg}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l55 lab=p1s}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l56 lab=p1s}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 450 0 0 {name=MP1C W=50 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 420 0 1 {name=l57 lab=pg}
C {devices/lab_pin.sym} 1280 450 0 0 {name=l58 lab=pg}
C {devices/lab_pin.sym} 1320 480 0 1 {name=l59 lab=q1}
C {devices/lab_pin.sym} 1320 450 0 1 {name=l60 lab=p1s}
T {self-cascode: MP1 and MP2 at one V_DS} 1345 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 600 0 0 {name=MP2_1 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l61 lab=q2}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l62 lab=pg}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l63 lab=p2s}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l64 lab=p2s}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 750 0 0 {name=MP2_2 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 720 0 1 {name=l65 lab=q2}
C {devices/lab_pin.sym} 1280 750 0 0 {name=l66 lab=pg}
C {devices/lab_pin.sym} 1320 780 0 1 {name=l67 lab=p2s}
C {devices/lab_pin.sym} 1320 750 0 1 {name=l68 lab=p2s}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 0 0 0 {name=MP2C W=50 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l69 lab=pn}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l70 lab=pg}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l71 lab=q2}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l72 lab=p2s}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 0 0 0 {name=RP1_1 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l73 lab=pv}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l74 lab=rp1_1}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l75 lab=vdd}
T {2 MOhm: the most that MF headroom allows at ss_cold, 300 nA} 2145 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 150 0 0 {name=RP1_2 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 120 0 1 {name=l76 lab=rp1_1}
C {devices/lab_pin.sym} 2100 180 0 1 {name=l77 lab=rp1_2}
C {devices/lab_pin.sym} 2080 150 0 0 {name=l78 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 300 0 0 {name=RP1_3 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 270 0 1 {name=l79 lab=rp1_2}
C {devices/lab_pin.sym} 2100 330 0 1 {name=l80 lab=rp1_3}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l81 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 450 0 0 {name=RP1_4 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 420 0 1 {name=l82 lab=rp1_3}
C {devices/lab_pin.sym} 2100 480 0 1 {name=l83 lab=rp1_4}
C {devices/lab_pin.sym} 2080 450 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 600 0 0 {name=RP1_5 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 570 0 1 {name=l85 lab=rp1_4}
C {devices/lab_pin.sym} 2100 630 0 1 {name=l86 lab=rp1_5}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l87 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 750 0 0 {name=RP1_6 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 720 0 1 {name=l88 lab=rp1_5}
C {devices/lab_pin.sym} 2100 780 0 1 {name=l89 lab=rp1_6}
C {devices/lab_pin.sym} 2080 750 0 0 {name=l90 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 900 0 0 {name=RP1_7 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 870 0 1 {name=l91 lab=rp1_6}
C {devices/lab_pin.sym} 2100 930 0 1 {name=l92 lab=rp1_7}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l93 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 1050 0 0 {name=RP1_8 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 1020 0 1 {name=l94 lab=rp1_7}
C {devices/lab_pin.sym} 2100 1080 0 1 {name=l95 lab=rp1_8}
C {devices/lab_pin.sym} 2080 1050 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 1200 0 0 {name=RP1_9 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 1170 0 1 {name=l97 lab=rp1_8}
C {devices/lab_pin.sym} 2100 1230 0 1 {name=l98 lab=rp1_9}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l99 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 1350 0 0 {name=RP1_10 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 1320 0 1 {name=l100 lab=rp1_9}
C {devices/lab_pin.sym} 2100 1380 0 1 {name=l101 lab=p1s}
C {devices/lab_pin.sym} 2080 1350 0 0 {name=l102 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 0 0 0 {name=RP2_1 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 -30 0 1 {name=l103 lab=pv}
C {devices/lab_pin.sym} 2500 30 0 1 {name=l104 lab=rp2_1}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l105 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 150 0 0 {name=RP2_2 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 120 0 1 {name=l106 lab=rp2_1}
C {devices/lab_pin.sym} 2500 180 0 1 {name=l107 lab=rp2_2}
C {devices/lab_pin.sym} 2480 150 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 300 0 0 {name=RP2_3 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 270 0 1 {name=l109 lab=rp2_2}
C {devices/lab_pin.sym} 2500 330 0 1 {name=l110 lab=rp2_3}
C {devices/lab_pin.sym} 2480 300 0 0 {name=l111 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 450 0 0 {name=RP2_4 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 420 0 1 {name=l112 lab=rp2_3}
C {devices/lab_pin.sym} 2500 480 0 1 {name=l113 lab=rp2_4}
C {devices/lab_pin.sym} 2480 450 0 0 {name=l114 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 600 0 0 {name=RP2_5 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 570 0 1 {name=l115 lab=rp2_4}
C {devices/lab_pin.sym} 2500 630 0 1 {name=l116 lab=rp2_5}
C {devices/lab_pin.sym} 2480 600 0 0 {name=l117 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 750 0 0 {name=RP2_6 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 720 0 1 {name=l118 lab=rp2_5}
C {devices/lab_pin.sym} 2500 780 0 1 {name=l119 lab=rp2_6}
C {devices/lab_pin.sym} 2480 750 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 900 0 0 {name=RP2_7 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 870 0 1 {name=l121 lab=rp2_6}
C {devices/lab_pin.sym} 2500 930 0 1 {name=l122 lab=rp2_7}
C {devices/lab_pin.sym} 2480 900 0 0 {name=l123 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 1050 0 0 {name=RP2_8 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 1020 0 1 {name=l124 lab=rp2_7}
C {devices/lab_pin.sym} 2500 1080 0 1 {name=l125 lab=rp2_8}
C {devices/lab_pin.sym} 2480 1050 0 0 {name=l126 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 1200 0 0 {name=RP2_9 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 1170 0 1 {name=l127 lab=rp2_8}
C {devices/lab_pin.sym} 2500 1230 0 1 {name=l128 lab=rp2_9}
C {devices/lab_pin.sym} 2480 1200 0 0 {name=l129 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 1350 0 0 {name=RP2_10 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 1320 0 1 {name=l130 lab=rp2_9}
C {devices/lab_pin.sym} 2500 1380 0 1 {name=l131 lab=p2s}
C {devices/lab_pin.sym} 2480 1350 0 0 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2900 0 0 0 {name=MSP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -30 0 1 {name=l133 lab=pn}
C {devices/lab_pin.sym} 2880 0 0 0 {name=l134 lab=en}
C {devices/lab_pin.sym} 2920 30 0 1 {name=l135 lab=nm}
C {devices/lab_pin.sym} 2920 0 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2900 150 0 0 {name=MNK W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 120 0 1 {name=l137 lab=nm}
C {devices/lab_pin.sym} 2880 150 0 0 {name=l138 lab=en_b}
C {devices/lab_pin.sym} 2920 180 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 2920 150 0 1 {name=l140 lab=vss}
T {holds the copy off while en=0} 2945 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 0 0 0 {name=MN1C W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 -30 0 1 {name=l141 lab=nm}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l142 lab=nm}
C {devices/lab_pin.sym} 3320 30 0 1 {name=l143 lab=r1}
C {devices/lab_pin.sym} 3320 0 0 1 {name=l144 lab=vss}
T {lvt self-cascode: MN1 and MN2 at one V_DS} 3345 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 150 0 0 {name=MN1_1 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 120 0 1 {name=l145 lab=r1}
C {devices/lab_pin.sym} 3280 150 0 0 {name=l146 lab=nm}
C {devices/lab_pin.sym} 3320 180 0 1 {name=l147 lab=n1s}
C {devices/lab_pin.sym} 3320 150 0 1 {name=l148 lab=vss}
T {two units a side behind 1.5 MOhm: ix stays usable down to 0.35 V at ss_cold} 3345 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 300 0 0 {name=MN1_2 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 270 0 1 {name=l149 lab=r1}
C {devices/lab_pin.sym} 3280 300 0 0 {name=l150 lab=nm}
C {devices/lab_pin.sym} 3320 330 0 1 {name=l151 lab=n1s}
C {devices/lab_pin.sym} 3320 300 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3700 0 0 0 {name=MN2C W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3720 -30 0 1 {name=l153 lab=ix}
C {devices/lab_pin.sym} 3680 0 0 0 {name=l154 lab=nm}
C {devices/lab_pin.sym} 3720 30 0 1 {name=l155 lab=r2}
C {devices/lab_pin.sym} 3720 0 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3700 150 0 0 {name=MN2_1 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 120 0 1 {name=l157 lab=r2}
C {devices/lab_pin.sym} 3680 150 0 0 {name=l158 lab=nm}
C {devices/lab_pin.sym} 3720 180 0 1 {name=l159 lab=n2s}
C {devices/lab_pin.sym} 3720 150 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3700 300 0 0 {name=MN2_2 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 270 0 1 {name=l161 lab=r2}
C {devices/lab_pin.sym} 3680 300 0 0 {name=l162 lab=nm}
C {devices/lab_pin.sym} 3720 330 0 1 {name=l163 lab=n2s}
C {devices/lab_pin.sym} 3720 300 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4100 0 0 0 {name=RN1_1 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4100 -30 0 1 {name=l165 lab=n1s}
C {devices/lab_pin.sym} 4100 30 0 1 {name=l166 lab=rn1_1}
C {devices/lab_pin.sym} 4080 0 0 0 {name=l167 lab=vss}
T {1.5 MOhm degeneration} 4145 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4100 150 0 0 {name=RN1_2 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4100 120 0 1 {name=l168 lab=rn1_1}
C {devices/lab_pin.sym} 4100 180 0 1 {name=l169 lab=rn1_2}
C {devices/lab_pin.sym} 4080 150 0 0 {name=l170 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4100 300 0 0 {name=RN1_3 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4100 270 0 1 {name=l171 lab=rn1_2}
C {devices/lab_pin.sym} 4100 330 0 1 {name=l172 lab=rn1_3}
C {devices/lab_pin.sym} 4080 300 0 0 {name=l173 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4100 450 0 0 {name=RN1_4 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4100 420 0 1 {name=l174 lab=rn1_3}
C {devices/lab_pin.sym} 4100 480 0 1 {name=l175 lab=rn1_4}
C {devices/lab_pin.sym} 4080 450 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4100 600 0 0 {name=RN1_5 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4100 570 0 1 {name=l177 lab=rn1_4}
C {devices/lab_pin.sym} 4100 630 0 1 {name=l178 lab=rn1_5}
C {devices/lab_pin.sym} 4080 600 0 0 {name=l179 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4100 750 0 0 {name=RN1_6 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4100 720 0 1 {name=l180 lab=rn1_5}
C {devices/lab_pin.sym} 4100 780 0 1 {name=l181 lab=rn1_6}
C {devices/lab_pin.sym} 4080 750 0 0 {name=l182 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4100 900 0 0 {name=RN1_7 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4100 870 0 1 {name=l183 lab=rn1_6}
C {devices/lab_pin.sym} 4100 930 0 1 {name=l184 lab=rn1_7}
C {devices/lab_pin.sym} 4080 900 0 0 {name=l185 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4100 1050 0 0 {name=RN1_8 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4100 1020 0 1 {name=l186 lab=rn1_7}
C {devices/lab_pin.sym} 4100 1080 0 1 {name=l187 lab=rn1_8}
C {devices/lab_pin.sym} 4080 1050 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4100 1200 0 0 {name=RN1_9 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4100 1170 0 1 {name=l189 lab=rn1_8}
C {devices/lab_pin.sym} 4100 1230 0 1 {name=l190 lab=rn1_9}
C {devices/lab_pin.sym} 4080 1200 0 0 {name=l191 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4100 1350 0 0 {name=RN1_10 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4100 1320 0 1 {name=l192 lab=rn1_9}
C {devices/lab_pin.sym} 4100 1380 0 1 {name=l193 lab=vss}
C {devices/lab_pin.sym} 4080 1350 0 0 {name=l194 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4500 0 0 0 {name=RN2_1 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4500 -30 0 1 {name=l195 lab=n2s}
C {devices/lab_pin.sym} 4500 30 0 1 {name=l196 lab=rn2_1}
C {devices/lab_pin.sym} 4480 0 0 0 {name=l197 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4500 150 0 0 {name=RN2_2 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4500 120 0 1 {name=l198 lab=rn2_1}
C {devices/lab_pin.sym} 4500 180 0 1 {name=l199 lab=rn2_2}
C {devices/lab_pin.sym} 4480 150 0 0 {name=l200 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4500 300 0 0 {name=RN2_3 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4500 270 0 1 {name=l201 lab=rn2_2}
C {devices/lab_pin.sym} 4500 330 0 1 {name=l202 lab=rn2_3}
C {devices/lab_pin.sym} 4480 300 0 0 {name=l203 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4500 450 0 0 {name=RN2_4 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4500 420 0 1 {name=l204 lab=rn2_3}
C {devices/lab_pin.sym} 4500 480 0 1 {name=l205 lab=rn2_4}
C {devices/lab_pin.sym} 4480 450 0 0 {name=l206 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4500 600 0 0 {name=RN2_5 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4500 570 0 1 {name=l207 lab=rn2_4}
C {devices/lab_pin.sym} 4500 630 0 1 {name=l208 lab=rn2_5}
C {devices/lab_pin.sym} 4480 600 0 0 {name=l209 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4500 750 0 0 {name=RN2_6 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4500 720 0 1 {name=l210 lab=rn2_5}
C {devices/lab_pin.sym} 4500 780 0 1 {name=l211 lab=rn2_6}
C {devices/lab_pin.sym} 4480 750 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4500 900 0 0 {name=RN2_7 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4500 870 0 1 {name=l213 lab=rn2_6}
C {devices/lab_pin.sym} 4500 930 0 1 {name=l214 lab=rn2_7}
C {devices/lab_pin.sym} 4480 900 0 0 {name=l215 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4500 1050 0 0 {name=RN2_8 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4500 1020 0 1 {name=l216 lab=rn2_7}
C {devices/lab_pin.sym} 4500 1080 0 1 {name=l217 lab=rn2_8}
C {devices/lab_pin.sym} 4480 1050 0 0 {name=l218 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4500 1200 0 0 {name=RN2_9 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4500 1170 0 1 {name=l219 lab=rn2_8}
C {devices/lab_pin.sym} 4500 1230 0 1 {name=l220 lab=rn2_9}
C {devices/lab_pin.sym} 4480 1200 0 0 {name=l221 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4500 1350 0 0 {name=RN2_10 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4500 1320 0 1 {name=l222 lab=rn2_9}
C {devices/lab_pin.sym} 4500 1380 0 1 {name=l223 lab=vss}
C {devices/lab_pin.sym} 4480 1350 0 0 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4900 0 0 0 {name=MSH1 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4920 -30 0 1 {name=l225 lab=ht}
C {devices/lab_pin.sym} 4880 0 0 0 {name=l226 lab=restart_b}
C {devices/lab_pin.sym} 4920 30 0 1 {name=l227 lab=ia}
C {devices/lab_pin.sym} 4920 0 0 1 {name=l228 lab=vdd}
T {lvt: passes IIN down to 0.5 V at ff_hot} 4945 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4900 150 0 0 {name=MSH2 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4920 120 0 1 {name=l229 lab=ht}
C {devices/lab_pin.sym} 4880 150 0 0 {name=l230 lab=en}
C {devices/lab_pin.sym} 4920 180 0 1 {name=l231 lab=ia}
C {devices/lab_pin.sym} 4920 150 0 1 {name=l232 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4900 300 0 0 {name=MH3 W=50 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4920 270 0 1 {name=l233 lab=ht}
C {devices/lab_pin.sym} 4880 300 0 0 {name=l234 lab=ht}
C {devices/lab_pin.sym} 4920 330 0 1 {name=l235 lab=h2}
C {devices/lab_pin.sym} 4920 300 0 1 {name=l236 lab=vss}
T {replica of MF} 4945 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 450 0 0 {name=MH2 W=32 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 420 0 1 {name=l237 lab=h2}
C {devices/lab_pin.sym} 4880 450 0 0 {name=l238 lab=h2}
C {devices/lab_pin.sym} 4920 480 0 1 {name=l239 lab=h1}
C {devices/lab_pin.sym} 4920 450 0 1 {name=l240 lab=vss}
T {replica of MA} 4945 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 600 0 0 {name=MH1 W=1.6 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 570 0 1 {name=l241 lab=h1}
C {devices/lab_pin.sym} 4880 600 0 0 {name=l242 lab=h2}
C {devices/lab_pin.sym} 4920 630 0 1 {name=l243 lab=vss}
C {devices/lab_pin.sym} 4920 600 0 1 {name=l244 lab=vss}
T {replica of MV} 4945 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5300 0 0 0 {name=MTN W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5320 -30 0 1 {name=l245 lab=ga}
C {devices/lab_pin.sym} 5280 0 0 0 {name=l246 lab=restart}
C {devices/lab_pin.sym} 5320 30 0 1 {name=l247 lab=gb}
C {devices/lab_pin.sym} 5320 0 0 1 {name=l248 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5300 150 0 0 {name=MTP W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5320 120 0 1 {name=l249 lab=gb}
C {devices/lab_pin.sym} 5280 150 0 0 {name=l250 lab=restart_b}
C {devices/lab_pin.sym} 5320 180 0 1 {name=l251 lab=ga}
C {devices/lab_pin.sym} 5320 150 0 1 {name=l252 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5300 300 0 0 {name=MKA W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5320 270 0 1 {name=l253 lab=ga}
C {devices/lab_pin.sym} 5280 300 0 0 {name=l254 lab=en_b}
C {devices/lab_pin.sym} 5320 330 0 1 {name=l255 lab=vss}
C {devices/lab_pin.sym} 5320 300 0 1 {name=l256 lab=vss}
T {holds MA off in power-down: leakage into ga and gb would turn MA and MB on} 5345 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5300 450 0 0 {name=MKB W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5320 420 0 1 {name=l257 lab=gb}
C {devices/lab_pin.sym} 5280 450 0 0 {name=l258 lab=en_b}
C {devices/lab_pin.sym} 5320 480 0 1 {name=l259 lab=vss}
C {devices/lab_pin.sym} 5320 450 0 1 {name=l260 lab=vss}
T {holds MB off in power-down} 5345 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5700 0 0 0 {name=CFA model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5700 -30 0 1 {name=l261 lab=ia}
C {devices/lab_pin.sym} 5700 30 0 1 {name=l262 lab=ca}
T {reference stage: feedforward from ia to ga (ca on ga_ref); input stage: IIN to ground (ca on vss)} 5725 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5700 150 0 0 {name=CNR model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5700 120 0 1 {name=l263 lab=nb}
C {devices/lab_pin.sym} 5700 180 0 1 {name=l264 lab=cb}
T {reference stage: nb to ground (cb on vss); input stage: shorted (cb on nb)} 5725 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5700 300 0 0 {name=CNB model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5700 270 0 1 {name=l265 lab=nb}
C {devices/lab_pin.sym} 5700 330 0 1 {name=l266 lab=vss}
T {phase margin of the input B loop, small so that 1 nA charges nb quickly} 5725 335 0 0 0.2 0.2 {}
C {devices/capa.sym} 6100 0 0 0 {name=CW_ia value=5f}
C {devices/lab_pin.sym} 6100 -30 0 1 {name=l267 lab=ia}
C {devices/lab_pin.sym} 6100 30 0 1 {name=l268 lab=vss}
C {devices/capa.sym} 6100 150 0 0 {name=CW_da value=5f}
C {devices/lab_pin.sym} 6100 120 0 1 {name=l269 lab=da}
C {devices/lab_pin.sym} 6100 180 0 1 {name=l270 lab=vss}
C {devices/capa.sym} 6100 300 0 0 {name=CW_ga value=5f}
C {devices/lab_pin.sym} 6100 270 0 1 {name=l271 lab=ga}
C {devices/lab_pin.sym} 6100 330 0 1 {name=l272 lab=vss}
C {devices/capa.sym} 6100 450 0 0 {name=CW_gb value=5f}
C {devices/lab_pin.sym} 6100 420 0 1 {name=l273 lab=gb}
C {devices/lab_pin.sym} 6100 480 0 1 {name=l274 lab=vss}
C {devices/capa.sym} 6100 600 0 0 {name=CW_nb value=5f}
C {devices/lab_pin.sym} 6100 570 0 1 {name=l275 lab=nb}
C {devices/lab_pin.sym} 6100 630 0 1 {name=l276 lab=vss}
C {devices/capa.sym} 6100 750 0 0 {name=CW_db value=5f}
C {devices/lab_pin.sym} 6100 720 0 1 {name=l277 lab=db}
C {devices/lab_pin.sym} 6100 780 0 1 {name=l278 lab=vss}
C {devices/capa.sym} 6500 0 0 0 {name=CW_vs value=5f}
C {devices/lab_pin.sym} 6500 -30 0 1 {name=l279 lab=vs}
C {devices/lab_pin.sym} 6500 30 0 1 {name=l280 lab=vss}
C {devices/capa.sym} 6500 150 0 0 {name=CW_ix value=5f}
C {devices/lab_pin.sym} 6500 120 0 1 {name=l281 lab=ix}
C {devices/lab_pin.sym} 6500 180 0 1 {name=l282 lab=vss}
