riegroundsram read after an opposite write: row 15 written low on BL, then row 14 read, which pulls BLB
.csparam half = {vdd / 2}
.csparam supply = {vdd}

vvdd vdd 0 {vdd}

* clock, write enable and data through 50 ohm: write at 1.3 ns, reads at 11.3 and 21.3 ns
vclk clk_drive 0 pwl(0 0 1.20n 0 1.30n {vdd} 6.20n {vdd} 6.30n 0 11.20n 0 11.30n {vdd} 16.20n {vdd} 16.30n 0 21.20n 0 21.30n {vdd} 26.20n {vdd} 26.30n 0)
rclk clk_drive clk 50
vwe we_drive 0 pwl(0 {vdd} 6.60n {vdd} 6.70n 0)
rwe we_drive we_r 50
vlow low_drive 0 0
rlow low_drive low 50
vd d_drive 0 0
rd d_drive d 50

* row selects as the predecoders present them: row 15 for the write, row 14 for the reads
vsel15 sel15 0 pwl(0 {vdd} 6.60n {vdd} 6.70n 0)
vsel14 sel14 0 pwl(0 0 6.60n 0 6.70n {vdd})

* chain, decoders and footers of the two rows
xtiming clk low low we_r gclk pre_b wlen se wen wfoot dlat slp tml vdd 0 rgs_timing
xrowdec15 sel15 vdd wlen wl15 vdd 0 rgs_rowdec
xrowdec14 sel14 vdd wlen wl14 vdd 0 rgs_rowdec
xfooter15 vg15 sel15 vdd wfoot slp vdd 0 rgs_footer
xfooter14 vg14 sel14 vdd wfoot slp vdd 0 rgs_footer

* the other fifteen slices as loads on the control lines
cloads pre_b 0 45f
cloadw wen 0 50f
cloadse se 0 25f

* the slice and its output latch
xslice bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl14 wl15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vg14 vg15 pre_b wen d se set_b rst_b vdd 0 rgs_column
xdout set_b rst_b dlat q vdd 0 rgs_dout

.ic v(xslice.x0_q)={0*vdd} v(xslice.x0_qb)={1*vdd}
.ic v(xslice.x1_q)={1*vdd} v(xslice.x1_qb)={0*vdd}
.ic v(xslice.x2_q)={0*vdd} v(xslice.x2_qb)={1*vdd}
.ic v(xslice.x3_q)={1*vdd} v(xslice.x3_qb)={0*vdd}
.ic v(xslice.x4_q)={0*vdd} v(xslice.x4_qb)={1*vdd}
.ic v(xslice.x5_q)={1*vdd} v(xslice.x5_qb)={0*vdd}
.ic v(xslice.x6_q)={0*vdd} v(xslice.x6_qb)={1*vdd}
.ic v(xslice.x7_q)={1*vdd} v(xslice.x7_qb)={0*vdd}
.ic v(xslice.x8_q)={0*vdd} v(xslice.x8_qb)={1*vdd}
.ic v(xslice.x9_q)={1*vdd} v(xslice.x9_qb)={0*vdd}
.ic v(xslice.x10_q)={0*vdd} v(xslice.x10_qb)={1*vdd}
.ic v(xslice.x11_q)={1*vdd} v(xslice.x11_qb)={0*vdd}
.ic v(xslice.x12_q)={0*vdd} v(xslice.x12_qb)={1*vdd}
.ic v(xslice.x13_q)={1*vdd} v(xslice.x13_qb)={0*vdd}
.ic v(xslice.x14_q)={1*vdd} v(xslice.x14_qb)={0*vdd}
.ic v(xslice.x15_q)={1*vdd} v(xslice.x15_qb)={0*vdd}

.control
tran 10p 30n
meas tran bl_low min v(bl) from=1.3n to=11.3n
meas tran wen_fall when v(wen)=half fall=1 td=1.3n
meas tran pre_rise when v(pre_b)=half rise=1 td=11.3n
meas tran bl_at_pre find v(bl) at=pre_rise
meas tran blb_at_pre find v(blb) at=pre_rise
meas tran se_read when v(se)=half rise=1 td=11.3n
meas tran bl_read find v(bl) at=se_read
meas tran blb_read find v(blb) at=se_read
meas tran se_reference when v(se)=half rise=1 td=21.3n
meas tran bl_reference find v(bl) at=se_reference
meas tran blb_reference find v(blb) at=se_reference
meas tran q_read find v(q) at=15.3n
meas tran q_reference find v(q) at=25.3n
meas tran bl_restored when v(bl)=0.95*supply rise=1 td=2n
meas tran se_low when v(se)=half fall=1 td=11.3n
meas tran se_start when v(se)=0.1*supply rise=1 td=21.3n
meas tran set_b_at_se find v(set_b) at=se_start
meas tran xl_at_se find v(xslice.xsense_xl) at=se_start
meas tran rst_b_at_se find v(rst_b) at=se_start
meas tran xr_at_se find v(xslice.xsense_xr) at=se_start
let se_quiet = se_start - 0.1n
meas tran set_b_quiet find v(set_b) at=se_quiet
meas tran xl_quiet find v(xslice.xsense_xl) at=se_quiet
let set_b_quiet_mv = (supply - set_b_quiet) * 1000
let xl_quiet_mv = (supply - xl_quiet) * 1000
echo set_b_quiet_mv = $&set_b_quiet_mv
echo xl_quiet_mv = $&xl_quiet_mv
meas tran set_b_min min v(set_b) from=11.3n to=21.3n
meas tran xl_min min v(xslice.xsense_xl) from=11.3n to=21.3n
let se_low_ns = (se_start - se_low) * 1e9
let set_b_deficit_mv = (supply - set_b_at_se) * 1000
let xl_deficit_mv = (supply - xl_at_se) * 1000
let rst_b_deficit_mv = (supply - rst_b_at_se) * 1000
let xr_deficit_mv = (supply - xr_at_se) * 1000
echo se_low_ns = $&se_low_ns
echo set_b_deficit_mv = $&set_b_deficit_mv
echo xl_deficit_mv = $&xl_deficit_mv
echo rst_b_deficit_mv = $&rst_b_deficit_mv
echo xr_deficit_mv = $&xr_deficit_mv
let bl_low_mv = bl_low * 1000
let restore_ns = (bl_restored - wen_fall) * 1e9
let bl_deficit_mv = (supply - bl_at_pre) * 1000
let blb_deficit_mv = (supply - blb_at_pre) * 1000
let split_after_write_mv = (bl_read - blb_read) * 1000
let split_after_read_mv = (bl_reference - blb_reference) * 1000
let split_loss_mv = split_after_read_mv - split_after_write_mv
let q_read_mv = q_read * 1000
let q_reference_mv = q_reference * 1000
echo bl_low_mv = $&bl_low_mv
echo restore_ns = $&restore_ns
echo bl_deficit_mv = $&bl_deficit_mv
echo blb_deficit_mv = $&blb_deficit_mv
echo split_after_write_mv = $&split_after_write_mv
echo split_after_read_mv = $&split_after_read_mv
echo split_loss_mv = $&split_loss_mv
echo q_read_mv = $&q_read_mv
echo q_reference_mv = $&q_reference_mv
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
