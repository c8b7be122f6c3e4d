riegroundsram model: a column slice's bitline capacitance and one cell's read current

vvdd vdd 0 {vdd}

* slice with every wordline low and the precharge released, a 20 uA sink on BL
vpre pre_drive 0 pwl(0 0 0.2n 0 0.3n {vdd})
rpre pre_drive pre_b 50
xcolumn bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_b 0 0 0 set_b rst_b vdd 0 rgs_column
isink bl 0 pwl(0 0 0.5n 0 0.51n 20u)

* cell holding 0 on q, wordline high, bitlines held at the supply and 300 mV below it
vwl wl_drive 0 {vdd}
rwl wl_drive wl 50
vbltop bl_top 0 {vdd}
vbllow bl_low 0 {vdd - 0.3}
vblb blb_held 0 {vdd}
xtop bl_top blb_held wl 0 vdd 0 rgs_bitcell
xlow bl_low blb_held wl 0 vdd 0 rgs_bitcell
.nodeset v(xtop.q)=0 v(xtop.qb)={vdd} v(xlow.q)=0 v(xlow.qb)={vdd}

.save v(bl) v(blb) i(vbltop) i(vbllow)
.end
