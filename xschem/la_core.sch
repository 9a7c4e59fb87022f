v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Log devices and resistors} 0 -160 0 0 0.5 0.5 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=iin}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=ga_in}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=gb_in}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=nb_in}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vs_in}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=ia_ref}
C {devices/ipin.sym} -200 240 0 0 {name=p7 lab=ga_ref}
C {devices/ipin.sym} -200 280 0 0 {name=p8 lab=gb_ref}
C {devices/iopin.sym} -200 320 0 0 {name=p9 lab=nb_ref}
C {devices/iopin.sym} -200 360 0 0 {name=p10 lab=vs_ref}
C {devices/iopin.sym} -200 400 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MA_in1 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 lab=iin}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 lab=ga_in}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 lab=vs_in}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=MA_in2 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 120 0 1 {name=l5 lab=iin}
C {devices/lab_pin.sym} 80 150 0 0 {name=l6 lab=ga_in}
C {devices/lab_pin.sym} 120 180 0 1 {name=l7 lab=vs_in}
C {devices/lab_pin.sym} 120 150 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=MA_in3 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 1 {name=l9 lab=iin}
C {devices/lab_pin.sym} 80 300 0 0 {name=l10 lab=ga_in}
C {devices/lab_pin.sym} 120 330 0 1 {name=l11 lab=vs_in}
C {devices/lab_pin.sym} 120 300 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 450 0 0 {name=MA_in4 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 420 0 1 {name=l13 lab=iin}
C {devices/lab_pin.sym} 80 450 0 0 {name=l14 lab=ga_in}
C {devices/lab_pin.sym} 120 480 0 1 {name=l15 lab=vs_in}
C {devices/lab_pin.sym} 120 450 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MB_in1 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l17 lab=nb_in}
C {devices/lab_pin.sym} 480 0 0 0 {name=l18 lab=gb_in}
C {devices/lab_pin.sym} 520 30 0 1 {name=l19 lab=vs_in}
C {devices/lab_pin.sym} 520 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=MB_in2 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 120 0 1 {name=l21 lab=nb_in}
C {devices/lab_pin.sym} 480 150 0 0 {name=l22 lab=gb_in}
C {devices/lab_pin.sym} 520 180 0 1 {name=l23 lab=vs_in}
C {devices/lab_pin.sym} 520 150 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MB_in3 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 1 {name=l25 lab=nb_in}
C {devices/lab_pin.sym} 480 300 0 0 {name=l26 lab=gb_in}
C {devices/lab_pin.sym} 520 330 0 1 {name=l27 lab=vs_in}
C {devices/lab_pin.sym} 520 300 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 450 0 0 {name=MB_in4 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 420 0 1 {name=l29 lab=nb_in}
C {devices/lab_pin.sym} 480 450 0 0 {name=l30 lab=gb_in}
C {devices/lab_pin.sym} 520 480 0 1 {name=l31 lab=vs_in}
C {devices/lab_pin.sym} 520 450 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MA_ref1 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l33 lab=ia_ref}
C {devices/lab_pin.sym} 880 0 0 0 {name=l34 lab=ga_ref}
C {devices/lab_pin.sym} 920 30 0 1 {name=l35 lab=vs_ref}
C {devices/lab_pin.sym} 920 0 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=MA_ref2 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 120 0 1 {name=l37 lab=ia_ref}
C {devices/lab_pin.sym} 880 150 0 0 {name=l38 lab=ga_ref}
C {devices/lab_pin.sym} 920 180 0 1 {name=l39 lab=vs_ref}
C {devices/lab_pin.sym} 920 150 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MA_ref3 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l41 lab=ia_ref}
C {devices/lab_pin.sym} 880 300 0 0 {name=l42 lab=ga_ref}
C {devices/lab_pin.sym} 920 330 0 1 {name=l43 lab=vs_ref}
C {devices/lab_pin.sym} 920 300 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 450 0 0 {name=MA_ref4 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 420 0 1 {name=l45 lab=ia_ref}
C {devices/lab_pin.sym} 880 450 0 0 {name=l46 lab=ga_ref}
C {devices/lab_pin.sym} 920 480 0 1 {name=l47 lab=vs_ref}
C {devices/lab_pin.sym} 920 450 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MB_ref1 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l49 lab=nb_ref}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l50 lab=gb_ref}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l51 lab=vs_ref}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 150 0 0 {name=MB_ref2 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 120 0 1 {name=l53 lab=nb_ref}
C {devices/lab_pin.sym} 1280 150 0 0 {name=l54 lab=gb_ref}
C {devices/lab_pin.sym} 1320 180 0 1 {name=l55 lab=vs_ref}
C {devices/lab_pin.sym} 1320 150 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=MB_ref3 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l57 lab=nb_ref}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l58 lab=gb_ref}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l59 lab=vs_ref}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 450 0 0 {name=MB_ref4 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 420 0 1 {name=l61 lab=nb_ref}
C {devices/lab_pin.sym} 1280 450 0 0 {name=l62 lab=gb_ref}
C {devices/lab_pin.sym} 1320 480 0 1 {name=l63 lab=vs_ref}
C {devices/lab_pin.sym} 1320 450 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MD1 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 150 0 0 {name=MD2 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 120 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1680 150 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1720 180 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1720 150 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=MD3 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 270 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 450 0 0 {name=MD4 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 420 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1680 450 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1720 480 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1720 450 0 1 {name=l80 lab=vss}
T {Units W=8 L=8 (W/L 1, 64 um^2), four per device: L=8 for low DIBL, 256 um^2 per reference device for its offset on n UT ln 2} 100 -90 0 0 0.2 0.2 {}
T {20 segments L=100 per resistor: 100.5 kOhm each at tt, ends included} 2100 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 0 0 0 {name=R_in1 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l81 lab=r_in_1}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l82 lab=ga_in}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 150 0 0 {name=R_in2 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 120 0 1 {name=l84 lab=r_in_2}
C {devices/lab_pin.sym} 2100 180 0 1 {name=l85 lab=r_in_1}
C {devices/lab_pin.sym} 2080 150 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 300 0 0 {name=R_in3 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 270 0 1 {name=l87 lab=r_in_3}
C {devices/lab_pin.sym} 2100 330 0 1 {name=l88 lab=r_in_2}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 450 0 0 {name=R_in4 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 420 0 1 {name=l90 lab=r_in_4}
C {devices/lab_pin.sym} 2100 480 0 1 {name=l91 lab=r_in_3}
C {devices/lab_pin.sym} 2080 450 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 600 0 0 {name=R_in5 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 570 0 1 {name=l93 lab=r_in_5}
C {devices/lab_pin.sym} 2100 630 0 1 {name=l94 lab=r_in_4}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 750 0 0 {name=R_in6 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 720 0 1 {name=l96 lab=r_in_6}
C {devices/lab_pin.sym} 2100 780 0 1 {name=l97 lab=r_in_5}
C {devices/lab_pin.sym} 2080 750 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 900 0 0 {name=R_in7 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 870 0 1 {name=l99 lab=r_in_7}
C {devices/lab_pin.sym} 2100 930 0 1 {name=l100 lab=r_in_6}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 1050 0 0 {name=R_in8 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 1020 0 1 {name=l102 lab=r_in_8}
C {devices/lab_pin.sym} 2100 1080 0 1 {name=l103 lab=r_in_7}
C {devices/lab_pin.sym} 2080 1050 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 1200 0 0 {name=R_in9 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 1170 0 1 {name=l105 lab=r_in_9}
C {devices/lab_pin.sym} 2100 1230 0 1 {name=l106 lab=r_in_8}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 1350 0 0 {name=R_in10 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 1320 0 1 {name=l108 lab=r_in_10}
C {devices/lab_pin.sym} 2100 1380 0 1 {name=l109 lab=r_in_9}
C {devices/lab_pin.sym} 2080 1350 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 0 0 0 {name=R_in11 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 -30 0 1 {name=l111 lab=r_in_11}
C {devices/lab_pin.sym} 2500 30 0 1 {name=l112 lab=r_in_10}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 150 0 0 {name=R_in12 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 120 0 1 {name=l114 lab=r_in_12}
C {devices/lab_pin.sym} 2500 180 0 1 {name=l115 lab=r_in_11}
C {devices/lab_pin.sym} 2480 150 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 300 0 0 {name=R_in13 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 270 0 1 {name=l117 lab=r_in_13}
C {devices/lab_pin.sym} 2500 330 0 1 {name=l118 lab=r_in_12}
C {devices/lab_pin.sym} 2480 300 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 450 0 0 {name=R_in14 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 420 0 1 {name=l120 lab=r_in_14}
C {devices/lab_pin.sym} 2500 480 0 1 {name=l121 lab=r_in_13}
C {devices/lab_pin.sym} 2480 450 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 600 0 0 {name=R_in15 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 570 0 1 {name=l123 lab=r_in_15}
C {devices/lab_pin.sym} 2500 630 0 1 {name=l124 lab=r_in_14}
C {devices/lab_pin.sym} 2480 600 0 0 {name=l125 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 750 0 0 {name=R_in16 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 720 0 1 {name=l126 lab=r_in_16}
C {devices/lab_pin.sym} 2500 780 0 1 {name=l127 lab=r_in_15}
C {devices/lab_pin.sym} 2480 750 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 900 0 0 {name=R_in17 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 870 0 1 {name=l129 lab=r_in_17}
C {devices/lab_pin.sym} 2500 930 0 1 {name=l130 lab=r_in_16}
C {devices/lab_pin.sym} 2480 900 0 0 {name=l131 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 1050 0 0 {name=R_in18 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 1020 0 1 {name=l132 lab=r_in_18}
C {devices/lab_pin.sym} 2500 1080 0 1 {name=l133 lab=r_in_17}
C {devices/lab_pin.sym} 2480 1050 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 1200 0 0 {name=R_in19 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 1170 0 1 {name=l135 lab=r_in_19}
C {devices/lab_pin.sym} 2500 1230 0 1 {name=l136 lab=r_in_18}
C {devices/lab_pin.sym} 2480 1200 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 1350 0 0 {name=R_in20 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 1320 0 1 {name=l138 lab=gb_in}
C {devices/lab_pin.sym} 2500 1380 0 1 {name=l139 lab=r_in_19}
C {devices/lab_pin.sym} 2480 1350 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2900 0 0 0 {name=R_ref1 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2900 -30 0 1 {name=l141 lab=r_ref_1}
C {devices/lab_pin.sym} 2900 30 0 1 {name=l142 lab=ga_ref}
C {devices/lab_pin.sym} 2880 0 0 0 {name=l143 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2900 150 0 0 {name=R_ref2 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2900 120 0 1 {name=l144 lab=r_ref_2}
C {devices/lab_pin.sym} 2900 180 0 1 {name=l145 lab=r_ref_1}
C {devices/lab_pin.sym} 2880 150 0 0 {name=l146 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2900 300 0 0 {name=R_ref3 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2900 270 0 1 {name=l147 lab=r_ref_3}
C {devices/lab_pin.sym} 2900 330 0 1 {name=l148 lab=r_ref_2}
C {devices/lab_pin.sym} 2880 300 0 0 {name=l149 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2900 450 0 0 {name=R_ref4 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2900 420 0 1 {name=l150 lab=r_ref_4}
C {devices/lab_pin.sym} 2900 480 0 1 {name=l151 lab=r_ref_3}
C {devices/lab_pin.sym} 2880 450 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2900 600 0 0 {name=R_ref5 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2900 570 0 1 {name=l153 lab=r_ref_5}
C {devices/lab_pin.sym} 2900 630 0 1 {name=l154 lab=r_ref_4}
C {devices/lab_pin.sym} 2880 600 0 0 {name=l155 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2900 750 0 0 {name=R_ref6 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2900 720 0 1 {name=l156 lab=r_ref_6}
C {devices/lab_pin.sym} 2900 780 0 1 {name=l157 lab=r_ref_5}
C {devices/lab_pin.sym} 2880 750 0 0 {name=l158 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2900 900 0 0 {name=R_ref7 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2900 870 0 1 {name=l159 lab=r_ref_7}
C {devices/lab_pin.sym} 2900 930 0 1 {name=l160 lab=r_ref_6}
C {devices/lab_pin.sym} 2880 900 0 0 {name=l161 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2900 1050 0 0 {name=R_ref8 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2900 1020 0 1 {name=l162 lab=r_ref_8}
C {devices/lab_pin.sym} 2900 1080 0 1 {name=l163 lab=r_ref_7}
C {devices/lab_pin.sym} 2880 1050 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2900 1200 0 0 {name=R_ref9 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2900 1170 0 1 {name=l165 lab=r_ref_9}
C {devices/lab_pin.sym} 2900 1230 0 1 {name=l166 lab=r_ref_8}
C {devices/lab_pin.sym} 2880 1200 0 0 {name=l167 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2900 1350 0 0 {name=R_ref10 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2900 1320 0 1 {name=l168 lab=r_ref_10}
C {devices/lab_pin.sym} 2900 1380 0 1 {name=l169 lab=r_ref_9}
C {devices/lab_pin.sym} 2880 1350 0 0 {name=l170 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 0 0 0 {name=R_ref11 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3300 -30 0 1 {name=l171 lab=r_ref_11}
C {devices/lab_pin.sym} 3300 30 0 1 {name=l172 lab=r_ref_10}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l173 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 150 0 0 {name=R_ref12 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3300 120 0 1 {name=l174 lab=r_ref_12}
C {devices/lab_pin.sym} 3300 180 0 1 {name=l175 lab=r_ref_11}
C {devices/lab_pin.sym} 3280 150 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 300 0 0 {name=R_ref13 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3300 270 0 1 {name=l177 lab=r_ref_13}
C {devices/lab_pin.sym} 3300 330 0 1 {name=l178 lab=r_ref_12}
C {devices/lab_pin.sym} 3280 300 0 0 {name=l179 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 450 0 0 {name=R_ref14 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3300 420 0 1 {name=l180 lab=r_ref_14}
C {devices/lab_pin.sym} 3300 480 0 1 {name=l181 lab=r_ref_13}
C {devices/lab_pin.sym} 3280 450 0 0 {name=l182 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 600 0 0 {name=R_ref15 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3300 570 0 1 {name=l183 lab=r_ref_15}
C {devices/lab_pin.sym} 3300 630 0 1 {name=l184 lab=r_ref_14}
C {devices/lab_pin.sym} 3280 600 0 0 {name=l185 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 750 0 0 {name=R_ref16 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3300 720 0 1 {name=l186 lab=r_ref_16}
C {devices/lab_pin.sym} 3300 780 0 1 {name=l187 lab=r_ref_15}
C {devices/lab_pin.sym} 3280 750 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 900 0 0 {name=R_ref17 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3300 870 0 1 {name=l189 lab=r_ref_17}
C {devices/lab_pin.sym} 3300 930 0 1 {name=l190 lab=r_ref_16}
C {devices/lab_pin.sym} 3280 900 0 0 {name=l191 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 1050 0 0 {name=R_ref18 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3300 1020 0 1 {name=l192 lab=r_ref_18}
C {devices/lab_pin.sym} 3300 1080 0 1 {name=l193 lab=r_ref_17}
C {devices/lab_pin.sym} 3280 1050 0 0 {name=l194 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 1200 0 0 {name=R_ref19 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3300 1170 0 1 {name=l195 lab=r_ref_19}
C {devices/lab_pin.sym} 3300 1230 0 1 {name=l196 lab=r_ref_18}
C {devices/lab_pin.sym} 3280 1200 0 0 {name=l197 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 1350 0 0 {name=R_ref20 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3300 1320 0 1 {name=l198 lab=gb_ref}
C {devices/lab_pin.sym} 3300 1380 0 1 {name=l199 lab=r_ref_19}
C {devices/lab_pin.sym} 3280 1350 0 0 {name=l200 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3700 0 0 0 {name=RD1 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3700 -30 0 1 {name=l201 lab=vss}
C {devices/lab_pin.sym} 3700 30 0 1 {name=l202 lab=vss}
C {devices/lab_pin.sym} 3680 0 0 0 {name=l203 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3700 150 0 0 {name=RD2 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3700 120 0 1 {name=l204 lab=vss}
C {devices/lab_pin.sym} 3700 180 0 1 {name=l205 lab=vss}
C {devices/lab_pin.sym} 3680 150 0 0 {name=l206 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3700 300 0 0 {name=RD3 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3700 270 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 3700 330 0 1 {name=l208 lab=vss}
C {devices/lab_pin.sym} 3680 300 0 0 {name=l209 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3700 450 0 0 {name=RD4 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3700 420 0 1 {name=l210 lab=vss}
C {devices/lab_pin.sym} 3700 480 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 3680 450 0 0 {name=l212 lab=vss}
