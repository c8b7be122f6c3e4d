* far slice whose bl-side input lost its gate net: no device to shift
.subckt rgs_column BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VG0 VG1 VG2 VG3 VG4 VG5 VG6 VG7 VG8 VG9 VG10 VG11 VG12 VG13 VG14 VG15 PRE_B WEN D SE SET_B RST_B VDD VSS
X0 VG15 x15_qb x15_q VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.3189 ps=1.835 w=1 l=0.15
X20 xsense_xl xsense_xl xsense_xl VSS sky130_fd_pr__nfet_01v8 ad=0.57 pd=4.57 as=0 ps=0 w=1 l=0.5
X88 xsense_tail BLB xsense_xl VSS sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=1 l=0.5
X90 xsense_tail BLB xsense_xr VSS sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=1 l=0.5
X119 xsense_xr BLB xsense_tail VSS sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=1 l=0.5
X120 xsense_xl BLB
+ xsense_tail VSS sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=1 l=0.5
.ends
