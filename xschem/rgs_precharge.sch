v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=M1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=PRE_B}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 0 {name=l4 lab=BL}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 0 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=PRE_B}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 220 0 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 220 30 0 0 {name=l8 lab=BLB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=PRE_B}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l10 lab=BL}
C {devices/lab_pin.sym} 420 0 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 420 30 0 0 {name=l12 lab=BLB}
C {devices/iopin.sym} -200 -150 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -200 -120 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -200 -90 0 0 {name=p3 lab=PRE_B}
C {devices/iopin.sym} -200 -60 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -200 -30 0 0 {name=p5 lab=VSS}
T {full swing back from 0 V well within the cycle at ss, 30 fF} 40 40 0 0 0.2 0.2 {}
T {equalizer} 440 40 0 0 0.2 0.2 {}
