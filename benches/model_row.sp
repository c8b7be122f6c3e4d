riegroundsram model: one row written through its footer, and its virtual ground in sleep
.include spice/rgs_row_wires.spice
.include spice/rgs_slice_load.spice

.param flip_all = 1
.param awake = 1

vvdd vdd 0 {vdd}

* row selected, footer released 0.2 ns before the wordline and held off through it
vpa pa_drive 0 {vdd}
rpa pa_drive pa 50
vpb pb_drive 0 {vdd}
rpb pb_drive pb 50
vslp slp_drive 0 {vdd * (1 - awake)}
rslp slp_drive slp 50
vwfoot wfoot_drive 0 pwl(0 0 0.8n 0 0.9n {vdd * awake})
rwfoot wfoot_drive wfoot 50
vpre pre_drive 0 pwl(0 0 0.4n 0 0.5n {vdd})
rpre pre_drive pre_b 50
vwen wen_drive 0 pwl(0 0 0.6n 0 0.7n {vdd * awake})
rwen wen_drive wen 50
vwl wl_drive 0 pwl(0 0 1n 0 1.1n {vdd * awake})
rwl wl_drive wld 50

* cell 15 always flips to 0, the others flip with it or are written the 1 they hold; the control section
* weakens cell 15's access devices so that it flips late
vflip flip_drive 0 0
rflip flip_drive flip 50
vother other_drive 0 {vdd * (1 - flip_all)}
rother other_drive other 50
xfooter vgf pa pb wfoot slp vdd 0 rgs_footer
xwires wld wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 vgf vg_0 vg_1 vg_2 vg_3 vg_4 vg_5 vg_6 vg_7 vg_8 vg_9 vg_10 vg_11 vg_12 vg_13 vg_14 vg_15 0 rgs_row_wires
xcell0 bl0 blb0 wl_0 vg_0 vdd 0 rgs_bitcell
xload0 bl0 blb0 wl_0 vg_0 0 rgs_slice_load
xprecharge0 bl0 blb0 pre_b vdd 0 rgs_precharge
xwrite0 bl0 blb0 other wen vdd 0 rgs_write_driver
xcell1 bl1 blb1 wl_1 vg_1 vdd 0 rgs_bitcell
xload1 bl1 blb1 wl_1 vg_1 0 rgs_slice_load
xprecharge1 bl1 blb1 pre_b vdd 0 rgs_precharge
xwrite1 bl1 blb1 other wen vdd 0 rgs_write_driver
xcell2 bl2 blb2 wl_2 vg_2 vdd 0 rgs_bitcell
xload2 bl2 blb2 wl_2 vg_2 0 rgs_slice_load
xprecharge2 bl2 blb2 pre_b vdd 0 rgs_precharge
xwrite2 bl2 blb2 other wen vdd 0 rgs_write_driver
xcell3 bl3 blb3 wl_3 vg_3 vdd 0 rgs_bitcell
xload3 bl3 blb3 wl_3 vg_3 0 rgs_slice_load
xprecharge3 bl3 blb3 pre_b vdd 0 rgs_precharge
xwrite3 bl3 blb3 other wen vdd 0 rgs_write_driver
xcell4 bl4 blb4 wl_4 vg_4 vdd 0 rgs_bitcell
xload4 bl4 blb4 wl_4 vg_4 0 rgs_slice_load
xprecharge4 bl4 blb4 pre_b vdd 0 rgs_precharge
xwrite4 bl4 blb4 other wen vdd 0 rgs_write_driver
xcell5 bl5 blb5 wl_5 vg_5 vdd 0 rgs_bitcell
xload5 bl5 blb5 wl_5 vg_5 0 rgs_slice_load
xprecharge5 bl5 blb5 pre_b vdd 0 rgs_precharge
xwrite5 bl5 blb5 other wen vdd 0 rgs_write_driver
xcell6 bl6 blb6 wl_6 vg_6 vdd 0 rgs_bitcell
xload6 bl6 blb6 wl_6 vg_6 0 rgs_slice_load
xprecharge6 bl6 blb6 pre_b vdd 0 rgs_precharge
xwrite6 bl6 blb6 other wen vdd 0 rgs_write_driver
xcell7 bl7 blb7 wl_7 vg_7 vdd 0 rgs_bitcell
xload7 bl7 blb7 wl_7 vg_7 0 rgs_slice_load
xprecharge7 bl7 blb7 pre_b vdd 0 rgs_precharge
xwrite7 bl7 blb7 other wen vdd 0 rgs_write_driver
xcell8 bl8 blb8 wl_8 vg_8 vdd 0 rgs_bitcell
xload8 bl8 blb8 wl_8 vg_8 0 rgs_slice_load
xprecharge8 bl8 blb8 pre_b vdd 0 rgs_precharge
xwrite8 bl8 blb8 other wen vdd 0 rgs_write_driver
xcell9 bl9 blb9 wl_9 vg_9 vdd 0 rgs_bitcell
xload9 bl9 blb9 wl_9 vg_9 0 rgs_slice_load
xprecharge9 bl9 blb9 pre_b vdd 0 rgs_precharge
xwrite9 bl9 blb9 other wen vdd 0 rgs_write_driver
xcell10 bl10 blb10 wl_10 vg_10 vdd 0 rgs_bitcell
xload10 bl10 blb10 wl_10 vg_10 0 rgs_slice_load
xprecharge10 bl10 blb10 pre_b vdd 0 rgs_precharge
xwrite10 bl10 blb10 other wen vdd 0 rgs_write_driver
xcell11 bl11 blb11 wl_11 vg_11 vdd 0 rgs_bitcell
xload11 bl11 blb11 wl_11 vg_11 0 rgs_slice_load
xprecharge11 bl11 blb11 pre_b vdd 0 rgs_precharge
xwrite11 bl11 blb11 other wen vdd 0 rgs_write_driver
xcell12 bl12 blb12 wl_12 vg_12 vdd 0 rgs_bitcell
xload12 bl12 blb12 wl_12 vg_12 0 rgs_slice_load
xprecharge12 bl12 blb12 pre_b vdd 0 rgs_precharge
xwrite12 bl12 blb12 other wen vdd 0 rgs_write_driver
xcell13 bl13 blb13 wl_13 vg_13 vdd 0 rgs_bitcell
xload13 bl13 blb13 wl_13 vg_13 0 rgs_slice_load
xprecharge13 bl13 blb13 pre_b vdd 0 rgs_precharge
xwrite13 bl13 blb13 other wen vdd 0 rgs_write_driver
xcell14 bl14 blb14 wl_14 vg_14 vdd 0 rgs_bitcell
xload14 bl14 blb14 wl_14 vg_14 0 rgs_slice_load
xprecharge14 bl14 blb14 pre_b vdd 0 rgs_precharge
xwrite14 bl14 blb14 other wen vdd 0 rgs_write_driver
xcell15 bl15 blb15 wl_15 vg_15 vdd 0 rgs_bitcell
xload15 bl15 blb15 wl_15 vg_15 0 rgs_slice_load
xprecharge15 bl15 blb15 pre_b vdd 0 rgs_precharge
xwrite15 bl15 blb15 flip wen vdd 0 rgs_write_driver

.nodeset v(xcell0.q)={vdd} v(xcell0.qb)=0 v(xcell1.q)={vdd} v(xcell1.qb)=0 v(xcell2.q)={vdd} v(xcell2.qb)=0 v(xcell3.q)={vdd} v(xcell3.qb)=0 v(xcell4.q)={vdd} v(xcell4.qb)=0 v(xcell5.q)={vdd} v(xcell5.qb)=0 v(xcell6.q)={vdd} v(xcell6.qb)=0 v(xcell7.q)={vdd} v(xcell7.qb)=0 v(xcell8.q)={vdd} v(xcell8.qb)=0 v(xcell9.q)={vdd} v(xcell9.qb)=0 v(xcell10.q)={vdd} v(xcell10.qb)=0 v(xcell11.q)={vdd} v(xcell11.qb)=0 v(xcell12.q)={vdd} v(xcell12.qb)=0 v(xcell13.q)={vdd} v(xcell13.qb)=0 v(xcell14.q)={vdd} v(xcell14.qb)=0 v(xcell15.q)={vdd} v(xcell15.qb)=0
.option klu
.save v(wl_15) v(vg_15) v(xcell15.q) v(xcell15.qb)
.end
