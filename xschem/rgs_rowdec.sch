v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=Mselp0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=WLEN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=wlb}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {WLEN pull-up sets the wordline fall} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 240 0 0 0 {name=Mselp1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=PA}
C {devices/lab_pin.sym} 260 30 0 0 {name=l7 lab=wlb}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 480 0 0 0 {name=Mselp2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 460 0 0 0 {name=l10 lab=PB}
C {devices/lab_pin.sym} 500 30 0 0 {name=l11 lab=wlb}
C {devices/lab_pin.sym} 500 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=Mseln0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l13 lab=wlb}
C {devices/lab_pin.sym} 700 0 0 0 {name=l14 lab=WLEN}
C {devices/lab_pin.sym} 740 30 0 0 {name=l15 lab=sel_0}
C {devices/lab_pin.sym} 740 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=Mseln1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l17 lab=sel_0}
C {devices/lab_pin.sym} 940 0 0 0 {name=l18 lab=PA}
C {devices/lab_pin.sym} 980 30 0 0 {name=l19 lab=sel_1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mseln2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l21 lab=sel_1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 lab=PB}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1440 0 0 0 {name=Mdrvp L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l26 lab=wlb}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l27 lab=WL}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l28 lab=VDD}
T {wl driver, 45 fF} 1480 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=Mdrvn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l29 lab=WL}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l30 lab=wlb}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l32 lab=VSS}
C {devices/ipin.sym} 0 440 0 0 {name=p1 lab=PA}
C {devices/ipin.sym} 160 440 0 0 {name=p2 lab=PB}
C {devices/ipin.sym} 320 440 0 0 {name=p3 lab=WLEN}
C {devices/opin.sym} 480 440 0 0 {name=p4 lab=WL}
C {devices/iopin.sym} 640 440 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 800 440 0 0 {name=p6 lab=VSS}
