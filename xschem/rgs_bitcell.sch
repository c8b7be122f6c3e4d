v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MPGQ L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long access, 16 mV sigma and less row current into VG} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=MPGQB L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MPDQ L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {wide pull-down, 20 mV sigma} 520 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MPDQB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 240 0 0 {name=MPUQ L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 240 240 0 0 {name=MPUQB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=BL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=WL}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=Q}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 lab=BLB}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=WL}
C {devices/lab_pin.sym} 260 30 0 0 {name=l7 lab=QB}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l9 lab=Q}
C {devices/lab_pin.sym} 460 0 0 0 {name=l10 lab=QB}
C {devices/lab_pin.sym} 500 30 0 0 {name=l11 lab=VG}
C {devices/lab_pin.sym} 500 0 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l13 lab=QB}
C {devices/lab_pin.sym} 700 0 0 0 {name=l14 lab=Q}
C {devices/lab_pin.sym} 740 30 0 0 {name=l15 lab=VG}
C {devices/lab_pin.sym} 740 0 0 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 20 210 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 20 270 0 0 {name=l18 lab=Q}
C {devices/lab_pin.sym} -20 240 0 0 {name=l19 lab=QB}
C {devices/lab_pin.sym} 20 240 0 0 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 260 210 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 260 270 0 0 {name=l22 lab=QB}
C {devices/lab_pin.sym} 220 240 0 0 {name=l23 lab=Q}
C {devices/lab_pin.sym} 260 240 0 0 {name=l24 lab=VDD}
C {devices/iopin.sym} -400 -160 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -400 -120 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -400 -80 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} -400 -40 0 0 {name=p4 lab=VG}
C {devices/iopin.sym} -400 0 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p6 lab=VSS}
