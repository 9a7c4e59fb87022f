v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M9 W=16 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l2 lab=s1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 lab=iref}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {W/L 2 keeps the diode VSG near 0.2 V at ff_hot, L=8 for low DIBL} 360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=M10 W=16 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 1 {name=l5 lab=ix}
C {devices/lab_pin.sym} 220 170 0 1 {name=l6 lab=s1}
C {devices/lab_pin.sym} 180 200 0 0 {name=l7 lab=ix}
C {devices/lab_pin.sym} 220 200 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=M11 W=16 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 1 {name=l9 lab=ib4m}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l10 lab=s2}
C {devices/lab_pin.sym} 680 0 0 0 {name=l11 lab=iref}
C {devices/lab_pin.sym} 720 0 0 1 {name=l12 lab=vdd}
T {same unit as M9, no area ratio between the pairs} 860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 200 0 0 {name=M12 W=16 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 230 0 1 {name=l13 lab=im}
C {devices/lab_pin.sym} 720 170 0 1 {name=l14 lab=s2}
C {devices/lab_pin.sym} 680 200 0 0 {name=l15 lab=ix}
C {devices/lab_pin.sym} 720 200 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -250 0 0 {name=M13 W=12 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l17 lab=s1}
C {devices/lab_pin.sym} 220 -280 0 1 {name=l18 lab=s0}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l19 lab=s1}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l20 lab=vdd}
T {W/L 6: s1 at least 0.15 V below VDD at ff_hot, ix above 0.35 V at ss_cold} 360 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -450 0 0 {name=M18 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -420 0 1 {name=l21 lab=s0}
C {devices/lab_pin.sym} 220 -480 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 180 -450 0 0 {name=l23 lab=en_b}
C {devices/lab_pin.sym} 220 -450 0 1 {name=l24 lab=vdd}
T {the one power-down switch of s1, hvt for low leakage} 360 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 750 0 0 {name=M19 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 720 0 1 {name=l25 lab=iref}
C {devices/lab_pin.sym} 720 780 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 680 750 0 0 {name=l27 lab=en_b}
C {devices/lab_pin.sym} 720 750 0 1 {name=l28 lab=vss}
T {holds G1 and G2 low in power-down (restart joins them), so the diodes recharge the gates quickly at wake-up} 860 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -250 0 0 {name=M14 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l29 lab=s2}
C {devices/lab_pin.sym} 720 -280 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l31 lab=fb}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l32 lab=vdd}
T {regular VT puts fb about 0.6 V below s2, so M11 stays saturated} 860 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -250 0 0 {name=M15 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -220 0 1 {name=l33 lab=fb}
C {devices/lab_pin.sym} 1220 -280 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 1180 -250 0 0 {name=l35 lab=en}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=l36 lab=vdd}
T {turns the s2 feed off in power-down, long L for low leakage into fb} 1360 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l38 lab=fb}
T {about 200 fF sets the s2 loop crossover near 180 kHz} 1320 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 530 0 1 {name=l39 lab=ix}
C {devices/lab_pin.sym} 220 470 0 1 {name=l40 lab=iref}
C {devices/lab_pin.sym} 180 500 0 0 {name=l41 lab=restart_b}
C {devices/lab_pin.sym} 220 500 0 1 {name=l42 lab=vdd}
T {joins G2 to G1 during restart} 360 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 500 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 470 0 1 {name=l43 lab=ix}
C {devices/lab_pin.sym} 720 530 0 1 {name=l44 lab=iref}
C {devices/lab_pin.sym} 680 500 0 0 {name=l45 lab=restart}
C {devices/lab_pin.sym} 720 500 0 1 {name=l46 lab=vss}
C {devices/capa.sym} 1200 400 0 0 {name=CW_s1 value=3f}
C {devices/lab_pin.sym} 1200 370 0 1 {name=l47 lab=s1}
C {devices/lab_pin.sym} 1200 430 0 1 {name=l48 lab=vss}
C {devices/capa.sym} 1350 400 0 0 {name=CW_s2 value=3f}
C {devices/lab_pin.sym} 1350 370 0 1 {name=l49 lab=s2}
C {devices/lab_pin.sym} 1350 430 0 1 {name=l50 lab=vss}
C {devices/capa.sym} 1500 400 0 0 {name=CW_fb value=3f}
C {devices/lab_pin.sym} 1500 370 0 1 {name=l51 lab=fb}
C {devices/lab_pin.sym} 1500 430 0 1 {name=l52 lab=vss}
C {devices/capa.sym} 1650 400 0 0 {name=CW_ix value=3f}
C {devices/lab_pin.sym} 1650 370 0 1 {name=l53 lab=ix}
C {devices/lab_pin.sym} 1650 430 0 1 {name=l54 lab=vss}
C {devices/capa.sym} 1800 400 0 0 {name=CW_iref value=3f}
C {devices/lab_pin.sym} 1800 370 0 1 {name=l55 lab=iref}
C {devices/lab_pin.sym} 1800 430 0 1 {name=l56 lab=vss}
