riegroundsram power-up: VDD ramped from zero, then CLK, two writes and three reads
* typed out by tools/gen_powerup_bench.py, do not edit
.include spice/rgs_macro.spice
.include spice/rgs_core.spice
.include spice/rgs_row_wires.spice
.include spice/rgs_column_wires.spice
.include spice/rgs_control_wires.spice
.include benches/q_load.spice

.option klu

* supply ramp, and no .ic anywhere: the bench tests the state that the ramp leaves
vvdd vdd 0 pwl(0 0 1000.0n {vdd})

* clock
vclk clk_drive 0 pwl(0.0000n 0 1005.0000n 0 1005.1000n {1*vdd} 1010.0000n {1*vdd} 1010.1000n 0 1015.0000n 0 1015.1000n {1*vdd} 1020.0000n {1*vdd} 1020.1000n 0 1025.0000n 0 1025.1000n {1*vdd} 1030.0000n {1*vdd} 1030.1000n 0 1035.0000n 0 1035.1000n {1*vdd} 1040.0000n {1*vdd} 1040.1000n 0 1045.0000n 0 1045.1000n {1*vdd} 1050.0000n {1*vdd} 1050.1000n 0 1055.0000n 0 1055.1000n {1*vdd} 1060.0000n {1*vdd} 1060.1000n 0 1065.0000n 0 1065.1000n {1*vdd} 1070.0000n {1*vdd} 1070.1000n 0)
rclk clk_drive clk 50

* SLEEP and TM held low, A, D and WE through 50 ohm
vsleep sleep_drive 0 0
rsleep sleep_drive sleep 50
vtm tm_drive 0 0
rtm tm_drive tm 50
va0 a0_drive 0 pwl(0.0000n {0*vdd} 1024.0000n {0*vdd} 1024.1000n {1*vdd} 1034.0000n {1*vdd} 1034.1000n {0*vdd} 1054.0000n {0*vdd} 1054.1000n {1*vdd} 1064.0000n {1*vdd} 1064.1000n {0*vdd})
ra0 a0_drive a0 50
va1 a1_drive 0 pwl(0.0000n {0*vdd} 1034.0000n {0*vdd} 1034.1000n {1*vdd} 1054.0000n {1*vdd} 1054.1000n {0*vdd} 1064.0000n {0*vdd} 1064.1000n {1*vdd})
ra1 a1_drive a1 50
va2 a2_drive 0 pwl(0.0000n {0*vdd} 1024.0000n {0*vdd} 1024.1000n {1*vdd} 1034.0000n {1*vdd} 1034.1000n {0*vdd} 1054.0000n {0*vdd} 1054.1000n {1*vdd} 1064.0000n {1*vdd} 1064.1000n {0*vdd})
ra2 a2_drive a2 50
va3 a3_drive 0 pwl(0.0000n {0*vdd} 1034.0000n {0*vdd} 1034.1000n {1*vdd} 1054.0000n {1*vdd} 1054.1000n {0*vdd} 1064.0000n {0*vdd} 1064.1000n {1*vdd})
ra3 a3_drive a3 50
vd0 d0_drive 0 pwl(0.0000n {0*vdd} 1024.0000n {0*vdd} 1024.1000n {1*vdd} 1034.0000n {1*vdd} 1034.1000n {0*vdd})
rd0 d0_drive d0 50
vd1 d1_drive 0 pwl(0.0000n {0*vdd} 1024.0000n {0*vdd} 1024.1000n {1*vdd} 1034.0000n {1*vdd} 1034.1000n {0*vdd})
rd1 d1_drive d1 50
vd2 d2_drive 0 pwl(0.0000n {0*vdd} 1034.0000n {0*vdd} 1034.1000n {1*vdd})
rd2 d2_drive d2 50
vd3 d3_drive 0 pwl(0.0000n {0*vdd} 1034.0000n {0*vdd} 1034.1000n {1*vdd})
rd3 d3_drive d3 50
vd4 d4_drive 0 pwl(0.0000n {0*vdd} 1034.0000n {0*vdd} 1034.1000n {1*vdd})
rd4 d4_drive d4 50
vd5 d5_drive 0 pwl(0.0000n {0*vdd} 1034.0000n {0*vdd} 1034.1000n {1*vdd})
rd5 d5_drive d5 50
vd6 d6_drive 0 pwl(0.0000n {0*vdd} 1024.0000n {0*vdd} 1024.1000n {1*vdd} 1034.0000n {1*vdd} 1034.1000n {0*vdd})
rd6 d6_drive d6 50
vd7 d7_drive 0 pwl(0.0000n {0*vdd} 1024.0000n {0*vdd} 1024.1000n {1*vdd} 1034.0000n {1*vdd} 1034.1000n {0*vdd})
rd7 d7_drive d7 50
vd8 d8_drive 0 pwl(0.0000n {0*vdd} 1024.0000n {0*vdd} 1024.1000n {1*vdd} 1034.0000n {1*vdd} 1034.1000n {0*vdd})
rd8 d8_drive d8 50
vd9 d9_drive 0 pwl(0.0000n {0*vdd} 1034.0000n {0*vdd} 1034.1000n {1*vdd})
rd9 d9_drive d9 50
vd10 d10_drive 0 pwl(0.0000n {0*vdd} 1024.0000n {0*vdd} 1024.1000n {1*vdd} 1034.0000n {1*vdd} 1034.1000n {0*vdd})
rd10 d10_drive d10 50
vd11 d11_drive 0 pwl(0.0000n {0*vdd} 1034.0000n {0*vdd} 1034.1000n {1*vdd})
rd11 d11_drive d11 50
vd12 d12_drive 0 pwl(0.0000n {0*vdd} 1034.0000n {0*vdd} 1034.1000n {1*vdd})
rd12 d12_drive d12 50
vd13 d13_drive 0 pwl(0.0000n {0*vdd} 1024.0000n {0*vdd} 1024.1000n {1*vdd} 1034.0000n {1*vdd} 1034.1000n {0*vdd})
rd13 d13_drive d13 50
vd14 d14_drive 0 pwl(0.0000n {0*vdd} 1034.0000n {0*vdd} 1034.1000n {1*vdd})
rd14 d14_drive d14 50
vd15 d15_drive 0 pwl(0.0000n {0*vdd} 1024.0000n {0*vdd} 1024.1000n {1*vdd} 1034.0000n {1*vdd} 1034.1000n {0*vdd})
rd15 d15_drive d15 50
vwe we_drive 0 pwl(0.0000n {0*vdd} 1024.0000n {0*vdd} 1024.1000n {1*vdd} 1044.0000n {1*vdd} 1044.1000n {0*vdd})
rwe we_drive we 50

