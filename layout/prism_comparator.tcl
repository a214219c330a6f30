# prism_comparator: the preamplifier below, the latch above, both on the axis x = 0
source layout/prism_comparator_pre.tcl
source layout/prism_comparator_latch.tcl

units microns
snap user
load prism_comparator
set gap 3.0                           ;# between the preamp's top (y 49) and the latch's guard ring
set latch_y [expr {49.0 + $gap}]

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# PLACEMENT
box values 0 0 0 0
getcell prism_comparator_pre child 0 0 parent 0 0
identify xpre
box values 0um ${latch_y}um 0um ${latch_y}um
getcell prism_comparator_latch child 0 0
identify xlatch
select clear

# PREAMP TO LATCH: aop and aon as mirror images, one jog each at the middle of the gap
set jog [expr {49.0 + $gap / 2}]
foreach side {1 -1} {
    set x_pre [expr {$side * 13.5}]
    set x_latch [expr {$side * 3.2}]
    rect m2 [expr {$x_pre - 0.2}] 48.5 [expr {$x_pre + 0.2}] [expr {$jog + 0.2}]
    rect m2 [expr {min($x_pre, $x_latch) - 0.2}] [expr {$jog - 0.2}] [expr {max($x_pre, $x_latch) + 0.2}] [expr {$jog + 0.2}]
    rect m2 [expr {$x_latch - 0.13}] [expr {$jog - 0.2}] [expr {$x_latch + 0.13}] [expr {$latch_y + 0.5}]
}
box values 13.3um [expr {$jog - 0.2}]um 13.7um [expr {$jog + 0.2}]um
label aop c m2
box values -13.7um [expr {$jog - 0.2}]um -13.3um [expr {$jog + 0.2}]um
label aon c m2

# SUPPLIES: VDD down the left side to the preamp's top rail, VSS down the right side to its bottom rail
set latch_vdd [expr {$latch_y + 10.05}]
set latch_vss [expr {$latch_y + 10.55}]
rect m2 -33.0 46.2 -30.5 47.4
rect m2 -33.0 46.2 -31.8 [expr {$latch_vdd + 0.3}]
rect m2 -33.0 $latch_vdd -5.8 [expr {$latch_vdd + 0.3}]
rect m2 20.9 2.6 24.0 4.9
rect m2 22.8 2.6 24.0 [expr {$latch_vss + 0.3}]
rect m2 5.8 $latch_vss 24.0 [expr {$latch_vss + 0.3}]

# PORTS, IN THE SCHEMATIC'S ORDER
port_label INP m2 -15.7 0 -15.3 0.4
port_label INN m2 15.3 0 15.7 0.4
port_label CLK m2 -0.15 [expr {$latch_y + 14.5}] 0.15 [expr {$latch_y + 14.8}]
port_label OUT m2 4.28 [expr {$latch_y + 14.5}] 4.54 [expr {$latch_y + 14.8}]
port_label IBIAS m2 -28.635 0 -28.235 0.4
port_label VDD m2 -33.0 48.0 -31.8 49.0
port_label VSS m2 22.8 6.0 24.0 7.0

gds write build/layout/prism_comparator.gds
quit -noprompt
