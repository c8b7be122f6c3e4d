riegroundsram write time: one bit flipping against fifteen held, and all sixteen flipping
* typed out by tools/gen_write_bench.py, do not edit
.include spice/rgs_row_wires.spice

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
xtiming clk low low we_r gclk pre_b wlen se wen wfoot dlat slp tml vdd 0 rgs_timing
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

* precharge between writes: a switch on each bitline and the gate load on PRE_B
.model precharge_switch sw vt={vdd/2} vh=0.1 ron=3000 roff=1e12
sbl0 bl0 vdd vdd pre_b precharge_switch
sblb0 blb0 vdd vdd pre_b precharge_switch
sbl1 bl1 vdd vdd pre_b precharge_switch
sblb1 blb1 vdd vdd pre_b precharge_switch
sbl2 bl2 vdd vdd pre_b precharge_switch
sblb2 blb2 vdd vdd pre_b precharge_switch
sbl3 bl3 vdd vdd pre_b precharge_switch
sblb3 blb3 vdd vdd pre_b precharge_switch
sbl4 bl4 vdd vdd pre_b precharge_switch
sblb4 blb4 vdd vdd pre_b precharge_switch
sbl5 bl5 vdd vdd pre_b precharge_switch
sblb5 blb5 vdd vdd pre_b precharge_switch
sbl6 bl6 vdd vdd pre_b precharge_switch
sblb6 blb6 vdd vdd pre_b precharge_switch
sbl7 bl7 vdd vdd pre_b precharge_switch
sblb7 blb7 vdd vdd pre_b precharge_switch
sbl8 bl8 vdd vdd pre_b precharge_switch
sblb8 blb8 vdd vdd pre_b precharge_switch
sbl9 bl9 vdd vdd pre_b precharge_switch
sblb9 blb9 vdd vdd pre_b precharge_switch
sbl10 bl10 vdd vdd pre_b precharge_switch
sblb10 blb10 vdd vdd pre_b precharge_switch
sbl11 bl11 vdd vdd pre_b precharge_switch
sblb11 blb11 vdd vdd pre_b precharge_switch
sbl12 bl12 vdd vdd pre_b precharge_switch
sblb12 blb12 vdd vdd pre_b precharge_switch
sbl13 bl13 vdd vdd pre_b precharge_switch
sblb13 blb13 vdd vdd pre_b precharge_switch
sbl14 bl14 vdd vdd pre_b precharge_switch
sblb14 blb14 vdd vdd pre_b precharge_switch
cprecharge pre_b 0 68f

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

.save v(wl15) v(vg15) v(xfar.x15.qb) v(xcell0.q) v(xcell1.q) v(xcell2.q) v(xcell3.q) v(xcell4.q) v(xcell5.q) v(xcell6.q) v(xcell7.q) v(xcell8.q) v(xcell9.q) v(xcell10.q) v(xcell11.q) v(xcell12.q) v(xcell13.q) v(xcell14.q) v(xfar.x15.q)
.csparam half_supply = {vdd/2}
.option klu

