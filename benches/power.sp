power of prism-vth at 2 MS/s, tt, with the logic as kit transistor cells
.include $ROOT/spice/prism_channel.spice
.include $ROOT/spice/prism_line.spice
.include $ROOT/spice/prism_seq.spice
.include $ROOT/spice/prism_refdrv.spice
.include $ROOT/spice/prism_refdrv_net.spice
.include $ROOT/spice/prism_analog.spice
.include $ROOT/build/rtl/prism_sar_gates.spice
.param vddh=5.0
.include board.inc

* TRIMS AT CODE 16
VTLO tlo 0 0
VTHI thi 0 {vdd}

* PIXEL SOURCE OF CHANNEL 0: 500 OHM, 10 PF, A NEW LEVEL FOR EACH FRAME
VPIX pixsrc 0 pwl(0 1.0 270n 1.0 271n 3.0 770n 3.0 771n 0.3 1270n 0.3 1271n 2.2)
RPIX pixsrc pix 500
CPIX pix 0 10p

* CLOCK AND RESET, ON A SUPPLY OF THEIR OWN
VBCK vbench 0 {vdd}
VCLK clksrc 0 pulse(0 {vdd} 20n 200p 200p 20.6333n 41.6667n)
RCLK clksrc clkin 50
XCKB clkin 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4
VRST rst 0 pwl(0 0 90n 0 90.2n {vdd})

* LOGIC AS KIT CELLS, SINGLE MODE ON CHANNEL 0
XL clk rst cmp tlo tlo tlo tlo tlo samp ch rst_top cmp_en up0 up1 up2 up3 up4 up5 up6 up7 up8 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid a0 a1 a2 a3 all chid0 chid1 chid2 chid3 vdd 0 prism_sar_gates
CLV valid 0 5f
CLI0 chid0 0 5f
CLI1 chid1 0 5f
CLI2 chid2 0 5f
CLI3 chid3 0 5f

* CONVERTER
XA pix pixhold pixhold pixhold pixhold pixhold pixhold pixhold pixhold pixhold pixhold pixhold pixhold pixhold pixhold pixhold clk samp ch rst_top cmp_en
+ up0 up1 up2 up3 up4 up5 up6 up7 up8 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 a0 a1 a2 a3 all cmp vref14
+ tlo tlo tlo tlo thi tlo tlo tlo tlo thi padt padm padb vdd vddh 0 prism_analog

* FRAMES 0 AND 1: RST_N IS RELEASED THROUGH TWO FALLING EDGES, SO FRAME 0 STARTS AT 186.67 NS
.options klu trtol=1
.tran 1n 1.2u
.meas tran ivdd avg i(VDD) from=186.67n to=1186.67n
.meas tran ivddh avg i(VDDH) from=186.67n to=1186.67n
.meas tran iref avg i(VREF) from=186.67n to=1186.67n
.meas tran power_mw param='-(ivdd*vdd + ivddh*vddh)*1e3'
.meas tran pref_mw param='-iref*1.4e3'
* frame 1 converts 3.0 V, so the MSB of its code is high when the logic works
.meas tran msb_frame1_v find v(code9) at=1191.67n
.end
