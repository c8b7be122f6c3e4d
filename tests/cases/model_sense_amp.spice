.subckt rgs_sense_amp BL BLB SE SET_B RST_B VDD VSS
XM1 XL BL TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 sa=0 sb=0 sd=0 mult=1 m=1
XM2 XR BLB TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 sa=0 sb=0 sd=0 mult=1 m=1
XM3 SET_B RST_B XL VSS sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 sa=0 sb=0 sd=0 mult=1 m=1
XM4 RST_B SET_B XR VSS sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 sa=0 sb=0 sd=0 mult=1 m=1
XM5 SET_B RST_B VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 sa=0 sb=0 sd=0 mult=1 m=1
XM6 RST_B SET_B VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 sa=0 sb=0 sd=0 mult=1 m=1
.ends
