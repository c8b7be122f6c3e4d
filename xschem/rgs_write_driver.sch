v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -150 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l1 lab=D}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l4 lab=DB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l5 lab=D}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l6 lab=DB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 30 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=M3 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l9 lab=WEN}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l10 lab=BL}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 220 -120 0 0 {name=l12 lab=NL}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M4 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l13 lab=DB}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l14 lab=NL}
C {devices/lab_pin.sym} 220 0 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 220 30 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=M5 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l17 lab=WEN}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l18 lab=BLB}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l20 lab=NR}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M6 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l21 lab=D}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l22 lab=NR}
C {devices/lab_pin.sym} 420 0 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 30 0 0 {name=l24 lab=VSS}
C {devices/iopin.sym} -250 -300 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -250 -270 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -250 -240 0 0 {name=p3 lab=D}
C {devices/ipin.sym} -250 -210 0 0 {name=p4 lab=WEN}
C {devices/iopin.sym} -250 -180 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -250 -150 0 0 {name=p6 lab=VSS}
T {d low pulls bl, d high pulls blb} 200 60 0 0 0.2 0.2 {}
T {1/0.15 stacks, narrowed to what the write time at sf allows, to cut the charge on WEN} 200 80 0 0 0.2 0.2 {}
