v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -400 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l1 lab=DLAT}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l4 lab=DLAT_B}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l5 lab=DLAT}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l6 lab=DLAT_B}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -400 0 0 {name=M3 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l9 lab=DLAT_B}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l12 lab=SET_N}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -200 0 0 {name=M4 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l13 lab=SET_B}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l14 lab=SET_N}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l16 lab=QS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -400 0 0 {name=M5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l17 lab=QR}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l20 lab=QS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l21 lab=QR}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l22 lab=QS}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l24 lab=SET_M}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M7 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l25 lab=SET_B}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l26 lab=SET_M}
C {devices/lab_pin.sym} 220 0 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 220 30 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l29 lab=DLAT_B}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l30 lab=SET_M}
C {devices/lab_pin.sym} 420 0 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 420 30 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -400 0 0 {name=M9 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l33 lab=DLAT_B}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l36 lab=RESET_N}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -200 0 0 {name=M10 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l37 lab=RST_B}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l38 lab=RESET_N}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l40 lab=QR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -400 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l41 lab=QS}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l44 lab=QR}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l45 lab=QS}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l46 lab=QR}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l48 lab=RESET_M}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M13 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l49 lab=RST_B}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l50 lab=RESET_M}
C {devices/lab_pin.sym} 620 0 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 620 30 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l53 lab=DLAT_B}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l54 lab=RESET_M}
C {devices/lab_pin.sym} 820 0 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 820 30 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -400 0 0 {name=M15 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l57 lab=QR}
C {devices/lab_pin.sym} 1020 -430 0 0 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1020 -370 0 0 {name=l60 lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=M16 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l61 lab=QR}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l62 lab=Q}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l64 lab=VSS}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=SET_B}
C {devices/ipin.sym} -300 -270 0 0 {name=p2 lab=RST_B}
C {devices/ipin.sym} -300 -240 0 0 {name=p3 lab=DLAT}
C {devices/opin.sym} -300 -210 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} -300 -180 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -300 -150 0 0 {name=p6 lab=VSS}
T {q driver, buf_2 input and 40 fF} 1040 -360 0 0 0.2 0.2 {}
