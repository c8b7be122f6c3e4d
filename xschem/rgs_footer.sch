v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MFOOT L=0.15 W=44 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sized for 30 mV of VG at column 15 with the row reading} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=MCLAMP L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long so that the row's leakage lifts VG near 0.4 V in sleep} 280 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MNROWB L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MNROWA L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 240 0 0 {name=MPROWB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 240 240 0 0 {name=MPROWA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 240 0 0 {name=MNROW L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 240 0 0 {name=MPROW L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MNSELW L=0.15 W=0.85 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 480 0 0 {name=MNSELR L=0.15 W=0.85 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 480 480 0 0 {name=MPSELW L=0.15 W=0.85 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 480 0 0 {name=MPSELR L=0.15 W=0.85 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MNSLP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 240 720 0 0 {name=MPSLP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 720 0 0 {name=MNGATES L=0.15 W=2.4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 720 0 0 {name=MNGATEP L=0.15 W=2.4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 960 0 0 {name=MPGATES L=0.15 W=2.2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 240 960 0 0 {name=MPGATEP L=0.15 W=2.2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 960 0 0 {name=MNDRV L=0.15 W=5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 960 0 0 {name=MPDRV L=0.15 W=10 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {footer gate 56 fF} 760 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VG}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=GATE}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 lab=VG}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=VG}
C {devices/lab_pin.sym} 260 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l9 lab=ROWB}
C {devices/lab_pin.sym} 460 0 0 0 {name=l10 lab=PB}
C {devices/lab_pin.sym} 500 30 0 0 {name=l11 lab=S1}
C {devices/lab_pin.sym} 500 0 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l13 lab=S1}
C {devices/lab_pin.sym} 700 0 0 0 {name=l14 lab=PA}
C {devices/lab_pin.sym} 740 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 740 0 0 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 20 210 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 20 270 0 0 {name=l18 lab=ROWB}
C {devices/lab_pin.sym} -20 240 0 0 {name=l19 lab=PB}
C {devices/lab_pin.sym} 20 240 0 0 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 260 210 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 260 270 0 0 {name=l22 lab=ROWB}
C {devices/lab_pin.sym} 220 240 0 0 {name=l23 lab=PA}
C {devices/lab_pin.sym} 260 240 0 0 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 500 210 0 0 {name=l25 lab=ROW}
C {devices/lab_pin.sym} 460 240 0 0 {name=l26 lab=ROWB}
C {devices/lab_pin.sym} 500 270 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 500 240 0 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 740 210 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 740 270 0 0 {name=l30 lab=ROW}
C {devices/lab_pin.sym} 700 240 0 0 {name=l31 lab=ROWB}
C {devices/lab_pin.sym} 740 240 0 0 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 20 450 0 0 {name=l33 lab=SELB}
C {devices/lab_pin.sym} -20 480 0 0 {name=l34 lab=WFOOT}
C {devices/lab_pin.sym} 20 510 0 0 {name=l35 lab=S2}
C {devices/lab_pin.sym} 20 480 0 0 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 260 450 0 0 {name=l37 lab=S2}
C {devices/lab_pin.sym} 220 480 0 0 {name=l38 lab=ROW}
C {devices/lab_pin.sym} 260 510 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 260 480 0 0 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 500 450 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 500 510 0 0 {name=l42 lab=SELB}
C {devices/lab_pin.sym} 460 480 0 0 {name=l43 lab=WFOOT}
C {devices/lab_pin.sym} 500 480 0 0 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 740 450 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 740 510 0 0 {name=l46 lab=SELB}
C {devices/lab_pin.sym} 700 480 0 0 {name=l47 lab=ROW}
C {devices/lab_pin.sym} 740 480 0 0 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 20 690 0 0 {name=l49 lab=SLPB}
C {devices/lab_pin.sym} -20 720 0 0 {name=l50 lab=SLP}
C {devices/lab_pin.sym} 20 750 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 20 720 0 0 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 260 690 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 260 750 0 0 {name=l54 lab=SLPB}
C {devices/lab_pin.sym} 220 720 0 0 {name=l55 lab=SLP}
C {devices/lab_pin.sym} 260 720 0 0 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 500 690 0 0 {name=l57 lab=GATEB}
C {devices/lab_pin.sym} 460 720 0 0 {name=l58 lab=SELB}
C {devices/lab_pin.sym} 500 750 0 0 {name=l59 lab=S3}
C {devices/lab_pin.sym} 500 720 0 0 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 740 690 0 0 {name=l61 lab=S3}
C {devices/lab_pin.sym} 700 720 0 0 {name=l62 lab=SLPB}
C {devices/lab_pin.sym} 740 750 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 740 720 0 0 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 20 930 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 20 990 0 0 {name=l66 lab=GATEB}
C {devices/lab_pin.sym} -20 960 0 0 {name=l67 lab=SELB}
C {devices/lab_pin.sym} 20 960 0 0 {name=l68 lab=VDD}
C {devices/lab_pin.sym} 260 930 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 260 990 0 0 {name=l70 lab=GATEB}
C {devices/lab_pin.sym} 220 960 0 0 {name=l71 lab=SLPB}
C {devices/lab_pin.sym} 260 960 0 0 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 500 930 0 0 {name=l73 lab=GATE}
C {devices/lab_pin.sym} 460 960 0 0 {name=l74 lab=GATEB}
C {devices/lab_pin.sym} 500 990 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 500 960 0 0 {name=l76 lab=VSS}
C {devices/lab_pin.sym} 740 930 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 740 990 0 0 {name=l78 lab=GATE}
C {devices/lab_pin.sym} 700 960 0 0 {name=l79 lab=GATEB}
C {devices/lab_pin.sym} 740 960 0 0 {name=l80 lab=VDD}
C {devices/iopin.sym} -400 -160 0 0 {name=p1 lab=VG}
C {devices/ipin.sym} -400 -120 0 0 {name=p2 lab=PA}
C {devices/ipin.sym} -400 -80 0 0 {name=p3 lab=PB}
C {devices/ipin.sym} -400 -40 0 0 {name=p4 lab=WFOOT}
C {devices/ipin.sym} -400 0 0 0 {name=p5 lab=SLP}
C {devices/iopin.sym} -400 40 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 80 0 0 {name=p7 lab=VSS}
