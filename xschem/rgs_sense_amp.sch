v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=BL}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=XL}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 30 0 0 {name=l4 lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=BLB}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l6 lab=XR}
C {devices/lab_pin.sym} 220 0 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 30 0 0 {name=l8 lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M3 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l9 lab=RST_B}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l10 lab=SET_B}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l12 lab=XL}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M4 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l13 lab=SET_B}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l14 lab=RST_B}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l16 lab=XR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -400 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l17 lab=RST_B}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l20 lab=SET_B}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -400 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l21 lab=SET_B}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l24 lab=RST_B}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -400 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l25 lab=SE}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l28 lab=SET_B}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -400 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l29 lab=SE}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l32 lab=RST_B}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -200 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l33 lab=SE}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l36 lab=XL}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -200 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l37 lab=SE}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l40 lab=XR}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 200 0 0 {name=l41 lab=SE}
C {devices/lab_pin.sym} 120 170 0 0 {name=l42 lab=TAIL}
C {devices/lab_pin.sym} 120 200 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 120 230 0 0 {name=l44 lab=VSS}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=BL}
C {devices/ipin.sym} -300 -270 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -300 -240 0 0 {name=p3 lab=SE}
C {devices/opin.sym} -300 -210 0 0 {name=p4 lab=SET_B}
C {devices/opin.sym} -300 -180 0 0 {name=p5 lab=RST_B}
C {devices/iopin.sym} -300 -150 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -300 -120 0 0 {name=p7 lab=VSS}
T {input pair, long for matching, narrow to keep bitline and tail charge down} 240 40 0 0 0.2 0.2 {}
T {latch offset refers 1:1 to the input} 240 -160 0 0 0.2 0.2 {}
T {small tail keeps the pair at low overdrive} 140 240 0 0 0.2 0.2 {}
