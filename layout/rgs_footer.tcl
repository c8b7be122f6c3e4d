file delete -force rgs_footer.mag
load rgs_footer -silent
drc off

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

proc tag {name layer x0 y0 x1 y1 index} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    label $name c $layer
    port make $index
}

# contact size and the diffusion edge beyond an outer contact
set cut 0.17
set half_cut 0.085
set edge 0.145

# logic bands, bottom up
set vdd_top 0.55
set ntap_bottom 0.18
set ntap_top 0.47
set tap_cut_bottom 0.24
set tap_cut_top 0.41
set nwell_top 2.65
set pdiff_top 2.47
set pad_cut_bottom 2.74
set pad_cut_top 2.91
set pad_li_bottom 2.65
set pad_li_top 3.0
set jog_bottom 3.17
set jog_top 3.34
set track_bottom 3.49
set track_top 3.75
set ndiff_bottom 3.8
set ndiff_top_max [expr {$ndiff_bottom + 1.665}]

# substrate tap under the vss rail
set ptap_bottom [expr {$ndiff_top_max + 0.275}]
set ptap_top [expr {$ptap_bottom + 0.29}]
set ptap_cut_bottom [expr {$ptap_bottom + 0.06}]
set ptap_cut_top [expr {$ptap_cut_bottom + $cut}]
set vss_bottom [expr {$ptap_cut_bottom - 0.35}]
set vss_top [expr {$ptap_cut_top + 0.28}]

# footer band
# the gate contacts keep 0.235 um from the p tap (licon.9 with psdm.5a), not just the 0.19 um to diffusion
set bar_cut_bottom [expr {$ptap_top + 0.24}]
set bar_bottom [expr {$bar_cut_bottom - 0.05}]
set bar_cut_top [expr {$bar_cut_bottom + $cut}]
set bar_top [expr {$bar_cut_top + 0.115}]
set footer_bottom [expr {$bar_cut_top + 0.2}]
set footer_top [expr {$footer_bottom + 2.0}]
set rail_bottom [expr {$footer_top + 0.17}]
set rail_top [expr {$rail_bottom + 1.0}]
set clamp_bottom [expr {$rail_top + 0.32}]
set clamp_top [expr {$clamp_bottom + 0.42}]

set cell_width 17.5
set tap_left 0.3
set tap_right 17.2
# logic gates sit 0.74 um apart, wider than the contacted pitch, so that a gate pad and the output li beside it clear each other
set logic_pitch 0.74
set footer_pitch 0.46

proc stripe_x {x0 pitch k} {
    global edge
    return [expr {$x0 + $edge + $k * $pitch}]
}

proc poly_x {x0 pitch k} {
    global edge
    return [expr {$x0 + $edge + ($k + 0.5) * $pitch}]
}

# one diffusion with its fingers; stripes listed as 1 get a contact and li
proc diffusion {layer contact x0 pitch fingers bottom top contacted} {
    global half_cut edge
    rect $layer $x0 $bottom [expr {$x0 + 2 * $edge + $fingers * $pitch}] $top
    for {set k 0} {$k <= $fingers} {incr k} {
        if {![lindex $contacted $k]} continue
        set x [stripe_x $x0 $pitch $k]
        rect locali [expr {$x - $half_cut}] [expr {$bottom - 0.02}] [expr {$x + $half_cut}] [expr {$top + 0.02}]
        rect $contact [expr {$x - $half_cut}] [expr {$bottom + 0.06}] [expr {$x + $half_cut}] [expr {$top - 0.06}]
    }
}

proc li_column {x bottom top} {
    global half_cut
    rect locali [expr {$x - $half_cut}] $bottom [expr {$x + $half_cut}] $top
}

proc mcon_at {x bottom} {
    global half_cut cut
    rect mcon [expr {$x - $half_cut}] $bottom [expr {$x + $half_cut}] [expr {$bottom + $cut}]
}

