units microns
snap user

# KIT CELLS
if {![cellname list exists sky130_fd_sc_hd__inv_1]} {
    gds readonly true
    gds read $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
}
load prism_comparator_latch

namespace eval prism_latch {

    # DRAWING HELPERS
    proc rect {layer x1 y1 x2 y2} {
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        paint $layer
    }

    proc mirror {layer x1 y1 x2 y2} {
        rect $layer $x1 $y1 $x2 $y2
        rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
    }

    proc via1 {x y} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }

    proc via1h {x y} {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }

    proc via2 {x y} {
        rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
        rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }

    proc via3 {x y} {
        rect m3 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
        rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
        rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }

    proc mcon {x y} {
        rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }

    proc both {command x args} {
        $command $x {*}$args
        $command [expr {-$x}] {*}$args
    }

    # Places a kit device with its diffusion centred on (x, y). The generator centres the whole cell,
    # so a device with one row of gate contacts is moved by the offset it reports.
    proc device {name type x y offset args} {
        box values 0 0 0 0
        magic::gencell sky130::$type $name {*}$args guard 0
        set definition [instance list celldef $name]
        select cell $name
        delete
        box values ${x}um [expr {$y + $offset}]um ${x}um [expr {$y + $offset}]um
        getcell $definition child 0 0
        identify $name
        select clear
    }

    proc kitcell {name cell x y orientation} {
        box values ${x}um ${y}um ${x}um ${y}um
        getcell $cell child 0 0 $orientation
        identify $name
        select clear
    }

    proc pin {name layer x1 y1 x2 y2} {
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        label $name c $layer
    }

    # INPUT PAIR AND CLOCKED TAIL
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    device XM1 $nfet 3.2 2.3 -0.155 w 2 l 0.5 nf 4 topc 0 botc 1   ;# gate contacts below, toward aop
    device XM2 $nfet -3.2 2.3 -0.155 w 2 l 0.5 nf 4 topc 0 botc 1
    device XM0A $nfet 0.6 2.3 0.155 w 2 l 0.15 nf 1 topc 1 botc 0  ;# XM0 as two mirrored units: at l 0.15 the generator staggers the contacts of a two-finger device
    device XM0B $nfet -0.6 2.3 0.155 w 2 l 0.15 nf 1 topc 1 botc 0

    # CROSS-COUPLED PAIRS
    device XM3 $nfet 3.2 4.9 0.155 w 2 l 0.3 nf 2 topc 1 botc 0
    device XM4 $nfet -3.2 4.9 0.155 w 2 l 0.3 nf 2 topc 1 botc 0
    device XM5 $pfet 3.2 9.95 -0.18 w 2 l 0.3 nf 2 topc 0 botc 1
    device XM6 $pfet -3.2 9.95 -0.18 w 2 l 0.3 nf 2 topc 0 botc 1

    # RESET SWITCHES
    device XMR1 $pfet 1.7 10.0 -0.18 w 1 l 0.15 nf 1 topc 0 botc 1
    device XMR2 $pfet -1.7 10.0 -0.18 w 1 l 0.15 nf 1 topc 0 botc 1
    device XMR3 $pfet 0.7 10.0 -0.18 w 1 l 0.15 nf 1 topc 0 botc 1
    device XMR4 $pfet -0.7 10.0 -0.18 w 1 l 0.15 nf 1 topc 0 botc 1

    # INTEGRATION CAPACITORS
    # The generator puts the top-plate contact on the cell's left: XCI2 is flipped so that both face the axis.
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCI1 w 2.1 l 2.1
    set mim [instance list celldef XCI1]
    select cell XCI1
    delete
    kitcell XCI1 $mim 3.9 3.9 0
    kitcell XCI2 $mim -3.9 3.9 h

    # SR LATCH ROW
    # The row is turned upside down so that its n-well joins the pfets' well; taps sit on the axis.
    set row 14.42
    kitcell XIN2 sky130_fd_sc_hd__inv_1 -1.84 $row 180
    kitcell XSR1 sky130_fd_sc_hd__nor2_1 -1.84 $row v
    kitcell TAP1 sky130_fd_sc_hd__tapvpwrvgnd_1 0 $row 180
    kitcell TAP2 sky130_fd_sc_hd__tapvpwrvgnd_1 0 $row v
    kitcell XSR2 sky130_fd_sc_hd__nor2_1 1.84 $row 180
    kitcell XIN1 sky130_fd_sc_hd__inv_1 1.84 $row v
    kitcell XOB sky130_fd_sc_hd__buf_2 3.22 $row v

    # GUARD RING
    rect psd -5.9 0 5.9 0.5
    rect psd -5.9 7.75 5.9 8.25
    mirror psd 5.4 0 5.9 8.25
    foreach layer {psc mcon} {
        rect $layer -5.735 0.165 5.735 0.335
        rect $layer -5.735 7.915 5.735 8.085
        mirror $layer 5.565 0.165 5.735 8.085
    }
    rect li -5.815 0.165 5.815 0.335
    rect li -5.815 7.915 5.815 8.085
    mirror li 5.565 0.085 5.735 8.165
    rect m1 -5.795 0.105 5.795 0.395
    rect m1 -5.795 7.855 5.795 8.145
    mirror m1 5.505 0.105 5.795 14.66                   ;# up to the row's VGND rail

    # N-WELL AND ITS TAPS
    rect nwell -4.8 8.55 4.8 11.6
    mirror nsd 4.3 8.85 4.6 10.75
    foreach layer {nsc mcon} {
        mirror $layer 4.365 9.0 4.535 10.6
    }
    mirror li 4.365 8.92 4.535 10.68
    mirror m1 4.335 8.94 4.565 11.94                    ;# up to the row's VPWR rail
    rect m1 -4.6 11.46 -3.22 11.94
    rect m1 5.06 14.18 5.795 14.66
    rect m1 -5.795 14.18 -3.22 14.66

    # SUPPLY RAILS
    rect m2 -5.9 10.05 5.9 10.35
    rect m2 -5.9 10.55 5.9 10.85
    both via1 5.65 10.7
    foreach x {0.48 1.48 2.61 3.79 4.45} {
        both via1 $x 10.2
    }

    # TAIL AND SAT
    mirror m1 0.705 0.105 0.935 1.3                     ;# XM0 sources down to the ring
    rect m1 -0.745 3.445 0.745 3.705
    rect m2 -4.91 1.67 4.91 1.93
    foreach x {0.38 1.62 3.2 4.78} {
        both via1 $x 1.8
    }

    # AOP AND AON
    mirror m1 1.785 0.88 4.615 1.14
    mirror m2 3.07 0 3.33 1.14
    both via1h 3.2 1.01

    # DP AND DN
    mirror m2 2.25 2.67 4.15 4.53
    mirror m2 1.1 3.7 2.25 4.1
    mirror m2 1.2 3.7 1.5 9.9
    mirror m2 0.79 9.6 1.5 9.9
    foreach x {2.41 3.99} {
        both via1 $x 2.8
    }
    foreach x {2.61 3.79} {
        both via1 $x 4.4
    }
    both via1 0.92 9.75
    both via2 1.35 6.9
    both via3 1.35 6.9
    mirror m4 1.15 6.7 2.75 7.1                         ;# top plate brought out above the plate: other met3 keeps 1.34 um from capm and 1.2 um from the bottom plate
    mirror m4 2.35 4.5 2.75 7.1

    # CAPACITOR BOTTOM PLATES TO THE RING
    both via1 5.65 3.9
    mirror m2 5.45 3.7 5.85 4.1
    both via2 5.65 3.9

    # XN AND XP
    # The two cross links are mirror images in x, stacked in y: one must pass the other. A VSS shield below
    # them mirrors the ring above, so that each link has the other on one side and VSS on the other at 0.185 um.
    mirror m2 3.07 5.27 3.33 9.9
    mirror m2 1.79 9.6 3.33 9.9
    both via1 3.2 5.4
    both via1 3.2 9.75
    both via1 1.92 9.75
    mirror m1 2.3 6.06 3.64 6.32
    mirror m1 2.3 8.5 3.64 8.76
    mirror m2 2.32 6.06 2.58 8.79
    both via1h 2.45 6.19
    both via1h 2.45 8.63
    rect m1 -5.795 6.465 5.795 6.725
    rect m1 -3.33 6.91 2.58 7.17
    rect m1 -2.58 7.41 3.33 7.67
    via1 3.2 7.54
    via1 -2.45 7.54
    via1 -3.2 7.04
    via1 2.45 7.04
    mirror m1 3.085 10.9 3.315 11.27
    both via1h 3.2 11.14
    mirror m2 3.07 11.01 3.33 13.355
    mirror m2 2.195 13.095 3.33 13.355
    both mcon 2.325 13.225
    both via1 2.325 13.225

    # CLK
    rect m1 -1.845 9.05 1.845 9.31
    rect m1 -0.15 9.05 0.15 11.27
    rect m2 -0.15 3.445 0.15 9.31
    rect m2 -0.15 11.01 0.15 14.8
    via1 0 3.575
    via1 0 9.18
    via1h 0 11.14

    # SN AND SP
    both mcon 2.725 12.5
    both via1 2.725 12.5
    mirror m2 0.59 12.37 2.855 12.63
    mirror m2 0.59 12.37 0.85 13.355
    both mcon 0.72 13.225
    both via1 0.72 13.225

    # Q AND QB
    mcon -1.16 13.9
    rect m1 -1.305 13.785 3.595 14.015
    rect m1 1.465 13.225 1.695 14.015
    rect m1 3.365 13.25 3.595 14.015
    mcon 1.58 13.225
    mcon 3.48 13.25
    mcon 1.58 12.35
    rect m1 -1.725 12.235 1.725 12.465
    rect m1 -1.695 12.235 -1.465 13.225
    mcon -1.58 13.225

    # OUT
    mcon 4.41 13.9
    via1h 4.41 13.9
    rect m2 4.28 13.77 4.54 14.8

    # LABELS
    pin aop m2 3.07 0 3.33 0.3
    pin aon m2 -3.33 0 -3.07 0.3
    pin CLK m2 -0.15 14.5 0.15 14.8
    pin OUT m2 4.28 14.5 4.54 14.8
    pin VDD m2 -5.9 10.05 5.9 10.35
    pin VSS m2 -5.9 10.55 5.9 10.85
    pin sat m2 -0.3 1.67 0.3 1.93
    pin dp m2 1.2 6.0 1.5 6.3
    pin dn m2 -1.5 6.0 -1.2 6.3
    pin xn m2 3.07 9.0 3.33 9.3
    pin xp m2 -3.33 9.0 -3.07 9.3
    pin sn m2 1.5 12.37 1.8 12.63
    pin sp m2 -1.8 12.37 -1.5 12.63
    pin q m1 -0.3 13.785 0.3 14.015
    pin qb m1 -0.3 12.235 0.3 12.465
    select clear
}
