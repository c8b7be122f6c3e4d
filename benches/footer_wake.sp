riegroundsram footer wake: the first read after SLEEP falls, from the settled sleep level of VG
.include spice/rgs_row_wires.spice
.include spice/rgs_slice_load.spice
.include spice/rgs_control_wires.spice

.option klu gmin=1e-15

* one slice of the read row: its cell, the column periphery and what the drawn slice holds
.subckt row_slice BL BLB WL VG PRE_B WEN D SE VDD VSS
xcell BL BLB WL VG VDD VSS rgs_bitcell
xprecharge BL BLB PRE_B VDD VSS rgs_precharge
xwrite BL BLB D WEN VDD VSS rgs_write_driver
xsense BL BLB SE SET_B RST_B VDD VSS rgs_sense_amp
xload BL BLB WL VG VSS rgs_slice_load
.ends row_slice

* sleep inverter of another row's footer, the load that each footer puts on SLP
.subckt footer_sleep_input SLP VDD VSS
xn slpb SLP VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp slpb SLP VDD VDD sky130_fd_pr__pfet_01v8_hvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends footer_sleep_input

vvdd vdd 0 {vdd}

* SLEEP falls at its 1.0 ns setup before the first rising edge of CLK, the latest that the inputs allow
vclk clk_drive 0 pwl(0 0 5.0n 0 5.1n {vdd})
rclk clk_drive clk 50
vsleep sleep_drive 0 pwl(0 {vdd} 4.0n {vdd} 4.1n 0)
rsleep sleep_drive sleep 50
vtm tm_drive 0 0
rtm tm_drive tm 50
vwe we_drive 0 0
rwe we_drive we_r 50
vdata data_drive 0 0
rdata data_drive data 50
vpa pa_drive 0 {vdd}
rpa pa_drive pa 50
vpb pb_drive 0 {vdd}
rpb pb_drive pb 50
vidle idle_drive 0 0
ridle idle_drive idle 50

* timing chain, decoder and the footer under test
xtiming clk sleep tm we_r gclk pre_b wlen se wen wfoot dlat slp tml vdd 0 rgs_timing
xrowdec pa pb wlen wld vdd 0 rgs_rowdec
xfooter vgf pa pb wfoot slp vdd 0 rgs_footer
xrow_wires wld wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vgf vg0 vg1 vg2 vg3 vg4 vg5 vg6 vg7 vg8 vg9 vg10 vg11 vg12 vg13 vg14 vg15 0 rgs_row_wires
xcontrol_wires gclk 0 0 0 pre_b wlen se wen wfoot dlat slp tml 0 we_r pa idle idle idle pb idle idle idle
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rgs_control_wires

* the other fifteen rows load WLEN and SLP as in the macro
xrowdec1 idle pb wlen wl_idle1 vdd 0 rgs_rowdec
xrowdec2 idle pb wlen wl_idle2 vdd 0 rgs_rowdec
xrowdec3 idle pb wlen wl_idle3 vdd 0 rgs_rowdec
xrowdec4 pa idle wlen wl_idle4 vdd 0 rgs_rowdec
xrowdec5 idle idle wlen wl_idle5 vdd 0 rgs_rowdec
xrowdec6 idle idle wlen wl_idle6 vdd 0 rgs_rowdec
xrowdec7 idle idle wlen wl_idle7 vdd 0 rgs_rowdec
xrowdec8 pa idle wlen wl_idle8 vdd 0 rgs_rowdec
xrowdec9 idle idle wlen wl_idle9 vdd 0 rgs_rowdec
xrowdec10 idle idle wlen wl_idle10 vdd 0 rgs_rowdec
xrowdec11 idle idle wlen wl_idle11 vdd 0 rgs_rowdec
xrowdec12 pa idle wlen wl_idle12 vdd 0 rgs_rowdec
xrowdec13 idle idle wlen wl_idle13 vdd 0 rgs_rowdec
xrowdec14 idle idle wlen wl_idle14 vdd 0 rgs_rowdec
xrowdec15 idle idle wlen wl_idle15 vdd 0 rgs_rowdec
xsleep1 slp vdd 0 footer_sleep_input
xsleep2 slp vdd 0 footer_sleep_input
xsleep3 slp vdd 0 footer_sleep_input
xsleep4 slp vdd 0 footer_sleep_input
xsleep5 slp vdd 0 footer_sleep_input
xsleep6 slp vdd 0 footer_sleep_input
xsleep7 slp vdd 0 footer_sleep_input
xsleep8 slp vdd 0 footer_sleep_input
xsleep9 slp vdd 0 footer_sleep_input
xsleep10 slp vdd 0 footer_sleep_input
xsleep11 slp vdd 0 footer_sleep_input
xsleep12 slp vdd 0 footer_sleep_input
xsleep13 slp vdd 0 footer_sleep_input
xsleep14 slp vdd 0 footer_sleep_input
xsleep15 slp vdd 0 footer_sleep_input

