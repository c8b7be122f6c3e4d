riegroundsram R1: CLK held high while SLEEP rises 2.0 ns after its rise, then wake
* typed out by tools/gen_r1_bench.py, do not edit
.include spice/rgs_macro.spice
.include spice/rgs_core.spice
.include spice/rgs_row_wires.spice
.include spice/rgs_column_wires.spice
.include spice/rgs_control_wires.spice
.include benches/q_load.spice

.option klu gmin=1e-15

vvdd vdd 0 {vdd}
xmacro vdd 0 clk sleep tm we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 bist_done bist_pass rgs_macro

* inputs through 50 ohm with 100 ps edges
va0 a0_drive 0 pwl(0.0000n {0*vdd} 4.0000n {0*vdd} 4.1000n {1*vdd} 14.0000n {1*vdd} 14.1000n {0*vdd} 34.0000n {0*vdd} 34.1000n {1*vdd} 104.0000n {1*vdd} 104.1000n {0*vdd} 114.0000n {0*vdd} 114.1000n {1*vdd})
ra0 a0_drive a0 50
va1 a1_drive 0 pwl(0.0000n {0*vdd} 4.0000n {0*vdd} 4.1000n {1*vdd} 14.0000n {1*vdd} 14.1000n {0*vdd} 34.0000n {0*vdd} 34.1000n {1*vdd} 104.0000n {1*vdd} 104.1000n {0*vdd} 114.0000n {0*vdd} 114.1000n {1*vdd})
ra1 a1_drive a1 50
va2 a2_drive 0 pwl(0.0000n {0*vdd} 14.0000n {0*vdd} 14.1000n {1*vdd} 34.0000n {1*vdd} 34.1000n {0*vdd} 104.0000n {0*vdd} 104.1000n {1*vdd} 114.0000n {1*vdd} 114.1000n {0*vdd})
ra2 a2_drive a2 50
va3 a3_drive 0 pwl(0.0000n {0*vdd} 14.0000n {0*vdd} 14.1000n {1*vdd} 34.0000n {1*vdd} 34.1000n {0*vdd} 104.0000n {0*vdd} 104.1000n {1*vdd} 114.0000n {1*vdd} 114.1000n {0*vdd})
ra3 a3_drive a3 50
vd0 d0_drive 0 pwl(0.0000n {0*vdd} 14.0000n {0*vdd} 14.1000n {1*vdd})
rd0 d0_drive d0 50
vd1 d1_drive 0 pwl(0.0000n {0*vdd} 4.0000n {0*vdd} 4.1000n {1*vdd} 14.0000n {1*vdd} 14.1000n {0*vdd})
rd1 d1_drive d1 50
vd2 d2_drive 0 pwl(0.0000n {0*vdd} 14.0000n {0*vdd} 14.1000n {1*vdd})
rd2 d2_drive d2 50
vd3 d3_drive 0 pwl(0.0000n {0*vdd} 4.0000n {0*vdd} 4.1000n {1*vdd} 14.0000n {1*vdd} 14.1000n {0*vdd})
rd3 d3_drive d3 50
vd4 d4_drive 0 pwl(0.0000n {0*vdd} 4.0000n {0*vdd} 4.1000n {1*vdd} 14.0000n {1*vdd} 14.1000n {0*vdd})
rd4 d4_drive d4 50
vd5 d5_drive 0 pwl(0.0000n {0*vdd} 14.0000n {0*vdd} 14.1000n {1*vdd})
rd5 d5_drive d5 50
vd6 d6_drive 0 pwl(0.0000n {0*vdd} 4.0000n {0*vdd} 4.1000n {1*vdd} 14.0000n {1*vdd} 14.1000n {0*vdd})
rd6 d6_drive d6 50
vd7 d7_drive 0 pwl(0.0000n {0*vdd} 14.0000n {0*vdd} 14.1000n {1*vdd})
rd7 d7_drive d7 50
vd8 d8_drive 0 pwl(0.0000n {0*vdd} 14.0000n {0*vdd} 14.1000n {1*vdd})
rd8 d8_drive d8 50
vd9 d9_drive 0 pwl(0.0000n {0*vdd} 14.0000n {0*vdd} 14.1000n {1*vdd})
rd9 d9_drive d9 50
vd10 d10_drive 0 pwl(0.0000n {0*vdd} 4.0000n {0*vdd} 4.1000n {1*vdd} 14.0000n {1*vdd} 14.1000n {0*vdd})
rd10 d10_drive d10 50
vd11 d11_drive 0 pwl(0.0000n {0*vdd} 4.0000n {0*vdd} 4.1000n {1*vdd} 14.0000n {1*vdd} 14.1000n {0*vdd})
rd11 d11_drive d11 50
vd12 d12_drive 0 pwl(0.0000n {0*vdd} 4.0000n {0*vdd} 4.1000n {1*vdd} 14.0000n {1*vdd} 14.1000n {0*vdd})
rd12 d12_drive d12 50
vd13 d13_drive 0 pwl(0.0000n {0*vdd} 4.0000n {0*vdd} 4.1000n {1*vdd} 14.0000n {1*vdd} 14.1000n {0*vdd})
rd13 d13_drive d13 50
vd14 d14_drive 0 pwl(0.0000n {0*vdd} 14.0000n {0*vdd} 14.1000n {1*vdd})
rd14 d14_drive d14 50
vd15 d15_drive 0 pwl(0.0000n {0*vdd} 14.0000n {0*vdd} 14.1000n {1*vdd})
rd15 d15_drive d15 50
vwe we_drive 0 pwl(0.0000n {0*vdd} 4.0000n {0*vdd} 4.1000n {1*vdd} 24.0000n {1*vdd} 24.1000n {0*vdd} 35.3000n {0*vdd} 35.4000n {1*vdd} 104.0000n {1*vdd} 104.1000n {0*vdd})
rwe we_drive we 50
vclk clk_drive 0 pwl(0.0000n {0*vdd} 5.0000n {0*vdd} 5.1000n {1*vdd} 10.0000n {1*vdd} 10.1000n {0*vdd} 15.0000n {0*vdd} 15.1000n {1*vdd} 20.0000n {1*vdd} 20.1000n {0*vdd} 25.0000n {0*vdd} 25.1000n {1*vdd} 30.0000n {1*vdd} 30.1000n {0*vdd} 35.0000n {0*vdd} 35.1000n {1*vdd} 60.0000n {1*vdd} 60.1000n {0*vdd} 65.0000n {0*vdd} 65.1000n {1*vdd} 70.0000n {1*vdd} 70.1000n {0*vdd} 75.0000n {0*vdd} 75.1000n {1*vdd} 80.0000n {1*vdd} 80.1000n {0*vdd} 85.0000n {0*vdd} 85.1000n {1*vdd} 90.0000n {1*vdd} 90.1000n {0*vdd} 95.0000n {0*vdd} 95.1000n {1*vdd} 100.0000n {1*vdd} 100.1000n {0*vdd} 105.0000n {0*vdd} 105.1000n {1*vdd} 110.0000n {1*vdd} 110.1000n {0*vdd} 115.0000n {0*vdd} 115.1000n {1*vdd} 120.0000n {1*vdd} 120.1000n {0*vdd})
rclk clk_drive clk 50
vtm tm_drive 0 pwl(0.0000n {0*vdd})
rtm tm_drive tm 50
vsleep sleep_drive 0 pwl(0.0000n {0*vdd} 37.0000n {0*vdd} 37.1000n {1*vdd} 104.0000n {1*vdd} 104.1000n {0*vdd})
rsleep sleep_drive sleep 50

