riegroundsram write with precharge returning 150 ps after the wordline reaches half supply: the written row must flip back
* typed out by tools/gen_write_bench.py, do not edit
.include spice/rgs_row_wires.spice

.subckt precharge_override PRE_IN WEN_IN OVERRIDE_B PRE_OUT WEN_OUT VDD VSS
xmnand_a NAND PRE_IN MID VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xmnand_b MID OVERRIDE_B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xmpnand_a NAND PRE_IN VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xmpnand_b NAND OVERRIDE_B VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xmpdrv PRE_OUT NAND VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
xmndrv PRE_OUT NAND VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
xmwnand_a WNAND WEN_IN WMID VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xmwnand_b WMID OVERRIDE_B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xmpwnand_a WNAND WEN_IN VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xmpwnand_b WNAND OVERRIDE_B VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xmpwdrv WEN_OUT WNAND VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xmnwdrv WEN_OUT WNAND VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 mult=1 m=1
.ends precharge_override

vvdd vdd 0 {vdd}

* clock and write enable through 50 ohm
vclk clk_drive 0 pwl(0 0 1.20n 0 1.30n {vdd} 4.20n {vdd} 4.30n 0 9.20n 0 9.30n {vdd} 12.20n {vdd} 12.30n 0 17.20n 0 17.30n {vdd} 20.20n {vdd} 20.30n 0)
rclk clk_drive clk 50
vwe we_drive 0 {vdd}
rwe we_drive we_r 50
vlow low_drive 0 0
rlow low_drive low 50

* data of every slice through 50 ohm
vd0 d0_drive 0 pwl(0 {1*vdd} 16.20n {1*vdd} 16.30n {0*vdd})
rd0 d0_drive d0 50
vd1 d1_drive 0 pwl(0 {0*vdd} 16.20n {0*vdd} 16.30n {1*vdd})
rd1 d1_drive d1 50
vd2 d2_drive 0 pwl(0 {1*vdd} 16.20n {1*vdd} 16.30n {0*vdd})
rd2 d2_drive d2 50
vd3 d3_drive 0 pwl(0 {0*vdd} 16.20n {0*vdd} 16.30n {1*vdd})
rd3 d3_drive d3 50
vd4 d4_drive 0 pwl(0 {1*vdd} 16.20n {1*vdd} 16.30n {0*vdd})
rd4 d4_drive d4 50
vd5 d5_drive 0 pwl(0 {0*vdd} 16.20n {0*vdd} 16.30n {1*vdd})
rd5 d5_drive d5 50
vd6 d6_drive 0 pwl(0 {1*vdd} 16.20n {1*vdd} 16.30n {0*vdd})
rd6 d6_drive d6 50
vd7 d7_drive 0 pwl(0 {0*vdd} 16.20n {0*vdd} 16.30n {1*vdd})
rd7 d7_drive d7 50
vd8 d8_drive 0 pwl(0 {1*vdd} 16.20n {1*vdd} 16.30n {0*vdd})
rd8 d8_drive d8 50
vd9 d9_drive 0 pwl(0 {0*vdd} 16.20n {0*vdd} 16.30n {1*vdd})
rd9 d9_drive d9 50
vd10 d10_drive 0 pwl(0 {1*vdd} 16.20n {1*vdd} 16.30n {0*vdd})
rd10 d10_drive d10 50
vd11 d11_drive 0 pwl(0 {0*vdd} 16.20n {0*vdd} 16.30n {1*vdd})
rd11 d11_drive d11 50
vd12 d12_drive 0 pwl(0 {1*vdd} 16.20n {1*vdd} 16.30n {0*vdd})
rd12 d12_drive d12 50
vd13 d13_drive 0 pwl(0 {0*vdd} 16.20n {0*vdd} 16.30n {1*vdd})
rd13 d13_drive d13 50
vd14 d14_drive 0 pwl(0 {1*vdd} 16.20n {1*vdd} 16.30n {0*vdd})
rd14 d14_drive d14 50
vd15 d15_drive 0 pwl(0 {1*vdd} 0.20n {1*vdd} 0.30n {0*vdd} 8.20n {0*vdd} 8.30n {1*vdd} 16.20n {1*vdd} 16.30n {0*vdd})
rd15 d15_drive d15 50

* timing chain, decoder and footer of the written row
xtiming clk low low we_r gclk pre_b_chain wlen se wen_chain wfoot dlat slp tml vdd 0 rgs_timing
xoverride pre_b_chain wen_chain override_b pre_b wen vdd 0 precharge_override
* override source: held high until the second pass places its edges
voverride override_drive 0 pwl(0 {vdd} 1u {vdd})
roverride override_drive override_b 50
xrowdec vdd vdd wlen wld vdd 0 rgs_rowdec
xfooter vgf vdd vdd wfoot slp vdd 0 rgs_footer
xrow_wires wld wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vgf vg0 vg1 vg2 vg3 vg4 vg5 vg6 vg7 vg8 vg9 vg10 vg11 vg12 vg13 vg14 vg15 0 rgs_row_wires
cloads pre_b 0 45f
cloadw wen 0 50f