* the read row, footer at slice 0
xslice0 bl0 blb0 wl0 vg0 pre_b wen data se vdd 0 row_slice
xslice1 bl1 blb1 wl1 vg1 pre_b wen data se vdd 0 row_slice
xslice2 bl2 blb2 wl2 vg2 pre_b wen data se vdd 0 row_slice
xslice3 bl3 blb3 wl3 vg3 pre_b wen data se vdd 0 row_slice
xslice4 bl4 blb4 wl4 vg4 pre_b wen data se vdd 0 row_slice
xslice5 bl5 blb5 wl5 vg5 pre_b wen data se vdd 0 row_slice
xslice6 bl6 blb6 wl6 vg6 pre_b wen data se vdd 0 row_slice
xslice7 bl7 blb7 wl7 vg7 pre_b wen data se vdd 0 row_slice
xslice8 bl8 blb8 wl8 vg8 pre_b wen data se vdd 0 row_slice
xslice9 bl9 blb9 wl9 vg9 pre_b wen data se vdd 0 row_slice
xslice10 bl10 blb10 wl10 vg10 pre_b wen data se vdd 0 row_slice
xslice11 bl11 blb11 wl11 vg11 pre_b wen data se vdd 0 row_slice
xslice12 bl12 blb12 wl12 vg12 pre_b wen data se vdd 0 row_slice
xslice13 bl13 blb13 wl13 vg13 pre_b wen data se vdd 0 row_slice
xslice14 bl14 blb14 wl14 vg14 pre_b wen data se vdd 0 row_slice
xslice15 bl15 blb15 wl15 vg15 pre_b wen data se vdd 0 row_slice

* the far slice carries its fifteen idle cells as well; the other slices leave theirs out to keep the run short
xidle1 bl15 blb15 0 0 vdd 0 rgs_bitcell
xidle2 bl15 blb15 0 0 vdd 0 rgs_bitcell
xidle3 bl15 blb15 0 0 vdd 0 rgs_bitcell
xidle4 bl15 blb15 0 0 vdd 0 rgs_bitcell
xidle5 bl15 blb15 0 0 vdd 0 rgs_bitcell
xidle6 bl15 blb15 0 0 vdd 0 rgs_bitcell
xidle7 bl15 blb15 0 0 vdd 0 rgs_bitcell
xidle8 bl15 blb15 0 0 vdd 0 rgs_bitcell
xidle9 bl15 blb15 0 0 vdd 0 rgs_bitcell
xidle10 bl15 blb15 0 0 vdd 0 rgs_bitcell
xidle11 bl15 blb15 0 0 vdd 0 rgs_bitcell
xidle12 bl15 blb15 0 0 vdd 0 rgs_bitcell
xidle13 bl15 blb15 0 0 vdd 0 rgs_bitcell
xidle14 bl15 blb15 0 0 vdd 0 rgs_bitcell
xidle15 bl15 blb15 0 0 vdd 0 rgs_bitcell

* row data 0x5555 (slice 0 holds a 1); the idle cells hold the far cell's opposite, so their leakage works against its read
* only the high node is held, so the low node and VG settle at their sleep levels in the operating point
.ic v(xslice0.xcell.q)={vdd} v(xslice1.xcell.qb)={vdd} v(xslice2.xcell.q)={vdd} v(xslice3.xcell.qb)={vdd}
.ic v(xslice4.xcell.q)={vdd} v(xslice5.xcell.qb)={vdd} v(xslice6.xcell.q)={vdd} v(xslice7.xcell.qb)={vdd}
.ic v(xslice8.xcell.q)={vdd} v(xslice9.xcell.qb)={vdd} v(xslice10.xcell.q)={vdd} v(xslice11.xcell.qb)={vdd}
.ic v(xslice12.xcell.q)={vdd} v(xslice13.xcell.qb)={vdd} v(xslice14.xcell.q)={vdd} v(xslice15.xcell.qb)={vdd}
.ic v(xidle1.q)={vdd} v(xidle2.q)={vdd} v(xidle3.q)={vdd} v(xidle4.q)={vdd} v(xidle5.q)={vdd}
.ic v(xidle6.q)={vdd} v(xidle7.q)={vdd} v(xidle8.q)={vdd} v(xidle9.q)={vdd} v(xidle10.q)={vdd}
.ic v(xidle11.q)={vdd} v(xidle12.q)={vdd} v(xidle13.q)={vdd} v(xidle14.q)={vdd} v(xidle15.q)={vdd}

