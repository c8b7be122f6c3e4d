drc off

# a stale rgs_column.mag in the working folder would be painted over
file delete -force rgs_column.mag
load rgs_column -silent

# placement frame: x' = ox + sx*x, y' = oy + sy*y
set ox 0.0
set oy 0.0
set sx 1
set sy 1

proc frame {x y mirror_x mirror_y body} {
    global ox oy sx sy
    set saved [list $ox $oy $sx $sy]
    set ox [expr {$ox + $sx * $x}]
    set oy [expr {$oy + $sy * $y}]
    set sx [expr {$sx * $mirror_x}]
    set sy [expr {$sy * $mirror_y}]
    uplevel 1 $body
    lassign $saved ox oy sx sy
}

proc at {x y} {
    global ox oy sx sy
    return [list [expr {$ox + $sx * $x}] [expr {$oy + $sy * $y}]]
}

proc um {value} {
    return "[format %.3f $value]um"
}

proc rect {layer x0 y0 x1 y1} {
    lassign [at $x0 $y0] ax ay
    lassign [at $x1 $y1] bx by
    box values [um [expr {min($ax, $bx)}]] [um [expr {min($ay, $by)}]] \
        [um [expr {max($ax, $bx)}]] [um [expr {max($ay, $by)}]]
    paint $layer
}

# square cut of the given size centred on x, y
proc cut {layer x y {size 0.17}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via1 with its metal1 landing stretched along x and its metal2 landing along y
proc via12 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    cut via1 $x $y 0.26
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# via2 on a metal2 landing, under a metal3 line
proc via23 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    cut via2 $x $y 0.28
}

proc tag {name layer x y} {
    lassign [at $x $y] ax ay
    box values [um $ax] [um $ay] [um $ax] [um $ay]
    label $name c $layer
}

# slice frame: BL and BLB mirror about the axis
set width 3.6
set core 0.93
set axis [expr {$core + 0.785}]
set cell_height 3.73
set vss_x 0.31
set xl_x 0.725
set bl_x [expr {$core + 0.21}]
set blb_x [expr {2 * $axis - $bl_x}]
set xr_x [expr {2 * $axis - $xl_x}]
set vdd_x [expr {2 * $axis - $vss_x}]
set tap_x 0.25

proc ptap_column {y0 y1} {
    global tap_x
    rect psubdiff [expr {$tap_x - 0.125}] $y0 [expr {$tap_x + 0.125}] $y1
    rect li [expr {$tap_x - 0.085}] $y0 [expr {$tap_x + 0.085}] $y1
}

proc ptap_contact {y} {
    global tap_x vss_x
    cut psc $tap_x $y
    cut mcon $tap_x $y
    rect metal1 0.05 [expr {$y - 0.13}] 0.47 [expr {$y + 0.13}]
    via12 $vss_x $y
}

# well taps, with a via to VDD at each y of landings
proc ntap_column {y0 y1 contacts landings} {
    global vdd_x
    rect nsubdiff [expr {$vdd_x - 0.17}] $y0 [expr {$vdd_x + 0.17}] $y1
    rect li [expr {$vdd_x - 0.085}] [expr {$y0 + 0.04}] [expr {$vdd_x + 0.085}] [expr {$y1 - 0.04}]
    foreach y $contacts {
        cut nsc $vdd_x $y
    }
    foreach y $landings {
        cut mcon $vdd_x $y
        via12 $vdd_x $y
    }
}

