v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=Mmpp0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=mp_p}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PIN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 240 0 0 0 {name=Mmpp1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 lab=dx}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=TMSEL}
C {devices/lab_pin.sym} 260 30 0 0 {name=l7 lab=mp_p}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=Mmpn1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l9 lab=dx}
C {devices/lab_pin.sym} 460 0 0 0 {name=l10 lab=TMSEL_B}
C {devices/lab_pin.sym} 500 30 0 0 {name=l11 lab=mp_n}
C {devices/lab_pin.sym} 500 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=Mmpn0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l13 lab=mp_n}
C {devices/lab_pin.sym} 700 0 0 0 {name=l14 lab=PIN}
C {devices/lab_pin.sym} 740 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 740 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 960 0 0 0 {name=Mmtp0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l17 lab=mt_p}
C {devices/lab_pin.sym} 940 0 0 0 {name=l18 lab=TIN}
C {devices/lab_pin.sym} 980 30 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 0 0 0 {name=Mmtp1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l21 lab=dx}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 lab=TMSEL_B}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l23 lab=mt_p}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=Mmtn1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l25 lab=dx}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l26 lab=TMSEL}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l27 lab=mt_n}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=Mmtn0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l29 lab=mt_n}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l30 lab=TIN}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 240 0 0 {name=Mdinp L=0.3 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l33 lab=dy}
C {devices/lab_pin.sym} -20 240 0 0 {name=l34 lab=dx}
C {devices/lab_pin.sym} 20 270 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 240 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 240 0 0 {name=Mdinn L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 210 0 0 {name=l37 lab=dy}
C {devices/lab_pin.sym} 220 240 0 0 {name=l38 lab=dx}
C {devices/lab_pin.sym} 260 270 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 260 240 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 240 0 0 {name=Mmtgn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 210 0 0 {name=l41 lab=m1}
C {devices/lab_pin.sym} 460 240 0 0 {name=l42 lab=CLKB}
C {devices/lab_pin.sym} 500 270 0 0 {name=l43 lab=dy}
C {devices/lab_pin.sym} 500 240 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 240 0 0 {name=Mmtgp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 740 210 0 0 {name=l45 lab=m1}
C {devices/lab_pin.sym} 700 240 0 0 {name=l46 lab=CLK}
C {devices/lab_pin.sym} 740 270 0 0 {name=l47 lab=dy}
C {devices/lab_pin.sym} 740 240 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 960 240 0 0 {name=Mmfwp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 980 210 0 0 {name=l49 lab=m2}
C {devices/lab_pin.sym} 940 240 0 0 {name=l50 lab=m1}
C {devices/lab_pin.sym} 980 270 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 980 240 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 240 0 0 {name=Mmfwn L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 210 0 0 {name=l53 lab=m2}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l54 lab=m1}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1220 240 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1440 240 0 0 {name=Mmkp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 210 0 0 {name=l57 lab=m1}
C {devices/lab_pin.sym} 1420 240 0 0 {name=l58 lab=m2}
C {devices/lab_pin.sym} 1460 270 0 0 {name=l59 lab=mk_p}
C {devices/lab_pin.sym} 1460 240 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1680 240 0 0 {name=Mmkq L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 210 0 0 {name=l61 lab=mk_p}
C {devices/lab_pin.sym} 1660 240 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 1700 270 0 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 1700 240 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=Mmkn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l65 lab=m1}
C {devices/lab_pin.sym} -20 480 0 0 {name=l66 lab=m2}
C {devices/lab_pin.sym} 20 510 0 0 {name=l67 lab=mk_n}
C {devices/lab_pin.sym} 20 480 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 480 0 0 {name=Mmkr L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 450 0 0 {name=l69 lab=mk_n}
C {devices/lab_pin.sym} 220 480 0 0 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 260 510 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 260 480 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 480 480 0 0 {name=Mmop L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 500 450 0 0 {name=l73 lab=M}
C {devices/lab_pin.sym} 460 480 0 0 {name=l74 lab=m2}
C {devices/lab_pin.sym} 500 510 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 500 480 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 480 0 0 {name=Mmon L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 450 0 0 {name=l77 lab=M}
C {devices/lab_pin.sym} 700 480 0 0 {name=l78 lab=m2}
C {devices/lab_pin.sym} 740 510 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 740 480 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 480 0 0 {name=Mstgn L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 450 0 0 {name=l81 lab=s1}
C {devices/lab_pin.sym} 940 480 0 0 {name=l82 lab=CLK}
C {devices/lab_pin.sym} 980 510 0 0 {name=l83 lab=m2}
C {devices/lab_pin.sym} 980 480 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 480 0 0 {name=Mstgp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l85 lab=s1}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l86 lab=CLKB}
C {devices/lab_pin.sym} 1220 510 0 0 {name=l87 lab=m2}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1440 480 0 0 {name=Moutp L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 450 0 0 {name=l89 lab=Q}
C {devices/lab_pin.sym} 1420 480 0 0 {name=l90 lab=s1}
C {devices/lab_pin.sym} 1460 510 0 0 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1460 480 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 480 0 0 {name=Moutn L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 450 0 0 {name=l93 lab=Q}
C {devices/lab_pin.sym} 1660 480 0 0 {name=l94 lab=s1}
C {devices/lab_pin.sym} 1700 510 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1700 480 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 720 0 0 {name=Mskp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 0 {name=l97 lab=s1}
C {devices/lab_pin.sym} -20 720 0 0 {name=l98 lab=Q}
C {devices/lab_pin.sym} 20 750 0 0 {name=l99 lab=sk_p}
C {devices/lab_pin.sym} 20 720 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 240 720 0 0 {name=Mskq L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 260 690 0 0 {name=l101 lab=sk_p}
C {devices/lab_pin.sym} 220 720 0 0 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 260 750 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 260 720 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 720 0 0 {name=Mskn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 690 0 0 {name=l105 lab=s1}
C {devices/lab_pin.sym} 460 720 0 0 {name=l106 lab=Q}
C {devices/lab_pin.sym} 500 750 0 0 {name=l107 lab=sk_n}
C {devices/lab_pin.sym} 500 720 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 720 0 0 {name=Mskr L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 690 0 0 {name=l109 lab=sk_n}
C {devices/lab_pin.sym} 700 720 0 0 {name=l110 lab=VDD}
C {devices/lab_pin.sym} 740 750 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 740 720 0 0 {name=l112 lab=VSS}
T {hold delay} 40 180 0 0 0.2 0.2 {}
T {CLKB is CLK inverted} 520 180 0 0 0.2 0.2 {}
T {weak keepers, overdriven through the transmission gates} 1480 180 0 0 0.2 0.2 {}
T {long devices on the rails set the keepers' strength, short gates keep m2 and Q light} 1720 180 0 0 0.2 0.2 {}
T {nfet side 4 um long, so the hvt pfets write a 1 at ss and fs, -40 C} 280 420 0 0 0.2 0.2 {}
T {master copy for the data-clock gate} 520 420 0 0 0.2 0.2 {}
T {15 fF load} 1480 420 0 0 0.2 0.2 {}
C {devices/ipin.sym} 0 1160 0 0 {name=p1 lab=PIN}
C {devices/ipin.sym} 160 1160 0 0 {name=p2 lab=TIN}
C {devices/ipin.sym} 320 1160 0 0 {name=p3 lab=TMSEL}
C {devices/ipin.sym} 480 1160 0 0 {name=p4 lab=TMSEL_B}
C {devices/ipin.sym} 640 1160 0 0 {name=p5 lab=CLK}
C {devices/ipin.sym} 800 1160 0 0 {name=p6 lab=CLKB}
C {devices/opin.sym} 960 1160 0 0 {name=p7 lab=Q}
C {devices/opin.sym} 1120 1160 0 0 {name=p8 lab=M}
C {devices/iopin.sym} 1280 1160 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} 1440 1160 0 0 {name=p10 lab=VSS}
