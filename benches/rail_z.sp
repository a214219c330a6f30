rail_z: reference levels, trim steps and the DAC rails' impedance (DR-3), with prism_refdrv whole
.param vddh=5.0
.include $ROOT/spice/prism_bias.spice
.include $ROOT/spice/prism_ladder.spice
.include $ROOT/spice/prism_mux32.spice
.include $ROOT/spice/prism_refbuf_n.spice
.include $ROOT/spice/prism_refbuf_p.spice
.include $ROOT/spice/prism_refdrv.spice
.include $ROOT/spice/prism_refdrv_net.spice

* SUPPLIES, BENCH REFERENCE THROUGH 100 OHM, BIAS BLOCK
VDD vdd 0 {vdd}
VREF vref 0 1.4
RREF vref vref14 100
XBIAS vref14 icmp ibt ibm ibb vdd 0 prism_bias
XMCMP icmp icmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the comparator's bias diode

* TRIM PINS: STATIC LOGIC LEVELS THROUGH KIT BUFFERS, CODE 16 AT THE START
VTM0 tm0 0 0
VTM1 tm1 0 0
VTM2 tm2 0 0
VTM3 tm3 0 0
VTM4 tm4 0 {vdd}
VRC0 rc0 0 0
VRC1 rc1 0 0
VRC2 rc2 0 0
VRC3 rc3 0 0
VRC4 rc4 0 {vdd}
XBM0 tm0 0 0 vdd vdd trm0 sky130_fd_sc_hd__buf_1
XBM1 tm1 0 0 vdd vdd trm1 sky130_fd_sc_hd__buf_1
XBM2 tm2 0 0 vdd vdd trm2 sky130_fd_sc_hd__buf_1
XBM3 tm3 0 0 vdd vdd trm3 sky130_fd_sc_hd__buf_1
XBM4 tm4 0 0 vdd vdd trm4 sky130_fd_sc_hd__buf_1
XBR0 rc0 0 0 vdd vdd trc0 sky130_fd_sc_hd__buf_1
XBR1 rc1 0 0 vdd vdd trc1 sky130_fd_sc_hd__buf_1
XBR2 rc2 0 0 vdd vdd trc2 sky130_fd_sc_hd__buf_1
XBR3 rc3 0 0 vdd vdd trc3 sky130_fd_sc_hd__buf_1
XBR4 rc4 0 0 vdd vdd trc4 sky130_fd_sc_hd__buf_1

* THE DRIVER
XDUT vref14 trm0 trm1 trm2 trm3 trm4 trc0 trc1 trc2 trc3 trc4 padt padm padb vreft vrefb vrefmc ibt ibm ibb vdd 0 prism_refdrv

* OFF-CHIP DECOUPLING ON EACH PAD: 1 NH, 50 MOHM, 100 NF
LPT padt et1 1n
RPT et1 et2 50m
CPT et2 0 100n
LPM padm em1 1n
RPM em1 em2 50m
CPM em2 0 100n
LPB padb eb1 1n
RPB eb1 eb2 50m
CPB eb2 0 100n

* NEXT STAGES: THE DAC ON EACH RAIL (ABOUT 5 PF), THE COMPARATOR'S INPUT ON VREFMC, TOP'S RESET SWITCH ON PADM
CDACT vreft 0 5p
CDACB vrefb 0 5p
CCMP vrefmc 0 50f
CRST padm 0 50f

* AC PROBES: 1 A INTO EACH RAIL, SO V IS THE RAIL'S IMPEDANCE
IZT 0 vreft dc 0 ac 1
IZB 0 vrefb dc 0 ac 1

.control
save v(vreft) v(vrefb) v(vrefmc) v(vdd) v(vref14)
op
let vl = v(vdd)
set vl = $&vl

