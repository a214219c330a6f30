model block run: TOP's reset charge and capacitance on the DAC, with CH open
.include $ROOT/spice/prism_channel.spice
.include $ROOT/spice/prism_line.spice
.include $ROOT/spice/prism_seq.spice
.include $ROOT/spice/prism_refdrv.spice
.include $ROOT/spice/prism_refdrv_net.spice
.include $ROOT/spice/prism_analog.spice
.param vddh=5.0
.include board.inc

VLO lo 0 0
VHI hi 0 {vdd}

* CONTROLS, 150 PS EDGES
* The preset (bits 256, 16, 2, 1 at VREFT) is held as in acquisition and TOP's reset opens at 50 ns.
* The preset is released at 80 ns. Half B of bit 256 then steps from VREFB to VREFT at 150 ns.
VRST rst 0 pwl(0 {vdd} 50n {vdd} 50.15n 0)
VPRE pre 0 pwl(0 {vdd} 80n {vdd} 80.15n 0)
VUP8 up8 0 pwl(0 {vdd} 80n {vdd} 80.15n 0 150n 0 150.15n {vdd})
VCLK clk 0 0

XA pixhold pixhold pixhold pixhold pixhold pixhold pixhold pixhold pixhold pixhold pixhold pixhold pixhold pixhold pixhold pix clk lo lo rst lo pre pre lo lo pre lo lo lo up8 lo lo lo lo lo lo lo lo lo
+ hi hi hi hi lo cmp vref14
+ lo lo lo lo hi lo lo lo lo hi padt padm padb vdd vddh 0 prism_analog
RPIX pix 0 1k

* TOP floats once its reset opens, so its level is the charge that the switch leaves, about 60 fC. At the
* default chgtol (10 fC) that level scattered by 50 uV between time steps; at 0.1 fC it agrees with a 0.05 ns
* step within 10 uV, at a 0.5 ns ceiling.
.options klu trtol=1 chgtol=1e-16
.tran 0.5n 250n
.control
save v(xa.top) v(padm) v(xa.b8b) v(xa.vreft) v(xa.vrefb)
run
meas tran top_reset find v(xa.top) at=78n
meas tran pad_reset find v(padm) at=78n
meas tran top_held find v(xa.top) at=145n
meas tran top_stepped find v(xa.top) at=245n
meas tran plate_held find v(xa.b8b) at=145n
meas tran plate_stepped find v(xa.b8b) at=245n
let top_reset_v = top_reset - pad_reset
let top_step_v = top_stepped - top_held
let plate_step_v = plate_stepped - plate_held
echo "top_reset_v = $&top_reset_v"
echo "top_step_v = $&top_step_v"
echo "plate_step_v = $&plate_step_v"
.endc
.end