* q loads
xqload0 q0 vdd rgs_q_load
xqload1 q1 vdd rgs_q_load
xqload2 q2 vdd rgs_q_load
xqload3 q3 vdd rgs_q_load
xqload4 q4 vdd rgs_q_load
xqload5 q5 vdd rgs_q_load
xqload6 q6 vdd rgs_q_load
xqload7 q7 vdd rgs_q_load
xqload8 q8 vdd rgs_q_load
xqload9 q9 vdd rgs_q_load
xqload10 q10 vdd rgs_q_load
xqload11 q11 vdd rgs_q_load
xqload12 q12 vdd rgs_q_load
xqload13 q13 vdd rgs_q_load
xqload14 q14 vdd rgs_q_load
xqload15 q15 vdd rgs_q_load

* cells preset, SLEEP low from the start
.ic v(xmacro.xcore.xcolumn0.x0.q)={vdd}
.ic v(xmacro.xcore.xcolumn1.x0.q)={vdd}
.ic v(xmacro.xcore.xcolumn2.x0.q)={vdd}
.ic v(xmacro.xcore.xcolumn3.x0.q)={vdd}
.ic v(xmacro.xcore.xcolumn4.x0.qb)={vdd}
.ic v(xmacro.xcore.xcolumn5.x0.qb)={vdd}
.ic v(xmacro.xcore.xcolumn6.x0.qb)={vdd}
.ic v(xmacro.xcore.xcolumn7.x0.qb)={vdd}
.ic v(xmacro.xcore.xcolumn8.x0.q)={vdd}
.ic v(xmacro.xcore.xcolumn9.x0.q)={vdd}
.ic v(xmacro.xcore.xcolumn10.x0.q)={vdd}
.ic v(xmacro.xcore.xcolumn11.x0.q)={vdd}
.ic v(xmacro.xcore.xcolumn12.x0.qb)={vdd}
.ic v(xmacro.xcore.xcolumn13.x0.qb)={vdd}
.ic v(xmacro.xcore.xcolumn14.x0.qb)={vdd}
.ic v(xmacro.xcore.xcolumn15.x0.qb)={vdd}
.ic v(xmacro.xcore.xcolumn0.x1.qb)={vdd}
.ic v(xmacro.xcore.xcolumn1.x1.qb)={vdd}
.ic v(xmacro.xcore.xcolumn2.x1.qb)={vdd}
.ic v(xmacro.xcore.xcolumn3.x1.qb)={vdd}
.ic v(xmacro.xcore.xcolumn4.x1.q)={vdd}
.ic v(xmacro.xcore.xcolumn5.x1.q)={vdd}
.ic v(xmacro.xcore.xcolumn6.x1.q)={vdd}
.ic v(xmacro.xcore.xcolumn7.x1.q)={vdd}
.ic v(xmacro.xcore.xcolumn8.x1.qb)={vdd}
.ic v(xmacro.xcore.xcolumn9.x1.qb)={vdd}
.ic v(xmacro.xcore.xcolumn10.x1.qb)={vdd}
.ic v(xmacro.xcore.xcolumn11.x1.qb)={vdd}
.ic v(xmacro.xcore.xcolumn12.x1.q)={vdd}
.ic v(xmacro.xcore.xcolumn13.x1.q)={vdd}
.ic v(xmacro.xcore.xcolumn14.x1.q)={vdd}
.ic v(xmacro.xcore.xcolumn15.x1.q)={vdd}
.ic v(xmacro.xcore.xcolumn0.x2.q)={vdd}
.ic v(xmacro.xcore.xcolumn1.x2.q)={vdd}
.ic v(xmacro.xcore.xcolumn2.x2.q)={vdd}
.ic v(xmacro.xcore.xcolumn3.x2.q)={vdd}
.ic v(xmacro.xcore.xcolumn4.x2.qb)={vdd}
.ic v(xmacro.xcore.xcolumn5.x2.qb)={vdd}
.ic v(xmacro.xcore.xcolumn6.x2.qb)={vdd}
.ic v(xmacro.xcore.xcolumn7.x2.qb)={vdd}
.ic v(xmacro.xcore.xcolumn8.x2.q)={vdd}
.ic v(xmacro.xcore.xcolumn9.x2.q)={vdd}
.ic v(xmacro.xcore.xcolumn10.x2.q)={vdd}
.ic v(xmacro.xcore.xcolumn11.x2.q)={vdd}
.ic v(xmacro.xcore.xcolumn12.x2.qb)={vdd}
.ic v(xmacro.xcore.xcolumn13.x2.qb)={vdd}
.ic v(xmacro.xcore.xcolumn14.x2.qb)={vdd}
.ic v(xmacro.xcore.xcolumn15.x2.qb)={vdd}
.ic v(xmacro.xcore.xcolumn0.x3.qb)={vdd}
.ic v(xmacro.xcore.xcolumn1.x3.qb)={vdd}
.ic v(xmacro.xcore.xcolumn2.x3.qb)={vdd}
.ic v(xmacro.xcore.xcolumn3.x3.qb)={vdd}
.ic v(xmacro.xcore.xcolumn4.x3.q)={vdd}
.ic v(xmacro.xcore.xcolumn5.x3.q)={vdd}
.ic v(xmacro.xcore.xcolumn6.x3.q)={vdd}
.ic v(xmacro.xcore.xcolumn7.x3.q)={vdd}
.ic v(xmacro.xcore.xcolumn8.x3.qb)={vdd}
.ic v(xmacro.xcore.xcolumn9.x3.qb)={vdd}
.ic v(xmacro.xcore.xcolumn10.x3.qb)={vdd}
.ic v(xmacro.xcore.xcolumn11.x3.qb)={vdd}
.ic v(xmacro.xcore.xcolumn12.x3.q)={vdd}
.ic v(xmacro.xcore.xcolumn13.x3.q)={vdd}
.ic v(xmacro.xcore.xcolumn14.x3.q)={vdd}
.ic v(xmacro.xcore.xcolumn15.x3.q)={vdd}
.ic v(xmacro.xcore.xcolumn0.x4.q)={vdd}
.ic v(xmacro.xcore.xcolumn1.x4.q)={vdd}
.ic v(xmacro.xcore.xcolumn2.x4.q)={vdd}
.ic v(xmacro.xcore.xcolumn3.x4.q)={vdd}
.ic v(xmacro.xcore.xcolumn4.x4.qb)={vdd}
.ic v(xmacro.xcore.xcolumn5.x4.qb)={vdd}
.ic v(xmacro.xcore.xcolumn6.x4.qb)={vdd}
.ic v(xmacro.xcore.xcolumn7.x4.qb)={vdd}
.ic v(xmacro.xcore.xcolumn8.x4.q)={vdd}
.ic v(xmacro.xcore.xcolumn9.x4.q)={vdd}
.ic v(xmacro.xcore.xcolumn10.x4.q)={vdd}
.ic v(xmacro.xcore.xcolumn11.x4.q)={vdd}
.ic v(xmacro.xcore.xcolumn12.x4.qb)={vdd}
.ic v(xmacro.xcore.xcolumn13.x4.qb)={vdd}
.ic v(xmacro.xcore.xcolumn14.x4.qb)={vdd}
.ic v(xmacro.xcore.xcolumn15.x4.qb)={vdd}
.ic v(xmacro.xcore.xcolumn0.x5.qb)={vdd}
.ic v(xmacro.xcore.xcolumn1.x5.qb)={vdd}
.ic v(xmacro.xcore.xcolumn2.x5.qb)={vdd}
.ic v(xmacro.xcore.xcolumn3.x5.qb)={vdd}
.ic v(xmacro.xcore.xcolumn4.x5.q)={vdd}
.ic v(xmacro.xcore.xcolumn5.x5.q)={vdd}
.ic v(xmacro.xcore.xcolumn6.x5.q)={vdd}
.ic v(xmacro.xcore.xcolumn7.x5.q)={vdd}
.ic v(xmacro.xcore.xcolumn8.x5.qb)={vdd}
.ic v(xmacro.xcore.xcolumn9.x5.qb)={vdd}
.ic v(xmacro.xcore.xcolumn10.x5.qb)={vdd}
.ic v(xmacro.xcore.xcolumn11.x5.qb)={vdd}
.ic v(xmacro.xcore.xcolumn12.x5.q)={vdd}
.ic v(xmacro.xcore.xcolumn13.x5.q)={vdd}
.ic v(xmacro.xcore.xcolumn14.x5.q)={vdd}
.ic v(xmacro.xcore.xcolumn15.x5.q)={vdd}
.ic v(xmacro.xcore.xcolumn0.x6.q)={vdd}
.ic v(xmacro.xcore.xcolumn1.x6.q)={vdd}
.ic v(xmacro.xcore.xcolumn2.x6.q)={vdd}
.ic v(xmacro.xcore.xcolumn3.x6.q)={vdd}
.ic v(xmacro.xcore.xcolumn4.x6.qb)={vdd}
.ic v(xmacro.xcore.xcolumn5.x6.qb)={vdd}
.ic v(xmacro.xcore.xcolumn6.x6.qb)={vdd}
.ic v(xmacro.xcore.xcolumn7.x6.qb)={vdd}
.ic v(xmacro.xcore.xcolumn8.x6.q)={vdd}
.ic v(xmacro.xcore.xcolumn9.x6.q)={vdd}
.ic v(xmacro.xcore.xcolumn10.x6.q)={vdd}
.ic v(xmacro.xcore.xcolumn11.x6.q)={vdd}
.ic v(xmacro.xcore.xcolumn12.x6.qb)={vdd}
.ic v(xmacro.xcore.xcolumn13.x6.qb)={vdd}
.ic v(xmacro.xcore.xcolumn14.x6.qb)={vdd}
.ic v(xmacro.xcore.xcolumn15.x6.qb)={vdd}
.ic v(xmacro.xcore.xcolumn0.x7.qb)={vdd}
.ic v(xmacro.xcore.xcolumn1.x7.qb)={vdd}
.ic v(xmacro.xcore.xcolumn2.x7.qb)={vdd}
.ic v(xmacro.xcore.xcolumn3.x7.qb)={vdd}
.ic v(xmacro.xcore.xcolumn4.x7.q)={vdd}
.ic v(xmacro.xcore.xcolumn5.x7.q)={vdd}
.ic v(xmacro.xcore.xcolumn6.x7.q)={vdd}
.ic v(xmacro.xcore.xcolumn7.x7.q)={vdd}
.ic v(xmacro.xcore.xcolumn8.x7.qb)={vdd}
.ic v(xmacro.xcore.xcolumn9.x7.qb)={vdd}
.ic v(xmacro.xcore.xcolumn10.x7.qb)={vdd}
.ic v(xmacro.xcore.xcolumn11.x7.qb)={vdd}
.ic v(xmacro.xcore.xcolumn12.x7.q)={vdd}
.ic v(xmacro.xcore.xcolumn13.x7.q)={vdd}
.ic v(xmacro.xcore.xcolumn14.x7.q)={vdd}
.ic v(xmacro.xcore.xcolumn15.x7.q)={vdd}
.ic v(xmacro.xcore.xcolumn0.x8.q)={vdd}
.ic v(xmacro.xcore.xcolumn1.x8.q)={vdd}
.ic v(xmacro.xcore.xcolumn2.x8.q)={vdd}
.ic v(xmacro.xcore.xcolumn3.x8.q)={vdd}
.ic v(xmacro.xcore.xcolumn4.x8.qb)={vdd}
.ic v(xmacro.xcore.xcolumn5.x8.qb)={vdd}
.ic v(xmacro.xcore.xcolumn6.x8.qb)={vdd}
.ic v(xmacro.xcore.xcolumn7.x8.qb)={vdd}
.ic v(xmacro.xcore.xcolumn8.x8.q)={vdd}
.ic v(xmacro.xcore.xcolumn9.x8.q)={vdd}
.ic v(xmacro.xcore.xcolumn10.x8.q)={vdd}
.ic v(xmacro.xcore.xcolumn11.x8.q)={vdd}
.ic v(xmacro.xcore.xcolumn12.x8.qb)={vdd}
.ic v(xmacro.xcore.xcolumn13.x8.qb)={vdd}
.ic v(xmacro.xcore.xcolumn14.x8.qb)={vdd}
.ic v(xmacro.xcore.xcolumn15.x8.qb)={vdd}
.ic v(xmacro.xcore.xcolumn0.x9.qb)={vdd}
.ic v(xmacro.xcore.xcolumn1.x9.qb)={vdd}
.ic v(xmacro.xcore.xcolumn2.x9.qb)={vdd}
.ic v(xmacro.xcore.xcolumn3.x9.qb)={vdd}
.ic v(xmacro.xcore.xcolumn4.x9.q)={vdd}
.ic v(xmacro.xcore.xcolumn5.x9.q)={vdd}
.ic v(xmacro.xcore.xcolumn6.x9.q)={vdd}
.ic v(xmacro.xcore.xcolumn7.x9.q)={vdd}
.ic v(xmacro.xcore.xcolumn8.x9.qb)={vdd}
.ic v(xmacro.xcore.xcolumn9.x9.qb)={vdd}
.ic v(xmacro.xcore.xcolumn10.x9.qb)={vdd}
.ic v(xmacro.xcore.xcolumn11.x9.qb)={vdd}
.ic v(xmacro.xcore.xcolumn12.x9.q)={vdd}
.ic v(xmacro.xcore.xcolumn13.x9.q)={vdd}
.ic v(xmacro.xcore.xcolumn14.x9.q)={vdd}
.ic v(xmacro.xcore.xcolumn15.x9.q)={vdd}
.ic v(xmacro.xcore.xcolumn0.x10.q)={vdd}
.ic v(xmacro.xcore.xcolumn1.x10.q)={vdd}
.ic v(xmacro.xcore.xcolumn2.x10.q)={vdd}
.ic v(xmacro.xcore.xcolumn3.x10.q)={vdd}
.ic v(xmacro.xcore.xcolumn4.x10.qb)={vdd}
.ic v(xmacro.xcore.xcolumn5.x10.qb)={vdd}
.ic v(xmacro.xcore.xcolumn6.x10.qb)={vdd}
.ic v(xmacro.xcore.xcolumn7.x10.qb)={vdd}
.ic v(xmacro.xcore.xcolumn8.x10.q)={vdd}
.ic v(xmacro.xcore.xcolumn9.x10.q)={vdd}
.ic v(xmacro.xcore.xcolumn10.x10.q)={vdd}
.ic v(xmacro.xcore.xcolumn11.x10.q)={vdd}
.ic v(xmacro.xcore.xcolumn12.x10.qb)={vdd}
.ic v(xmacro.xcore.xcolumn13.x10.qb)={vdd}
.ic v(xmacro.xcore.xcolumn14.x10.qb)={vdd}
.ic v(xmacro.xcore.xcolumn15.x10.qb)={vdd}
.ic v(xmacro.xcore.xcolumn0.x11.qb)={vdd}
.ic v(xmacro.xcore.xcolumn1.x11.qb)={vdd}
.ic v(xmacro.xcore.xcolumn2.x11.qb)={vdd}
.ic v(xmacro.xcore.xcolumn3.x11.qb)={vdd}
.ic v(xmacro.xcore.xcolumn4.x11.q)={vdd}
.ic v(xmacro.xcore.xcolumn5.x11.q)={vdd}
.ic v(xmacro.xcore.xcolumn6.x11.q)={vdd}
.ic v(xmacro.xcore.xcolumn7.x11.q)={vdd}
.ic v(xmacro.xcore.xcolumn8.x11.qb)={vdd}
.ic v(xmacro.xcore.xcolumn9.x11.qb)={vdd}
.ic v(xmacro.xcore.xcolumn10.x11.qb)={vdd}
.ic v(xmacro.xcore.xcolumn11.x11.qb)={vdd}
.ic v(xmacro.xcore.xcolumn12.x11.q)={vdd}
.ic v(xmacro.xcore.xcolumn13.x11.q)={vdd}
.ic v(xmacro.xcore.xcolumn14.x11.q)={vdd}
.ic v(xmacro.xcore.xcolumn15.x11.q)={vdd}
.ic v(xmacro.xcore.xcolumn0.x12.q)={vdd}
.ic v(xmacro.xcore.xcolumn1.x12.q)={vdd}
.ic v(xmacro.xcore.xcolumn2.x12.q)={vdd}
.ic v(xmacro.xcore.xcolumn3.x12.q)={vdd}
.ic v(xmacro.xcore.xcolumn4.x12.qb)={vdd}
.ic v(xmacro.xcore.xcolumn5.x12.qb)={vdd}
.ic v(xmacro.xcore.xcolumn6.x12.qb)={vdd}
.ic v(xmacro.xcore.xcolumn7.x12.qb)={vdd}
.ic v(xmacro.xcore.xcolumn8.x12.q)={vdd}
.ic v(xmacro.xcore.xcolumn9.x12.q)={vdd}
.ic v(xmacro.xcore.xcolumn10.x12.q)={vdd}
.ic v(xmacro.xcore.xcolumn11.x12.q)={vdd}
.ic v(xmacro.xcore.xcolumn12.x12.qb)={vdd}
.ic v(xmacro.xcore.xcolumn13.x12.qb)={vdd}
.ic v(xmacro.xcore.xcolumn14.x12.qb)={vdd}
.ic v(xmacro.xcore.xcolumn15.x12.qb)={vdd}
.ic v(xmacro.xcore.xcolumn0.x13.qb)={vdd}
.ic v(xmacro.xcore.xcolumn1.x13.qb)={vdd}
.ic v(xmacro.xcore.xcolumn2.x13.qb)={vdd}
.ic v(xmacro.xcore.xcolumn3.x13.qb)={vdd}
.ic v(xmacro.xcore.xcolumn4.x13.q)={vdd}
.ic v(xmacro.xcore.xcolumn5.x13.q)={vdd}
.ic v(xmacro.xcore.xcolumn6.x13.q)={vdd}
.ic v(xmacro.xcore.xcolumn7.x13.q)={vdd}
.ic v(xmacro.xcore.xcolumn8.x13.qb)={vdd}
.ic v(xmacro.xcore.xcolumn9.x13.qb)={vdd}
.ic v(xmacro.xcore.xcolumn10.x13.qb)={vdd}
.ic v(xmacro.xcore.xcolumn11.x13.qb)={vdd}
.ic v(xmacro.xcore.xcolumn12.x13.q)={vdd}
.ic v(xmacro.xcore.xcolumn13.x13.q)={vdd}
.ic v(xmacro.xcore.xcolumn14.x13.q)={vdd}
.ic v(xmacro.xcore.xcolumn15.x13.q)={vdd}
.ic v(xmacro.xcore.xcolumn0.x14.q)={vdd}
.ic v(xmacro.xcore.xcolumn1.x14.q)={vdd}
.ic v(xmacro.xcore.xcolumn2.x14.q)={vdd}
.ic v(xmacro.xcore.xcolumn3.x14.q)={vdd}
.ic v(xmacro.xcore.xcolumn4.x14.qb)={vdd}
.ic v(xmacro.xcore.xcolumn5.x14.qb)={vdd}
.ic v(xmacro.xcore.xcolumn6.x14.qb)={vdd}
.ic v(xmacro.xcore.xcolumn7.x14.qb)={vdd}
.ic v(xmacro.xcore.xcolumn8.x14.q)={vdd}
.ic v(xmacro.xcore.xcolumn9.x14.q)={vdd}
.ic v(xmacro.xcore.xcolumn10.x14.q)={vdd}
.ic v(xmacro.xcore.xcolumn11.x14.q)={vdd}
.ic v(xmacro.xcore.xcolumn12.x14.qb)={vdd}
.ic v(xmacro.xcore.xcolumn13.x14.qb)={vdd}
.ic v(xmacro.xcore.xcolumn14.x14.qb)={vdd}
.ic v(xmacro.xcore.xcolumn15.x14.qb)={vdd}
.ic v(xmacro.xcore.xcolumn0.x15.qb)={vdd}
.ic v(xmacro.xcore.xcolumn1.x15.qb)={vdd}
.ic v(xmacro.xcore.xcolumn2.x15.qb)={vdd}
.ic v(xmacro.xcore.xcolumn3.x15.qb)={vdd}
.ic v(xmacro.xcore.xcolumn4.x15.q)={vdd}
.ic v(xmacro.xcore.xcolumn5.x15.q)={vdd}
.ic v(xmacro.xcore.xcolumn6.x15.q)={vdd}
.ic v(xmacro.xcore.xcolumn7.x15.q)={vdd}
.ic v(xmacro.xcore.xcolumn8.x15.qb)={vdd}
.ic v(xmacro.xcore.xcolumn9.x15.qb)={vdd}
.ic v(xmacro.xcore.xcolumn10.x15.qb)={vdd}
.ic v(xmacro.xcore.xcolumn11.x15.qb)={vdd}
.ic v(xmacro.xcore.xcolumn12.x15.q)={vdd}
.ic v(xmacro.xcore.xcolumn13.x15.q)={vdd}
.ic v(xmacro.xcore.xcolumn14.x15.q)={vdd}
.ic v(xmacro.xcore.xcolumn15.x15.q)={vdd}
.ic v(xmacro.xcore.xdout0.qr)={vdd}
.ic v(xmacro.xcore.xdout1.qr)={vdd}
.ic v(xmacro.xcore.xdout2.qr)={vdd}
.ic v(xmacro.xcore.xdout3.qr)={vdd}
.ic v(xmacro.xcore.xdout4.qs)={vdd}
.ic v(xmacro.xcore.xdout5.qs)={vdd}
.ic v(xmacro.xcore.xdout6.qs)={vdd}
.ic v(xmacro.xcore.xdout7.qs)={vdd}
.ic v(xmacro.xcore.xdout8.qr)={vdd}
.ic v(xmacro.xcore.xdout9.qr)={vdd}
.ic v(xmacro.xcore.xdout10.qr)={vdd}
.ic v(xmacro.xcore.xdout11.qr)={vdd}
.ic v(xmacro.xcore.xdout12.qs)={vdd}
.ic v(xmacro.xcore.xdout13.qs)={vdd}
.ic v(xmacro.xcore.xdout14.qs)={vdd}
.ic v(xmacro.xcore.xdout15.qs)={vdd}
.ic v(xmacro.xcore.xreg_a0.s1)={vdd}
.ic v(xmacro.xcore.xreg_a1.s1)={vdd}
.ic v(xmacro.xcore.xreg_a2.s1)={vdd}
.ic v(xmacro.xcore.xreg_a3.s1)={vdd}
.ic v(xmacro.xcore.xreg_d0.s1)={vdd}
.ic v(xmacro.xcore.xreg_d1.s1)={vdd}
.ic v(xmacro.xcore.xreg_d2.s1)={vdd}
.ic v(xmacro.xcore.xreg_d3.s1)={vdd}
.ic v(xmacro.xcore.xreg_d4.s1)={vdd}
.ic v(xmacro.xcore.xreg_d5.s1)={vdd}
.ic v(xmacro.xcore.xreg_d6.s1)={vdd}
.ic v(xmacro.xcore.xreg_d7.s1)={vdd}
.ic v(xmacro.xcore.xreg_d8.s1)={vdd}
.ic v(xmacro.xcore.xreg_d9.s1)={vdd}
.ic v(xmacro.xcore.xreg_d10.s1)={vdd}
.ic v(xmacro.xcore.xreg_d11.s1)={vdd}
.ic v(xmacro.xcore.xreg_d12.s1)={vdd}
.ic v(xmacro.xcore.xreg_d13.s1)={vdd}
.ic v(xmacro.xcore.xreg_d14.s1)={vdd}
.ic v(xmacro.xcore.xreg_d15.s1)={vdd}
.ic v(xmacro.xcore.xreg_we.s1)={vdd}
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(clk) v(sleep)
.save v(xmacro.xcore.gclk) v(xmacro.xcore.slp) v(xmacro.xcore.pre_b) v(xmacro.xcore.wlen) v(xmacro.xcore.se) v(xmacro.xcore.dlat) v(xmacro.xcore.vgf3)
.csparam half_supply = {vdd/2}

