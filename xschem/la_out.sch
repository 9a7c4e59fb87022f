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
C {devices/lab_pin.sym} 1180 100 0 0 {name=l35 lab=rel}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M8 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l37 lab=d5}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l38 lab=iout}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l39 lab=rel_b}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l40 lab=vdd}
T {transmission gate holds IOUT at 0 until about 20 us after restart falls,} 1260 90 0 0 0.2 0.2 {}
T {while the mirror and the multiplier, which restart holds off, come up} 1260 120 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 100 0 0 {name=CW_g value=5f}
C {devices/lab_pin.sym} 1700 70 0 1 {name=l41 lab=g}
C {devices/lab_pin.sym} 1700 130 0 1 {name=l42 lab=vss}
C {devices/capa.sym} 1850 100 0 0 {name=CW_d5 value=2f}
C {devices/lab_pin.sym} 1850 70 0 1 {name=l43 lab=d5}
C {devices/lab_pin.sym} 1850 130 0 1 {name=l44 lab=vss}
C {devices/capa.sym} 2000 100 0 0 {name=CW_iout value=3f}
C {devices/lab_pin.sym} 2000 70 0 1 {name=l45 lab=iout}
C {devices/lab_pin.sym} 2000 130 0 1 {name=l46 lab=vss}
T {release delay: 18 units of res_high_po, about 9 MOhm (the kind that la_pwr's reset delay uses)} 160 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 950 0 0 {name=MCR1 W=10 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 920 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 180 950 0 0 {name=l138 lab=rd}
C {devices/lab_pin.sym} 220 980 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 220 950 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 950 0 0 {name=MCR2 W=10 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 920 0 1 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 500 950 0 0 {name=l142 lab=rd}
C {devices/lab_pin.sym} 540 980 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 540 950 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 950 0 0 {name=MCR3 W=10 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 920 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 820 950 0 0 {name=l146 lab=rd}
C {devices/lab_pin.sym} 860 980 0 1 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 860 950 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1160 950 0 0 {name=MCR4 W=10 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 920 0 1 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 1140 950 0 0 {name=l150 lab=rd}
C {devices/lab_pin.sym} 1180 980 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 1180 950 0 1 {name=l152 lab=vdd}
T {pMOS caps, about 3.4 pF (estimate): rd crosses VDD/2 about 20 us after restart falls (estimate, RC ln 2),} 160 1000 0 0 0.2 0.2 {}
T {longer than the multiplier's wake-up at ff_hot (about 10 us above 130 nA)} 160 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 950 0 0 {name=MDR W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 920 0 1 {name=l153 lab=rd}
C {devices/lab_pin.sym} 1580 950 0 0 {name=l154 lab=restart}
C {devices/lab_pin.sym} 1620 980 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1620 950 0 1 {name=l156 lab=vss}
T {empties rd at once when restart rises} 1660 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MNR1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l157 lab=rel_b}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l158 lab=rd}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1200 0 0 {name=MPR1 W=0.84 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1170 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l162 lab=rd}
C {devices/lab_pin.sym} 540 1230 0 1 {name=l163 lab=rel_b}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 1200 0 0 {name=MNR2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1170 0 1 {name=l165 lab=rel}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l166 lab=rel_b}
C {devices/lab_pin.sym} 860 1230 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 860 1200 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1200 0 0 {name=MPR2 W=0.84 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1170 0 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 1140 1200 0 0 {name=l170 lab=rel_b}
C {devices/lab_pin.sym} 1180 1230 0 1 {name=l171 lab=rel}
C {devices/lab_pin.sym} 1180 1200 0 1 {name=l172 lab=vdd}
T {inverters with L=1: low leakage, and little crowbar current on the slow rd edge} 160 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 600 0 0 {name=RR1 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 570 0 1 {name=l501 lab=restart_b}
C {devices/lab_pin.sym} 200 630 0 1 {name=l502 lab=rr1}
C {devices/lab_pin.sym} 180 600 0 0 {name=l503 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 600 0 0 {name=RR2 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 570 0 1 {name=l504 lab=rr1}
C {devices/lab_pin.sym} 360 630 0 1 {name=l505 lab=rr2}
C {devices/lab_pin.sym} 340 600 0 0 {name=l506 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 600 0 0 {name=RR3 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 570 0 1 {name=l507 lab=rr2}
C {devices/lab_pin.sym} 520 630 0 1 {name=l508 lab=rr3}
C {devices/lab_pin.sym} 500 600 0 0 {name=l509 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 680 600 0 0 {name=RR4 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 680 570 0 1 {name=l510 lab=rr3}
C {devices/lab_pin.sym} 680 630 0 1 {name=l511 lab=rr4}
C {devices/lab_pin.sym} 660 600 0 0 {name=l512 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 600 0 0 {name=RR5 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 570 0 1 {name=l513 lab=rr4}
C {devices/lab_pin.sym} 840 630 0 1 {name=l514 lab=rr5}
C {devices/lab_pin.sym} 820 600 0 0 {name=l515 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 600 0 0 {name=RR6 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 570 0 1 {name=l516 lab=rr5}
C {devices/lab_pin.sym} 1000 630 0 1 {name=l517 lab=rr6}
C {devices/lab_pin.sym} 980 600 0 0 {name=l518 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1160 600 0 0 {name=RR7 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 570 0 1 {name=l519 lab=rr6}
C {devices/lab_pin.sym} 1160 630 0 1 {name=l520 lab=rr7}
C {devices/lab_pin.sym} 1140 600 0 0 {name=l521 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 600 0 0 {name=RR8 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l522 lab=rr7}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l523 lab=rr8}
C {devices/lab_pin.sym} 1300 600 0 0 {name=l524 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1480 600 0 0 {name=RR9 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 570 0 1 {name=l525 lab=rr8}
C {devices/lab_pin.sym} 1480 630 0 1 {name=l526 lab=rr9}
C {devices/lab_pin.sym} 1460 600 0 0 {name=l527 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 700 0 0 {name=RR10 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 670 0 1 {name=l528 lab=rr9}
C {devices/lab_pin.sym} 200 730 0 1 {name=l529 lab=rr10}
C {devices/lab_pin.sym} 180 700 0 0 {name=l530 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 700 0 0 {name=RR11 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 670 0 1 {name=l531 lab=rr10}
C {devices/lab_pin.sym} 360 730 0 1 {name=l532 lab=rr11}
C {devices/lab_pin.sym} 340 700 0 0 {name=l533 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 700 0 0 {name=RR12 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 670 0 1 {name=l534 lab=rr11}
C {devices/lab_pin.sym} 520 730 0 1 {name=l535 lab=rr12}
C {devices/lab_pin.sym} 500 700 0 0 {name=l536 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 680 700 0 0 {name=RR13 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 680 670 0 1 {name=l537 lab=rr12}
C {devices/lab_pin.sym} 680 730 0 1 {name=l538 lab=rr13}
C {devices/lab_pin.sym} 660 700 0 0 {name=l539 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 700 0 0 {name=RR14 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 670 0 1 {name=l540 lab=rr13}
C {devices/lab_pin.sym} 840 730 0 1 {name=l541 lab=rr14}
C {devices/lab_pin.sym} 820 700 0 0 {name=l542 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 700 0 0 {name=RR15 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 670 0 1 {name=l543 lab=rr14}
C {devices/lab_pin.sym} 1000 730 0 1 {name=l544 lab=rr15}
C {devices/lab_pin.sym} 980 700 0 0 {name=l545 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1160 700 0 0 {name=RR16 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 670 0 1 {name=l546 lab=rr15}
C {devices/lab_pin.sym} 1160 730 0 1 {name=l547 lab=rr16}
C {devices/lab_pin.sym} 1140 700 0 0 {name=l548 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 700 0 0 {name=RR17 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 670 0 1 {name=l549 lab=rr16}
C {devices/lab_pin.sym} 1320 730 0 1 {name=l550 lab=rr17}
C {devices/lab_pin.sym} 1300 700 0 0 {name=l551 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1480 700 0 0 {name=RR18 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 670 0 1 {name=l552 lab=rr17}
C {devices/lab_pin.sym} 1480 730 0 1 {name=l553 lab=rd}
C {devices/lab_pin.sym} 1460 700 0 0 {name=l554 lab=vss}
T {d5 held near the pin's level until the gate opens: this diode takes M5's restart current (2 Ib4)} 2260 240 0 0 0.2 0.2 {}
T {and, ten times wider than the bench's load diode, sits at the level that the pin has at a few nA} 2260 270 0 0 0.2 0.2 {}
T {(a 1/1 diode here left a 40 nA spike of 1 ns at the gate's opening, 10/1 none above the output)} 2260 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 300 0 0 {name=MPK W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 270 0 1 {name=l601 lab=vdd}
C {devices/lab_pin.sym} 2220 330 0 1 {name=l602 lab=pk}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l603 lab=pk}
C {devices/lab_pin.sym} 2220 300 0 1 {name=l604 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 500 0 0 {name=MPKS W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 470 0 1 {name=l605 lab=pk}
C {devices/lab_pin.sym} 2220 530 0 1 {name=l606 lab=d5}
C {devices/lab_pin.sym} 2180 500 0 0 {name=l607 lab=rel}
C {devices/lab_pin.sym} 2220 500 0 1 {name=l608 lab=vdd}
