riegroundsram model: timing chain with its read-path fanout, row 15 selected
.include spice/rgs_control_wires.spice
.include spice/rgs_row_wires.spice
.include spice/rgs_slice_load.spice

.param we = 0
.param tm = 0

vvdd vdd 0 {vdd}

* clock rising at 1 ns, address 15 waiting at the pins and the test inputs, the registers holding row 0
vclk clk_drive 0 pwl(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0)
rclk clk_drive clk 50
vaddress address_drive 0 {vdd}
raddress address_drive address 50
vwe we_drive 0 {we * vdd}
rwe we_drive we_r 50
vtm tm_drive 0 {tm * vdd}
rtm tm_drive tm 50
vlow low_drive 0 0
rlow low_drive low 50

xtiming clk low tm we_r gclk pre_b wlen se wen wfoot dlat slp tml vdd 0 rgs_timing
xclkbuf gclk tml low gclkb dclk dclkb tml_b vdd 0 rgs_clkbuf

* address registers and predecoders
xreg_a0 address address tml tml_b gclk gclkb ar0 am0 vdd 0 rgs_inreg
xreg_a1 address address tml tml_b gclk gclkb ar1 am1 vdd 0 rgs_inreg
xreg_a2 address address tml tml_b gclk gclkb ar2 am2 vdd 0 rgs_inreg
xreg_a3 address address tml tml_b gclk gclkb ar3 am3 vdd 0 rgs_inreg
xpredec_a ar0 ar1 pa0 pa1 pa2 pa3 vdd 0 rgs_predec
xpredec_b ar2 ar3 pb0 pb1 pb2 pb3 vdd 0 rgs_predec

* row decoders, row 15 with its wordline strap and sixteen cells
xrowdec0 pa0 pb0 wlen wld0 vdd 0 rgs_rowdec
xrowdec1 pa1 pb0 wlen wld1 vdd 0 rgs_rowdec
xrowdec2 pa2 pb0 wlen wld2 vdd 0 rgs_rowdec
xrowdec3 pa3 pb0 wlen wld3 vdd 0 rgs_rowdec
xrowdec4 pa0 pb1 wlen wld4 vdd 0 rgs_rowdec
xrowdec5 pa1 pb1 wlen wld5 vdd 0 rgs_rowdec
xrowdec6 pa2 pb1 wlen wld6 vdd 0 rgs_rowdec
xrowdec7 pa3 pb1 wlen wld7 vdd 0 rgs_rowdec
xrowdec8 pa0 pb2 wlen wld8 vdd 0 rgs_rowdec
xrowdec9 pa1 pb2 wlen wld9 vdd 0 rgs_rowdec
xrowdec10 pa2 pb2 wlen wld10 vdd 0 rgs_rowdec
xrowdec11 pa3 pb2 wlen wld11 vdd 0 rgs_rowdec
xrowdec12 pa0 pb3 wlen wld12 vdd 0 rgs_rowdec
xrowdec13 pa1 pb3 wlen wld13 vdd 0 rgs_rowdec
xrowdec14 pa2 pb3 wlen wld14 vdd 0 rgs_rowdec
xrowdec15 pa3 pb3 wlen wld vdd 0 rgs_rowdec
xrow_wires wld wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 0 vg_0 vg_1 vg_2 vg_3 vg_4 vg_5 vg_6 vg_7 vg_8 vg_9 vg_10 vg_11 vg_12 vg_13 vg_14 vg_15 0 rgs_row_wires
xcell0 vdd vdd wl_0 vg_0 vdd 0 rgs_bitcell
xslice0 vdd vdd wl_0 vg_0 0 rgs_slice_load
xcell1 vdd vdd wl_1 vg_1 vdd 0 rgs_bitcell
xslice1 vdd vdd wl_1 vg_1 0 rgs_slice_load
xcell2 vdd vdd wl_2 vg_2 vdd 0 rgs_bitcell
xslice2 vdd vdd wl_2 vg_2 0 rgs_slice_load
xcell3 vdd vdd wl_3 vg_3 vdd 0 rgs_bitcell
xslice3 vdd vdd wl_3 vg_3 0 rgs_slice_load
xcell4 vdd vdd wl_4 vg_4 vdd 0 rgs_bitcell
xslice4 vdd vdd wl_4 vg_4 0 rgs_slice_load
xcell5 vdd vdd wl_5 vg_5 vdd 0 rgs_bitcell
xslice5 vdd vdd wl_5 vg_5 0 rgs_slice_load
xcell6 vdd vdd wl_6 vg_6 vdd 0 rgs_bitcell
xslice6 vdd vdd wl_6 vg_6 0 rgs_slice_load
xcell7 vdd vdd wl_7 vg_7 vdd 0 rgs_bitcell
xslice7 vdd vdd wl_7 vg_7 0 rgs_slice_load
xcell8 vdd vdd wl_8 vg_8 vdd 0 rgs_bitcell
xslice8 vdd vdd wl_8 vg_8 0 rgs_slice_load
xcell9 vdd vdd wl_9 vg_9 vdd 0 rgs_bitcell
xslice9 vdd vdd wl_9 vg_9 0 rgs_slice_load
xcell10 vdd vdd wl_10 vg_10 vdd 0 rgs_bitcell
xslice10 vdd vdd wl_10 vg_10 0 rgs_slice_load
xcell11 vdd vdd wl_11 vg_11 vdd 0 rgs_bitcell
xslice11 vdd vdd wl_11 vg_11 0 rgs_slice_load
xcell12 vdd vdd wl_12 vg_12 vdd 0 rgs_bitcell
xslice12 vdd vdd wl_12 vg_12 0 rgs_slice_load
xcell13 vdd vdd wl_13 vg_13 vdd 0 rgs_bitcell
xslice13 vdd vdd wl_13 vg_13 0 rgs_slice_load
xcell14 vdd vdd wl_14 vg_14 vdd 0 rgs_bitcell
xslice14 vdd vdd wl_14 vg_14 0 rgs_slice_load
xcell15 vdd vdd wl_15 vg_15 vdd 0 rgs_bitcell
xslice15 vdd vdd wl_15 vg_15 0 rgs_slice_load