* the far slice whole, the written row last on the bitline, the other rows' footers on
xfar bl15 blb15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vg15 pre_b wen d15 se set_b rst_b vdd 0 rgs_column

* the rest of the row: its cell, write driver and bitlines in each slice
xcell0 bl0 blb0 wl0 vg0 vdd 0 rgs_bitcell
xwrite0 bl0 blb0 d0 wen vdd 0 rgs_write_driver
cbl0 bl0 0 20.0f
cblb0 blb0 0 20.0f
cwl0 wl0 0 1.0f
cvg0 vg0 0 2.1f
xcell1 bl1 blb1 wl1 vg1 vdd 0 rgs_bitcell
xwrite1 bl1 blb1 d1 wen vdd 0 rgs_write_driver
cbl1 bl1 0 20.0f
cblb1 blb1 0 20.0f
cwl1 wl1 0 1.0f
cvg1 vg1 0 2.1f
xcell2 bl2 blb2 wl2 vg2 vdd 0 rgs_bitcell
xwrite2 bl2 blb2 d2 wen vdd 0 rgs_write_driver
cbl2 bl2 0 20.0f
cblb2 blb2 0 20.0f
cwl2 wl2 0 1.0f
cvg2 vg2 0 2.1f
xcell3 bl3 blb3 wl3 vg3 vdd 0 rgs_bitcell
xwrite3 bl3 blb3 d3 wen vdd 0 rgs_write_driver
cbl3 bl3 0 20.0f
cblb3 blb3 0 20.0f
cwl3 wl3 0 1.0f
cvg3 vg3 0 2.1f
xcell4 bl4 blb4 wl4 vg4 vdd 0 rgs_bitcell
xwrite4 bl4 blb4 d4 wen vdd 0 rgs_write_driver
cbl4 bl4 0 20.0f
cblb4 blb4 0 20.0f
cwl4 wl4 0 1.0f
cvg4 vg4 0 2.1f
xcell5 bl5 blb5 wl5 vg5 vdd 0 rgs_bitcell
xwrite5 bl5 blb5 d5 wen vdd 0 rgs_write_driver
cbl5 bl5 0 20.0f
cblb5 blb5 0 20.0f
cwl5 wl5 0 1.0f
cvg5 vg5 0 2.1f
xcell6 bl6 blb6 wl6 vg6 vdd 0 rgs_bitcell
xwrite6 bl6 blb6 d6 wen vdd 0 rgs_write_driver
cbl6 bl6 0 20.0f
cblb6 blb6 0 20.0f
cwl6 wl6 0 1.0f
cvg6 vg6 0 2.1f
xcell7 bl7 blb7 wl7 vg7 vdd 0 rgs_bitcell
xwrite7 bl7 blb7 d7 wen vdd 0 rgs_write_driver
cbl7 bl7 0 20.0f
cblb7 blb7 0 20.0f
cwl7 wl7 0 1.0f
cvg7 vg7 0 2.1f
xcell8 bl8 blb8 wl8 vg8 vdd 0 rgs_bitcell
xwrite8 bl8 blb8 d8 wen vdd 0 rgs_write_driver
cbl8 bl8 0 20.0f
cblb8 blb8 0 20.0f
cwl8 wl8 0 1.0f
cvg8 vg8 0 2.1f
xcell9 bl9 blb9 wl9 vg9 vdd 0 rgs_bitcell
xwrite9 bl9 blb9 d9 wen vdd 0 rgs_write_driver
cbl9 bl9 0 20.0f
cblb9 blb9 0 20.0f
cwl9 wl9 0 1.0f
cvg9 vg9 0 2.1f
xcell10 bl10 blb10 wl10 vg10 vdd 0 rgs_bitcell
xwrite10 bl10 blb10 d10 wen vdd 0 rgs_write_driver
cbl10 bl10 0 20.0f
cblb10 blb10 0 20.0f
cwl10 wl10 0 1.0f
cvg10 vg10 0 2.1f
xcell11 bl11 blb11 wl11 vg11 vdd 0 rgs_bitcell
xwrite11 bl11 blb11 d11 wen vdd 0 rgs_write_driver
cbl11 bl11 0 20.0f
cblb11 blb11 0 20.0f
cwl11 wl11 0 1.0f
cvg11 vg11 0 2.1f
xcell12 bl12 blb12 wl12 vg12 vdd 0 rgs_bitcell
xwrite12 bl12 blb12 d12 wen vdd 0 rgs_write_driver
cbl12 bl12 0 20.0f
cblb12 blb12 0 20.0f
cwl12 wl12 0 1.0f
cvg12 vg12 0 2.1f
xcell13 bl13 blb13 wl13 vg13 vdd 0 rgs_bitcell
xwrite13 bl13 blb13 d13 wen vdd 0 rgs_write_driver
cbl13 bl13 0 20.0f
cblb13 blb13 0 20.0f
cwl13 wl13 0 1.0f
cvg13 vg13 0 2.1f
xcell14 bl14 blb14 wl14 vg14 vdd 0 rgs_bitcell
xwrite14 bl14 blb14 d14 wen vdd 0 rgs_write_driver
cbl14 bl14 0 20.0f
cblb14 blb14 0 20.0f
cwl14 wl14 0 1.0f
cvg14 vg14 0 2.1f

