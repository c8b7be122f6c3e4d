* hand-written extraction: a footer of three fingers, a driver pair, dummies and wiring
.subckt block VG G A Y VDD VSS
X0 VG G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.6 ps=4.6 w=2 l=0.15
X1 VSS G VG VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.15
X2 VG G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.15
X3 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=1.5 as=0.4 ps=3
+ w=1 l=0.15
X4 VDD A Y VDD sky130_fd_pr__pfet_01v8_hvt ad=0.4 pd=3 as=0.2 ps=1.5 w=1 l=0.15
X5 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.5 as=0.2 ps=1.5 w=1 l=0.15
X6 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.5 as=0.2 ps=1.5 w=1 l=0.3
X7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.3
X8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X9 Y Y Y VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.3
Cw0 VG VSS 1.2e-14
Cw1 G VDD 3e-16
Cw2 Y VSS 5e-16
.ends block
