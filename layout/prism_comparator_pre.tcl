namespace eval prism_pre {
    variable x_left -30.6
    variable x_right 21.0
    variable y_top 49.0
}

proc prism_pre::i {value} { return [expr {round($value * 200)}] }

proc prism_pre::area {x0 y0 x1 y1} {
    box values [i $x0] [i $y0] [i $x1] [i $y1]
}

proc prism_pre::rect {layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    paint $layer
}

proc prism_pre::via1 {x y} {
    area [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc prism_pre::via2 {x y} {
    area [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc prism_pre::via3 {x y} {
    area [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
}

proc prism_pre::place {cell x y {orient ""}} {
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [i $x] [i $y]
    } else {
        getcell $cell $orient child 0 0 parent [i $x] [i $y]
    }
}

proc prism_pre::pin {name layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

proc prism_pre::draw {} {
    variable x_left
    variable x_right
    variable y_top
    set units_before [units]
    set snap_before [snap]

    # Make the cells in internal units: under "units microns" the generator draws nf > 1 wrongly.
    units internal
    snap internal

    # DEVICES FROM THE KIT
    # The generator's w is one finger's width: the schematic's w is divided by nf.
    set pair [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
        w 10 l 1 nf 18 guard 0 topc 0 botc 1]          ;# 8 fingers of 10 um a side, a dummy at each end
    set tail [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
        w 4 l 1 nf 22 guard 0 topc 0 botc 1]           ;# XMBN finger, 20 XMT fingers, XMBN finger: one diffusion for the 10:1
    set mirror [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
        w 4 l 2 nf 4 m 3 guard 1]                      ;# rows XMBM, XMBP, XMBM: the 2:1 copy centred on its diode
    set clamp [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
        w 2 l 0.35 nf 1 guard 1]                       ;# XCP1 and XCP2, each in its own n-well
    set segment 11.0                                   ;# three segments a load: 33 um, about 8 kOhm
    set loads [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 \
        w 1.41 l $segment nx 6 guard 0]                ;# A B A B A B
    set load_cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 3.7 l 3.7]  ;# XCL1, XCL2
    set bias_cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 6 l 6]      ;# XCB

    load prism_comparator_pre
    units internal
    snap internal

    set pitch 1.29                                     ;# finger pitch at l = 1
    set y_tail 3.6
    set y_pair 14.6
    set y_loads 38.0
    set y_clamp 26.7
    set x_bias -25.0
    set y_bias 13.8

    place $tail 0 $y_tail
    place $pair 0 $y_pair
    place $mirror $x_bias $y_bias
    place $clamp -8.0 $y_clamp
    place $clamp 8.0 $y_clamp h
    place $loads 0 $y_loads
    place $load_cap -18.0 26.6 h
    place $load_cap 18.0 26.6
    place $bias_cap 0 6.0

    # P-TAP RING ROUND THE TAIL AND THE PAIR
    set ring_x 17.6
    set ring_bottom 0.35                               ;# its p implant ends at y = 0
    set ring_top 23.3
    foreach {x0 y0 x1 y1} [list \
            -$ring_x $ring_bottom $ring_x $ring_bottom \
            -$ring_x $ring_top $ring_x $ring_top \
            -$ring_x $ring_bottom -$ring_x $ring_top \
            $ring_x $ring_bottom $ring_x $ring_top] {
        rect psd [expr {$x0 - 0.225}] [expr {$y0 - 0.225}] [expr {$x1 + 0.225}] [expr {$y1 + 0.225}]
        rect psc [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x1 + 0.085}] [expr {$y1 + 0.085}]
        rect li [expr {$x0 - 0.165}] [expr {$y0 - 0.165}] [expr {$x1 + 0.165}] [expr {$y1 + 0.165}]
        rect mcon [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x1 + 0.085}] [expr {$y1 + 0.085}]
        rect m1 [expr {$x0 - 0.225}] [expr {$y0 - 0.225}] [expr {$x1 + 0.225}] [expr {$y1 + 0.225}]
    }

    # TAIL ROW: SOURCES TO VSS, DRAINS TO TAIL, GATES TO NBIAS
    rect m1 -16.78 1.0 16.78 1.595                     ;# nbias under the gate contacts
    rect m2 $x_left 2.6 $x_right 4.9                   ;# VSS over the row
    foreach x [list -$ring_x $ring_x] { via1 $x 3.75 }
    for {set k 0} {$k <= 22} {incr k} {
        set x [expr {($k - 11) * $pitch}]
        if {$k == 0 || $k == 22} {
            rect m1 [expr {$x - 0.115}] 1.0 [expr {$x + 0.115}] 1.8
        } elseif {$k % 2} {
            via1 $x 3.75
        } else {
            rect m1 [expr {$x - 0.115}] 5.6 [expr {$x + 0.115}] 6.7
            via1 $x 6.55
        }
    }
    rect m2 -13.1 6.3 13.1 6.8                         ;# tail under the input buses
    foreach x {-12.9 12.9} {
        via1 $x 6.55
        rect m1 [expr {$x - 0.2}] 6.42 [expr {$x + 0.2}] 11.63
        via1 $x 11.5
    }

    # PAIR ROW: A B B A A B B A IN UNITS OF TWO FINGERS ROUND A SHARED DRAIN
    rect m2 -15.7 7.3 10.2 7.8                         ;# INP
    rect m2 -7.6 8.3 15.7 8.8                          ;# INN
    rect m2 -13.1 11.0 13.1 12.0                       ;# tail over the row
    set units_a {0 3 4 7}
    for {set f 1} {$f <= 16} {incr f} {
        set x [expr {($f - 8.5) * $pitch}]
        set unit [expr {($f - 1) / 2}]
        if {$unit in $units_a} { set y 7.55 } else { set y 8.55 }
        rect m1 [expr {$x - 0.25}] [expr {$y - 0.13}] [expr {$x + 0.25}] 9.595
        via1 $x $y
    }
    for {set k 0} {$k <= 18} {incr k} {
        if {$k % 2 || $k == 0 || $k == 18} { via1 [expr {($k - 9) * $pitch}] 11.5 }
    }

    # Tie each dummy's gate to its outer contact, which is on tail: it is dropped as a shorted device.
    rect m1 -11.725 9.365 -11.2 9.85
    rect m1 11.2 9.365 11.725 9.85

    # DRAINS: TWO TRACKS THAT SWAP AT THE AXIS, SO AON AND AOP HAVE THE SAME NEIGHBOURS
    # The A units are the outer ones: aop's upper track runs on past its last drain to the mirror of aon's end.
    foreach {unit y} {0 20.7 3 20.7 1 22.3 2 22.3 5 20.7 6 20.7 4 22.3 7 22.3} {
        set x [expr {(2 * $unit - 7) * $pitch}]
        rect m1 [expr {$x - 0.15}] 19.6 [expr {$x + 0.15}] [expr {$y + 0.13}]
        via1 $x $y
    }
    rect m2 -13.7 20.5 -0.47 20.9                      ;# aon, left half
    rect m2 0.47 22.1 9.23 22.5                        ;# aon, right half
    via1 -0.6 20.7
    rect m1 -0.75 20.57 -0.45 21.65
    rect m1 -0.75 21.35 0.75 21.65
    rect m1 0.45 21.35 0.75 22.43
    via1 0.6 22.3
    rect m2 -9.23 22.1 0.15 22.5                       ;# aop, left half
    rect m2 -0.15 20.5 0.15 22.5
    rect m2 -0.15 20.5 13.7 20.9                       ;# aop, right half

    # AON AND AOP RISERS, UNDER VDD ON MET1
    foreach x {-13.5 13.5} {
        rect m2 [expr {$x - 0.2}] 20.5 [expr {$x + 0.2}] 45.93
        via1 $x 45.75
        rect m1 [expr {$x - 0.2}] 45.62 [expr {$x + 0.2}] 47.98
        via1 $x 47.85
        rect m2 [expr {$x - 0.2}] 47.67 [expr {$x + 0.2}] $y_top
    }

    # CLAMPS: EACH WELL ON ITS SOURCE, GATE ON ITS DRAIN
    foreach side {-1 1} {
        set drain [expr {$side * 8.32}]
        set source [expr {$side * 7.68}]
        set gate_edge [expr {$side * 8.0}]
        rect m1 [expr {min($drain + $side * 0.115, $gate_edge)}] 25.265 \
            [expr {max($drain + $side * 0.115, $gate_edge)}] 25.75
        rect m1 [expr {$drain - 0.16}] 26.4 [expr {$drain + 0.16}] 27.0
        rect m1 [expr {$source - 0.16}] 26.4 [expr {$source + 0.16}] 27.0
        via1 $drain 26.7
        via1 $source 26.7
        set well [expr {$side * 7.1}]
        set contact [expr {$side * 7.7}]
        rect li [expr {min($well, $contact)}] 26.4 [expr {max($well, $contact)}] 27.0
        rect m1 [expr {$gate_edge - 0.155}] 28.0 [expr {$gate_edge + 0.155}] 28.5
    }
    rect m2 -8.45 24.2 -8.19 26.7
    rect m2 -13.7 24.2 7.81 24.6                       ;# aon to XCP1's drain and XCP2's source
    rect m2 7.55 24.2 7.81 26.7
    rect m2 -7.81 26.7 -7.55 29.6
    rect m2 -7.81 29.2 13.7 29.6                       ;# aop to XCP1's source and XCP2's drain
    rect m2 8.19 26.7 8.45 29.6

    # LOAD CAPACITORS: TOP PLATE TO ITS OUTPUT, BOTTOM PLATE TO THE RING
    foreach side {-1 1} {
        set riser [expr {$side * 13.5}]
        set cut [expr {$side * 13.62}]
        rect m3 [expr {min($side * 13.2, $side * 14.05)}] 26.3 [expr {max($side * 13.2, $side * 14.05)}] 26.9
        via3 $cut 26.6
        rect m4 [expr {min($side * 13.45, $side * 15.7)}] 26.35 [expr {max($side * 13.45, $side * 15.7)}] 26.85
        via2 $riser 26.6
        set ground [expr {$side * 16.8}]
        rect m3 [expr {$ground - 0.3}] 23.0 [expr {$ground + 0.3}] 24.8
        via2 $ground 23.3
        via1 $ground 23.3
    }

    # BIAS CAPACITOR OVER THE TAIL ROW
    rect m3 -1.2 0.9 -0.3 1.6
    via3 -0.75 1.3
    via2 -0.75 1.3
    via1 -0.75 1.3
    rect m4 -1.0 1.1 -0.5 3.3
    via2 3.1 3.75

    # LOADS: A AT -4.725 -0.945 2.835, B MIRRORED; SEGMENTS IN SERIES BY MET2 ON THEIR END PADS
    set end [expr {$segment / 2}]                      ;# a segment's body ends this far from y_loads
    set bottom [expr {$y_loads - $end - 1.0}]
    set top [expr {$y_loads + $end + 1.0}]
    foreach {x0 x1 y} [list -4.725 -0.945 $top  0.945 4.725 $top \
            -0.945 2.835 $bottom  -2.835 0.945 [expr {$y_loads - $end - 1.75}]] {
        via1 $x0 $y
        via1 $x1 $y
        rect m2 $x0 [expr {$y - 0.18}] $x1 [expr {$y + 0.18}]
    }
    set tap [expr {$y_loads - $end - 0.25}]
    foreach {x riser} {-4.725 -13.5 4.725 13.5} {
        via1 $x $tap
        rect m2 [expr {min($x, $riser)}] [expr {$tap - 0.18}] [expr {max($x, $riser)}] [expr {$tap + 0.18}]
    }

    # VDD RAIL OVER THE LOADS
    set vdd_low [expr {$y_loads + 8.2}]
    set vdd_high [expr {$y_loads + 9.4}]
    rect m2 $x_left $vdd_low $x_right $vdd_high
    foreach x {-2.835 2.835} {
        rect m1 [expr {$x - 0.25}] [expr {$y_loads + $end + 1.9}] [expr {$x + 0.25}] [expr {$y_loads + 8.93}]
        via1 $x [expr {$y_loads + 8.8}]
    }

    # BIAS MIRROR: SOURCES AND WELL TO VDD, OUTER ROWS' DRAINS TO NBIAS, MIDDLE ROW AS THE DIODE
    set row_y {-5.18 0 5.18}
    foreach gate_y {-7.5 -2.86 -2.32 2.32 2.86 7.5} {
        rect m1 [expr {$x_bias - 4.415}] [expr {$y_bias + $gate_y - 0.115}] \
            [expr {$x_bias + 4.415}] [expr {$y_bias + $gate_y + 0.115}]
    }
    foreach column {-4.58 0 4.58} {
        set x [expr {$x_bias + $column}]
        foreach y $row_y { via1 $x [expr {$y_bias + $y}] }
        via1 $x [expr {$y_bias + 8.01}]
        rect m2 [expr {$x - 0.2}] [expr {$y_bias - 5.4}] [expr {$x + 0.2}] 22.8
    }
    rect mcon [expr {$x_bias - 4.9}] [expr {$y_bias + 7.925}] [expr {$x_bias + 4.9}] [expr {$y_bias + 8.095}]
    rect m1 [expr {$x_bias - 4.96}] [expr {$y_bias + 7.88}] [expr {$x_bias + 4.96}] [expr {$y_bias + 8.14}]
    rect m2 [expr {$x_bias - 4.78}] 22.4 [expr {$x_bias + 4.78}] 22.8
    rect m2 [expr {$x_bias - 0.2}] 22.4 [expr {$x_bias + 0.2}] $vdd_high
    foreach column {-2.29 2.29} {
        set x [expr {$x_bias + $column}]
        rect m1 [expr {$x - 0.115}] [expr {$y_bias + 1.9}] [expr {$x + 0.115}] [expr {$y_bias + 2.3}]
        via1 $x [expr {$y_bias - 5.18}]
        via1 $x [expr {$y_bias + 5.18}]
        rect m2 [expr {$x - 0.2}] 5.12 [expr {$x + 0.2}] [expr {$y_bias + 5.36}]
        via1 $x 5.3
    }
    set ibias [expr {$x_bias - 3.435}]
    foreach y {-7.5 -2.32 2.86} { via1 $ibias [expr {$y_bias + $y}] }
    rect m2 [expr {$ibias - 0.2}] 5.12 [expr {$ibias + 0.2}] [expr {$y_bias + 3.0}]

    # NBIAS AND IBIAS UNDER VSS ON MET1
    set nbias [expr {$x_bias - 2.29}]
    rect m1 [expr {$nbias - 0.2}] 5.15 [expr {$x_bias + 2.49}] 5.45
    rect m1 [expr {$nbias - 0.2}] 1.17 [expr {$nbias + 0.2}] 5.45
    via1 $nbias 1.3
    rect m2 $nbias 1.1 -16.6 1.5
    via1 -16.6 1.3
    via1 $ibias 5.3
    rect m1 [expr {$ibias - 0.2}] 1.9 [expr {$ibias + 0.2}] 5.43
    via1 $ibias 2.03
    rect m2 [expr {$ibias - 0.2}] 0 [expr {$ibias + 0.2}] 2.21

    # INPUTS UNDER VSS ON MET1
    foreach {x y} {-15.5 7.55 15.5 8.55} {
        rect m2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 2.21
        via1 $x 2.03
        rect m1 [expr {$x - 0.2}] 1.9 [expr {$x + 0.2}] [expr {$y + 0.13}]
        via1 $x $y
    }

    # PINS AND NET LABELS
    pin INP m2 -15.7 0 -15.3 0.4
    pin INN m2 15.3 0 15.7 0.4
    pin IBIAS m2 [expr {$ibias - 0.2}] 0 [expr {$ibias + 0.2}] 0.4
    pin aon m2 -13.7 [expr {$y_top - 0.4}] -13.3 $y_top
    pin aop m2 13.3 [expr {$y_top - 0.4}] 13.7 $y_top
    pin VDD m2 $x_left $vdd_low [expr {$x_left + 0.6}] $vdd_high
    pin VSS m2 $x_left 2.6 [expr {$x_left + 0.6}] 4.9
    area -16.0 1.0 -15.9 1.595
    label nbias c m1
    area -0.2 6.3 0.2 6.8
    label tail c m2

    select clear
    units {*}$units_before
    snap $snap_before
}

prism_pre::draw