xmacro vdd 0 clk sleep tm we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 bist_done bist_pass rgs_macro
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

.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(clk) v(vdd)
.save v(xmacro.xcore.xtiming.slq) v(xmacro.xcore.xtiming.slqb) v(xmacro.xcore.xtiming.tmq) v(xmacro.xcore.xtiming.tmqb) v(xmacro.xcore.xreg_a0.m1) v(xmacro.xcore.xreg_a0.m2) v(xmacro.xcore.xreg_a1.m1) v(xmacro.xcore.xreg_a1.m2)
.save v(xmacro.xcore.xreg_a2.m1) v(xmacro.xcore.xreg_a2.m2) v(xmacro.xcore.xreg_a3.m1) v(xmacro.xcore.xreg_a3.m2) v(xmacro.xcore.xreg_d0.m1) v(xmacro.xcore.xreg_d0.m2) v(xmacro.xcore.xreg_d1.m1) v(xmacro.xcore.xreg_d1.m2)
.save v(xmacro.xcore.xreg_d2.m1) v(xmacro.xcore.xreg_d2.m2) v(xmacro.xcore.xreg_d3.m1) v(xmacro.xcore.xreg_d3.m2) v(xmacro.xcore.xreg_d4.m1) v(xmacro.xcore.xreg_d4.m2) v(xmacro.xcore.xreg_d5.m1) v(xmacro.xcore.xreg_d5.m2)
.save v(xmacro.xcore.xreg_d6.m1) v(xmacro.xcore.xreg_d6.m2) v(xmacro.xcore.xreg_d7.m1) v(xmacro.xcore.xreg_d7.m2) v(xmacro.xcore.xreg_d8.m1) v(xmacro.xcore.xreg_d8.m2) v(xmacro.xcore.xreg_d9.m1) v(xmacro.xcore.xreg_d9.m2)
.save v(xmacro.xcore.xreg_d10.m1) v(xmacro.xcore.xreg_d10.m2) v(xmacro.xcore.xreg_d11.m1) v(xmacro.xcore.xreg_d11.m2) v(xmacro.xcore.xreg_d12.m1) v(xmacro.xcore.xreg_d12.m2) v(xmacro.xcore.xreg_d13.m1) v(xmacro.xcore.xreg_d13.m2)
.save v(xmacro.xcore.xreg_d14.m1) v(xmacro.xcore.xreg_d14.m2) v(xmacro.xcore.xreg_d15.m1) v(xmacro.xcore.xreg_d15.m2) v(xmacro.xcore.xreg_we.m1) v(xmacro.xcore.xreg_we.m2) v(xmacro.xcore.xreg_a0.s1) v(xmacro.xcore.ar0)
.save v(xmacro.xcore.xreg_a1.s1) v(xmacro.xcore.ar1) v(xmacro.xcore.xreg_a2.s1) v(xmacro.xcore.ar2) v(xmacro.xcore.xreg_a3.s1) v(xmacro.xcore.ar3) v(xmacro.xcore.xreg_d0.s1) v(xmacro.xcore.dr0)
.save v(xmacro.xcore.xreg_d1.s1) v(xmacro.xcore.dr1) v(xmacro.xcore.xreg_d2.s1) v(xmacro.xcore.dr2) v(xmacro.xcore.xreg_d3.s1) v(xmacro.xcore.dr3) v(xmacro.xcore.xreg_d4.s1) v(xmacro.xcore.dr4)
.save v(xmacro.xcore.xreg_d5.s1) v(xmacro.xcore.dr5) v(xmacro.xcore.xreg_d6.s1) v(xmacro.xcore.dr6) v(xmacro.xcore.xreg_d7.s1) v(xmacro.xcore.dr7) v(xmacro.xcore.xreg_d8.s1) v(xmacro.xcore.dr8)
.save v(xmacro.xcore.xreg_d9.s1) v(xmacro.xcore.dr9) v(xmacro.xcore.xreg_d10.s1) v(xmacro.xcore.dr10) v(xmacro.xcore.xreg_d11.s1) v(xmacro.xcore.dr11) v(xmacro.xcore.xreg_d12.s1) v(xmacro.xcore.dr12)
.save v(xmacro.xcore.xreg_d13.s1) v(xmacro.xcore.dr13) v(xmacro.xcore.xreg_d14.s1) v(xmacro.xcore.dr14) v(xmacro.xcore.xreg_d15.s1) v(xmacro.xcore.dr15) v(xmacro.xcore.xreg_we.s1) v(xmacro.xcore.we_r)
.save v(xmacro.xcore.set_b0) v(xmacro.xcore.rst_b0) v(xmacro.xcore.set_b1) v(xmacro.xcore.rst_b1) v(xmacro.xcore.set_b2) v(xmacro.xcore.rst_b2) v(xmacro.xcore.set_b3) v(xmacro.xcore.rst_b3)
.save v(xmacro.xcore.set_b4) v(xmacro.xcore.rst_b4) v(xmacro.xcore.set_b5) v(xmacro.xcore.rst_b5) v(xmacro.xcore.set_b6) v(xmacro.xcore.rst_b6) v(xmacro.xcore.set_b7) v(xmacro.xcore.rst_b7)
.save v(xmacro.xcore.set_b8) v(xmacro.xcore.rst_b8) v(xmacro.xcore.set_b9) v(xmacro.xcore.rst_b9) v(xmacro.xcore.set_b10) v(xmacro.xcore.rst_b10) v(xmacro.xcore.set_b11) v(xmacro.xcore.rst_b11)
.save v(xmacro.xcore.set_b12) v(xmacro.xcore.rst_b12) v(xmacro.xcore.set_b13) v(xmacro.xcore.rst_b13) v(xmacro.xcore.set_b14) v(xmacro.xcore.rst_b14) v(xmacro.xcore.set_b15) v(xmacro.xcore.rst_b15)
.save v(xmacro.xcore.xdout0.qs) v(xmacro.xcore.xdout0.qr) v(xmacro.xcore.xdout1.qs) v(xmacro.xcore.xdout1.qr) v(xmacro.xcore.xdout2.qs) v(xmacro.xcore.xdout2.qr) v(xmacro.xcore.xdout3.qs) v(xmacro.xcore.xdout3.qr)
.save v(xmacro.xcore.xdout4.qs) v(xmacro.xcore.xdout4.qr) v(xmacro.xcore.xdout5.qs) v(xmacro.xcore.xdout5.qr) v(xmacro.xcore.xdout6.qs) v(xmacro.xcore.xdout6.qr) v(xmacro.xcore.xdout7.qs) v(xmacro.xcore.xdout7.qr)
.save v(xmacro.xcore.xdout8.qs) v(xmacro.xcore.xdout8.qr) v(xmacro.xcore.xdout9.qs) v(xmacro.xcore.xdout9.qr) v(xmacro.xcore.xdout10.qs) v(xmacro.xcore.xdout10.qr) v(xmacro.xcore.xdout11.qs) v(xmacro.xcore.xdout11.qr)
.save v(xmacro.xcore.xdout12.qs) v(xmacro.xcore.xdout12.qr) v(xmacro.xcore.xdout13.qs) v(xmacro.xcore.xdout13.qr) v(xmacro.xcore.xdout14.qs) v(xmacro.xcore.xdout14.qr) v(xmacro.xcore.xdout15.qs) v(xmacro.xcore.xdout15.qr)
.csparam half_supply = {vdd/2}

