riegroundsram model: sense delay against the bitline split, and output delay into the full Q load
.include benches/q_load.spice

.param split_one = 0.1
.param split_zero = 0.1
.param se_ramp = 100p
.param dlat_ramp = 100p

vsupply vdd 0 {vdd}

* one pair reads a 1 and the other a 0, each split applied through 10k as on a floating line; a negative split
* on the one pair reads a 0
vbl_one bl_one_drive 0 {vdd + min(split_one, 0)}
rbl_one bl_one_drive bl_one 10k
vblb_one blb_one_drive 0 {vdd - max(split_one, 0)}
rblb_one blb_one_drive blb_one 10k
cbl_one bl_one 0 20f
cblb_one blb_one 0 20f
xprecharge_one bl_one blb_one pre_b vdd 0 rgs_precharge
vbl_zero bl_zero_drive 0 {vdd - split_zero}
rbl_zero bl_zero_drive bl_zero 10k
vblb_zero blb_zero_drive 0 {vdd}
rblb_zero blb_zero_drive blb_zero 10k
cbl_zero bl_zero 0 20f
cblb_zero blb_zero 0 20f
xprecharge_zero bl_zero blb_zero pre_b vdd 0 rgs_precharge

* controls
vpre pre_drive 0 pwl(0 0 0.5n 0 0.6n {vdd})
rpre pre_drive pre_b 50
vse se_drive 0 pwl(0 0 2n 0 {2n + se_ramp} {vdd})
rse se_drive se 50
vdlat dlat_drive 0 pwl(0 0 3.5n 0 {3.5n + dlat_ramp} {vdd})
rdlat dlat_drive dlat 50

* amplifiers and output latches, q starting at the other level
xsa_one bl_one blb_one se set_b_one rst_b_one vdd 0 rgs_sense_amp
xdout_one set_b_one rst_b_one dlat q_one vdd 0 rgs_dout
xqload_one q_one vdd rgs_q_load
xsa_zero bl_zero blb_zero se set_b_zero rst_b_zero vdd 0 rgs_sense_amp
xdout_zero set_b_zero rst_b_zero dlat q_zero vdd 0 rgs_dout
xqload_zero q_zero vdd rgs_q_load
.ic v(xdout_one.qs)=0 v(xdout_one.qr)={vdd} v(xdout_zero.qs)={vdd} v(xdout_zero.qr)=0

.save v(se) v(dlat) v(set_b_one) v(rst_b_one) v(rst_b_zero) v(q_one) v(q_zero)
.end