# bitcell: bitline contacts on y = 0, supply edge on y = cell_height
proc bitcell {} {
    global width core cell_height

    frame $core 0 1 1 {
        # pass gates and their shared bitline contacts
        rect ndiff 0 -0.125 0.42 0.98
        rect ndiff 1.15 -0.125 1.57 0.98
        rect poly -0.13 0.14 1.70 0.64
        foreach x {0.21 1.36} {
            cut ndiffc $x 0
            rect li [expr {$x - 0.085}] -0.165 [expr {$x + 0.085}] 0.165
            cut mcon $x 0
            via12 $x 0
        }
        cut pc 0.785 0.39
        rect li 0.615 0.305 0.955 0.475
        cut mcon 0.785 0.39

        # pull-downs on the row's virtual ground
        rect ndiff 0 0.98 1.57 1.98
        foreach y {1.115 1.475 1.835} {
            cut ndiffc 0.145 $y
            cut ndiffc 0.785 $y
            cut ndiffc 1.425 $y
            cut mcon 0.785 $y
        }
        rect li 0.62 1.03 0.95 1.92

        # pull-ups, pfet_01v8_hvt
        rect pdiff 0 3.075 1.57 3.495
        rect poly 0.495 0.85 0.645 3.625
        rect poly 0.925 0.85 1.075 3.625
        rect pfethvt 0.495 3.075 0.645 3.495
        rect pfethvt 0.925 3.075 1.075 3.495
        foreach x {0.145 0.785 1.425} {
            cut pdiffc $x 3.285
        }
        rect li 0.62 3.2 0.95 3.37
        cut mcon 0.785 3.285

        # storage nodes, crossed over in local interconnect
        rect li 0.06 0.95 0.23 3.45
        rect li 1.34 0.95 1.51 3.45
        rect poly 0.925 2.09 1.195 2.42
        cut pc 1.06 2.255
        rect li 0.06 2.09 1.145 2.42
        rect poly 0.375 2.59 0.645 2.92
        cut pc 0.51 2.755
        rect li 0.425 2.59 1.51 2.92
    }

    # rails across the slice
    rect metal1 0 0.27 $width 0.535
    rect metal1 0 0.98 $width 1.98
    rect metal1 0 3.14 $width $cell_height
    rect nwell [expr {$core - 0.18}] 2.895 [expr {$width - 0.13}] $cell_height

    # metal3 strap on the virtual ground, since metal2 carries the bitlines here
    via12 [expr {$core + 0.785}] 1.48
    via23 [expr {$core + 0.785}] 1.48
    rect metal3 0 1.23 $width 1.73
}

# precharge pair and equalizer, pfet_01v8_hvt
proc precharge {} {
    global axis bl_x blb_x vdd_x width

    # equalizer
    rect pdiff 0.995 0.64 2.435 1.06
    rect poly 1.64 0.115 1.79 1.325
    rect pfethvt 1.64 0.64 1.79 1.06
    foreach x [list $bl_x $blb_x] {
        cut pdiffc $x 0.85
    }

    # precharge pair
    rect pdiff 0.995 1.65 2.435 2.15
    rect poly 1.35 1.175 2.08 1.325
    foreach x {1.35 1.93} {
        rect poly $x 1.175 [expr {$x + 0.15}] 2.28
        rect pfethvt $x 1.65 [expr {$x + 0.15}] 2.15
    }
    foreach x [list $bl_x $axis $blb_x] {
        cut pdiffc $x 1.90
    }

    # bitlines down to the equalizer, up to metal2
    foreach x [list $bl_x $blb_x] {
        rect li [expr {$x - 0.085}] 0.685 [expr {$x + 0.085}] 2.235
        cut mcon $x 0.85
        via12 $x 0.85
    }

    # supply
    rect li [expr {$axis - 0.085}] 1.735 [expr {$axis + 0.085}] 2.235
    cut mcon $axis 2.07
    rect metal1 0 1.925 $width 2.215
    ntap_column 0.60 2.29 {0.85 1.19 1.53 2.07} {2.07}
    rect nwell 0.815 0.42 [expr {$width - 0.13}] 2.58

    # PRE_B
    rect poly 1.58 0.115 1.85 0.445
    cut pc $axis 0.28
    rect li 1.55 0.195 1.88 0.365
    cut mcon $axis 0.28
    rect metal1 0 0.135 $width 0.425
    tag PRE_B metal1 [expr {$width / 2}] 0.28
}

