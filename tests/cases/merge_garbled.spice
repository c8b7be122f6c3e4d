* hand-written extraction with a line cut short
.subckt block VG G VSS
X0 VG G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.6 ps=4.6 w=2 l=0.15
X1 VSS G VG VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps w=2 l=0.15
Cw0 VG VSS 1.2e-14
.ends block