# li, mcon and a 0.32 um metal1 landing centred on x, y
proc landing {x y} {
    global half_cut
    rect locali [expr {$x - $half_cut}] [expr {$y - $half_cut}] [expr {$x + $half_cut}] [expr {$y + $half_cut}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    mcon_at $x [expr {$y - $half_cut}]
}

proc via_at {x y} {
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# gate contact in the channel between the p and n rows
proc gate_pad {x} {
    global half_cut pad_cut_bottom pad_cut_top pad_li_bottom pad_li_top
    rect poly [expr {$x - 0.135}] [expr {$pad_cut_bottom - 0.08}] [expr {$x + 0.135}] [expr {$pad_cut_top + 0.08}]
    rect locali [expr {$x - $half_cut}] $pad_li_bottom [expr {$x + $half_cut}] $pad_li_top
    rect pc [expr {$x - $half_cut}] $pad_cut_bottom [expr {$x + $half_cut}] $pad_cut_top
}

proc input_pin {name x index} {
    global pad_cut_bottom pad_cut_top
    mcon_at $x $pad_cut_bottom
    set y [expr {($pad_cut_bottom + $pad_cut_top) / 2.0}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    tag $name metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] $index
}

# li from a driving stripe along the jog track and down into the next gate pad
proc jog {from_x to_x} {
    global half_cut jog_bottom jog_top pad_li_bottom
    rect locali [expr {min($from_x, $to_x) - $half_cut}] $jog_bottom [expr {max($from_x, $to_x) + $half_cut}] $jog_top
    li_column $to_x $pad_li_bottom $jog_top
}

# poly of one gate, from below the p row to above the n row
proc gate_poly {x p_bottom n_top} {
    rect poly [expr {$x - 0.075}] [expr {$p_bottom - 0.13}] [expr {$x + 0.075}] [expr {$n_top + 0.13}]
}

proc hvt_channels {x0 pitch fingers bottom top} {
    for {set k 0} {$k < $fingers} {incr k} {
        set x [poly_x $x0 $pitch $k]
        rect pfethvt [expr {$x - 0.075}] $bottom [expr {$x + 0.075}] $top
    }
}

proc to_vdd {x p_bottom} {
    global tap_cut_bottom
    li_column $x $tap_cut_bottom $p_bottom
}

proc to_vss {x n_top} {
    global ptap_cut_top
    li_column $x $n_top $ptap_cut_top
}

# supply rails and taps
rect nwell 0.12 0 [expr {$cell_width - 0.12}] $nwell_top
rect nsd $tap_left $ntap_bottom $tap_right $ntap_top
rect locali [expr {$tap_left + 0.04}] $tap_cut_bottom [expr {$tap_right - 0.04}] $tap_cut_top
rect nsc [expr {$tap_left + 0.12}] $tap_cut_bottom [expr {$tap_right - 0.12}] $tap_cut_top
rect metal1 0 0 $cell_width $vdd_top
rect mcon [expr {$tap_left + 0.12}] $tap_cut_bottom [expr {$tap_right - 0.12}] $tap_cut_top

rect psd $tap_left $ptap_bottom $tap_right $ptap_top
rect locali [expr {$tap_left + 0.04}] $ptap_cut_bottom [expr {$tap_right - 0.04}] $ptap_cut_top
rect psc [expr {$tap_left + 0.12}] $ptap_cut_bottom [expr {$tap_right - 0.12}] $ptap_cut_top
rect metal1 0 $vss_bottom $cell_width $vss_top
rect mcon [expr {$tap_left + 0.12}] $ptap_cut_bottom [expr {$tap_right - 0.12}] $ptap_cut_top

# sleep inverter: slp to slpb
set x_slp 0.6
set p_bottom [expr {$pdiff_top - 0.42}]
set n_top [expr {$ndiff_bottom + 0.42}]
diffusion pdiff pdc $x_slp $logic_pitch 1 $p_bottom $pdiff_top {1 1}
diffusion ndiff ndc $x_slp $logic_pitch 1 $ndiff_bottom $n_top {1 1}
gate_poly [poly_x $x_slp $logic_pitch 0] $p_bottom $n_top
hvt_channels $x_slp $logic_pitch 1 $p_bottom $pdiff_top
gate_pad [poly_x $x_slp $logic_pitch 0]
input_pin SLP [poly_x $x_slp $logic_pitch 0] 5
to_vdd [stripe_x $x_slp $logic_pitch 0] $p_bottom
to_vss [stripe_x $x_slp $logic_pitch 0] $n_top
set slpb_x [stripe_x $x_slp $logic_pitch 1]
li_column $slpb_x $pdiff_top $ndiff_bottom
landing $slpb_x [expr {($track_bottom + $track_top) / 2.0}]
via_at $slpb_x [expr {($track_bottom + $track_top) / 2.0}]

# row select nand: pa, pb to rowb
set x_row 2.03
set p_bottom [expr {$pdiff_top - 0.42}]
set n_top [expr {$ndiff_bottom + 0.6}]
diffusion pdiff pdc $x_row $logic_pitch 2 $p_bottom $pdiff_top {1 1 1}
diffusion ndiff ndc $x_row $logic_pitch 2 $ndiff_bottom $n_top {1 0 1}
foreach k {0 1} {
    gate_poly [poly_x $x_row $logic_pitch $k] $p_bottom $n_top
    gate_pad [poly_x $x_row $logic_pitch $k]
}
hvt_channels $x_row $logic_pitch 2 $p_bottom $pdiff_top
input_pin PA [poly_x $x_row $logic_pitch 0] 2
input_pin PB [poly_x $x_row $logic_pitch 1] 3
to_vdd [stripe_x $x_row $logic_pitch 0] $p_bottom
to_vdd [stripe_x $x_row $logic_pitch 2] $p_bottom
to_vss [stripe_x $x_row $logic_pitch 0] $n_top
li_column [stripe_x $x_row $logic_pitch 1] $pdiff_top $jog_top
li_column [stripe_x $x_row $logic_pitch 2] $jog_bottom $ndiff_bottom

# row inverter: rowb to row
set x_inv 4.2
set p_bottom [expr {$pdiff_top - 0.42}]
set n_top [expr {$ndiff_bottom + 0.42}]
diffusion pdiff pdc $x_inv $logic_pitch 1 $p_bottom $pdiff_top {1 1}
diffusion ndiff ndc $x_inv $logic_pitch 1 $ndiff_bottom $n_top {1 1}
gate_poly [poly_x $x_inv $logic_pitch 0] $p_bottom $n_top
hvt_channels $x_inv $logic_pitch 1 $p_bottom $pdiff_top
gate_pad [poly_x $x_inv $logic_pitch 0]
to_vdd [stripe_x $x_inv $logic_pitch 0] $p_bottom
to_vss [stripe_x $x_inv $logic_pitch 0] $n_top
li_column [stripe_x $x_inv $logic_pitch 1] $pdiff_top $ndiff_bottom
jog [stripe_x $x_row $logic_pitch 1] [poly_x $x_inv $logic_pitch 0]

# select nand: row, wfoot to selb
set x_sel 5.63
set p_bottom [expr {$pdiff_top - 0.85}]
set n_top [expr {$ndiff_bottom + 0.85}]
diffusion pdiff pdc $x_sel $logic_pitch 2 $p_bottom $pdiff_top {1 1 1}
diffusion ndiff ndc $x_sel $logic_pitch 2 $ndiff_bottom $n_top {1 0 1}
foreach k {0 1} {
    gate_poly [poly_x $x_sel $logic_pitch $k] $p_bottom $n_top
    gate_pad [poly_x $x_sel $logic_pitch $k]
}
hvt_channels $x_sel $logic_pitch 2 $p_bottom $pdiff_top
input_pin WFOOT [poly_x $x_sel $logic_pitch 1] 4
to_vdd [stripe_x $x_sel $logic_pitch 0] $p_bottom
to_vdd [stripe_x $x_sel $logic_pitch 2] $p_bottom
to_vss [stripe_x $x_sel $logic_pitch 0] $n_top
li_column [stripe_x $x_sel $logic_pitch 1] $pdiff_top $jog_top
li_column [stripe_x $x_sel $logic_pitch 2] $jog_bottom $ndiff_bottom
jog [stripe_x $x_inv $logic_pitch 1] [poly_x $x_sel $logic_pitch 0]

# gate nand: selb, slpb to gateb, two fingers each, mirrored about the output
set x_nand 7.8
set p_bottom [expr {$pdiff_top - 1.1}]
set n_top [expr {$ndiff_bottom + 1.2}]
diffusion pdiff pdc $x_nand $logic_pitch 4 $p_bottom $pdiff_top {1 1 1 1 1}
diffusion ndiff ndc $x_nand $logic_pitch 4 $ndiff_bottom $n_top {1 1 1 1 1}
foreach k {0 1 2 3} {
    gate_poly [poly_x $x_nand $logic_pitch $k] $p_bottom $n_top
}
hvt_channels $x_nand $logic_pitch 4 $p_bottom $pdiff_top
foreach k {0 1 3} {
    gate_pad [poly_x $x_nand $logic_pitch $k]
}
rect poly [poly_x $x_nand $logic_pitch 1] [expr {$pad_cut_bottom - 0.08}] \
    [poly_x $x_nand $logic_pitch 2] [expr {$pad_cut_bottom + 0.07}]
jog [stripe_x $x_sel $logic_pitch 1] [poly_x $x_nand $logic_pitch 1]
foreach k {0 3} {
    set x [poly_x $x_nand $logic_pitch $k]
    mcon_at $x $pad_cut_bottom
    rect metal1 [expr {$x - 0.16}] [expr {$pad_cut_bottom - 0.075}] [expr {$x + 0.16}] [expr {$track_top + 0.03}]
    via_at $x [expr {($track_bottom + $track_top) / 2.0}]
}
rect metal2 [expr {$slpb_x - 0.16}] $track_bottom [expr {[poly_x $x_nand $logic_pitch 3] + 0.16}] $track_top
foreach k {1 3} {
    to_vdd [stripe_x $x_nand $logic_pitch $k] $p_bottom
}
foreach k {0 4} {
    to_vss [stripe_x $x_nand $logic_pitch $k] $n_top
}
set gateb_x [stripe_x $x_nand $logic_pitch 2]
li_column $gateb_x $pdiff_top $ndiff_bottom
set y [grid [expr {($p_bottom + $pdiff_top) / 2.0 - $half_cut}]]
foreach k {0 2 4} {
    mcon_at [stripe_x $x_nand $logic_pitch $k] $y
}
rect metal1 [expr {[stripe_x $x_nand $logic_pitch 0] - 0.115}] [expr {$y - 0.06}] \
    [expr {[stripe_x $x_nand $logic_pitch 4] + 0.115}] [expr {$y + $cut + 0.06}]
set y [expr {$ndiff_bottom + 0.6}]
foreach k {1 3} {
    mcon_at [stripe_x $x_nand $logic_pitch $k] $y
}
rect metal1 [expr {[stripe_x $x_nand $logic_pitch 1] - 0.115}] [expr {$y - 0.06}] \
    [expr {[stripe_x $x_nand $logic_pitch 3] + 0.115}] [expr {$y + $cut + 0.06}]

# footer gate driver: gateb to gate, 6 p fingers over 3 n fingers
set x_drive 11.45
# 10/6 and 5/3 um rounded to the 5 nm grid, 0.1% under the schematic's widths
set width_finger 1.665
set p_bottom [expr {$pdiff_top - $width_finger}]
set n_top [expr {$ndiff_bottom + $width_finger}]
diffusion pdiff pdc $x_drive $logic_pitch 6 $p_bottom $pdiff_top {1 1 1 1 1 1 1}
diffusion ndiff ndc $x_drive $logic_pitch 3 $ndiff_bottom $n_top {1 1 1 1}
foreach k {0 1 2} {
    gate_poly [poly_x $x_drive $logic_pitch $k] $p_bottom $n_top
}
foreach k {3 4 5} {
    set x [poly_x $x_drive $logic_pitch $k]
    rect poly [expr {$x - 0.075}] [expr {$p_bottom - 0.13}] [expr {$x + 0.075}] [expr {$pad_cut_bottom + 0.07}]
}
hvt_channels $x_drive $logic_pitch 6 $p_bottom $pdiff_top
gate_pad [poly_x $x_drive $logic_pitch 0]
rect poly [poly_x $x_drive $logic_pitch 0] [expr {$pad_cut_bottom - 0.08}] \
    [poly_x $x_drive $logic_pitch 5] [expr {$pad_cut_bottom + 0.07}]
jog $gateb_x [poly_x $x_drive $logic_pitch 0]
foreach k {0 2 4 6} {
    to_vdd [stripe_x $x_drive $logic_pitch $k] $p_bottom
}
foreach k {0 2} {
    to_vss [stripe_x $x_drive $logic_pitch $k] $n_top
}
foreach k {1 3} {
    li_column [stripe_x $x_drive $logic_pitch $k] $pdiff_top $ndiff_bottom
}
set y [grid [expr {($p_bottom + $pdiff_top) / 2.0 - $half_cut}]]
foreach k {1 3 5} {
    mcon_at [stripe_x $x_drive $logic_pitch $k] $y
}
rect metal1 [expr {[stripe_x $x_drive $logic_pitch 1] - 0.115}] [expr {$y - 0.06}] \
    [expr {[stripe_x $x_drive $logic_pitch 5] + 0.115}] [expr {$y + $cut + 0.06}]

# gate up to the footer's gate strap, in metal2 over the vss rail
set gate_x [stripe_x $x_drive $logic_pitch 3]
set gate_low [expr {$n_top - 0.56}]
set gate_high [expr {$footer_bottom + 0.27}]
landing $gate_x $gate_low
via_at $gate_x $gate_low
rect metal2 [expr {$gate_x - 0.16}] $gate_low [expr {$gate_x + 0.16}] $gate_high
landing $gate_x $gate_high
via_at $gate_x $gate_high
li_column $gate_x $bar_cut_bottom $gate_high

# the vss rail carries the whole row's read current, so it is strapped in metal2 up to the gate route
rect metal2 0 $vss_bottom [expr {$gate_x - 0.5}] $vss_top
rect via1 0.05 [expr {$vss_bottom + 0.05}] [expr {$gate_x - 0.55}] [expr {$vss_top - 0.05}]

# footer: 22 fingers of 2 um joined by a poly bar under the diffusion
set x_footer 0.6
set fingers 22
rect ndiff $x_footer $footer_bottom [expr {$x_footer + 2 * $edge + $fingers * $footer_pitch}] $footer_top
set first [poly_x $x_footer $footer_pitch 0]
set last [poly_x $x_footer $footer_pitch [expr {$fingers - 1}]]
for {set k 0} {$k < $fingers} {incr k} {
    set x [poly_x $x_footer $footer_pitch $k]
    rect poly [expr {$x - 0.075}] $bar_bottom [expr {$x + 0.075}] [expr {$footer_top + 0.13}]
}
rect poly [expr {$first - 0.165}] $bar_bottom [expr {$last + 0.165}] $bar_top
rect locali [expr {$first - 0.165}] $bar_cut_bottom [expr {$gate_x + $half_cut}] $bar_cut_top
rect pc [expr {$first - $half_cut}] $bar_cut_bottom [expr {$last + $half_cut}] $bar_cut_top

# sources drop straight onto the vss rail, drains rise into the vg rail
for {set k 0} {$k <= $fingers} {incr k} {
    set x [stripe_x $x_footer $footer_pitch $k]
    rect locali [expr {$x - $half_cut}] [expr {$footer_bottom - 0.02}] [expr {$x + $half_cut}] [expr {$footer_top + 0.02}]
    rect ndc [expr {$x - $half_cut}] [expr {$footer_bottom + 0.06}] [expr {$x + $half_cut}] [expr {$footer_top - 0.06}]
    rect mcon [expr {$x - $half_cut}] [expr {$footer_bottom + 0.06}] [expr {$x + $half_cut}] [expr {$footer_top - 0.06}]
    if {$k % 2 == 0} {
        rect metal1 [expr {$x - 0.115}] [expr {$vss_top - 0.1}] [expr {$x + 0.115}] $footer_top
    } else {
        rect metal1 [expr {$x - 0.115}] $footer_bottom [expr {$x + 0.115}] [expr {$rail_bottom + 0.02}]
    }
}

# vg rail, metal1 strapped with metal2, where the row meets the footer
set rail_right [expr {[stripe_x $x_footer $footer_pitch [expr {$fingers - 1}]] + 0.2}]
rect metal1 0 $rail_bottom $rail_right $rail_top
rect metal2 0 $rail_bottom $rail_right $rail_top
rect via1 0.05 [expr {$rail_bottom + 0.05}] [expr {$rail_right - 0.05}] [expr {$rail_top - 0.05}]

# sleep clamp: diode-connected, 16 um long, drain and gate on vg at the left end
set x_clamp 0.6
set clamp_length 16.0
set clamp_gate [expr {$x_clamp + 0.3}]
set clamp_right [expr {$clamp_gate + $clamp_length + 0.3}]
rect ndiff $x_clamp $clamp_bottom $clamp_right $clamp_top
rect poly $clamp_gate [expr {$clamp_bottom - 0.13}] [expr {$clamp_gate + $clamp_length}] [expr {$clamp_top + 0.13}]
set clamp_cut_top [expr {$clamp_bottom - 0.19}]
set clamp_cut_bottom [expr {$clamp_cut_top - $cut}]
rect poly $clamp_gate [expr {$clamp_cut_bottom - 0.05}] [expr {$clamp_gate + 0.33}] $clamp_bottom
set drain_x [expr {$x_clamp + $edge}]
set source_x [expr {$clamp_right - $edge}]
rect locali [expr {$drain_x - $half_cut}] $clamp_cut_bottom [expr {$clamp_gate + 0.33}] $clamp_cut_top
rect pc [expr {$clamp_gate + 0.08}] $clamp_cut_bottom [expr {$clamp_gate + 0.25}] $clamp_cut_top
foreach x [list $drain_x $source_x] {
    rect locali [expr {$x - $half_cut}] [expr {$clamp_bottom - 0.02}] [expr {$x + $half_cut}] [expr {$clamp_top + 0.02}]
    rect ndc [expr {$x - $half_cut}] [expr {$clamp_bottom + 0.06}] [expr {$x + $half_cut}] [expr {$clamp_top - 0.06}]
}
li_column $drain_x $clamp_cut_bottom $clamp_bottom
mcon_at $drain_x $clamp_cut_bottom
rect metal1 [expr {$drain_x - 0.115}] [expr {$rail_top - 0.1}] [expr {$drain_x + 0.115}] [expr {$clamp_cut_top + 0.06}]
set y [grid [expr {($clamp_bottom + $clamp_top) / 2.0 - $half_cut}]]
mcon_at $source_x $y
rect metal1 [expr {$source_x - 0.115}] [expr {$vss_top - 0.1}] [expr {$source_x + 0.115}] [expr {$y + $cut + 0.06}]

# ports
tag VG metal1 0 $rail_bottom 0.5 $rail_top 1
tag VDD metal1 0 0 0.5 $vdd_top 6
tag VSS metal1 0 $vss_bottom 0.5 $vss_top 7

save rgs_footer
gds write rgs_footer
quit -noprompt
