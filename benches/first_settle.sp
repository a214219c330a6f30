settling of the top plate at its reset and at the first decision, after the previous conversion's end
.include $ROOT/spice/prism_channel.spice
.include $ROOT/spice/prism_line.spice
.include $ROOT/spice/prism_seq.spice
.include $ROOT/spice/prism_refdrv.spice
.include $ROOT/spice/prism_refdrv_net.spice
.include $ROOT/spice/prism_analog.spice
.param vddh=5.0 level=2.0 prev=0
.include board.inc

VLO lo 0 0
VHI hi 0 {vdd}

* PIXEL SOURCE: 500 OHM, 10 PF
VPIX pixsrc 0 {level}
RPIX pixsrc pix 500
CPIX pix 0 10p

* THE LOGIC'S FRAME WITHOUT DECISIONS, 150 PS EDGES
* The previous conversion ends with every bit at VREFB (prev=0, code 0) or at VREFT (prev=1, code 1023).
* At 11.5 (20.83 ns) the reset closes, the preset (bits 256, 16, 2, 1 at VREFT) is applied, CH opens and
* SAMP closes; at 0.5 (62.5 ns) the reset opens; at 1 (83.33 ns) the preset is released, SAMP opens, CH closes.
* CH starts low for 1 ns, so that the sequencer's address latch is transparent at the operating point.
* The address selects channel 15, at the line's far end; the other 15 channels hold.
* Every control comes its clock-to-output later than its edge, at every corner the routed logic's slowest
* (flow timing at ss, 1.60 V, -40 C); the first decision stays on the clock's edge 2.
.param tco_rst=3.195n tco_samp=3.225n tco_ch=3.184n tco_up=3.335n tco_dn=2.735n
VRST rst 0 pwl(0 0 {20.83n+tco_rst} 0 {20.98n+tco_rst} {vdd} {62.5n+tco_rst} {vdd} {62.65n+tco_rst} 0)
VSAMP samp 0 pwl(0 0 {20.83n+tco_samp} 0 {20.98n+tco_samp} {vdd} {83.33n+tco_samp} {vdd} {83.48n+tco_samp} 0)
VCH ch 0 pwl(0 0 1n 0 1.15n {vdd} {20.83n+tco_ch} {vdd} {20.98n+tco_ch} 0 {83.33n+tco_ch} 0 {83.48n+tco_ch} {vdd})
VPRE pre 0 pwl(0 {prev*vdd} {20.83n+tco_up} {prev*vdd} {20.98n+tco_up} {vdd} {83.33n+tco_up} {vdd} {83.48n+tco_up} 0)
VUPO upo 0 pwl(0 {prev*vdd} {20.83n+tco_up} {prev*vdd} {20.98n+tco_up} 0)
VDNO dno 0 pwl(0 {(1-prev)*vdd} {20.83n+tco_dn} {(1-prev)*vdd} {20.98n+tco_dn} 0)
VCLK clk 0 0

XA pixhold pixhold pixhold pixhold pixhold pixhold pixhold pixhold pixhold pixhold pixhold pixhold pixhold pixhold pixhold pix clk samp ch rst lo pre pre upo upo pre upo upo upo pre dno dno dno dno dno dno dno dno dno
+ hi hi hi hi lo cmp vref14
+ lo lo lo lo hi lo lo lo lo hi padt padm padb vdd vddh 0 prism_analog

* THE RESET OPENS AT 65.7 NS; THE FIRST DECISION IS AT EDGE 2 (125 NS); NOTHING SWITCHES AFTER IT HERE
.options klu trtol=1
.tran 0.1n 440n
.control
foreach previous 0 1
  foreach pixel 0.05 2.0 3.95
    alterparam prev=$previous
    alterparam level=$pixel
    reset
    run
    meas tran top_reset find v(xa.top) at=65.5n
    meas tran pad_reset find v(padm) at=65.5n
    meas tran top_edge2 find v(xa.top) at=125n
    meas tran top_final find v(xa.top) at=435n
    let reset_err = abs(top_reset - pad_reset) * 1e3
    let settle = abs(top_edge2 - top_final) * 1e3
    echo "reset_settle_mv = $&reset_err"
    echo "first_settle_mv = $&settle"
  end
end
.endc
.end
