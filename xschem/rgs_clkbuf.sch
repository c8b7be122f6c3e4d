v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=Mclkbp L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=GCLKB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=GCLK}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=Mclkbn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 lab=GCLKB}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=GCLK}
C {devices/lab_pin.sym} 260 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 480 0 0 0 {name=Mdckp0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l9 lab=DCLKB}
C {devices/lab_pin.sym} 460 0 0 0 {name=l10 lab=GCLK}
C {devices/lab_pin.sym} 500 30 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 500 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 0 0 0 {name=Mdckp1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l13 lab=DCLKB}
C {devices/lab_pin.sym} 700 0 0 0 {name=l14 lab=WE_M}
C {devices/lab_pin.sym} 740 30 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 740 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=Mdckn0 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l17 lab=DCLKB}
C {devices/lab_pin.sym} 940 0 0 0 {name=l18 lab=GCLK}
C {devices/lab_pin.sym} 980 30 0 0 {name=l19 lab=dck_0}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mdckn1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l21 lab=dck_0}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 lab=WE_M}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1440 0 0 0 {name=Mdclkp L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l25 lab=DCLK}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l26 lab=DCLKB}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=Mdclkn L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l29 lab=DCLK}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l30 lab=DCLKB}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 240 0 0 {name=Mtmlbp L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l33 lab=TML_B}
C {devices/lab_pin.sym} -20 240 0 0 {name=l34 lab=TML}
C {devices/lab_pin.sym} 20 270 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 240 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 240 0 0 {name=Mtmlbn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 210 0 0 {name=l37 lab=TML_B}
C {devices/lab_pin.sym} 220 240 0 0 {name=l38 lab=TML}
C {devices/lab_pin.sym} 260 270 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 260 240 0 0 {name=l40 lab=VSS}
T {address and WE registers} 40 -60 0 0 0.2 0.2 {}
T {WE_M is the WE register's master, stable while GCLK is high} 520 -60 0 0 0.2 0.2 {}
T {16 data registers, DCLK low through a read} 1480 -60 0 0 0.2 0.2 {}
T {test-input select, static in use} 40 180 0 0 0.2 0.2 {}
C {devices/ipin.sym} 0 680 0 0 {name=p1 lab=GCLK}
C {devices/ipin.sym} 160 680 0 0 {name=p2 lab=TML}
C {devices/ipin.sym} 320 680 0 0 {name=p3 lab=WE_M}
C {devices/opin.sym} 480 680 0 0 {name=p4 lab=GCLKB}
C {devices/opin.sym} 640 680 0 0 {name=p5 lab=DCLK}
C {devices/opin.sym} 800 680 0 0 {name=p6 lab=DCLKB}
C {devices/opin.sym} 960 680 0 0 {name=p7 lab=TML_B}
C {devices/iopin.sym} 1120 680 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} 1280 680 0 0 {name=p9 lab=VSS}