.control
* ngspice cuts trtol to 1 in a circuit with xspice devices, which doubled the macro deck's time points
set xtrtol=7
tran 0.1n 119.5000n 0 0.1n

* reads
let wrong_before_12 = 0
meas tran q0_before_12 find v(q0) at=29.0000n
let wrong_before_12 = wrong_before_12 + (q0_before_12 lt half_supply)
meas tran q1_before_12 find v(q1) at=29.0000n
let wrong_before_12 = wrong_before_12 + (q1_before_12 gt half_supply)
meas tran q2_before_12 find v(q2) at=29.0000n
let wrong_before_12 = wrong_before_12 + (q2_before_12 lt half_supply)
meas tran q3_before_12 find v(q3) at=29.0000n
let wrong_before_12 = wrong_before_12 + (q3_before_12 gt half_supply)
meas tran q4_before_12 find v(q4) at=29.0000n
let wrong_before_12 = wrong_before_12 + (q4_before_12 gt half_supply)
meas tran q5_before_12 find v(q5) at=29.0000n
let wrong_before_12 = wrong_before_12 + (q5_before_12 lt half_supply)
meas tran q6_before_12 find v(q6) at=29.0000n
let wrong_before_12 = wrong_before_12 + (q6_before_12 gt half_supply)
meas tran q7_before_12 find v(q7) at=29.0000n
let wrong_before_12 = wrong_before_12 + (q7_before_12 lt half_supply)
meas tran q8_before_12 find v(q8) at=29.0000n
let wrong_before_12 = wrong_before_12 + (q8_before_12 lt half_supply)
meas tran q9_before_12 find v(q9) at=29.0000n
let wrong_before_12 = wrong_before_12 + (q9_before_12 lt half_supply)
meas tran q10_before_12 find v(q10) at=29.0000n
let wrong_before_12 = wrong_before_12 + (q10_before_12 gt half_supply)
meas tran q11_before_12 find v(q11) at=29.0000n
let wrong_before_12 = wrong_before_12 + (q11_before_12 gt half_supply)
meas tran q12_before_12 find v(q12) at=29.0000n
let wrong_before_12 = wrong_before_12 + (q12_before_12 gt half_supply)
meas tran q13_before_12 find v(q13) at=29.0000n
let wrong_before_12 = wrong_before_12 + (q13_before_12 gt half_supply)
meas tran q14_before_12 find v(q14) at=29.0000n
let wrong_before_12 = wrong_before_12 + (q14_before_12 lt half_supply)
meas tran q15_before_12 find v(q15) at=29.0000n
let wrong_before_12 = wrong_before_12 + (q15_before_12 lt half_supply)
let wrong_in_flight_3 = 0
meas tran q0_in_flight_3 find v(q0) at=39.0000n
let wrong_in_flight_3 = wrong_in_flight_3 + (q0_in_flight_3 gt half_supply)
meas tran q1_in_flight_3 find v(q1) at=39.0000n
let wrong_in_flight_3 = wrong_in_flight_3 + (q1_in_flight_3 lt half_supply)
meas tran q2_in_flight_3 find v(q2) at=39.0000n
let wrong_in_flight_3 = wrong_in_flight_3 + (q2_in_flight_3 gt half_supply)
meas tran q3_in_flight_3 find v(q3) at=39.0000n
let wrong_in_flight_3 = wrong_in_flight_3 + (q3_in_flight_3 lt half_supply)
meas tran q4_in_flight_3 find v(q4) at=39.0000n
let wrong_in_flight_3 = wrong_in_flight_3 + (q4_in_flight_3 lt half_supply)
meas tran q5_in_flight_3 find v(q5) at=39.0000n
let wrong_in_flight_3 = wrong_in_flight_3 + (q5_in_flight_3 gt half_supply)
meas tran q6_in_flight_3 find v(q6) at=39.0000n
let wrong_in_flight_3 = wrong_in_flight_3 + (q6_in_flight_3 lt half_supply)
meas tran q7_in_flight_3 find v(q7) at=39.0000n
let wrong_in_flight_3 = wrong_in_flight_3 + (q7_in_flight_3 gt half_supply)
meas tran q8_in_flight_3 find v(q8) at=39.0000n
let wrong_in_flight_3 = wrong_in_flight_3 + (q8_in_flight_3 gt half_supply)
meas tran q9_in_flight_3 find v(q9) at=39.0000n
let wrong_in_flight_3 = wrong_in_flight_3 + (q9_in_flight_3 gt half_supply)
meas tran q10_in_flight_3 find v(q10) at=39.0000n
let wrong_in_flight_3 = wrong_in_flight_3 + (q10_in_flight_3 lt half_supply)
meas tran q11_in_flight_3 find v(q11) at=39.0000n
let wrong_in_flight_3 = wrong_in_flight_3 + (q11_in_flight_3 lt half_supply)
meas tran q12_in_flight_3 find v(q12) at=39.0000n
let wrong_in_flight_3 = wrong_in_flight_3 + (q12_in_flight_3 lt half_supply)
meas tran q13_in_flight_3 find v(q13) at=39.0000n
let wrong_in_flight_3 = wrong_in_flight_3 + (q13_in_flight_3 lt half_supply)
meas tran q14_in_flight_3 find v(q14) at=39.0000n
let wrong_in_flight_3 = wrong_in_flight_3 + (q14_in_flight_3 gt half_supply)
meas tran q15_in_flight_3 find v(q15) at=39.0000n
let wrong_in_flight_3 = wrong_in_flight_3 + (q15_in_flight_3 gt half_supply)
let wrong_wake_12 = 0
meas tran q0_wake_12 find v(q0) at=109.0000n
let wrong_wake_12 = wrong_wake_12 + (q0_wake_12 lt half_supply)
meas tran q1_wake_12 find v(q1) at=109.0000n
let wrong_wake_12 = wrong_wake_12 + (q1_wake_12 gt half_supply)
meas tran q2_wake_12 find v(q2) at=109.0000n
let wrong_wake_12 = wrong_wake_12 + (q2_wake_12 lt half_supply)
meas tran q3_wake_12 find v(q3) at=109.0000n
let wrong_wake_12 = wrong_wake_12 + (q3_wake_12 gt half_supply)
meas tran q4_wake_12 find v(q4) at=109.0000n
let wrong_wake_12 = wrong_wake_12 + (q4_wake_12 gt half_supply)
meas tran q5_wake_12 find v(q5) at=109.0000n
let wrong_wake_12 = wrong_wake_12 + (q5_wake_12 lt half_supply)
meas tran q6_wake_12 find v(q6) at=109.0000n
let wrong_wake_12 = wrong_wake_12 + (q6_wake_12 gt half_supply)
meas tran q7_wake_12 find v(q7) at=109.0000n
let wrong_wake_12 = wrong_wake_12 + (q7_wake_12 lt half_supply)
meas tran q8_wake_12 find v(q8) at=109.0000n
let wrong_wake_12 = wrong_wake_12 + (q8_wake_12 lt half_supply)
meas tran q9_wake_12 find v(q9) at=109.0000n
let wrong_wake_12 = wrong_wake_12 + (q9_wake_12 lt half_supply)
meas tran q10_wake_12 find v(q10) at=109.0000n
let wrong_wake_12 = wrong_wake_12 + (q10_wake_12 gt half_supply)
meas tran q11_wake_12 find v(q11) at=109.0000n
let wrong_wake_12 = wrong_wake_12 + (q11_wake_12 gt half_supply)
meas tran q12_wake_12 find v(q12) at=109.0000n
let wrong_wake_12 = wrong_wake_12 + (q12_wake_12 gt half_supply)
meas tran q13_wake_12 find v(q13) at=109.0000n
let wrong_wake_12 = wrong_wake_12 + (q13_wake_12 gt half_supply)
meas tran q14_wake_12 find v(q14) at=109.0000n
let wrong_wake_12 = wrong_wake_12 + (q14_wake_12 lt half_supply)
meas tran q15_wake_12 find v(q15) at=109.0000n
let wrong_wake_12 = wrong_wake_12 + (q15_wake_12 lt half_supply)
let wrong_wake_3 = 0
meas tran q0_wake_3 find v(q0) at=119.0000n
let wrong_wake_3 = wrong_wake_3 + (q0_wake_3 gt half_supply)
meas tran q1_wake_3 find v(q1) at=119.0000n
let wrong_wake_3 = wrong_wake_3 + (q1_wake_3 lt half_supply)
meas tran q2_wake_3 find v(q2) at=119.0000n
let wrong_wake_3 = wrong_wake_3 + (q2_wake_3 gt half_supply)
meas tran q3_wake_3 find v(q3) at=119.0000n
let wrong_wake_3 = wrong_wake_3 + (q3_wake_3 lt half_supply)
meas tran q4_wake_3 find v(q4) at=119.0000n
let wrong_wake_3 = wrong_wake_3 + (q4_wake_3 lt half_supply)
meas tran q5_wake_3 find v(q5) at=119.0000n
let wrong_wake_3 = wrong_wake_3 + (q5_wake_3 gt half_supply)
meas tran q6_wake_3 find v(q6) at=119.0000n
let wrong_wake_3 = wrong_wake_3 + (q6_wake_3 lt half_supply)
meas tran q7_wake_3 find v(q7) at=119.0000n
let wrong_wake_3 = wrong_wake_3 + (q7_wake_3 gt half_supply)
meas tran q8_wake_3 find v(q8) at=119.0000n
let wrong_wake_3 = wrong_wake_3 + (q8_wake_3 gt half_supply)
meas tran q9_wake_3 find v(q9) at=119.0000n
let wrong_wake_3 = wrong_wake_3 + (q9_wake_3 gt half_supply)
meas tran q10_wake_3 find v(q10) at=119.0000n
let wrong_wake_3 = wrong_wake_3 + (q10_wake_3 lt half_supply)
meas tran q11_wake_3 find v(q11) at=119.0000n
let wrong_wake_3 = wrong_wake_3 + (q11_wake_3 lt half_supply)
meas tran q12_wake_3 find v(q12) at=119.0000n
let wrong_wake_3 = wrong_wake_3 + (q12_wake_3 lt half_supply)
meas tran q13_wake_3 find v(q13) at=119.0000n
let wrong_wake_3 = wrong_wake_3 + (q13_wake_3 lt half_supply)
meas tran q14_wake_3 find v(q14) at=119.0000n
let wrong_wake_3 = wrong_wake_3 + (q14_wake_3 gt half_supply)
meas tran q15_wake_3 find v(q15) at=119.0000n
let wrong_wake_3 = wrong_wake_3 + (q15_wake_3 gt half_supply)
let in_flight_errors = wrong_in_flight_3
let wake_errors = wrong_wake_12 + wrong_wake_3
let errors = in_flight_errors + wake_errors + wrong_before_12
print wrong_before_12 wrong_in_flight_3 wrong_wake_12 wrong_wake_3
print in_flight_errors wake_errors errors

* gated clock: the in-flight pulse, and nothing from the latched SLEEP until wake
meas tran gclk_rise when v(xmacro.xcore.gclk)=half_supply rise=1 td=34.5000n
meas tran gclk_fall when v(xmacro.xcore.gclk)=half_supply fall=1 td=35.0000n
let gclk_high_ns = (gclk_fall - gclk_rise) * 1e9
meas tran gclk_sleep_max max v(xmacro.xcore.gclk) from=61.0000n to=104.0000n
let gclk_sleep_max_mv = gclk_sleep_max * 1000
meas tran slp_rise when v(xmacro.xcore.slp)=half_supply rise=1 td=37.0000n
let slp_after_sleep_ns = (slp_rise - 37.0000e-9) * 1e9
meas tran slp_fall when v(xmacro.xcore.slp)=half_supply fall=1 td=104.0000n
let slp_after_wake_ns = (slp_fall - 104.0000e-9) * 1e9
print gclk_high_ns gclk_sleep_max_mv slp_after_sleep_ns slp_after_wake_ns

shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