# write driver: two nfet stacks on the bitlines and the data inverter
proc write_driver {} {
    global axis bl_x blb_x vss_x vdd_x width

    # data inverter, pfet_01v8_hvt under nfet_01v8
    rect pdiff 1.57 0.47 2.30 1.31
    rect ndiff 1.57 1.83 2.30 2.25
    rect poly 1.865 -0.095 2.015 5.16
    rect pfethvt 1.865 0.47 2.015 1.31
    foreach y {0.72 1.06} {
        cut pdiffc $axis $y
        cut pdiffc 2.155 $y
    }
    cut ndiffc $axis 2.04
    cut ndiffc 2.155 2.04
    rect nwell 1.39 0.29 [expr {$width - 0.13}] 1.49

    # D in
    rect poly 1.805 -0.095 2.075 0.235
    cut pc 1.94 0.07
    rect li 1.775 -0.015 2.105 0.155
    cut mcon 1.94 0.07
    rect metal1 1.70 -0.075 2.18 0.215
    tag D metal1 1.94 0.07

    # DB to the stack gate
    rect li [expr {$axis - 0.085}] 0.555 [expr {$axis + 0.085}] 2.69
    rect poly 1.355 2.36 1.625 2.69
    cut pc 1.49 2.525
    rect li 1.405 2.36 1.80 2.69

    # supplies of the inverter
    rect li 2.07 0.555 2.24 1.225
    cut mcon 2.155 0.89
    rect metal1 2.01 0.745 $width 1.035
    ntap_column 0.47 1.31 {0.72 1.06} {0.89}
    rect li 2.07 1.875 2.24 2.205
    cut mcon 2.155 2.04
    rect metal1 0.05 1.91 2.30 2.17
    ptap_contact 2.04

    # stacks: BL, WEN, DB, VSS, D, WEN, BLB
    rect ndiff 0.77 4.03 2.66 5.03
    rect poly 1.055 3.90 1.205 5.16
    rect poly 1.415 2.36 1.565 5.16
    rect poly 2.225 3.90 2.375 5.16
    foreach x [list 0.915 $axis 2.515] {
        foreach y {4.37 4.71} {
            cut ndiffc $x $y
        }
    }
    foreach x {0.915 2.515} {
        rect li [expr {$x - 0.085}] 4.205 [expr {$x + 0.085}] 4.875
    }

    # the source row drops to the VSS strap in local interconnect, clear of the bitline straps
    rect li [expr {$axis - 0.085}] 3.185 [expr {$axis + 0.085}] 4.875
    foreach {contact line} [list 0.915 $bl_x 2.515 $blb_x] {
        cut mcon $contact 4.71
        rect metal1 [expr {min($contact, $line) - 0.16}] 4.58 [expr {max($contact, $line) + 0.16}] 4.84
        via12 $line 4.71
    }
    cut mcon $axis 3.35
    rect metal1 0.05 3.22 [expr {$width - 0.05}] 3.48
    ptap_contact 3.35

    # WEN
    rect poly 1.055 5.16 1.205 5.52
    rect poly 2.225 5.16 2.375 5.52
    rect poly 1.055 5.37 2.375 5.52
    rect poly 1.58 5.37 1.85 5.70
    cut pc $axis 5.535
    rect li 1.55 5.45 1.88 5.62
    cut mcon $axis 5.535
    rect metal1 0 5.39 $width 5.68
    tag WEN metal1 [expr {$width / 2}] 5.535
}

