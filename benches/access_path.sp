riegroundsram read access: row 14 then row 15, all sixteen slices reading, the far one whole
.include spice/rgs_core_access.spice
.include spice/rgs_column_rows.spice
.include spice/rgs_row_wires.spice
.include spice/rgs_column_wires.spice
.include spice/rgs_control_wires.spice
.include benches/q_load.spice

vvdd vdd 0 {vdd}

* clock rising at 2 ns and 12 ns, the address moving from 14 to 15 one setup time before the second edge
vclk clk_drive 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 12n 0 12.1n {vdd} 17n {vdd} 17.1n 0)
rclk clk_drive clk 50
va0 a0_drive 0 pwl(0 0 11n 0 11.1n {vdd})
ra0 a0_drive a0 50
va1 a1_drive 0 {vdd}
ra1 a1_drive a1 50
va2 a2_drive 0 {vdd}
ra2 a2_drive a2 50
va3 a3_drive 0 {vdd}
ra3 a3_drive a3 50
vlow low_drive 0 0
rlow low_drive low 50

xcore vdd 0 clk low low low a0 a1 a2 a3
+ low low low low low low low low low low low low low low low low
+ low low low low low low
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 rgs_core_access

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

.option klu
.save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.save v(xcore.se) v(xcore.bl15) v(xcore.blb15) v(xcore.set_b15) v(xcore.rst_b15) v(xcore.dlat)
.end
