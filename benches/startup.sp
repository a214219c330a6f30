prism-vth front end start-up (DR-7): VDDH up with VDD absent, then VDD up with VDDH absent, PIX at 4.0 V
.param vddh=5.0
.param tr=1u pixds=0 rev=0
.include $ROOT/spice/prism_tg5.spice
.include $ROOT/spice/prism_ls5.spice
.include $ROOT/spice/prism_channel.spice
.include $ROOT/spice/prism_line.spice
.include $ROOT/spice/prism_seq.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES. rev = 0: VDD held at 0, VDDH ramped 0 .. {vddh} in tr. rev = 1: VDDH held at 0, VDD ramped in 1 us.
VDDH vddh 0 PWL(0 0 {tr} {vddh*(1-rev)})
VDD vdd 0 PWL(0 0 1u {vdd*rev})

* PIXEL: 4.0 V through 500 Ohm and 10 pF (pixds = 0, as the review's case), or held to VDDH + 0.3 V
* until it reaches 4.0 V (pixds = 1, the datasheet's limit). VIPIX measures the current into the chip's PIX pin.
VPIX pixs 0 PWL(0 {4.0 - 3.7*pixds} {tr*3.7/vddh} 4.0)
RPIX pixs pix 500
CPIX pix 0 10p
VIPIX pix pixc 0
* The 15 other pixels follow the same source, each through its own 500 Ohm and 10 pF (here in parallel).
RPIXO pixs pixo 33.3
CPIXO pixo 0 150p

* SAMP, CH AND THE ADDRESS FROM KIT BUFFERS ON VDD, THEIR INPUTS LOW (the SAR logic is unpowered or in reset)
XBS 0 0 0 vdd vdd samp sky130_fd_sc_hd__buf_2
XBC 0 0 0 vdd vdd ch sky130_fd_sc_hd__buf_2
XBA 0 0 0 vdd vdd addr sky130_fd_sc_hd__buf_2
CWS samp 0 10f $ 100 um of logic wire from the SAR
CWC ch 0 10f $ 100 um of logic wire from the SAR
CWA addr 0 50f $ A0 .. A3 and ALL, 100 um each

* DEVICE UNDER TEST: CHANNEL 15 AT THE LINE'S FAR END, THE 15 OTHERS ON THE LINE'S TAPS, THE SEQUENCER
XSEQ samp ch addr addr addr addr addr
+ samp_i0 samp_i1 samp_i2 samp_i3 samp_i4 samp_i5 samp_i6 samp_i7 samp_i8 samp_i9 samp_i10 samp_i11 samp_i12 samp_i13 samp_i14 samp_i15
+ ch_i0 ch_i1 ch_i2 ch_i3 ch_i4 ch_i5 ch_i6 ch_i7 ch_i8 ch_i9 ch_i10 ch_i11 ch_i12 ch_i13 ch_i14 ch_i15 vdd 0 prism_seq
XCH pixc line samp_i15 ch_i15 vdd vddh 0 prism_channel
XLN line top pixo pixo pixo pixo pixo pixo pixo pixo pixo pixo pixo pixo pixo pixo pixo
+ samp_i0 samp_i1 samp_i2 samp_i3 samp_i4 samp_i5 samp_i6 samp_i7 samp_i8 samp_i9 samp_i10 samp_i11 samp_i12 samp_i13 samp_i14
+ ch_i0 ch_i1 ch_i2 ch_i3 ch_i4 ch_i5 ch_i6 ch_i7 ch_i8 ch_i9 ch_i10 ch_i11 ch_i12 ch_i13 ch_i14 vdd vddh 0 prism_line
CDAC top 0 12p $ DAC top plate with S_RST's junction and the comparator's input; S_RST is off without VDD

.control
save v(top) i(vipix) i(vddh) v(vddh) v(xch.ens) v(xch.enc) v(xch.ensb)
save v(xln.xch0.ens) v(xln.xch0.enc) v(xln.xch1.ens) v(xln.xch1.enc) v(xln.xch2.ens) v(xln.xch2.enc) v(xln.xch3.ens) v(xln.xch3.enc) v(xln.xch4.ens) v(xln.xch4.enc) v(xln.xch5.ens) v(xln.xch5.enc) v(xln.xch6.ens) v(xln.xch6.enc) v(xln.xch7.ens) v(xln.xch7.enc) v(xln.xch8.ens) v(xln.xch8.enc) v(xln.xch9.ens) v(xln.xch9.enc) v(xln.xch10.ens) v(xln.xch10.enc) v(xln.xch11.ens) v(xln.xch11.enc) v(xln.xch12.ens) v(xln.xch12.enc) v(xln.xch13.ens) v(xln.xch13.enc) v(xln.xch14.ens) v(xln.xch14.enc)
* Every case prints TOP's peak (top_max_v) and the peak current through the PIX pin in either
* direction, from the initial state on (ipix_max_ua). The test passes in a case when TOP stays below
* 1.8 V and the PIX current below 1 uA. dr7_failures counts the cases that miss either.

* CASE 1: VDD ABSENT, VDDH RAMPED IN 1 us AND IN 100 us, PIX AT 4.0 V FROM THE START
* The nfet gates of S_SAMP and S_CH of every channel stay near 0 (en_max_v). While VDDH is below PIX, S_SAMP's pfet,
* whose well follows PIX, may conduct and charge Cs, and its channel slows its gate (enb_drop_max_v
* is how far the gate lags VDDH). S_CH stays off, so TOP stays low.
alterparam tr=1u
reset
tran 1n 3u 0 5n
meas tran top_max_v max v(top)
meas tran ens_max max v(xch.ens)
meas tran enc_max max v(xch.enc)
let en_max_v = (ens_max + enc_max + abs(ens_max - enc_max))/2
foreach gate xln.xch0.ens xln.xch0.enc xln.xch1.ens xln.xch1.enc xln.xch2.ens xln.xch2.enc xln.xch3.ens xln.xch3.enc xln.xch4.ens xln.xch4.enc xln.xch5.ens xln.xch5.enc xln.xch6.ens xln.xch6.enc xln.xch7.ens xln.xch7.enc xln.xch8.ens xln.xch8.enc xln.xch9.ens xln.xch9.enc xln.xch10.ens xln.xch10.enc xln.xch11.ens xln.xch11.enc xln.xch12.ens xln.xch12.enc xln.xch13.ens xln.xch13.enc xln.xch14.ens xln.xch14.enc
  let other = vecmax(v($gate))
  let en_max_v = (en_max_v + other + abs(en_max_v - other))/2
end
echo "en_max_v = $&en_max_v"
let enbd = v(vddh) - v(xch.ensb)
meas tran enb_drop_max_v max enbd
let ipix = abs(i(vipix))
meas tran ipixm max ipix
let ipix_max_ua = ipixm*1e6
echo "ipix_max_ua = $&ipix_max_ua"
let miss = ((top_max_v ge 1.8) + (ipix_max_ua ge 1)) ge 1
set miss1 = "$&miss"
destroy all

alterparam tr=100u
reset
tran 50n 102u 0 200n
meas tran top_max_v max v(top)
meas tran ens_max max v(xch.ens)
meas tran enc_max max v(xch.enc)
let en_max_v = (ens_max + enc_max + abs(ens_max - enc_max))/2
foreach gate xln.xch0.ens xln.xch0.enc xln.xch1.ens xln.xch1.enc xln.xch2.ens xln.xch2.enc xln.xch3.ens xln.xch3.enc xln.xch4.ens xln.xch4.enc xln.xch5.ens xln.xch5.enc xln.xch6.ens xln.xch6.enc xln.xch7.ens xln.xch7.enc xln.xch8.ens xln.xch8.enc xln.xch9.ens xln.xch9.enc xln.xch10.ens xln.xch10.enc xln.xch11.ens xln.xch11.enc xln.xch12.ens xln.xch12.enc xln.xch13.ens xln.xch13.enc xln.xch14.ens xln.xch14.enc
  let other = vecmax(v($gate))
  let en_max_v = (en_max_v + other + abs(en_max_v - other))/2
end
echo "en_max_v = $&en_max_v"
let enbd = v(vddh) - v(xch.ensb)
meas tran enb_drop_max_v max enbd
let ipix = abs(i(vipix))
meas tran ipixm max ipix
let ipix_max_ua = ipixm*1e6
echo "ipix_max_ua = $&ipix_max_ua"
let miss = ((top_max_v ge 1.8) + (ipix_max_ua ge 1)) ge 1
set miss2 = "$&miss"
destroy all

* CASE 1 WITHIN THE DATASHEET: PIX NEVER ABOVE VDDH + 0.3 V
* S_SAMP's well floats here (PIX and VDDH within a threshold of each other), so this case checks that it
* follows them without a forward-biased junction.
alterparam pixds=1
alterparam tr=1u
reset
tran 1n 3u 0 5n
meas tran top_max_v max v(top)
let ipix = abs(i(vipix))
meas tran ipixm max ipix
let ipix_max_ua = ipixm*1e6
echo "ipix_max_ua = $&ipix_max_ua"
let miss = ((top_max_v ge 1.8) + (ipix_max_ua ge 1)) ge 1
set miss3 = "$&miss"
destroy all

alterparam tr=100u
reset
tran 50n 102u 0 200n
meas tran top_max_v max v(top)
let ipix = abs(i(vipix))
meas tran ipixm max ipix
let ipix_max_ua = ipixm*1e6
echo "ipix_max_ua = $&ipix_max_ua"
let miss = ((top_max_v ge 1.8) + (ipix_max_ua ge 1)) ge 1
set miss4 = "$&miss"
destroy all

* CASE 2: VDD UP, VDDH HELD AT 0, PIX AT 4.0 V
* ivddh_in_ua is the peak current into the VDDH pin, which only PIX can feed here.
alterparam pixds=0
alterparam tr=1u
alterparam rev=1
reset
tran 1n 3u 0 5n
meas tran top_max_v max v(top)
let ipix = abs(i(vipix))
meas tran ipixm max ipix
let ipix_max_ua = ipixm*1e6
echo "ipix_max_ua = $&ipix_max_ua"
meas tran ivddhm max i(vddh)
let ivddh_in_ua = ivddhm*1e6
echo "ivddh_in_ua = $&ivddh_in_ua"
let miss = ((top_max_v ge 1.8) + (ipix_max_ua ge 1)) ge 1
set miss5 = "$&miss"
destroy all

setplot const
let dr7_failures = $miss1 + $miss2 + $miss3 + $miss4 + $miss5
echo "dr7_failures = $&dr7_failures"
.endc
.end