.csparam half_supply = {vdd/2}
.csparam start_split = {vdd/2}
.csparam sense_offset = 0.05

.save v(vgf) v(vg15) v(wl0) v(wl15) v(sleep) v(slp) v(se) v(clk)
.save v(bl0) v(blb0) v(bl1) v(blb1) v(bl2) v(blb2) v(bl3) v(blb3) v(bl4) v(blb4) v(bl5) v(blb5) v(bl6) v(blb6)
.save v(bl7) v(blb7) v(bl8) v(blb8) v(bl9) v(blb9) v(bl10) v(blb10) v(bl11) v(blb11) v(bl12) v(blb12)
.save v(bl13) v(blb13) v(bl14) v(blb14) v(bl15) v(blb15)
.save v(xslice0.xcell.q) v(xslice0.xcell.qb) v(xslice1.xcell.q) v(xslice1.xcell.qb) v(xslice2.xcell.q) v(xslice2.xcell.qb)
.save v(xslice3.xcell.q) v(xslice3.xcell.qb) v(xslice4.xcell.q) v(xslice4.xcell.qb) v(xslice5.xcell.q) v(xslice5.xcell.qb)
.save v(xslice6.xcell.q) v(xslice6.xcell.qb) v(xslice7.xcell.q) v(xslice7.xcell.qb) v(xslice8.xcell.q) v(xslice8.xcell.qb)
.save v(xslice9.xcell.q) v(xslice9.xcell.qb) v(xslice10.xcell.q) v(xslice10.xcell.qb) v(xslice11.xcell.q) v(xslice11.xcell.qb)
.save v(xslice12.xcell.q) v(xslice12.xcell.qb) v(xslice13.xcell.q) v(xslice13.xcell.qb) v(xslice14.xcell.q) v(xslice14.xcell.qb)
.save v(xslice15.xcell.q) v(xslice15.xcell.qb)

.control
tran 10p 9.9n

* wake timing
meas tran t_sleep when v(sleep)=half_supply fall=1
meas tran t_slp when v(slp)=half_supply fall=1
meas tran t_wl when v(wl0)=half_supply rise=1
meas tran t_se when v(se)=half_supply rise=1
meas tran vg_sleep find v(vg15) at=1p
meas tran vg_at_wl find v(vg15) when v(wl0)=half_supply rise=1
let vg_sleep_mv = vg_sleep * 1000
let vg_at_wl_mv = vg_at_wl * 1000
let sleep_to_wl_ns = (t_wl - t_sleep) * 1e9
let slp_to_wl_ns = (t_wl - t_slp) * 1e9
let wl_to_se_ns = (t_se - t_wl) * 1e9
print vg_sleep_mv vg_at_wl_mv sleep_to_wl_ns slp_to_wl_ns wl_to_se_ns

* per cell: held at the start, split of the right sign at the sense time, still held at the end
let wrong_bits = 0
let split_min_mv = 1e6
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let sign = 1 - 2 * ({$bit} % 2)
  let cell_split = v(xslice{$bit}.xcell.q) - v(xslice{$bit}.xcell.qb)
  let bitline_split = v(bl{$bit}) - v(blb{$bit})
  meas tran start{$bit} find cell_split at=1p
  meas tran split{$bit} find bitline_split when v(se)=half_supply rise=1
  meas tran end{$bit} find cell_split at=9.89n
  let held_start = sign * start{$bit} gt start_split
  let read_right = sign * split{$bit} gt sense_offset
  let held_end = sign * end{$bit} gt 0
  let wrong_bits = wrong_bits + 1 - held_start * read_right * held_end
  let split_mv = sign * split{$bit} * 1000
  let split_min_mv = split_mv lt split_min_mv ? split_mv : split_min_mv
end
print wrong_bits split_min_mv

shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