.control
tran 10p 21.20n 0 25p
meas tran wl_rise0 when v(wl15)=half_supply rise=1 td=1.20n
meas tran flip0 when v(xfar.x15.q)=v(xfar.x15.qb) cross=1 td=1.20n
let t0_ns = (flip0 - wl_rise0) * 1e9
meas tran wl_rise1 when v(wl15)=half_supply rise=1 td=9.20n
meas tran flip1 when v(xfar.x15.q)=v(xfar.x15.qb) cross=1 td=9.20n
let t1_ns = (flip1 - wl_rise1) * 1e9
meas tran wl_rise2 when v(wl15)=half_supply rise=1 td=17.20n
meas tran flip2 when v(xfar.x15.q)=v(xfar.x15.qb) cross=1 td=17.20n
let t2_ns = (flip2 - wl_rise2) * 1e9
let t_write_one_ns = t0_ns gt t1_ns ? t0_ns : t1_ns
let t_write_all_ns = t2_ns
let t_write_ns = t_write_one_ns gt t_write_all_ns ? t_write_one_ns : t_write_all_ns
meas tran vg_far_all max v(vg15) from=17.20n to=21.10n
let vg_far_all_mv = vg_far_all * 1000
let late = wl_rise2 + 0.4n
meas tran vg_far_late find v(vg15) at=$&late
let vg_far_late_mv = vg_far_late * 1000
let flipped_bits = 0
let wrong0 = 0
meas tran q0_0 find v(xcell0.q) at=5.10n
let wrong0 = wrong0 + (q0_0 lt half_supply)
meas tran q0_1 find v(xcell1.q) at=5.10n
let wrong0 = wrong0 + (q0_1 gt half_supply)
meas tran q0_2 find v(xcell2.q) at=5.10n
let wrong0 = wrong0 + (q0_2 lt half_supply)
meas tran q0_3 find v(xcell3.q) at=5.10n
let wrong0 = wrong0 + (q0_3 gt half_supply)
meas tran q0_4 find v(xcell4.q) at=5.10n
let wrong0 = wrong0 + (q0_4 lt half_supply)
meas tran q0_5 find v(xcell5.q) at=5.10n
let wrong0 = wrong0 + (q0_5 gt half_supply)
meas tran q0_6 find v(xcell6.q) at=5.10n
let wrong0 = wrong0 + (q0_6 lt half_supply)
meas tran q0_7 find v(xcell7.q) at=5.10n
let wrong0 = wrong0 + (q0_7 gt half_supply)
meas tran q0_8 find v(xcell8.q) at=5.10n
let wrong0 = wrong0 + (q0_8 lt half_supply)
meas tran q0_9 find v(xcell9.q) at=5.10n
let wrong0 = wrong0 + (q0_9 gt half_supply)
meas tran q0_10 find v(xcell10.q) at=5.10n
let wrong0 = wrong0 + (q0_10 lt half_supply)
meas tran q0_11 find v(xcell11.q) at=5.10n
let wrong0 = wrong0 + (q0_11 gt half_supply)
meas tran q0_12 find v(xcell12.q) at=5.10n
let wrong0 = wrong0 + (q0_12 lt half_supply)
meas tran q0_13 find v(xcell13.q) at=5.10n
let wrong0 = wrong0 + (q0_13 gt half_supply)
meas tran q0_14 find v(xcell14.q) at=5.10n
let wrong0 = wrong0 + (q0_14 lt half_supply)
meas tran q0_15 find v(xfar.x15.q) at=5.10n
let wrong0 = wrong0 + (q0_15 gt half_supply)
let flipped_bits = flipped_bits + wrong0
let wrong1 = 0
meas tran q1_0 find v(xcell0.q) at=13.10n
let wrong1 = wrong1 + (q1_0 lt half_supply)
meas tran q1_1 find v(xcell1.q) at=13.10n
let wrong1 = wrong1 + (q1_1 gt half_supply)
meas tran q1_2 find v(xcell2.q) at=13.10n
let wrong1 = wrong1 + (q1_2 lt half_supply)
meas tran q1_3 find v(xcell3.q) at=13.10n
let wrong1 = wrong1 + (q1_3 gt half_supply)
meas tran q1_4 find v(xcell4.q) at=13.10n
let wrong1 = wrong1 + (q1_4 lt half_supply)
meas tran q1_5 find v(xcell5.q) at=13.10n
let wrong1 = wrong1 + (q1_5 gt half_supply)
meas tran q1_6 find v(xcell6.q) at=13.10n
let wrong1 = wrong1 + (q1_6 lt half_supply)
meas tran q1_7 find v(xcell7.q) at=13.10n
let wrong1 = wrong1 + (q1_7 gt half_supply)
meas tran q1_8 find v(xcell8.q) at=13.10n
let wrong1 = wrong1 + (q1_8 lt half_supply)
meas tran q1_9 find v(xcell9.q) at=13.10n
let wrong1 = wrong1 + (q1_9 gt half_supply)
meas tran q1_10 find v(xcell10.q) at=13.10n
let wrong1 = wrong1 + (q1_10 lt half_supply)
meas tran q1_11 find v(xcell11.q) at=13.10n
let wrong1 = wrong1 + (q1_11 gt half_supply)
meas tran q1_12 find v(xcell12.q) at=13.10n
let wrong1 = wrong1 + (q1_12 lt half_supply)
meas tran q1_13 find v(xcell13.q) at=13.10n
let wrong1 = wrong1 + (q1_13 gt half_supply)
meas tran q1_14 find v(xcell14.q) at=13.10n
let wrong1 = wrong1 + (q1_14 lt half_supply)
meas tran q1_15 find v(xfar.x15.q) at=13.10n
let wrong1 = wrong1 + (q1_15 lt half_supply)
let flipped_bits = flipped_bits + wrong1
let wrong2 = 0
meas tran q2_0 find v(xcell0.q) at=21.10n
let wrong2 = wrong2 + (q2_0 gt half_supply)
meas tran q2_1 find v(xcell1.q) at=21.10n
let wrong2 = wrong2 + (q2_1 lt half_supply)
meas tran q2_2 find v(xcell2.q) at=21.10n
let wrong2 = wrong2 + (q2_2 gt half_supply)
meas tran q2_3 find v(xcell3.q) at=21.10n
let wrong2 = wrong2 + (q2_3 lt half_supply)
meas tran q2_4 find v(xcell4.q) at=21.10n
let wrong2 = wrong2 + (q2_4 gt half_supply)
meas tran q2_5 find v(xcell5.q) at=21.10n
let wrong2 = wrong2 + (q2_5 lt half_supply)
meas tran q2_6 find v(xcell6.q) at=21.10n
let wrong2 = wrong2 + (q2_6 gt half_supply)
meas tran q2_7 find v(xcell7.q) at=21.10n
let wrong2 = wrong2 + (q2_7 lt half_supply)
meas tran q2_8 find v(xcell8.q) at=21.10n
let wrong2 = wrong2 + (q2_8 gt half_supply)
meas tran q2_9 find v(xcell9.q) at=21.10n
let wrong2 = wrong2 + (q2_9 lt half_supply)
meas tran q2_10 find v(xcell10.q) at=21.10n
let wrong2 = wrong2 + (q2_10 gt half_supply)
meas tran q2_11 find v(xcell11.q) at=21.10n
let wrong2 = wrong2 + (q2_11 lt half_supply)
meas tran q2_12 find v(xcell12.q) at=21.10n
let wrong2 = wrong2 + (q2_12 gt half_supply)
meas tran q2_13 find v(xcell13.q) at=21.10n
let wrong2 = wrong2 + (q2_13 lt half_supply)
meas tran q2_14 find v(xcell14.q) at=21.10n
let wrong2 = wrong2 + (q2_14 gt half_supply)
meas tran q2_15 find v(xfar.x15.q) at=21.10n
let wrong2 = wrong2 + (q2_15 gt half_supply)
let flipped_bits = flipped_bits + wrong2
print t0_ns t1_ns t2_ns t_write_one_ns t_write_all_ns t_write_ns vg_far_all_mv vg_far_late_mv
print wrong0 wrong1 wrong2 flipped_bits
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
