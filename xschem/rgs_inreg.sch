v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 480 0 0 0 {name=Mmpp0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 460 0 0 0 {name=l10 lab=PIN}
C {devices/lab_pin.sym} 500 30 0 0 {name=l11 lab=mp_p}
C {devices/lab_pin.sym} 500 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 0 0 0 {name=Mmpp1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l13 lab=mp_p}
C {devices/lab_pin.sym} 700 0 0 0 {name=l14 lab=TMSEL}
C {devices/lab_pin.sym} 740 30 0 0 {name=l15 lab=dx}
C {devices/lab_pin.sym} 740 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=Mmpn1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l17 lab=dx}
C {devices/lab_pin.sym} 940 0 0 0 {name=l18 lab=TMSEL_B}
C {devices/lab_pin.sym} 980 30 0 0 {name=l19 lab=mp_n}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mmpn0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l21 lab=mp_n}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 lab=PIN}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1440 0 0 0 {name=Mmtp0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l26 lab=TIN}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l27 lab=mt_p}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1680 0 0 0 {name=Mmtp1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l29 lab=mt_p}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l30 lab=TMSEL_B}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l31 lab=dx}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=Mmtn1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l33 lab=dx}
C {devices/lab_pin.sym} -20 240 0 0 {name=l34 lab=TMSEL}
C {devices/lab_pin.sym} 20 270 0 0 {name=l35 lab=mt_n}
C {devices/lab_pin.sym} 20 240 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 240 0 0 {name=Mmtn0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 210 0 0 {name=l37 lab=mt_n}
C {devices/lab_pin.sym} 220 240 0 0 {name=l38 lab=TIN}
C {devices/lab_pin.sym} 260 270 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 260 240 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 480 240 0 0 {name=Mdinp L=0.3 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 500 210 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 460 240 0 0 {name=l42 lab=dx}
C {devices/lab_pin.sym} 500 270 0 0 {name=l43 lab=dy}
C {devices/lab_pin.sym} 500 240 0 0 {name=l44 lab=VDD}
T {hold delay} 520 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 240 0 0 {name=Mdinn L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 210 0 0 {name=l45 lab=dy}
C {devices/lab_pin.sym} 700 240 0 0 {name=l46 lab=dx}
C {devices/lab_pin.sym} 740 270 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 740 240 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=Mmtgn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l65 lab=m1}
C {devices/lab_pin.sym} -20 480 0 0 {name=l66 lab=CLKB}
C {devices/lab_pin.sym} 20 510 0 0 {name=l67 lab=dy}
C {devices/lab_pin.sym} 20 480 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 240 480 0 0 {name=Mmtgp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 260 450 0 0 {name=l69 lab=dy}
C {devices/lab_pin.sym} 220 480 0 0 {name=l70 lab=CLKD}
C {devices/lab_pin.sym} 260 510 0 0 {name=l71 lab=m1}
C {devices/lab_pin.sym} 260 480 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 480 480 0 0 {name=Mmfwp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 500 450 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 460 480 0 0 {name=l74 lab=m1}
C {devices/lab_pin.sym} 500 510 0 0 {name=l75 lab=m2}
C {devices/lab_pin.sym} 500 480 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 480 0 0 {name=Mmfwn L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 450 0 0 {name=l77 lab=m2}
C {devices/lab_pin.sym} 700 480 0 0 {name=l78 lab=m1}
C {devices/lab_pin.sym} 740 510 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 740 480 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 960 480 0 0 {name=Mmfbp0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 980 450 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 940 480 0 0 {name=l82 lab=m2}
C {devices/lab_pin.sym} 980 510 0 0 {name=l83 lab=mfb_p}
C {devices/lab_pin.sym} 980 480 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 480 0 0 {name=Mmfbp1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l85 lab=mfb_p}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l86 lab=CLKB}
C {devices/lab_pin.sym} 1220 510 0 0 {name=l87 lab=m1}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1440 480 0 0 {name=Mmfbn1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 450 0 0 {name=l89 lab=m1}
C {devices/lab_pin.sym} 1420 480 0 0 {name=l90 lab=CLKD}
C {devices/lab_pin.sym} 1460 510 0 0 {name=l91 lab=mfb_n}
C {devices/lab_pin.sym} 1460 480 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 480 0 0 {name=Mmfbn0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 450 0 0 {name=l93 lab=mfb_n}
C {devices/lab_pin.sym} 1660 480 0 0 {name=l94 lab=m2}
C {devices/lab_pin.sym} 1700 510 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1700 480 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=Mstgn L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 0 {name=l97 lab=s1}
C {devices/lab_pin.sym} -20 720 0 0 {name=l98 lab=CLK}
C {devices/lab_pin.sym} 20 750 0 0 {name=l99 lab=m2}
C {devices/lab_pin.sym} 20 720 0 0 {name=l100 lab=VSS}
T {CLK, CLKB and CLKD come from the timing block in that order} 40 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 240 720 0 0 {name=Mstgp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 260 690 0 0 {name=l101 lab=m2}
C {devices/lab_pin.sym} 220 720 0 0 {name=l102 lab=CLKB}
C {devices/lab_pin.sym} 260 750 0 0 {name=l103 lab=s1}
C {devices/lab_pin.sym} 260 720 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 480 720 0 0 {name=Moutp L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 500 690 0 0 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 460 720 0 0 {name=l106 lab=s1}
C {devices/lab_pin.sym} 500 750 0 0 {name=l107 lab=Q}
C {devices/lab_pin.sym} 500 720 0 0 {name=l108 lab=VDD}
T {15 fF load} 520 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 720 0 0 {name=Moutn L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 690 0 0 {name=l109 lab=Q}
C {devices/lab_pin.sym} 700 720 0 0 {name=l110 lab=s1}
C {devices/lab_pin.sym} 740 750 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 740 720 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 960 720 0 0 {name=Msfbp0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 980 690 0 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 940 720 0 0 {name=l114 lab=Q}
C {devices/lab_pin.sym} 980 750 0 0 {name=l115 lab=sfb_p}
C {devices/lab_pin.sym} 980 720 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 720 0 0 {name=Msfbp1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 690 0 0 {name=l117 lab=sfb_p}
C {devices/lab_pin.sym} 1180 720 0 0 {name=l118 lab=CLK}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l119 lab=s1}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1440 720 0 0 {name=Msfbn1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 690 0 0 {name=l121 lab=s1}
C {devices/lab_pin.sym} 1420 720 0 0 {name=l122 lab=CLKB}
C {devices/lab_pin.sym} 1460 750 0 0 {name=l123 lab=sfb_n}
C {devices/lab_pin.sym} 1460 720 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 720 0 0 {name=Msfbn0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 690 0 0 {name=l125 lab=sfb_n}
C {devices/lab_pin.sym} 1660 720 0 0 {name=l126 lab=Q}
C {devices/lab_pin.sym} 1700 750 0 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 1700 720 0 0 {name=l128 lab=VSS}
C {devices/ipin.sym} 0 1160 0 0 {name=p1 lab=PIN}
C {devices/ipin.sym} 160 1160 0 0 {name=p2 lab=TIN}
C {devices/ipin.sym} 320 1160 0 0 {name=p3 lab=TMSEL}
C {devices/ipin.sym} 320 1240 0 0 {name=p8 lab=TMSEL_B}
C {devices/ipin.sym} 480 1160 0 0 {name=p4 lab=CLK}
C {devices/ipin.sym} 480 1240 0 0 {name=p9 lab=CLKB}
C {devices/ipin.sym} 480 1320 0 0 {name=p10 lab=CLKD}
C {devices/opin.sym} 640 1160 0 0 {name=p5 lab=Q}
C {devices/iopin.sym} 800 1160 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 960 1160 0 0 {name=p7 lab=VSS}