# pfets of the amplifier and its tail nfet
proc sense_bottom {} {
    global axis bl_x blb_x xl_x xr_x vdd_x vss_x width

    set left 1.35
    set right 1.93

    # cross-coupled pfets
    rect pdiff 0.995 0.70 2.435 1.70
    rect poly $left 0.57 [expr {$left + 0.15}] 2.185
    rect poly $right 0.215 [expr {$right + 0.15}] 1.83
    foreach x [list $left $right] {
        rect pfethvt $x 0.70 [expr {$x + 0.15}] 1.70
    }
    foreach x [list $bl_x $axis $blb_x] {
        cut pdiffc $x 0.89
        cut pdiffc $x 1.51
        rect li [expr {$x - 0.085}] 0.725 [expr {$x + 0.085}] 1.675
    }
    cut mcon $axis 0.89
    rect metal1 0 0.76 $width 1.02
    foreach x [list $bl_x $blb_x] {
        cut mcon $x 1.51
        via12 $x 1.51
    }
    rect poly 1.87 0.215 2.14 0.545
    cut pc 2.005 0.38
    rect li 1.84 0.295 2.17 0.465
    cut mcon 2.005 0.38
    rect metal1 0.98 0.235 2.17 0.525
    via12 $bl_x 0.38
    rect poly 1.29 1.855 1.56 2.185
    cut pc 1.425 2.02
    rect li 1.26 1.935 1.59 2.105
    cut mcon 1.425 2.02
    rect metal1 1.26 1.89 2.45 2.15
    via12 $blb_x 2.02

    # precharge of the outputs and of the latch sources, gates on SE
    rect pdiff 0.995 2.57 2.435 2.99
    rect pdiff 0.995 3.64 2.435 4.06
    foreach x [list $left $right] {
        rect poly $x 2.44 [expr {$x + 0.15}] 4.36
        rect pfethvt $x 2.57 [expr {$x + 0.15}] 2.99
        rect pfethvt $x 3.64 [expr {$x + 0.15}] 4.06
    }
    foreach x [list $bl_x $axis $blb_x] {
        cut pdiffc $x 2.78
        cut pdiffc $x 3.85
    }
    foreach x [list $bl_x $blb_x] {
        rect li [expr {$x - 0.085}] 2.615 [expr {$x + 0.085}] 2.945
        cut mcon $x 2.78
        via12 $x 2.78
        rect li [expr {$x - 0.085}] 3.685 [expr {$x + 0.085}] 4.015
        cut mcon $x 3.85
    }
    rect metal1 [expr {$xl_x - 0.16}] 3.72 [expr {$bl_x + 0.145}] 3.98
    via12 $xl_x 3.85
    rect metal1 [expr {$blb_x - 0.145}] 3.72 [expr {$xr_x + 0.16}] 3.98
    via12 $xr_x 3.85
    rect li [expr {$axis - 0.085}] 2.615 [expr {$axis + 0.085}] 4.015
    cut mcon $axis 3.315
    rect metal1 0 3.17 $width 3.46

    # SE
    rect poly $left 4.21 [expr {$right + 0.15}] 4.36
    rect poly 1.58 4.255 1.85 4.585
    cut pc $axis 4.42
    rect li 1.55 4.335 1.88 4.505
    cut mcon $axis 4.42
    rect metal1 0 4.275 $width 4.565
    tag SE metal1 0.60 4.42

    # well and its taps
    # the well spans the slice, so neighbouring slices' wells merge
    rect nwell 0 0.52 $width 4.28
    ntap_column 0.70 4.10 {0.905 1.51 2.78 3.315} {0.905 3.315}

    # tail
    frame 0 4.70 1 1 {
        rect ndiff 1.215 0 2.215 0.72
        foreach x {1.545 1.885} {
            cut ndiffc $x 0.135
            cut ndiffc $x 0.585
        }
        rect poly 1.085 0.285 2.625 0.435
        rect poly 2.355 0.195 2.625 0.525
        cut pc 2.49 0.36
        rect li 2.405 -0.365 2.575 0.525
        cut mcon 2.49 -0.28
        rect li 1.38 0.05 2.05 0.22
        cut mcon 1.545 0.135
        rect metal1 0.05 0.005 1.69 0.265
        ptap_contact 0.135
        rect li 1.38 0.50 2.05 0.67
    }
}

# latch and input nfets in one strip across the slice, gates vertical:
# SET_B | RST_B gate | XL | BL gate | TAIL | BLB gate | XR | SET_B gate | RST_B
# The input gates sit between the latch gates at one pitch, so the strip carries no dummy devices: a dummy
# would share a row with SET_B or RST_B and load it, and XL, XR and TAIL are rows shared by two real devices.
proc sense_stack {} {
    global axis xl_x xr_x bl_x blb_x

    set bottom 6.33
    set top 8.33
    rect ndiff 0.21 $bottom 3.22 $top

    # latch gates, contacted below the strip
    rect poly 0.495 5.365 0.795 [expr {$top + 0.13}]
    rect poly 2.635 5.885 2.935 [expr {$top + 0.13}]
    cut pc 0.645 5.53
    cut pc 2.785 6.05
    rect li 0.56 5.365 0.73 5.695
    rect li 2.70 5.885 2.87 6.215
    cut mcon 0.645 5.53
    cut mcon 2.785 6.05

    # input gates, contacted above the strip on the bitlines
    foreach {x line} [list 1.075 $bl_x 1.855 $blb_x] {
        set centre [expr {$x + 0.25}]
        rect poly $x [expr {$bottom - 0.13}] [expr {$x + 0.5}] 8.775
        cut pc $centre 8.61
        rect li [expr {$centre - 0.085}] 8.445 [expr {$centre + 0.085}] 8.775
        cut mcon $centre 8.61
        rect metal1 [expr {min($centre, $line) - 0.16}] 8.48 [expr {max($centre, $line) + 0.16}] 8.74
        via12 $line 8.61
    }

    # outer rows, SET_B and RST_B
    foreach x {0.355 3.075} {
        foreach y {6.55 7.33 8.08} {
            cut ndiffc $x $y
        }
        rect li [expr {$x - 0.085}] 6.385 [expr {$x + 0.085}] 8.245
        cut mcon $x 6.55
    }
    rect metal1 0.21 6.42 [expr {$bl_x + 0.16}] 6.68
    via12 $bl_x 6.55
    rect metal1 [expr {$blb_x - 0.16}] 6.42 3.22 6.68
    via12 $blb_x 6.55

    # cross connections below the strip: RST_B gate, then SET_B gate
    rect metal1 0.50 5.40 [expr {$blb_x + 0.16}] 5.66
    via12 $blb_x 5.53
    rect metal1 [expr {$bl_x - 0.16}] 5.92 2.93 6.18
    via12 $bl_x 6.05

    # XL and XR, one contact each to keep the shared rows small
    foreach {x line} [list 0.935 $xl_x 2.495 $xr_x] {
        cut ndiffc $x 7.83
        rect li [expr {$x - 0.085}] 7.665 [expr {$x + 0.085}] 7.995
        cut mcon $x 7.83
        rect metal1 [expr {min($x, $line) - 0.16}] 7.70 [expr {max($x, $line) + 0.16}] 7.96
        via12 $line 7.83
    }

    # TAIL down to the tail nfet in local interconnect
    foreach y {6.58 7.33 8.08} {
        cut ndiffc $axis $y
    }
    rect li [expr {$axis - 0.085}] 5.20 [expr {$axis + 0.085}] 8.245
}

