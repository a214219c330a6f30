refbuf_pm: loop gain of the three reference buffers under their full load (Rs, pad network, R_d, C_on, DAC)
.param vddh=5.0
.include $ROOT/spice/prism_bias.spice
.include $ROOT/spice/prism_refbuf_n.spice
.include $ROOT/spice/prism_refbuf_p.spice
.include $ROOT/spice/prism_refdrv.spice
.include $ROOT/spice/prism_refdrv_net.spice

* SUPPLIES: VDDB FEEDS THE THREE BUFFERS ONLY, SO ITS CURRENT IS THEIRS
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VREF vref 0 1.4
RREF vref vref14 100
XBIAS vref14 icmp ibt ibm ibb vdd 0 prism_bias
XMCMP icmp icmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the comparator's bias diode

* LOOP BREAK: EACH FOLLOWER'S INPUT IS DRIVEN WITH AC 1 AT ITS TAP LEVEL; H = OUT/INP, L = H/(1-H)
VINT vint 0 dc 1.3 ac 1
VINM vinm 0 dc 0.9 ac 1
VINB vinb 0 dc 0.5 ac 1
XBT vint outt ibt vddb 0 prism_refbuf_n
XBM vinm outm ibm vddb 0 prism_refbuf_n
XBB vinb outb ibb vddb 0 prism_refbuf_p
XNET outt outm outb padt padm padb vreft vrefb vrefmc 0 prism_refdrv_net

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

* NEXT STAGES: THE DAC ON EACH RAIL, THE COMPARATOR'S INPUT ON VREFMC, TOP'S RESET SWITCH ON PADM
CDACT vreft 0 5p
CDACB vrefb 0 5p
CCMP vrefmc 0 50f
CRST padm 0 50f

.control
save v(outt) v(outm) v(outb) v(vddb) i(vddb)
tran 10n 2u
meas tran ivdd avg i(vddb) from=1u to=2u
let ivdd_ua = -ivdd*1e6
echo "ivdd_ua = $&ivdd_ua"
meas tran vddv avg v(vddb) from=1u to=2u
let pbuf_mw = ivdd_ua*vddv*1e-3
echo "pbuf_mw = $&pbuf_mw"
ac dec 100 1m 1g
let lpt = v(outt)/(1-v(outt))
let lpm = v(outm)/(1-v(outm))
let lpb = v(outb)/(1-v(outb))
let mt = mag(lpt)
let mm = mag(lpm)
let mb = mag(lpb)
let ppt = cph(lpt)*180/pi
let ppm = cph(lpm)*180/pi
let ppb = cph(lpb)*180/pi
meas ac ugf_t when mt=1 fall=last
meas ac ugf_m when mm=1 fall=last
meas ac ugf_b when mb=1 fall=last
meas ac ph_t find ppt at=ugf_t
meas ac ph_m find ppm at=ugf_m
meas ac ph_b find ppb at=ugf_b
let pm_t = 180 + ph_t
let pm_m = 180 + ph_m
let pm_b = 180 + ph_b
let f_t = ugf_t/1e3
let f_m = ugf_m/1e3
let f_b = ugf_b/1e3
echo "pm_deg = $&pm_t"
echo "pm_deg = $&pm_m"
echo "pm_deg = $&pm_b"
echo "ugf_khz = $&f_t"
echo "ugf_khz = $&f_m"
echo "ugf_khz = $&f_b"
.endc
.end
