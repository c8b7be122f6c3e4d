riegroundsram sleep characteristic: one row of sixteen cells with its footer and clamp, settled sleep level against temperature
.include spice/rgs_row_wires.spice

.option klu gmin=1e-15

vvdd vdd 0 {vdd}
* bitlines held at VDD by the precharge in sleep
vbitline bitline 0 {vdd}

* sleep: every footer off, the clamp sets VG
vslp slp 0 {vdd}
vwfoot wfoot 0 0
vselect select 0 {vdd}
xfooter vgf select select wfoot slp vdd 0 rgs_footer
xrow_wires 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vgf vg0 vg1 vg2 vg3 vg4 vg5 vg6 vg7 vg8 vg9 vg10 vg11 vg12 vg13 vg14 vg15 0 rgs_row_wires
xcell0 bitline bitline wl0 vg0 vdd 0 rgs_bitcell
xcell1 bitline bitline wl1 vg1 vdd 0 rgs_bitcell
xcell2 bitline bitline wl2 vg2 vdd 0 rgs_bitcell
xcell3 bitline bitline wl3 vg3 vdd 0 rgs_bitcell
xcell4 bitline bitline wl4 vg4 vdd 0 rgs_bitcell
xcell5 bitline bitline wl5 vg5 vdd 0 rgs_bitcell
xcell6 bitline bitline wl6 vg6 vdd 0 rgs_bitcell
xcell7 bitline bitline wl7 vg7 vdd 0 rgs_bitcell
xcell8 bitline bitline wl8 vg8 vdd 0 rgs_bitcell
xcell9 bitline bitline wl9 vg9 vdd 0 rgs_bitcell
xcell10 bitline bitline wl10 vg10 vdd 0 rgs_bitcell
xcell11 bitline bitline wl11 vg11 vdd 0 rgs_bitcell
xcell12 bitline bitline wl12 vg12 vdd 0 rgs_bitcell
xcell13 bitline bitline wl13 vg13 vdd 0 rgs_bitcell
xcell14 bitline bitline wl14 vg14 vdd 0 rgs_bitcell
xcell15 bitline bitline wl15 vg15 vdd 0 rgs_bitcell

* a checkerboard held through the operating point
.model preset_switch sw vt=0.5 vh=0.1 ron=100 roff=1e15
vpreset preset_hold 0 pwl(0 1 1p 0)
spreset0 xcell0.qb vdd preset_hold 0 preset_switch
spreset1 xcell1.q vdd preset_hold 0 preset_switch
spreset2 xcell2.qb vdd preset_hold 0 preset_switch
spreset3 xcell3.q vdd preset_hold 0 preset_switch
spreset4 xcell4.qb vdd preset_hold 0 preset_switch
spreset5 xcell5.q vdd preset_hold 0 preset_switch
spreset6 xcell6.qb vdd preset_hold 0 preset_switch
spreset7 xcell7.q vdd preset_hold 0 preset_switch
spreset8 xcell8.qb vdd preset_hold 0 preset_switch
spreset9 xcell9.q vdd preset_hold 0 preset_switch
spreset10 xcell10.qb vdd preset_hold 0 preset_switch
spreset11 xcell11.q vdd preset_hold 0 preset_switch
spreset12 xcell12.qb vdd preset_hold 0 preset_switch
spreset13 xcell13.q vdd preset_hold 0 preset_switch
spreset14 xcell14.qb vdd preset_hold 0 preset_switch
spreset15 xcell15.q vdd preset_hold 0 preset_switch

.control
option temp=-40
op
let temp_cold = -40
let vg_mv_cold = v(vgf) * 1000
let i_row_na_cold = -i(vvdd) * 1e9
print temp_cold vg_mv_cold i_row_na_cold
option temp=0
op
let temp_zero = 0
let vg_mv_zero = v(vgf) * 1000
let i_row_na_zero = -i(vvdd) * 1e9
print temp_zero vg_mv_zero i_row_na_zero
option temp=27
op
let temp_room = 27
let vg_mv_room = v(vgf) * 1000
let i_row_na_room = -i(vvdd) * 1e9
print temp_room vg_mv_room i_row_na_room
option temp=85
op
let temp_warm = 85
let vg_mv_warm = v(vgf) * 1000
let i_row_na_warm = -i(vvdd) * 1e9
print temp_warm vg_mv_warm i_row_na_warm
option temp=125
op
let temp_hot = 125
let vg_mv_hot = v(vgf) * 1000
let i_row_na_hot = -i(vvdd) * 1e9
print temp_hot vg_mv_hot i_row_na_hot
.endc
.end