* sense amplifiers and output latches on SE and DLAT, bitlines precharged and outputs idle
xsense0 vdd vdd se set_b0 rst_b0 vdd 0 rgs_sense_amp
xsense1 vdd vdd se set_b1 rst_b1 vdd 0 rgs_sense_amp
xsense2 vdd vdd se set_b2 rst_b2 vdd 0 rgs_sense_amp
xsense3 vdd vdd se set_b3 rst_b3 vdd 0 rgs_sense_amp
xsense4 vdd vdd se set_b4 rst_b4 vdd 0 rgs_sense_amp
xsense5 vdd vdd se set_b5 rst_b5 vdd 0 rgs_sense_amp
xsense6 vdd vdd se set_b6 rst_b6 vdd 0 rgs_sense_amp
xsense7 vdd vdd se set_b7 rst_b7 vdd 0 rgs_sense_amp
xsense8 vdd vdd se set_b8 rst_b8 vdd 0 rgs_sense_amp
xsense9 vdd vdd se set_b9 rst_b9 vdd 0 rgs_sense_amp
xsense10 vdd vdd se set_b10 rst_b10 vdd 0 rgs_sense_amp
xsense11 vdd vdd se set_b11 rst_b11 vdd 0 rgs_sense_amp
xsense12 vdd vdd se set_b12 rst_b12 vdd 0 rgs_sense_amp
xsense13 vdd vdd se set_b13 rst_b13 vdd 0 rgs_sense_amp
xsense14 vdd vdd se set_b14 rst_b14 vdd 0 rgs_sense_amp
xsense15 vdd vdd se set_b15 rst_b15 vdd 0 rgs_sense_amp
xdout0 vdd vdd dlat q0 vdd 0 rgs_dout
xdout1 vdd vdd dlat q1 vdd 0 rgs_dout
xdout2 vdd vdd dlat q2 vdd 0 rgs_dout
xdout3 vdd vdd dlat q3 vdd 0 rgs_dout
xdout4 vdd vdd dlat q4 vdd 0 rgs_dout
xdout5 vdd vdd dlat q5 vdd 0 rgs_dout
xdout6 vdd vdd dlat q6 vdd 0 rgs_dout
xdout7 vdd vdd dlat q7 vdd 0 rgs_dout
xdout8 vdd vdd dlat q8 vdd 0 rgs_dout
xdout9 vdd vdd dlat q9 vdd 0 rgs_dout
xdout10 vdd vdd dlat q10 vdd 0 rgs_dout
xdout11 vdd vdd dlat q11 vdd 0 rgs_dout
xdout12 vdd vdd dlat q12 vdd 0 rgs_dout
xdout13 vdd vdd dlat q13 vdd 0 rgs_dout
xdout14 vdd vdd dlat q14 vdd 0 rgs_dout
xdout15 vdd vdd dlat q15 vdd 0 rgs_dout

xcontrol_wires gclk gclkb dclk dclkb pre_b wlen se wen wfoot dlat slp tml tml_b we_r pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 low low low low low low low low low low low low low low low low 0 rgs_control_wires

.nodeset v(xcell0.q)=0 v(xcell0.qb)={vdd} v(xcell1.q)=0 v(xcell1.qb)={vdd} v(xcell2.q)=0 v(xcell2.qb)={vdd} v(xcell3.q)=0 v(xcell3.qb)={vdd} v(xcell4.q)=0 v(xcell4.qb)={vdd} v(xcell5.q)=0 v(xcell5.qb)={vdd} v(xcell6.q)=0 v(xcell6.qb)={vdd} v(xcell7.q)=0 v(xcell7.qb)={vdd} v(xcell8.q)=0 v(xcell8.qb)={vdd} v(xcell9.q)=0 v(xcell9.qb)={vdd} v(xcell10.q)=0 v(xcell10.qb)={vdd} v(xcell11.q)=0 v(xcell11.qb)={vdd} v(xcell12.q)=0 v(xcell12.qb)={vdd} v(xcell13.q)=0 v(xcell13.qb)={vdd} v(xcell14.q)=0 v(xcell14.qb)={vdd} v(xcell15.q)=0 v(xcell15.qb)={vdd}

.option klu
.save v(clk) v(wl_15) v(se) v(dlat) v(wfoot)
.end
