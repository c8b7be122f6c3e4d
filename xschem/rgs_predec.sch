v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=Ma0p L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=A0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=a0b}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=Ma0n L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 lab=a0b}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=A0}
C {devices/lab_pin.sym} 260 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 480 0 0 0 {name=Ma1p L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 460 0 0 0 {name=l10 lab=A1}
C {devices/lab_pin.sym} 500 30 0 0 {name=l11 lab=a1b}
C {devices/lab_pin.sym} 500 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=Ma1n L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l13 lab=a1b}
C {devices/lab_pin.sym} 700 0 0 0 {name=l14 lab=A1}
C {devices/lab_pin.sym} 740 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 740 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 960 0 0 0 {name=Md0p0 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 940 0 0 0 {name=l18 lab=a0b}
C {devices/lab_pin.sym} 980 30 0 0 {name=l19 lab=p0b}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 0 0 0 {name=Md0p1 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 lab=a1b}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l23 lab=p0b}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=Md0n0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l25 lab=p0b}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l26 lab=a0b}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l27 lab=d0_0}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=Md0n1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l29 lab=d0_0}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l30 lab=a1b}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 240 0 0 {name=Mo0p L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} -20 240 0 0 {name=l34 lab=p0b}
C {devices/lab_pin.sym} 20 270 0 0 {name=l35 lab=P0}
C {devices/lab_pin.sym} 20 240 0 0 {name=l36 lab=VDD}
T {30 fF line} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 240 0 0 {name=Mo0n L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 210 0 0 {name=l37 lab=P0}
C {devices/lab_pin.sym} 220 240 0 0 {name=l38 lab=p0b}
C {devices/lab_pin.sym} 260 270 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 260 240 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 480 240 0 0 {name=Md1p0 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 500 210 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 460 240 0 0 {name=l42 lab=A0}
C {devices/lab_pin.sym} 500 270 0 0 {name=l43 lab=p1b}
C {devices/lab_pin.sym} 500 240 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 240 0 0 {name=Md1p1 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 740 210 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 700 240 0 0 {name=l46 lab=a1b}
C {devices/lab_pin.sym} 740 270 0 0 {name=l47 lab=p1b}
C {devices/lab_pin.sym} 740 240 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 240 0 0 {name=Md1n0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 210 0 0 {name=l49 lab=p1b}
C {devices/lab_pin.sym} 940 240 0 0 {name=l50 lab=A0}
C {devices/lab_pin.sym} 980 270 0 0 {name=l51 lab=d1_0}
C {devices/lab_pin.sym} 980 240 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 240 0 0 {name=Md1n1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 210 0 0 {name=l53 lab=d1_0}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l54 lab=a1b}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1220 240 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1440 240 0 0 {name=Mo1p L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 210 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1420 240 0 0 {name=l58 lab=p1b}
C {devices/lab_pin.sym} 1460 270 0 0 {name=l59 lab=P1}
C {devices/lab_pin.sym} 1460 240 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 240 0 0 {name=Mo1n L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 210 0 0 {name=l61 lab=P1}
C {devices/lab_pin.sym} 1660 240 0 0 {name=l62 lab=p1b}
C {devices/lab_pin.sym} 1700 270 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1700 240 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 480 0 0 {name=Md2p0 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} -20 480 0 0 {name=l66 lab=a0b}
C {devices/lab_pin.sym} 20 510 0 0 {name=l67 lab=p2b}
C {devices/lab_pin.sym} 20 480 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 240 480 0 0 {name=Md2p1 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 260 450 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 220 480 0 0 {name=l70 lab=A1}
C {devices/lab_pin.sym} 260 510 0 0 {name=l71 lab=p2b}
C {devices/lab_pin.sym} 260 480 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 480 0 0 {name=Md2n0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 450 0 0 {name=l73 lab=p2b}
C {devices/lab_pin.sym} 460 480 0 0 {name=l74 lab=a0b}
C {devices/lab_pin.sym} 500 510 0 0 {name=l75 lab=d2_0}
C {devices/lab_pin.sym} 500 480 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 480 0 0 {name=Md2n1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 450 0 0 {name=l77 lab=d2_0}
C {devices/lab_pin.sym} 700 480 0 0 {name=l78 lab=A1}
C {devices/lab_pin.sym} 740 510 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 740 480 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 960 480 0 0 {name=Mo2p L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 980 450 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 940 480 0 0 {name=l82 lab=p2b}
C {devices/lab_pin.sym} 980 510 0 0 {name=l83 lab=P2}
C {devices/lab_pin.sym} 980 480 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=Mo2n L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l85 lab=P2}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l86 lab=p2b}
C {devices/lab_pin.sym} 1220 510 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1440 480 0 0 {name=Md3p0 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 450 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 1420 480 0 0 {name=l90 lab=A0}
C {devices/lab_pin.sym} 1460 510 0 0 {name=l91 lab=p3b}
C {devices/lab_pin.sym} 1460 480 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1680 480 0 0 {name=Md3p1 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 450 0 0 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 1660 480 0 0 {name=l94 lab=A1}
C {devices/lab_pin.sym} 1700 510 0 0 {name=l95 lab=p3b}
C {devices/lab_pin.sym} 1700 480 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=Md3n0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 0 {name=l97 lab=p3b}
C {devices/lab_pin.sym} -20 720 0 0 {name=l98 lab=A0}
C {devices/lab_pin.sym} 20 750 0 0 {name=l99 lab=d3_0}
C {devices/lab_pin.sym} 20 720 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 720 0 0 {name=Md3n1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 690 0 0 {name=l101 lab=d3_0}
C {devices/lab_pin.sym} 220 720 0 0 {name=l102 lab=A1}
C {devices/lab_pin.sym} 260 750 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 260 720 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 480 720 0 0 {name=Mo3p L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 500 690 0 0 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 460 720 0 0 {name=l106 lab=p3b}
C {devices/lab_pin.sym} 500 750 0 0 {name=l107 lab=P3}
C {devices/lab_pin.sym} 500 720 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 720 0 0 {name=Mo3n L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 690 0 0 {name=l109 lab=P3}
C {devices/lab_pin.sym} 700 720 0 0 {name=l110 lab=p3b}
C {devices/lab_pin.sym} 740 750 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 740 720 0 0 {name=l112 lab=VSS}
C {devices/ipin.sym} 0 1160 0 0 {name=p1 lab=A0}
C {devices/ipin.sym} 160 1160 0 0 {name=p2 lab=A1}
C {devices/opin.sym} 320 1160 0 0 {name=p3 lab=P0}
C {devices/opin.sym} 480 1160 0 0 {name=p4 lab=P1}
C {devices/opin.sym} 640 1160 0 0 {name=p5 lab=P2}
C {devices/opin.sym} 800 1160 0 0 {name=p6 lab=P3}
C {devices/iopin.sym} 960 1160 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} 1120 1160 0 0 {name=p8 lab=VSS}
