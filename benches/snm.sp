riegroundsram read SNM of the far cell with its whole row reading

.include spice/rgs_row_wires.spice

vdd vdd 0 {vdd}

* row 0, footer at column 0
xcell0 bl0 blb0 wl0 vg0 vdd 0 rgs_bitcell
xcell1 bl1 blb1 wl1 vg1 vdd 0 rgs_bitcell
xcell2 bl2 blb2 wl2 vg2 vdd 0 rgs_bitcell
xcell3 bl3 blb3 wl3 vg3 vdd 0 rgs_bitcell
xcell4 bl4 blb4 wl4 vg4 vdd 0 rgs_bitcell
xcell5 bl5 blb5 wl5 vg5 vdd 0 rgs_bitcell
xcell6 bl6 blb6 wl6 vg6 vdd 0 rgs_bitcell
xcell7 bl7 blb7 wl7 vg7 vdd 0 rgs_bitcell
xcell8 bl8 blb8 wl8 vg8 vdd 0 rgs_bitcell
xcell9 bl9 blb9 wl9 vg9 vdd 0 rgs_bitcell
xcell10 bl10 blb10 wl10 vg10 vdd 0 rgs_bitcell
xcell11 bl11 blb11 wl11 vg11 vdd 0 rgs_bitcell
xcell12 bl12 blb12 wl12 vg12 vdd 0 rgs_bitcell
xcell13 bl13 blb13 wl13 vg13 vdd 0 rgs_bitcell
xcell14 bl14 blb14 wl14 vg14 vdd 0 rgs_bitcell
xcell15 bl15 blb15 wl15 vg15 vdd 0 rgs_bitcell
xwires wld wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vgf vg0 vg1 vg2 vg3 vg4 vg5 vg6 vg7 vg8 vg9 vg10 vg11 vg12 vg13 vg14 vg15 0 rgs_row_wires
xfooter vgf pa pb wfoot slp vdd 0 rgs_footer

* selected row, reading, footer on
vpa pa_source 0 {vdd}
rpa pa_source pa 50
vpb pb_source 0 {vdd}
rpb pb_source pb 50
vwfoot wfoot_source 0 0
rwfoot wfoot_source wfoot 50
vslp slp_source 0 0
rslp slp_source slp 50
vwl wl_source 0 {vdd}
rwl wl_source wld 50

* bitlines held at the supply
vbit vbit 0 {vdd}
rbl0 vbit bl0 50
rblb0 vbit blb0 50
rbl1 vbit bl1 50
rblb1 vbit blb1 50
rbl2 vbit bl2 50
rblb2 vbit blb2 50
rbl3 vbit bl3 50
rblb3 vbit blb3 50
rbl4 vbit bl4 50
rblb4 vbit blb4 50
rbl5 vbit bl5 50
rblb5 vbit blb5 50
rbl6 vbit bl6 50
rblb6 vbit blb6 50
rbl7 vbit bl7 50
rblb7 vbit blb7 50
rbl8 vbit bl8 50
rblb8 vbit blb8 50
rbl9 vbit bl9 50
rblb9 vbit blb9 50
rbl10 vbit bl10 50
rblb10 vbit blb10 50
rbl11 vbit bl11 50
rblb11 vbit blb11 50
rbl12 vbit bl12 50
rblb12 vbit blb12 50
rbl13 vbit bl13 50
rblb13 vbit blb13 50
rbl14 vbit bl14 50
rblb14 vbit blb14 50
rbl15 vbit bl15 50
rblb15 vbit blb15 50

* butterfly sources on the far cell, each held open by 1 Tohm outside its own sweep
vforceq forceq 0 0
rforceq forceq xcell15.q 1e12
vforceqb forceqb 0 0
rforceqb forceqb xcell15.qb 1e12

.nodeset v(xcell0.q)=0 v(xcell0.qb)={vdd} v(xcell1.q)={vdd} v(xcell1.qb)=0 v(xcell2.q)=0 v(xcell2.qb)={vdd} v(xcell3.q)={vdd} v(xcell3.qb)=0 v(xcell4.q)=0 v(xcell4.qb)={vdd} v(xcell5.q)={vdd} v(xcell5.qb)=0 v(xcell6.q)=0 v(xcell6.qb)={vdd} v(xcell7.q)={vdd} v(xcell7.qb)=0 v(xcell8.q)=0 v(xcell8.qb)={vdd} v(xcell9.q)={vdd} v(xcell9.qb)=0 v(xcell10.q)=0 v(xcell10.qb)={vdd} v(xcell11.q)={vdd} v(xcell11.qb)=0 v(xcell12.q)=0 v(xcell12.qb)={vdd} v(xcell13.q)={vdd} v(xcell13.qb)=0 v(xcell14.q)=0 v(xcell14.qb)={vdd} v(xcell15.q)={vdd} v(xcell15.qb)=0

.control
op
let vg_far_mv = v(vg15) * 1000
print vg_far_mv
let supply = v(vdd)
set top = $&supply

alter rforceq resistance = 1m
dc vforceq 0 $top 10m
wrdata snm_q.txt v(xcell15.qb)
alter rforceq resistance = 1e12

alter rforceqb resistance = 1m
dc vforceqb 0 $top 10m
wrdata snm_qb.txt v(xcell15.q)
alter rforceqb resistance = 1e12

shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
