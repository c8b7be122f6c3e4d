riegroundsram model: one cell written against its own pull-down, and its butterfly curves
.include spice/rgs_slice_load.spice

.param vg_level = 0
.param wl_level = 1
.param wl_width = 3n
.param wl_ramp = 100p

vvdd vdd 0 {vdd}
vvg vg_drive 0 {vg_level}
rvg vg_drive vg 1

* a 0 written into q, which holds a 1
vpre pre_drive 0 pwl(0 0 0.4n 0 0.5n {vdd})
rpre pre_drive pre_b 50
vwen wen_drive 0 pwl(0 0 0.6n 0 0.7n {vdd})
rwen wen_drive wen 50
vd d_drive 0 0
rd d_drive d 50
vwl wl_drive 0 pwl(0 0 1n 0 {1n + wl_ramp} {vdd * wl_level} {1n + wl_ramp + wl_width} {vdd * wl_level}
+ {1n + 2 * wl_ramp + wl_width} 0)
rwl wl_drive wl 50
xprecharge bl blb pre_b vdd 0 rgs_precharge
xwrite bl blb d wen vdd 0 rgs_write_driver
xload bl blb wl vg 0 rgs_slice_load
xcell bl blb wl vg vdd 0 rgs_bitcell

* butterfly: a second cell with its bitlines at the supply, each node forced through 1 mohm in its own sweep
vhold bl_hold 0 {vdd}
vwlhold wl_hold 0 {vdd * wl_level}
xbutterfly bl_hold bl_hold wl_hold vg vdd 0 rgs_bitcell
vforceq forceq 0 0
rforceq forceq xbutterfly.q 1e12
vforceqb forceqb 0 0
rforceqb forceqb xbutterfly.qb 1e12

.nodeset v(xcell.q)={vdd} v(xcell.qb)=0 v(xbutterfly.q)={vdd} v(xbutterfly.qb)=0
.save v(wl) v(xcell.q) v(xcell.qb) v(xbutterfly.q) v(xbutterfly.qb)
.end