proc sense_amp {} {
    global axis xl_x xr_x bl_x blb_x

    sense_bottom
    sense_stack
    ptap_column 4.55 5.20

    # vertical nets of the amplifier, at minimum width between their via landings
    # XL runs beside SET_B and XR beside RST_B for about 3 um, so the narrow lines also cut the coupling
    foreach x [list $xl_x $xr_x] {
        rect metal2 [expr {$x - 0.07}] 3.69 [expr {$x + 0.07}] 7.99
    }
    foreach x [list $bl_x $blb_x] {
        rect metal2 [expr {$x - 0.07}] 0.22 [expr {$x + 0.07}] 6.71
    }
    tag SET_B metal2 $bl_x 0.40
    tag RST_B metal2 $blb_x 0.40
    return [list 8.45 8.80]
}

# bottom to top: sense amplifier, write driver, precharge, cells
lassign [sense_amp] bitline_end sense_top
set driver_y [expr {$sense_top + 0.40}]
frame 0 $driver_y 1 1 { write_driver }
set precharge_y [expr {$driver_y + 5.80}]
frame 0 $precharge_y 1 1 { precharge }
set array_y [expr {$precharge_y + 3.05}]

# bitcell array, cell 0 next to the periphery
for {set row 0} {$row < 16} {incr row} {
    if {$row % 2 == 0} {
        set y [expr {$array_y + $row * $cell_height}]
        set flip 1
    } else {
        set y [expr {$array_y + ($row + 1) * $cell_height}]
        set flip -1
    }
    frame 0 $y 1 $flip {
        bitcell
        tag WL$row metal1 [expr {$width / 2}] 0.40
        tag VG$row metal1 [expr {$width / 2}] 1.48
    }
}
set array_top [expr {$array_y + 16 * $cell_height}]

# substrate taps under VSS, well taps under VDD
ptap_column $driver_y [expr {$array_top + 0.205}]
for {set pair 0} {$pair <= 8} {incr pair} {
    ptap_contact [expr {$array_y + 2 * $pair * $cell_height}]
}
for {set pair 0} {$pair < 8} {incr pair} {
    set y [expr {$array_y + (2 * $pair + 1) * $cell_height}]
    ntap_column [expr {$y - 0.6}] [expr {$y + 0.6}] [list [expr {$y - 0.36}] $y [expr {$y + 0.36}]] [list $y]
}

# bitlines from the far cell to the sense amplifier, supplies over the whole slice
# bitlines at minimum width between their via landings, which keeps their area capacitance to the rails down
foreach x [list $bl_x $blb_x] {
    rect metal2 [expr {$x - 0.07}] $bitline_end [expr {$x + 0.07}] [expr {$array_top + 0.16}]
}
foreach x [list $vss_x $vdd_x] {
    rect metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] [expr {$array_top + 0.16}]
}
tag BL metal2 $bl_x [expr {$array_y + 1.0}]
tag BLB metal2 $blb_x [expr {$array_y + 1.0}]
tag VSS metal2 $vss_x [expr {$array_y + 1.0}]
tag VDD metal2 $vdd_x [expr {$array_y + 1.0}]

select top cell
save rgs_column
gds write rgs_column.gds
quit -noprompt