.control
* ngspice cuts trtol to 1 in a circuit with xspice devices, which doubled the macro deck's time points
set xtrtol=7
tran 2.0n 1069.5000n 0 2.0n

* reads
let errors = 0
let wrong_read2 = 0
meas tran q0_read2 find v(q0) at=1049.0000n
let wrong_read2 = wrong_read2 + (q0_read2 gt half_supply)
meas tran q1_read2 find v(q1) at=1049.0000n
let wrong_read2 = wrong_read2 + (q1_read2 gt half_supply)
meas tran q2_read2 find v(q2) at=1049.0000n
let wrong_read2 = wrong_read2 + (q2_read2 lt half_supply)
meas tran q3_read2 find v(q3) at=1049.0000n
let wrong_read2 = wrong_read2 + (q3_read2 lt half_supply)
meas tran q4_read2 find v(q4) at=1049.0000n
let wrong_read2 = wrong_read2 + (q4_read2 lt half_supply)
meas tran q5_read2 find v(q5) at=1049.0000n
let wrong_read2 = wrong_read2 + (q5_read2 lt half_supply)
meas tran q6_read2 find v(q6) at=1049.0000n
let wrong_read2 = wrong_read2 + (q6_read2 gt half_supply)
meas tran q7_read2 find v(q7) at=1049.0000n
let wrong_read2 = wrong_read2 + (q7_read2 gt half_supply)
meas tran q8_read2 find v(q8) at=1049.0000n
let wrong_read2 = wrong_read2 + (q8_read2 gt half_supply)
meas tran q9_read2 find v(q9) at=1049.0000n
let wrong_read2 = wrong_read2 + (q9_read2 lt half_supply)
meas tran q10_read2 find v(q10) at=1049.0000n
let wrong_read2 = wrong_read2 + (q10_read2 gt half_supply)
meas tran q11_read2 find v(q11) at=1049.0000n
let wrong_read2 = wrong_read2 + (q11_read2 lt half_supply)
meas tran q12_read2 find v(q12) at=1049.0000n
let wrong_read2 = wrong_read2 + (q12_read2 lt half_supply)
meas tran q13_read2 find v(q13) at=1049.0000n
let wrong_read2 = wrong_read2 + (q13_read2 gt half_supply)
meas tran q14_read2 find v(q14) at=1049.0000n
let wrong_read2 = wrong_read2 + (q14_read2 lt half_supply)
meas tran q15_read2 find v(q15) at=1049.0000n
let wrong_read2 = wrong_read2 + (q15_read2 gt half_supply)
let errors = errors + wrong_read2
let wrong_read3 = 0
meas tran q0_read3 find v(q0) at=1059.0000n
let wrong_read3 = wrong_read3 + (q0_read3 lt half_supply)
meas tran q1_read3 find v(q1) at=1059.0000n
let wrong_read3 = wrong_read3 + (q1_read3 lt half_supply)
meas tran q2_read3 find v(q2) at=1059.0000n
let wrong_read3 = wrong_read3 + (q2_read3 gt half_supply)
meas tran q3_read3 find v(q3) at=1059.0000n
let wrong_read3 = wrong_read3 + (q3_read3 gt half_supply)
meas tran q4_read3 find v(q4) at=1059.0000n
let wrong_read3 = wrong_read3 + (q4_read3 gt half_supply)
meas tran q5_read3 find v(q5) at=1059.0000n
let wrong_read3 = wrong_read3 + (q5_read3 gt half_supply)
meas tran q6_read3 find v(q6) at=1059.0000n
let wrong_read3 = wrong_read3 + (q6_read3 lt half_supply)
meas tran q7_read3 find v(q7) at=1059.0000n
let wrong_read3 = wrong_read3 + (q7_read3 lt half_supply)
meas tran q8_read3 find v(q8) at=1059.0000n
let wrong_read3 = wrong_read3 + (q8_read3 lt half_supply)
meas tran q9_read3 find v(q9) at=1059.0000n
let wrong_read3 = wrong_read3 + (q9_read3 gt half_supply)
meas tran q10_read3 find v(q10) at=1059.0000n
let wrong_read3 = wrong_read3 + (q10_read3 lt half_supply)
meas tran q11_read3 find v(q11) at=1059.0000n
let wrong_read3 = wrong_read3 + (q11_read3 gt half_supply)
meas tran q12_read3 find v(q12) at=1059.0000n
let wrong_read3 = wrong_read3 + (q12_read3 gt half_supply)
meas tran q13_read3 find v(q13) at=1059.0000n
let wrong_read3 = wrong_read3 + (q13_read3 lt half_supply)
meas tran q14_read3 find v(q14) at=1059.0000n
let wrong_read3 = wrong_read3 + (q14_read3 gt half_supply)
meas tran q15_read3 find v(q15) at=1059.0000n
let wrong_read3 = wrong_read3 + (q15_read3 lt half_supply)
let errors = errors + wrong_read3
let wrong_read4 = 0
meas tran q0_read4 find v(q0) at=1069.0000n
let wrong_read4 = wrong_read4 + (q0_read4 gt half_supply)
meas tran q1_read4 find v(q1) at=1069.0000n
let wrong_read4 = wrong_read4 + (q1_read4 gt half_supply)
meas tran q2_read4 find v(q2) at=1069.0000n
let wrong_read4 = wrong_read4 + (q2_read4 lt half_supply)
meas tran q3_read4 find v(q3) at=1069.0000n
let wrong_read4 = wrong_read4 + (q3_read4 lt half_supply)
meas tran q4_read4 find v(q4) at=1069.0000n
let wrong_read4 = wrong_read4 + (q4_read4 lt half_supply)
meas tran q5_read4 find v(q5) at=1069.0000n
let wrong_read4 = wrong_read4 + (q5_read4 lt half_supply)
meas tran q6_read4 find v(q6) at=1069.0000n
let wrong_read4 = wrong_read4 + (q6_read4 gt half_supply)
meas tran q7_read4 find v(q7) at=1069.0000n
let wrong_read4 = wrong_read4 + (q7_read4 gt half_supply)
meas tran q8_read4 find v(q8) at=1069.0000n
let wrong_read4 = wrong_read4 + (q8_read4 gt half_supply)
meas tran q9_read4 find v(q9) at=1069.0000n
let wrong_read4 = wrong_read4 + (q9_read4 lt half_supply)
meas tran q10_read4 find v(q10) at=1069.0000n
let wrong_read4 = wrong_read4 + (q10_read4 gt half_supply)
meas tran q11_read4 find v(q11) at=1069.0000n
let wrong_read4 = wrong_read4 + (q11_read4 lt half_supply)
meas tran q12_read4 find v(q12) at=1069.0000n
let wrong_read4 = wrong_read4 + (q12_read4 lt half_supply)
meas tran q13_read4 find v(q13) at=1069.0000n
let wrong_read4 = wrong_read4 + (q13_read4 gt half_supply)
meas tran q14_read4 find v(q14) at=1069.0000n
let wrong_read4 = wrong_read4 + (q14_read4 lt half_supply)
meas tran q15_read4 find v(q15) at=1069.0000n
let wrong_read4 = wrong_read4 + (q15_read4 gt half_supply)
let errors = errors + wrong_read4
print wrong_read2 wrong_read3 wrong_read4 errors