* the forced precharge acts during the write, so every slice keeps its own
xprecharge0 bl0 blb0 pre_b vdd 0 rgs_precharge
xprecharge1 bl1 blb1 pre_b vdd 0 rgs_precharge
xprecharge2 bl2 blb2 pre_b vdd 0 rgs_precharge
xprecharge3 bl3 blb3 pre_b vdd 0 rgs_precharge
xprecharge4 bl4 blb4 pre_b vdd 0 rgs_precharge
xprecharge5 bl5 blb5 pre_b vdd 0 rgs_precharge
xprecharge6 bl6 blb6 pre_b vdd 0 rgs_precharge
xprecharge7 bl7 blb7 pre_b vdd 0 rgs_precharge
xprecharge8 bl8 blb8 pre_b vdd 0 rgs_precharge
xprecharge9 bl9 blb9 pre_b vdd 0 rgs_precharge
xprecharge10 bl10 blb10 pre_b vdd 0 rgs_precharge
xprecharge11 bl11 blb11 pre_b vdd 0 rgs_precharge
xprecharge12 bl12 blb12 pre_b vdd 0 rgs_precharge
xprecharge13 bl13 blb13 pre_b vdd 0 rgs_precharge
xprecharge14 bl14 blb14 pre_b vdd 0 rgs_precharge

* every cell set: the written row to its first word, the far slice's other rows to a checkerboard
.ic v(xcell0.q)={1*vdd} v(xcell0.qb)={0*vdd}
.ic v(xcell1.q)={0*vdd} v(xcell1.qb)={1*vdd}
.ic v(xcell2.q)={1*vdd} v(xcell2.qb)={0*vdd}
.ic v(xcell3.q)={0*vdd} v(xcell3.qb)={1*vdd}
.ic v(xcell4.q)={1*vdd} v(xcell4.qb)={0*vdd}
.ic v(xcell5.q)={0*vdd} v(xcell5.qb)={1*vdd}
.ic v(xcell6.q)={1*vdd} v(xcell6.qb)={0*vdd}
.ic v(xcell7.q)={0*vdd} v(xcell7.qb)={1*vdd}
.ic v(xcell8.q)={1*vdd} v(xcell8.qb)={0*vdd}
.ic v(xcell9.q)={0*vdd} v(xcell9.qb)={1*vdd}
.ic v(xcell10.q)={1*vdd} v(xcell10.qb)={0*vdd}
.ic v(xcell11.q)={0*vdd} v(xcell11.qb)={1*vdd}
.ic v(xcell12.q)={1*vdd} v(xcell12.qb)={0*vdd}
.ic v(xcell13.q)={0*vdd} v(xcell13.qb)={1*vdd}
.ic v(xcell14.q)={1*vdd} v(xcell14.qb)={0*vdd}
.ic v(xfar.x15.q)={1*vdd} v(xfar.x15.qb)={0*vdd}
.ic v(xfar.x0.q)={0*vdd} v(xfar.x0.qb)={1*vdd}
.ic v(xfar.x1.q)={1*vdd} v(xfar.x1.qb)={0*vdd}
.ic v(xfar.x2.q)={0*vdd} v(xfar.x2.qb)={1*vdd}
.ic v(xfar.x3.q)={1*vdd} v(xfar.x3.qb)={0*vdd}
.ic v(xfar.x4.q)={0*vdd} v(xfar.x4.qb)={1*vdd}
.ic v(xfar.x5.q)={1*vdd} v(xfar.x5.qb)={0*vdd}
.ic v(xfar.x6.q)={0*vdd} v(xfar.x6.qb)={1*vdd}
.ic v(xfar.x7.q)={1*vdd} v(xfar.x7.qb)={0*vdd}
.ic v(xfar.x8.q)={0*vdd} v(xfar.x8.qb)={1*vdd}
.ic v(xfar.x9.q)={1*vdd} v(xfar.x9.qb)={0*vdd}
.ic v(xfar.x10.q)={0*vdd} v(xfar.x10.qb)={1*vdd}
.ic v(xfar.x11.q)={1*vdd} v(xfar.x11.qb)={0*vdd}
.ic v(xfar.x12.q)={0*vdd} v(xfar.x12.qb)={1*vdd}
.ic v(xfar.x13.q)={1*vdd} v(xfar.x13.qb)={0*vdd}
.ic v(xfar.x14.q)={0*vdd} v(xfar.x14.qb)={1*vdd}

