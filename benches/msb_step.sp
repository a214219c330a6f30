settling of the top plate after the largest DAC steps, with the rails' full RLC network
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

* CONTROLS, 150 PS EDGES: TOP RESET UNTIL 50 NS, BIT 256 TO VREFT AT 100 NS, TO VREFB AT 500 NS
* Each step comes its clock-to-output later than the falling edge, at every corner the routed logic's
* slowest (flow timing at ss, 1.60 V, -40 C), and TOP is read at the next rising edge.
.param tco_up=3.335n tco_dn=2.735n
VRST rst 0 pwl(0 {vdd} 50n {vdd} 50.15n 0)
VUP8 up8 0 pwl(0 0 {100n+tco_up} 0 {100.15n+tco_up} {vdd} {500n+tco_up} {vdd} {500.15n+tco_up} 0)
VDN8 dn8 0 pwl(0 0 {500n+tco_dn} 0 {500.15n+tco_dn} {vdd})
VCLK clk 0 0

XA pixhold pixhold pixhold pixhold pixhold pixhold pixhold pixhold pixhold pixhold pixhold pixhold pixhold pixhold pixhold pix clk lo lo rst lo lo lo lo lo lo lo lo lo up8 lo lo lo lo lo lo lo lo dn8
+ hi hi hi hi lo cmp vref14
+ lo lo lo lo hi lo lo lo lo hi padt padm padb vdd vddh 0 prism_analog
RPIX pix 0 1k

.tran 0.05n 900n
.meas tran top_up_edge find v(xa.top) at=120.83n
.meas tran top_up_end find v(xa.top) at=480n
.meas tran top_dn_edge find v(xa.top) at=520.83n
.meas tran top_dn_end find v(xa.top) at=880n
.meas tran step_up_mv param='(top_up_end - 0.9) * 1e3'
.meas tran settle_up_mv param='abs(top_up_edge - top_up_end) * 1e3'
.meas tran settle_dn_mv param='abs(top_dn_edge - top_dn_end) * 1e3'
.end