* latch splits after the idle edges
let split_mode_latch = vector(2)
meas tran mode_latch0_a find v(xmacro.xcore.xtiming.slq) at=1023.8000n
meas tran mode_latch0_b find v(xmacro.xcore.xtiming.slqb) at=1023.8000n
let split_mode_latch[0] = abs(mode_latch0_a - mode_latch0_b)
meas tran mode_latch1_a find v(xmacro.xcore.xtiming.tmq) at=1023.8000n
meas tran mode_latch1_b find v(xmacro.xcore.xtiming.tmqb) at=1023.8000n
let split_mode_latch[1] = abs(mode_latch1_a - mode_latch1_b)
let split_mode_latch_min_mv = vecmin(split_mode_latch) * 1000
let split_registers = vector(42)
meas tran registers0_a find v(xmacro.xcore.xreg_a0.m1) at=1023.8000n
meas tran registers0_b find v(xmacro.xcore.xreg_a0.m2) at=1023.8000n
let split_registers[0] = abs(registers0_a - registers0_b)
meas tran registers1_a find v(xmacro.xcore.xreg_a1.m1) at=1023.8000n
meas tran registers1_b find v(xmacro.xcore.xreg_a1.m2) at=1023.8000n
let split_registers[1] = abs(registers1_a - registers1_b)
meas tran registers2_a find v(xmacro.xcore.xreg_a2.m1) at=1023.8000n
meas tran registers2_b find v(xmacro.xcore.xreg_a2.m2) at=1023.8000n
let split_registers[2] = abs(registers2_a - registers2_b)
meas tran registers3_a find v(xmacro.xcore.xreg_a3.m1) at=1023.8000n
meas tran registers3_b find v(xmacro.xcore.xreg_a3.m2) at=1023.8000n
let split_registers[3] = abs(registers3_a - registers3_b)
meas tran registers4_a find v(xmacro.xcore.xreg_d0.m1) at=1023.8000n
meas tran registers4_b find v(xmacro.xcore.xreg_d0.m2) at=1023.8000n
let split_registers[4] = abs(registers4_a - registers4_b)
meas tran registers5_a find v(xmacro.xcore.xreg_d1.m1) at=1023.8000n
meas tran registers5_b find v(xmacro.xcore.xreg_d1.m2) at=1023.8000n
let split_registers[5] = abs(registers5_a - registers5_b)
meas tran registers6_a find v(xmacro.xcore.xreg_d2.m1) at=1023.8000n
meas tran registers6_b find v(xmacro.xcore.xreg_d2.m2) at=1023.8000n
let split_registers[6] = abs(registers6_a - registers6_b)
meas tran registers7_a find v(xmacro.xcore.xreg_d3.m1) at=1023.8000n
meas tran registers7_b find v(xmacro.xcore.xreg_d3.m2) at=1023.8000n
let split_registers[7] = abs(registers7_a - registers7_b)
meas tran registers8_a find v(xmacro.xcore.xreg_d4.m1) at=1023.8000n
meas tran registers8_b find v(xmacro.xcore.xreg_d4.m2) at=1023.8000n
let split_registers[8] = abs(registers8_a - registers8_b)
meas tran registers9_a find v(xmacro.xcore.xreg_d5.m1) at=1023.8000n
meas tran registers9_b find v(xmacro.xcore.xreg_d5.m2) at=1023.8000n
let split_registers[9] = abs(registers9_a - registers9_b)
meas tran registers10_a find v(xmacro.xcore.xreg_d6.m1) at=1023.8000n
meas tran registers10_b find v(xmacro.xcore.xreg_d6.m2) at=1023.8000n
let split_registers[10] = abs(registers10_a - registers10_b)
meas tran registers11_a find v(xmacro.xcore.xreg_d7.m1) at=1023.8000n
meas tran registers11_b find v(xmacro.xcore.xreg_d7.m2) at=1023.8000n
let split_registers[11] = abs(registers11_a - registers11_b)
meas tran registers12_a find v(xmacro.xcore.xreg_d8.m1) at=1023.8000n
meas tran registers12_b find v(xmacro.xcore.xreg_d8.m2) at=1023.8000n
let split_registers[12] = abs(registers12_a - registers12_b)
meas tran registers13_a find v(xmacro.xcore.xreg_d9.m1) at=1023.8000n
meas tran registers13_b find v(xmacro.xcore.xreg_d9.m2) at=1023.8000n
let split_registers[13] = abs(registers13_a - registers13_b)
meas tran registers14_a find v(xmacro.xcore.xreg_d10.m1) at=1023.8000n
meas tran registers14_b find v(xmacro.xcore.xreg_d10.m2) at=1023.8000n
let split_registers[14] = abs(registers14_a - registers14_b)
meas tran registers15_a find v(xmacro.xcore.xreg_d11.m1) at=1023.8000n
meas tran registers15_b find v(xmacro.xcore.xreg_d11.m2) at=1023.8000n
let split_registers[15] = abs(registers15_a - registers15_b)
meas tran registers16_a find v(xmacro.xcore.xreg_d12.m1) at=1023.8000n
meas tran registers16_b find v(xmacro.xcore.xreg_d12.m2) at=1023.8000n
let split_registers[16] = abs(registers16_a - registers16_b)
meas tran registers17_a find v(xmacro.xcore.xreg_d13.m1) at=1023.8000n
meas tran registers17_b find v(xmacro.xcore.xreg_d13.m2) at=1023.8000n
let split_registers[17] = abs(registers17_a - registers17_b)
meas tran registers18_a find v(xmacro.xcore.xreg_d14.m1) at=1023.8000n
meas tran registers18_b find v(xmacro.xcore.xreg_d14.m2) at=1023.8000n
let split_registers[18] = abs(registers18_a - registers18_b)
meas tran registers19_a find v(xmacro.xcore.xreg_d15.m1) at=1023.8000n
meas tran registers19_b find v(xmacro.xcore.xreg_d15.m2) at=1023.8000n
let split_registers[19] = abs(registers19_a - registers19_b)
meas tran registers20_a find v(xmacro.xcore.xreg_we.m1) at=1023.8000n
meas tran registers20_b find v(xmacro.xcore.xreg_we.m2) at=1023.8000n
let split_registers[20] = abs(registers20_a - registers20_b)
meas tran registers21_a find v(xmacro.xcore.xreg_a0.s1) at=1023.8000n
meas tran registers21_b find v(xmacro.xcore.ar0) at=1023.8000n
let split_registers[21] = abs(registers21_a - registers21_b)
meas tran registers22_a find v(xmacro.xcore.xreg_a1.s1) at=1023.8000n
meas tran registers22_b find v(xmacro.xcore.ar1) at=1023.8000n
let split_registers[22] = abs(registers22_a - registers22_b)
meas tran registers23_a find v(xmacro.xcore.xreg_a2.s1) at=1023.8000n
meas tran registers23_b find v(xmacro.xcore.ar2) at=1023.8000n
let split_registers[23] = abs(registers23_a - registers23_b)
meas tran registers24_a find v(xmacro.xcore.xreg_a3.s1) at=1023.8000n
meas tran registers24_b find v(xmacro.xcore.ar3) at=1023.8000n
let split_registers[24] = abs(registers24_a - registers24_b)
meas tran registers25_a find v(xmacro.xcore.xreg_d0.s1) at=1023.8000n
meas tran registers25_b find v(xmacro.xcore.dr0) at=1023.8000n
let split_registers[25] = abs(registers25_a - registers25_b)
meas tran registers26_a find v(xmacro.xcore.xreg_d1.s1) at=1023.8000n
meas tran registers26_b find v(xmacro.xcore.dr1) at=1023.8000n
let split_registers[26] = abs(registers26_a - registers26_b)
meas tran registers27_a find v(xmacro.xcore.xreg_d2.s1) at=1023.8000n
meas tran registers27_b find v(xmacro.xcore.dr2) at=1023.8000n
let split_registers[27] = abs(registers27_a - registers27_b)
meas tran registers28_a find v(xmacro.xcore.xreg_d3.s1) at=1023.8000n
meas tran registers28_b find v(xmacro.xcore.dr3) at=1023.8000n
let split_registers[28] = abs(registers28_a - registers28_b)
meas tran registers29_a find v(xmacro.xcore.xreg_d4.s1) at=1023.8000n
meas tran registers29_b find v(xmacro.xcore.dr4) at=1023.8000n
let split_registers[29] = abs(registers29_a - registers29_b)
meas tran registers30_a find v(xmacro.xcore.xreg_d5.s1) at=1023.8000n
meas tran registers30_b find v(xmacro.xcore.dr5) at=1023.8000n
let split_registers[30] = abs(registers30_a - registers30_b)
meas tran registers31_a find v(xmacro.xcore.xreg_d6.s1) at=1023.8000n
meas tran registers31_b find v(xmacro.xcore.dr6) at=1023.8000n
let split_registers[31] = abs(registers31_a - registers31_b)
meas tran registers32_a find v(xmacro.xcore.xreg_d7.s1) at=1023.8000n
meas tran registers32_b find v(xmacro.xcore.dr7) at=1023.8000n
let split_registers[32] = abs(registers32_a - registers32_b)
meas tran registers33_a find v(xmacro.xcore.xreg_d8.s1) at=1023.8000n
meas tran registers33_b find v(xmacro.xcore.dr8) at=1023.8000n
let split_registers[33] = abs(registers33_a - registers33_b)
meas tran registers34_a find v(xmacro.xcore.xreg_d9.s1) at=1023.8000n
meas tran registers34_b find v(xmacro.xcore.dr9) at=1023.8000n
let split_registers[34] = abs(registers34_a - registers34_b)
meas tran registers35_a find v(xmacro.xcore.xreg_d10.s1) at=1023.8000n
meas tran registers35_b find v(xmacro.xcore.dr10) at=1023.8000n
let split_registers[35] = abs(registers35_a - registers35_b)
meas tran registers36_a find v(xmacro.xcore.xreg_d11.s1) at=1023.8000n
meas tran registers36_b find v(xmacro.xcore.dr11) at=1023.8000n
let split_registers[36] = abs(registers36_a - registers36_b)
meas tran registers37_a find v(xmacro.xcore.xreg_d12.s1) at=1023.8000n
meas tran registers37_b find v(xmacro.xcore.dr12) at=1023.8000n
let split_registers[37] = abs(registers37_a - registers37_b)
meas tran registers38_a find v(xmacro.xcore.xreg_d13.s1) at=1023.8000n
meas tran registers38_b find v(xmacro.xcore.dr13) at=1023.8000n
let split_registers[38] = abs(registers38_a - registers38_b)
meas tran registers39_a find v(xmacro.xcore.xreg_d14.s1) at=1023.8000n
meas tran registers39_b find v(xmacro.xcore.dr14) at=1023.8000n
let split_registers[39] = abs(registers39_a - registers39_b)
meas tran registers40_a find v(xmacro.xcore.xreg_d15.s1) at=1023.8000n
meas tran registers40_b find v(xmacro.xcore.dr15) at=1023.8000n
let split_registers[40] = abs(registers40_a - registers40_b)
meas tran registers41_a find v(xmacro.xcore.xreg_we.s1) at=1023.8000n
meas tran registers41_b find v(xmacro.xcore.we_r) at=1023.8000n
let split_registers[41] = abs(registers41_a - registers41_b)
let split_registers_min_mv = vecmin(split_registers) * 1000
let split_sense = vector(16)
let sense0 = abs(v(xmacro.xcore.set_b0) - v(xmacro.xcore.rst_b0))
meas tran sense0_max max sense0 from=1015.0000n to=1020.0000n
let split_sense[0] = sense0_max
let sense1 = abs(v(xmacro.xcore.set_b1) - v(xmacro.xcore.rst_b1))
meas tran sense1_max max sense1 from=1015.0000n to=1020.0000n
let split_sense[1] = sense1_max
let sense2 = abs(v(xmacro.xcore.set_b2) - v(xmacro.xcore.rst_b2))
meas tran sense2_max max sense2 from=1015.0000n to=1020.0000n
let split_sense[2] = sense2_max
let sense3 = abs(v(xmacro.xcore.set_b3) - v(xmacro.xcore.rst_b3))
meas tran sense3_max max sense3 from=1015.0000n to=1020.0000n
let split_sense[3] = sense3_max
let sense4 = abs(v(xmacro.xcore.set_b4) - v(xmacro.xcore.rst_b4))
meas tran sense4_max max sense4 from=1015.0000n to=1020.0000n
let split_sense[4] = sense4_max
let sense5 = abs(v(xmacro.xcore.set_b5) - v(xmacro.xcore.rst_b5))
meas tran sense5_max max sense5 from=1015.0000n to=1020.0000n
let split_sense[5] = sense5_max
let sense6 = abs(v(xmacro.xcore.set_b6) - v(xmacro.xcore.rst_b6))
meas tran sense6_max max sense6 from=1015.0000n to=1020.0000n
let split_sense[6] = sense6_max
let sense7 = abs(v(xmacro.xcore.set_b7) - v(xmacro.xcore.rst_b7))
meas tran sense7_max max sense7 from=1015.0000n to=1020.0000n
let split_sense[7] = sense7_max
let sense8 = abs(v(xmacro.xcore.set_b8) - v(xmacro.xcore.rst_b8))
meas tran sense8_max max sense8 from=1015.0000n to=1020.0000n
let split_sense[8] = sense8_max
let sense9 = abs(v(xmacro.xcore.set_b9) - v(xmacro.xcore.rst_b9))
meas tran sense9_max max sense9 from=1015.0000n to=1020.0000n
let split_sense[9] = sense9_max
let sense10 = abs(v(xmacro.xcore.set_b10) - v(xmacro.xcore.rst_b10))
meas tran sense10_max max sense10 from=1015.0000n to=1020.0000n
let split_sense[10] = sense10_max
let sense11 = abs(v(xmacro.xcore.set_b11) - v(xmacro.xcore.rst_b11))
meas tran sense11_max max sense11 from=1015.0000n to=1020.0000n
let split_sense[11] = sense11_max
let sense12 = abs(v(xmacro.xcore.set_b12) - v(xmacro.xcore.rst_b12))
meas tran sense12_max max sense12 from=1015.0000n to=1020.0000n
let split_sense[12] = sense12_max
let sense13 = abs(v(xmacro.xcore.set_b13) - v(xmacro.xcore.rst_b13))
meas tran sense13_max max sense13 from=1015.0000n to=1020.0000n
let split_sense[13] = sense13_max
let sense14 = abs(v(xmacro.xcore.set_b14) - v(xmacro.xcore.rst_b14))
meas tran sense14_max max sense14 from=1015.0000n to=1020.0000n
let split_sense[14] = sense14_max
let sense15 = abs(v(xmacro.xcore.set_b15) - v(xmacro.xcore.rst_b15))
meas tran sense15_max max sense15 from=1015.0000n to=1020.0000n
let split_sense[15] = sense15_max
let split_sense_min_mv = vecmin(split_sense) * 1000
let split_dout = vector(16)
meas tran dout0_a find v(xmacro.xcore.xdout0.qs) at=1019.0000n
meas tran dout0_b find v(xmacro.xcore.xdout0.qr) at=1019.0000n
let split_dout[0] = abs(dout0_a - dout0_b)
meas tran dout1_a find v(xmacro.xcore.xdout1.qs) at=1019.0000n
meas tran dout1_b find v(xmacro.xcore.xdout1.qr) at=1019.0000n
let split_dout[1] = abs(dout1_a - dout1_b)
meas tran dout2_a find v(xmacro.xcore.xdout2.qs) at=1019.0000n
meas tran dout2_b find v(xmacro.xcore.xdout2.qr) at=1019.0000n
let split_dout[2] = abs(dout2_a - dout2_b)
meas tran dout3_a find v(xmacro.xcore.xdout3.qs) at=1019.0000n
meas tran dout3_b find v(xmacro.xcore.xdout3.qr) at=1019.0000n
let split_dout[3] = abs(dout3_a - dout3_b)
meas tran dout4_a find v(xmacro.xcore.xdout4.qs) at=1019.0000n
meas tran dout4_b find v(xmacro.xcore.xdout4.qr) at=1019.0000n
let split_dout[4] = abs(dout4_a - dout4_b)
meas tran dout5_a find v(xmacro.xcore.xdout5.qs) at=1019.0000n
meas tran dout5_b find v(xmacro.xcore.xdout5.qr) at=1019.0000n
let split_dout[5] = abs(dout5_a - dout5_b)
meas tran dout6_a find v(xmacro.xcore.xdout6.qs) at=1019.0000n
meas tran dout6_b find v(xmacro.xcore.xdout6.qr) at=1019.0000n
let split_dout[6] = abs(dout6_a - dout6_b)
meas tran dout7_a find v(xmacro.xcore.xdout7.qs) at=1019.0000n
meas tran dout7_b find v(xmacro.xcore.xdout7.qr) at=1019.0000n
let split_dout[7] = abs(dout7_a - dout7_b)
meas tran dout8_a find v(xmacro.xcore.xdout8.qs) at=1019.0000n
meas tran dout8_b find v(xmacro.xcore.xdout8.qr) at=1019.0000n
let split_dout[8] = abs(dout8_a - dout8_b)
meas tran dout9_a find v(xmacro.xcore.xdout9.qs) at=1019.0000n
meas tran dout9_b find v(xmacro.xcore.xdout9.qr) at=1019.0000n
let split_dout[9] = abs(dout9_a - dout9_b)
meas tran dout10_a find v(xmacro.xcore.xdout10.qs) at=1019.0000n
meas tran dout10_b find v(xmacro.xcore.xdout10.qr) at=1019.0000n
let split_dout[10] = abs(dout10_a - dout10_b)
meas tran dout11_a find v(xmacro.xcore.xdout11.qs) at=1019.0000n
meas tran dout11_b find v(xmacro.xcore.xdout11.qr) at=1019.0000n
let split_dout[11] = abs(dout11_a - dout11_b)
meas tran dout12_a find v(xmacro.xcore.xdout12.qs) at=1019.0000n
meas tran dout12_b find v(xmacro.xcore.xdout12.qr) at=1019.0000n
let split_dout[12] = abs(dout12_a - dout12_b)
meas tran dout13_a find v(xmacro.xcore.xdout13.qs) at=1019.0000n
meas tran dout13_b find v(xmacro.xcore.xdout13.qr) at=1019.0000n
let split_dout[13] = abs(dout13_a - dout13_b)
meas tran dout14_a find v(xmacro.xcore.xdout14.qs) at=1019.0000n
meas tran dout14_b find v(xmacro.xcore.xdout14.qr) at=1019.0000n
let split_dout[14] = abs(dout14_a - dout14_b)
meas tran dout15_a find v(xmacro.xcore.xdout15.qs) at=1019.0000n
meas tran dout15_b find v(xmacro.xcore.xdout15.qr) at=1019.0000n
let split_dout[15] = abs(dout15_a - dout15_b)
let split_dout_min_mv = vecmin(split_dout) * 1000
print split_mode_latch_min_mv split_registers_min_mv split_sense_min_mv split_dout_min_mv

let time_points = length(time)
print time_points
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