.save v(wl15) v(vg15) v(xfar.x15.qb) v(xcell0.q) v(xcell1.q) v(xcell2.q) v(xcell3.q) v(xcell4.q) v(xcell5.q) v(xcell6.q) v(xcell7.q) v(xcell8.q) v(xcell9.q) v(xcell10.q) v(xcell11.q) v(xcell12.q) v(xcell13.q) v(xcell14.q) v(xfar.x15.q) v(pre_b)
.csparam half_supply = {vdd/2}
.option klu

.control
tran 10p 21.20n
meas tran first_wl0 when v(wl15)=half_supply rise=1 td=1.20n
set wl0 = "$&first_wl0"
meas tran first_wl1 when v(wl15)=half_supply rise=1 td=9.20n
set wl1 = "$&first_wl1"
meas tran first_wl2 when v(wl15)=half_supply rise=1 td=17.20n
set wl2 = "$&first_wl2"
let supply = 2 * half_supply
let start0 = ($wl0 + 150p)
let edge0 = start0 + 100p
set start0 = "$&start0"
let start1 = ($wl1 + 150p)
let edge1 = start1 + 100p
set start1 = "$&start1"
let start2 = ($wl2 + 150p)
let edge2 = start2 + 100p
set start2 = "$&start2"
alter @voverride[pwl] = [ 0 $&supply $&start0 $&supply $&edge0 0 5.20n 0 5.30n $&supply $&start1 $&supply $&edge1 0 13.20n 0 13.30n $&supply $&start2 $&supply $&edge2 0 21.20n 0 21.30n $&supply ]
tran 10p 21.20n
meas tran pass0_pre0 when v(pre_b)=half_supply fall=1 td=1.20n
set pre0 = "$&pass0_pre0"
meas tran pass0_pre1 when v(pre_b)=half_supply fall=1 td=9.20n
set pre1 = "$&pass0_pre1"
meas tran pass0_pre2 when v(pre_b)=half_supply fall=1 td=17.20n
set pre2 = "$&pass0_pre2"
let supply = 2 * half_supply
let slope0 = 1
let start0 = $start0 - ($pre0 - ($wl0 + 150p)) / slope0
set last_start0 = "$start0"
set last_pre0 = "$pre0"
let edge0 = start0 + 100p
set start0 = "$&start0"
let slope1 = 1
let start1 = $start1 - ($pre1 - ($wl1 + 150p)) / slope1
set last_start1 = "$start1"
set last_pre1 = "$pre1"
let edge1 = start1 + 100p
set start1 = "$&start1"
let slope2 = 1
let start2 = $start2 - ($pre2 - ($wl2 + 150p)) / slope2
set last_start2 = "$start2"
set last_pre2 = "$pre2"
let edge2 = start2 + 100p
set start2 = "$&start2"
alter @voverride[pwl] = [ 0 $&supply $&start0 $&supply $&edge0 0 5.20n 0 5.30n $&supply $&start1 $&supply $&edge1 0 13.20n 0 13.30n $&supply $&start2 $&supply $&edge2 0 21.20n 0 21.30n $&supply ]
tran 10p 21.20n
meas tran pass1_pre0 when v(pre_b)=half_supply fall=1 td=1.20n
set pre0 = "$&pass1_pre0"
meas tran pass1_pre1 when v(pre_b)=half_supply fall=1 td=9.20n
set pre1 = "$&pass1_pre1"
meas tran pass1_pre2 when v(pre_b)=half_supply fall=1 td=17.20n
set pre2 = "$&pass1_pre2"
let supply = 2 * half_supply
let slope0 = ($pre0 - $last_pre0) / ($start0 - $last_start0)
let slope0 = slope0 gt 0.2 ? slope0 : 1
let start0 = $start0 - ($pre0 - ($wl0 + 150p)) / slope0
set last_start0 = "$start0"
set last_pre0 = "$pre0"
let edge0 = start0 + 100p
set start0 = "$&start0"
let slope1 = ($pre1 - $last_pre1) / ($start1 - $last_start1)
let slope1 = slope1 gt 0.2 ? slope1 : 1
let start1 = $start1 - ($pre1 - ($wl1 + 150p)) / slope1
set last_start1 = "$start1"
set last_pre1 = "$pre1"
let edge1 = start1 + 100p
set start1 = "$&start1"
let slope2 = ($pre2 - $last_pre2) / ($start2 - $last_start2)
let slope2 = slope2 gt 0.2 ? slope2 : 1
let start2 = $start2 - ($pre2 - ($wl2 + 150p)) / slope2
set last_start2 = "$start2"
set last_pre2 = "$pre2"
let edge2 = start2 + 100p
set start2 = "$&start2"
alter @voverride[pwl] = [ 0 $&supply $&start0 $&supply $&edge0 0 5.20n 0 5.30n $&supply $&start1 $&supply $&edge1 0 13.20n 0 13.30n $&supply $&start2 $&supply $&edge2 0 21.20n 0 21.30n $&supply ]
tran 10p 21.20n
meas tran pass2_pre0 when v(pre_b)=half_supply fall=1 td=1.20n
set pre0 = "$&pass2_pre0"
meas tran pass2_pre1 when v(pre_b)=half_supply fall=1 td=9.20n
set pre1 = "$&pass2_pre1"
meas tran pass2_pre2 when v(pre_b)=half_supply fall=1 td=17.20n
set pre2 = "$&pass2_pre2"
let supply = 2 * half_supply
let slope0 = ($pre0 - $last_pre0) / ($start0 - $last_start0)
let slope0 = slope0 gt 0.2 ? slope0 : 1
let start0 = $start0 - ($pre0 - ($wl0 + 150p)) / slope0
set last_start0 = "$start0"
set last_pre0 = "$pre0"
let edge0 = start0 + 100p
set start0 = "$&start0"
let slope1 = ($pre1 - $last_pre1) / ($start1 - $last_start1)
let slope1 = slope1 gt 0.2 ? slope1 : 1
let start1 = $start1 - ($pre1 - ($wl1 + 150p)) / slope1
set last_start1 = "$start1"
set last_pre1 = "$pre1"
let edge1 = start1 + 100p
set start1 = "$&start1"
let slope2 = ($pre2 - $last_pre2) / ($start2 - $last_start2)
let slope2 = slope2 gt 0.2 ? slope2 : 1
let start2 = $start2 - ($pre2 - ($wl2 + 150p)) / slope2
set last_start2 = "$start2"
set last_pre2 = "$pre2"
let edge2 = start2 + 100p
set start2 = "$&start2"
alter @voverride[pwl] = [ 0 $&supply $&start0 $&supply $&edge0 0 5.20n 0 5.30n $&supply $&start1 $&supply $&edge1 0 13.20n 0 13.30n $&supply $&start2 $&supply $&edge2 0 21.20n 0 21.30n $&supply ]
tran 10p 21.20n
meas tran pass3_pre0 when v(pre_b)=half_supply fall=1 td=1.20n
set pre0 = "$&pass3_pre0"
meas tran pass3_pre1 when v(pre_b)=half_supply fall=1 td=9.20n
set pre1 = "$&pass3_pre1"
meas tran pass3_pre2 when v(pre_b)=half_supply fall=1 td=17.20n
set pre2 = "$&pass3_pre2"
meas tran final_wl0 when v(wl15)=half_supply rise=1 td=1.20n
let pre_b_after_wl0_ps = ($pre0 - final_wl0) * 1e12
let wl_moved0_ps = (final_wl0 - $wl0) * 1e12
let reached0 = 0
meas tran extreme0_0 max v(xcell0.q) from=1.20n to=5.10n
let reached0 = reached0 + (extreme0_0 gt half_supply)
meas tran extreme0_1 min v(xcell1.q) from=1.20n to=5.10n
let reached0 = reached0 + (extreme0_1 lt half_supply)
meas tran extreme0_2 max v(xcell2.q) from=1.20n to=5.10n
let reached0 = reached0 + (extreme0_2 gt half_supply)
meas tran extreme0_3 min v(xcell3.q) from=1.20n to=5.10n
let reached0 = reached0 + (extreme0_3 lt half_supply)
meas tran extreme0_4 max v(xcell4.q) from=1.20n to=5.10n
let reached0 = reached0 + (extreme0_4 gt half_supply)
meas tran extreme0_5 min v(xcell5.q) from=1.20n to=5.10n
let reached0 = reached0 + (extreme0_5 lt half_supply)
meas tran extreme0_6 max v(xcell6.q) from=1.20n to=5.10n
let reached0 = reached0 + (extreme0_6 gt half_supply)
meas tran extreme0_7 min v(xcell7.q) from=1.20n to=5.10n
let reached0 = reached0 + (extreme0_7 lt half_supply)
meas tran extreme0_8 max v(xcell8.q) from=1.20n to=5.10n
let reached0 = reached0 + (extreme0_8 gt half_supply)
meas tran extreme0_9 min v(xcell9.q) from=1.20n to=5.10n
let reached0 = reached0 + (extreme0_9 lt half_supply)
meas tran extreme0_10 max v(xcell10.q) from=1.20n to=5.10n
let reached0 = reached0 + (extreme0_10 gt half_supply)
meas tran extreme0_11 min v(xcell11.q) from=1.20n to=5.10n
let reached0 = reached0 + (extreme0_11 lt half_supply)
meas tran extreme0_12 max v(xcell12.q) from=1.20n to=5.10n
let reached0 = reached0 + (extreme0_12 gt half_supply)
meas tran extreme0_13 min v(xcell13.q) from=1.20n to=5.10n
let reached0 = reached0 + (extreme0_13 lt half_supply)
meas tran extreme0_14 max v(xcell14.q) from=1.20n to=5.10n
let reached0 = reached0 + (extreme0_14 gt half_supply)
meas tran extreme0_15 min v(xfar.x15.q) from=1.20n to=5.10n
let reached0 = reached0 + (extreme0_15 lt half_supply)
meas tran final_wl1 when v(wl15)=half_supply rise=1 td=9.20n
let pre_b_after_wl1_ps = ($pre1 - final_wl1) * 1e12
let wl_moved1_ps = (final_wl1 - $wl1) * 1e12
let reached1 = 0
meas tran extreme1_0 max v(xcell0.q) from=9.20n to=13.10n
let reached1 = reached1 + (extreme1_0 gt half_supply)
meas tran extreme1_1 min v(xcell1.q) from=9.20n to=13.10n
let reached1 = reached1 + (extreme1_1 lt half_supply)
meas tran extreme1_2 max v(xcell2.q) from=9.20n to=13.10n
let reached1 = reached1 + (extreme1_2 gt half_supply)
meas tran extreme1_3 min v(xcell3.q) from=9.20n to=13.10n
let reached1 = reached1 + (extreme1_3 lt half_supply)
meas tran extreme1_4 max v(xcell4.q) from=9.20n to=13.10n
let reached1 = reached1 + (extreme1_4 gt half_supply)
meas tran extreme1_5 min v(xcell5.q) from=9.20n to=13.10n
let reached1 = reached1 + (extreme1_5 lt half_supply)
meas tran extreme1_6 max v(xcell6.q) from=9.20n to=13.10n
let reached1 = reached1 + (extreme1_6 gt half_supply)
meas tran extreme1_7 min v(xcell7.q) from=9.20n to=13.10n
let reached1 = reached1 + (extreme1_7 lt half_supply)
meas tran extreme1_8 max v(xcell8.q) from=9.20n to=13.10n
let reached1 = reached1 + (extreme1_8 gt half_supply)
meas tran extreme1_9 min v(xcell9.q) from=9.20n to=13.10n
let reached1 = reached1 + (extreme1_9 lt half_supply)
meas tran extreme1_10 max v(xcell10.q) from=9.20n to=13.10n
let reached1 = reached1 + (extreme1_10 gt half_supply)
meas tran extreme1_11 min v(xcell11.q) from=9.20n to=13.10n
let reached1 = reached1 + (extreme1_11 lt half_supply)
meas tran extreme1_12 max v(xcell12.q) from=9.20n to=13.10n
let reached1 = reached1 + (extreme1_12 gt half_supply)
meas tran extreme1_13 min v(xcell13.q) from=9.20n to=13.10n
let reached1 = reached1 + (extreme1_13 lt half_supply)
meas tran extreme1_14 max v(xcell14.q) from=9.20n to=13.10n
let reached1 = reached1 + (extreme1_14 gt half_supply)
meas tran extreme1_15 max v(xfar.x15.q) from=9.20n to=13.10n
let reached1 = reached1 + (extreme1_15 gt half_supply)
meas tran final_wl2 when v(wl15)=half_supply rise=1 td=17.20n
let pre_b_after_wl2_ps = ($pre2 - final_wl2) * 1e12
let wl_moved2_ps = (final_wl2 - $wl2) * 1e12
let reached2 = 0
meas tran extreme2_0 min v(xcell0.q) from=17.20n to=21.10n
let reached2 = reached2 + (extreme2_0 lt half_supply)
meas tran extreme2_1 max v(xcell1.q) from=17.20n to=21.10n
let reached2 = reached2 + (extreme2_1 gt half_supply)
meas tran extreme2_2 min v(xcell2.q) from=17.20n to=21.10n
let reached2 = reached2 + (extreme2_2 lt half_supply)
meas tran extreme2_3 max v(xcell3.q) from=17.20n to=21.10n
let reached2 = reached2 + (extreme2_3 gt half_supply)
meas tran extreme2_4 min v(xcell4.q) from=17.20n to=21.10n
let reached2 = reached2 + (extreme2_4 lt half_supply)
meas tran extreme2_5 max v(xcell5.q) from=17.20n to=21.10n
let reached2 = reached2 + (extreme2_5 gt half_supply)
meas tran extreme2_6 min v(xcell6.q) from=17.20n to=21.10n
let reached2 = reached2 + (extreme2_6 lt half_supply)
meas tran extreme2_7 max v(xcell7.q) from=17.20n to=21.10n
let reached2 = reached2 + (extreme2_7 gt half_supply)
meas tran extreme2_8 min v(xcell8.q) from=17.20n to=21.10n
let reached2 = reached2 + (extreme2_8 lt half_supply)
meas tran extreme2_9 max v(xcell9.q) from=17.20n to=21.10n
let reached2 = reached2 + (extreme2_9 gt half_supply)
meas tran extreme2_10 min v(xcell10.q) from=17.20n to=21.10n
let reached2 = reached2 + (extreme2_10 lt half_supply)
meas tran extreme2_11 max v(xcell11.q) from=17.20n to=21.10n
let reached2 = reached2 + (extreme2_11 gt half_supply)
meas tran extreme2_12 min v(xcell12.q) from=17.20n to=21.10n
let reached2 = reached2 + (extreme2_12 lt half_supply)
meas tran extreme2_13 max v(xcell13.q) from=17.20n to=21.10n
let reached2 = reached2 + (extreme2_13 gt half_supply)
meas tran extreme2_14 min v(xcell14.q) from=17.20n to=21.10n
let reached2 = reached2 + (extreme2_14 lt half_supply)
meas tran extreme2_15 min v(xfar.x15.q) from=17.20n to=21.10n
let reached2 = reached2 + (extreme2_15 lt half_supply)
let flipped_bits = 0
let wrong0 = 0
meas tran r10_q0_0 find v(xcell0.q) at=5.10n
let wrong0 = wrong0 + (r10_q0_0 lt half_supply)
meas tran r10_q0_1 find v(xcell1.q) at=5.10n
let wrong0 = wrong0 + (r10_q0_1 gt half_supply)
meas tran r10_q0_2 find v(xcell2.q) at=5.10n
let wrong0 = wrong0 + (r10_q0_2 lt half_supply)
meas tran r10_q0_3 find v(xcell3.q) at=5.10n
let wrong0 = wrong0 + (r10_q0_3 gt half_supply)
meas tran r10_q0_4 find v(xcell4.q) at=5.10n
let wrong0 = wrong0 + (r10_q0_4 lt half_supply)
meas tran r10_q0_5 find v(xcell5.q) at=5.10n
let wrong0 = wrong0 + (r10_q0_5 gt half_supply)
meas tran r10_q0_6 find v(xcell6.q) at=5.10n
let wrong0 = wrong0 + (r10_q0_6 lt half_supply)
meas tran r10_q0_7 find v(xcell7.q) at=5.10n
let wrong0 = wrong0 + (r10_q0_7 gt half_supply)
meas tran r10_q0_8 find v(xcell8.q) at=5.10n
let wrong0 = wrong0 + (r10_q0_8 lt half_supply)
meas tran r10_q0_9 find v(xcell9.q) at=5.10n
let wrong0 = wrong0 + (r10_q0_9 gt half_supply)
meas tran r10_q0_10 find v(xcell10.q) at=5.10n
let wrong0 = wrong0 + (r10_q0_10 lt half_supply)
meas tran r10_q0_11 find v(xcell11.q) at=5.10n
let wrong0 = wrong0 + (r10_q0_11 gt half_supply)
meas tran r10_q0_12 find v(xcell12.q) at=5.10n
let wrong0 = wrong0 + (r10_q0_12 lt half_supply)
meas tran r10_q0_13 find v(xcell13.q) at=5.10n
let wrong0 = wrong0 + (r10_q0_13 gt half_supply)
meas tran r10_q0_14 find v(xcell14.q) at=5.10n
let wrong0 = wrong0 + (r10_q0_14 lt half_supply)
meas tran r10_q0_15 find v(xfar.x15.q) at=5.10n
let wrong0 = wrong0 + (r10_q0_15 gt half_supply)
let flipped_bits = flipped_bits + wrong0
let wrong1 = 0
meas tran r10_q1_0 find v(xcell0.q) at=13.10n
let wrong1 = wrong1 + (r10_q1_0 lt half_supply)
meas tran r10_q1_1 find v(xcell1.q) at=13.10n
let wrong1 = wrong1 + (r10_q1_1 gt half_supply)
meas tran r10_q1_2 find v(xcell2.q) at=13.10n
let wrong1 = wrong1 + (r10_q1_2 lt half_supply)
meas tran r10_q1_3 find v(xcell3.q) at=13.10n
let wrong1 = wrong1 + (r10_q1_3 gt half_supply)
meas tran r10_q1_4 find v(xcell4.q) at=13.10n
let wrong1 = wrong1 + (r10_q1_4 lt half_supply)
meas tran r10_q1_5 find v(xcell5.q) at=13.10n
let wrong1 = wrong1 + (r10_q1_5 gt half_supply)
meas tran r10_q1_6 find v(xcell6.q) at=13.10n
let wrong1 = wrong1 + (r10_q1_6 lt half_supply)
meas tran r10_q1_7 find v(xcell7.q) at=13.10n
let wrong1 = wrong1 + (r10_q1_7 gt half_supply)
meas tran r10_q1_8 find v(xcell8.q) at=13.10n
let wrong1 = wrong1 + (r10_q1_8 lt half_supply)
meas tran r10_q1_9 find v(xcell9.q) at=13.10n
let wrong1 = wrong1 + (r10_q1_9 gt half_supply)
meas tran r10_q1_10 find v(xcell10.q) at=13.10n
let wrong1 = wrong1 + (r10_q1_10 lt half_supply)
meas tran r10_q1_11 find v(xcell11.q) at=13.10n
let wrong1 = wrong1 + (r10_q1_11 gt half_supply)
meas tran r10_q1_12 find v(xcell12.q) at=13.10n
let wrong1 = wrong1 + (r10_q1_12 lt half_supply)
meas tran r10_q1_13 find v(xcell13.q) at=13.10n
let wrong1 = wrong1 + (r10_q1_13 gt half_supply)
meas tran r10_q1_14 find v(xcell14.q) at=13.10n
let wrong1 = wrong1 + (r10_q1_14 lt half_supply)
meas tran r10_q1_15 find v(xfar.x15.q) at=13.10n
let wrong1 = wrong1 + (r10_q1_15 lt half_supply)
let flipped_bits = flipped_bits + wrong1
let wrong2 = 0
meas tran r10_q2_0 find v(xcell0.q) at=21.10n
let wrong2 = wrong2 + (r10_q2_0 gt half_supply)
meas tran r10_q2_1 find v(xcell1.q) at=21.10n
let wrong2 = wrong2 + (r10_q2_1 lt half_supply)
meas tran r10_q2_2 find v(xcell2.q) at=21.10n
let wrong2 = wrong2 + (r10_q2_2 gt half_supply)
meas tran r10_q2_3 find v(xcell3.q) at=21.10n
let wrong2 = wrong2 + (r10_q2_3 lt half_supply)
meas tran r10_q2_4 find v(xcell4.q) at=21.10n
let wrong2 = wrong2 + (r10_q2_4 gt half_supply)
meas tran r10_q2_5 find v(xcell5.q) at=21.10n
let wrong2 = wrong2 + (r10_q2_5 lt half_supply)
meas tran r10_q2_6 find v(xcell6.q) at=21.10n
let wrong2 = wrong2 + (r10_q2_6 gt half_supply)
meas tran r10_q2_7 find v(xcell7.q) at=21.10n
let wrong2 = wrong2 + (r10_q2_7 lt half_supply)
meas tran r10_q2_8 find v(xcell8.q) at=21.10n
let wrong2 = wrong2 + (r10_q2_8 gt half_supply)
meas tran r10_q2_9 find v(xcell9.q) at=21.10n
let wrong2 = wrong2 + (r10_q2_9 lt half_supply)
meas tran r10_q2_10 find v(xcell10.q) at=21.10n
let wrong2 = wrong2 + (r10_q2_10 gt half_supply)
meas tran r10_q2_11 find v(xcell11.q) at=21.10n
let wrong2 = wrong2 + (r10_q2_11 lt half_supply)
meas tran r10_q2_12 find v(xcell12.q) at=21.10n
let wrong2 = wrong2 + (r10_q2_12 gt half_supply)
meas tran r10_q2_13 find v(xcell13.q) at=21.10n
let wrong2 = wrong2 + (r10_q2_13 lt half_supply)
meas tran r10_q2_14 find v(xcell14.q) at=21.10n
let wrong2 = wrong2 + (r10_q2_14 gt half_supply)
meas tran r10_q2_15 find v(xfar.x15.q) at=21.10n
let wrong2 = wrong2 + (r10_q2_15 gt half_supply)
let flipped_bits = flipped_bits + wrong2
echo pre_b_after_wl0_ps = $&pre_b_after_wl0_ps
echo pre_b_after_wl1_ps = $&pre_b_after_wl1_ps
echo pre_b_after_wl2_ps = $&pre_b_after_wl2_ps
echo wl_moved0_ps = $&wl_moved0_ps
echo wl_moved1_ps = $&wl_moved1_ps
echo wl_moved2_ps = $&wl_moved2_ps
echo reached0 = $&reached0
echo reached1 = $&reached1
echo reached2 = $&reached2
echo wrong0 = $&wrong0
echo wrong1 = $&wrong1
echo wrong2 = $&wrong2
echo flipped_bits = $&flipped_bits
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