* VREFM TRIM, RCAL AT 16
set mn = 1e9
set mx = -1e9
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let k = $c
  let a0 = (floor(k/1) - 2*floor(k/2))*$vl
  alter vtm0 dc = $&a0
  let a1 = (floor(k/2) - 2*floor(k/4))*$vl
  alter vtm1 dc = $&a1
  let a2 = (floor(k/4) - 2*floor(k/8))*$vl
  alter vtm2 dc = $&a2
  let a3 = (floor(k/8) - 2*floor(k/16))*$vl
  alter vtm3 dc = $&a3
  let a4 = (floor(k/16) - 2*floor(k/32))*$vl
  alter vtm4 dc = $&a4
  op
  let vm = v(vrefmc)
  if $c > 0
    let st = (vm - $pv)*1000
    if st < $mn
      set mn = $&st
    end
    if st > $mx
      set mx = $&st
    end
  end
  set pv = $&vm
  if $c = 0
    set m0 = $&vm
  end
  if $c = 16
    let vt = v(vreft)
    let vb = v(vrefb)
    echo "vreft_v = $&vt"
    echo "vrefm_v = $&vm"
    echo "vrefb_v = $&vb"
    let v14 = v(vref14)
    echo "vref14_v = $&v14"
  end
end
echo "vrefm_c0_v = $m0"
echo "vrefm_c31_v = $pv"
echo "vrefm_step_min_mv = $mn"
echo "vrefm_step_max_mv = $mx"
alter vtm0 dc = 0
alter vtm1 dc = 0
alter vtm2 dc = 0
alter vtm3 dc = 0
alter vtm4 dc = $vl

* RCAL TRIM, VREFM AT 16: VREFT STEPS UP, VREFB STEPS DOWN (PRINTED AS POSITIVE STEPS)
set tmn = 1e9
set tmx = -1e9
set bmn = 1e9
set bmx = -1e9
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let k = $c
  let a0 = (floor(k/1) - 2*floor(k/2))*$vl
  alter vrc0 dc = $&a0
  let a1 = (floor(k/2) - 2*floor(k/4))*$vl
  alter vrc1 dc = $&a1
  let a2 = (floor(k/4) - 2*floor(k/8))*$vl
  alter vrc2 dc = $&a2
  let a3 = (floor(k/8) - 2*floor(k/16))*$vl
  alter vrc3 dc = $&a3
  let a4 = (floor(k/16) - 2*floor(k/32))*$vl
  alter vrc4 dc = $&a4
  op
  let vt = v(vreft)
  let vb = v(vrefb)
  if $c > 0
    let st = (vt - $pt)*1000
    let sb = ($pb - vb)*1000
    if st < $tmn
      set tmn = $&st
    end
    if st > $tmx
      set tmx = $&st
    end
    if sb < $bmn
      set bmn = $&sb
    end
    if sb > $bmx
      set bmx = $&sb
    end
  end
  set pt = $&vt
  set pb = $&vb
  if $c = 0
    set t0 = $&vt
    set b0 = $&vb
  end
end
echo "vreft_c0_v = $t0"
echo "vreft_c31_v = $pt"
echo "vrefb_c0_v = $b0"
echo "vrefb_c31_v = $pb"
echo "rcal_t_step_min_mv = $tmn"
echo "rcal_t_step_max_mv = $tmx"
echo "rcal_b_step_min_mv = $bmn"
echo "rcal_b_step_max_mv = $bmx"
alter vrc0 dc = 0
alter vrc1 dc = 0
alter vrc2 dc = 0
alter vrc3 dc = 0
alter vrc4 dc = $vl

* RAIL IMPEDANCE AT NOMINAL TRIMS, BUFFERS WORKING
ac dec 50 10 3g
meas ac zpt max vm(vreft) from=1e6 to=3e9
meas ac zpb max vm(vrefb) from=1e6 to=3e9
meas ac fpt when vm(vreft)=zpt
meas ac fpb when vm(vrefb)=zpb
meas ac zlt find vm(vreft) at=10
meas ac zlb find vm(vrefb) at=10
let fpt_m = fpt/1e6
let fpb_m = fpb/1e6
echo "zpeak_t_ohm = $&zpt"
echo "zpeak_b_ohm = $&zpb"
echo "fpeak_t_mhz = $&fpt_m"
echo "fpeak_b_mhz = $&fpb_m"
echo "zdc_t_ohm = $&zlt"
echo "zdc_b_ohm = $&zlb"
.endc
.end
