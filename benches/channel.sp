prism-vth front end: charge into the held VREFM per volt of Vpix, S_SAMP bow, Ron, non-overlap, share tau, supply currents
.param vddh=5.0
.include $ROOT/spice/prism_tg5.spice
.include $ROOT/spice/prism_ls5.spice
.include $ROOT/spice/prism_channel.spice
.include $ROOT/spice/prism_line.spice
.include $ROOT/spice/prism_seq.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES: the block's own (measured); the bench's logic drivers and fixtures on supplies of their own
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
VDDL vddl 0 {vdd}
VDDHF vddhf 0 {vddh} $ the fixtures' own VDDH, kept out of ivddh_ua

* PIXEL: source, 500 Ohm, 10 pF of column line; the 15 other channels' pixels at 2.0 V
VPIX pixs 0 2.0
RPIX pixs pix 500
CPIX pix 0 10p
VPIXO pixo 0 2.0

* SAMP, CH AND THE ADDRESS FROM KIT BUFFERS, AS FROM THE SAR'S FLIP-FLOPS (24 MHz, 41.67 ns a cycle)
* edge 11.5 of the frame before at 20 ns: CH off, SAMP on; edge 1 at 82.5 ns: SAMP off, CH on;
* edge 2 (first decision) at 124.17 ns; the next edge 11.5 at 520 ns, where the address moves from
* channel 15 to channel 0 with CH's fall, and channel 0 samples and shares in the frame after.
* CH starts low for 1 ns, so that the sequencer's address latch is transparent at the operating point.
VSAMPS samps 0 PWL(0 0 20n 0 20.1n {vdd} 82.5n {vdd} 82.6n 0 520n 0 520.1n {vdd} 582.5n {vdd} 582.6n 0)
VCHS chs 0 PWL(0 0 1n 0 1.1n {vdd} 20n {vdd} 20.1n 0 82.5n 0 82.6n {vdd} 520n {vdd} 520.1n 0 582.5n 0 582.6n {vdd})
VADS ads 0 PWL(0 {vdd} 520n {vdd} 520.1n 0)
XBS samps 0 0 vddl vddl samp sky130_fd_sc_hd__buf_2
XBC chs 0 0 vddl vddl ch sky130_fd_sc_hd__buf_2
XBA ads 0 0 vddl vddl addr sky130_fd_sc_hd__buf_2
CWS samp 0 10f $ 100 um of logic wire from the SAR
CWC ch 0 10f $ 100 um of logic wire from the SAR
CWA addr 0 40f $ four address wires of 100 um, driven together

* DEVICE UNDER TEST: CHANNEL 15 AT THE LINE'S FAR END, THE 15 OTHERS ON THE LINE'S TAPS, THE SEQUENCER
XSEQ samp ch addr addr addr addr 0
+ samp_i0 samp_i1 samp_i2 samp_i3 samp_i4 samp_i5 samp_i6 samp_i7 samp_i8 samp_i9 samp_i10 samp_i11 samp_i12 samp_i13 samp_i14 samp_i15
+ ch_i0 ch_i1 ch_i2 ch_i3 ch_i4 ch_i5 ch_i6 ch_i7 ch_i8 ch_i9 ch_i10 ch_i11 ch_i12 ch_i13 ch_i14 ch_i15 vdd 0 prism_seq
XCH pix line samp_i15 ch_i15 vdd vddh 0 prism_channel
XLN line top pixo pixo pixo pixo pixo pixo pixo pixo pixo pixo pixo pixo pixo pixo pixo
+ samp_i0 samp_i1 samp_i2 samp_i3 samp_i4 samp_i5 samp_i6 samp_i7 samp_i8 samp_i9 samp_i10 samp_i11 samp_i12 samp_i13 samp_i14
+ ch_i0 ch_i1 ch_i2 ch_i3 ch_i4 ch_i5 ch_i6 ch_i7 ch_i8 ch_i9 ch_i10 ch_i11 ch_i12 ch_i13 ch_i14 vdd vddh 0 prism_line

* TOP: held at VREFM through RTOP = 1 mOhm (whole frames), on 1 nF (charge runs) or floating on the DAC (tau run)
* VTOP steps TOP from 0.8 to 1.0 V before CH first rises, which gives the line's capacitance.
VTOP vrefm 0 PWL(0 0.9 0.1n 0.9 0.2n 0.8 0.35n 0.8 0.55n 1.0 0.8n 1.0 0.9n 0.9)
RTOP vrefm top 1m
CDAC top 0 12p $ DAC top plate (512 Cu) with S_RST's junction and the comparator's input
CBIG top 0 1n
.ic v(top)=0.9

* ONE UNIT CELL Cu AT THIS CORNER, FOR cs_units
XCU cu 0 sky130_fd_pr__cap_mim_m3_1 w=2.98 l=2.98
VCU cu 0 PWL(0 0 1n 0 2n 1)

* RON FIXTURES: COPIES OF S_SAMP AND S_CH (same sizes as in prism_channel), GATES ON THE RAILS, 1 mV ACROSS
* Each is ramped slowly over its signal range in a transient, beside a twin with nothing across it whose
* current (the ramp charging the far side's junctions) is subtracted. A DC sweep of this deck needs an
* operating point of the whole column at every step, with 16 floating CS nodes, and took minutes a sweep.
XRS rsa rsb vddhf 0 vddhf 0 prism_tg5 wn=2.5 wp=6 nfn=2 nfp=2
XRS0 rsa rsb0 vddhf 0 vddhf 0 prism_tg5 wn=2.5 wp=6 nfn=2 nfp=2
VRSA rsa 0 PWL(0 0 1u 0 41u 4.0)
VRSB rsb rsa 1m
VRSB0 rsb0 rsa 0
XMRC rcb vddhf rca 0 sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMRC0 rcb0 vddhf rca 0 sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
VRCA rca 0 PWL(0 0.4 1u 0.4 41u 1.4)
VRCB rcb rca 1m
VRCB0 rcb0 rca 0

.control
save i(vtop) i(vcu) i(vrsb) i(vrsb0) i(vrcb) i(vrcb0) v(vrsa) v(vddh) i(vdd) i(vddh) v(xch.ens) v(xch.ensb) v(xch.enc) v(xch.encb) v(top)
save v(xln.xch0.ens) v(xln.xch0.ensb) v(xln.xch0.enc) v(xln.xch0.encb)
save v(samp_i0) v(ch_i0) v(samp_i1) v(ch_i1) v(samp_i2) v(ch_i2) v(samp_i3) v(ch_i3) v(samp_i4) v(ch_i4) v(samp_i5) v(ch_i5) v(samp_i6) v(ch_i6) v(samp_i7) v(ch_i7) v(samp_i8) v(ch_i8) v(samp_i9) v(ch_i9) v(samp_i10) v(ch_i10) v(samp_i11) v(ch_i11) v(samp_i12) v(ch_i12) v(samp_i13) v(ch_i13) v(samp_i14) v(ch_i14) v(samp_i15) v(ch_i15)
* RON OVER THE SIGNAL RANGES (0 .. 4.0 V and 0.4 .. 1.4 V, 0.025 V a point)
tran 0.25u 41u 1u 0.25u
let rsamp = 1m/abs(i(vrsb) - i(vrsb0))
let ron_samp_max_ohm = vecmax(rsamp)
echo "ron_samp_max_ohm = $&ron_samp_max_ohm"
let rch = 1m/abs(i(vrcb) - i(vrcb0))
let ron_ch_max_ohm = vecmax(rch)
echo "ron_ch_max_ohm = $&ron_ch_max_ohm"
setplot const
destroy all

* TWO WHOLE FRAMES AT Vpix = 2.0 V: NON-OVERLAP AT THE VDDH GATES AND SUPPLY CURRENTS
* A gate counts as on from 10 % of VDDH away from its off rail (EN above 0.1 VDDH, ENB below 0.9 VDDH).
alter cbig = 1e-18
tran 10p 1045n 0 100p
meas tran vh find v(vddh) at=1n
let thl = 0.1*vh
let thh = 0.9*vh
meas tran tcoffn when v(xch.enc)=$&thl fall=1 td=10n
meas tran tcoffp when v(xch.encb)=$&thh rise=1 td=10n
meas tran tsonn when v(xch.ens)=$&thl rise=1 td=10n
meas tran tsonp when v(xch.ensb)=$&thh fall=1 td=10n
meas tran tsoffn when v(xch.ens)=$&thl fall=1 td=60n
meas tran tsoffp when v(xch.ensb)=$&thh rise=1 td=60n
meas tran tconn when v(xch.enc)=$&thl rise=1 td=60n
meas tran tconp when v(xch.encb)=$&thh fall=1 td=60n
let tnova = ((tsonn + tsonp - abs(tsonn - tsonp))/2 - (tcoffn + tcoffp + abs(tcoffn - tcoffp))/2)*1e9
let tnovb = ((tconn + tconp - abs(tconn - tconp))/2 - (tsoffn + tsoffp + abs(tsoffn - tsoffp))/2)*1e9
echo "t_nov_ns = $&tnova"
echo "t_nov_ns = $&tnovb"

* CHANNEL CHANGE AT 520 NS: CHANNEL 15'S S_CH OFF, THEN CHANNEL 0'S S_SAMP ON; CHANNEL 0'S EDGE 1 AT 582.5 NS
meas tran xcoffn when v(xch.enc)=$&thl fall=1 td=510n
meas tran xcoffp when v(xch.encb)=$&thh rise=1 td=510n
meas tran xsonn when v(xln.xch0.ens)=$&thl rise=1 td=510n
meas tran xsonp when v(xln.xch0.ensb)=$&thh fall=1 td=510n
meas tran xsoffn when v(xln.xch0.ens)=$&thl fall=1 td=570n
meas tran xsoffp when v(xln.xch0.ensb)=$&thh rise=1 td=570n
meas tran xconn when v(xln.xch0.enc)=$&thl rise=1 td=570n
meas tran xconp when v(xln.xch0.encb)=$&thh fall=1 td=570n
let tnovc = ((xsonn + xsonp - abs(xsonn - xsonp))/2 - (xcoffn + xcoffp + abs(xcoffn - xcoffp))/2)*1e9
let tnovd = ((xconn + xconp - abs(xconn - xconp))/2 - (xsoffn + xsoffp + abs(xsoffn - xsoffp))/2)*1e9
echo "t_nov_change_ns = $&tnovc"
echo "t_nov_change_ns = $&tnovd"

* NO REQUEST ON A CHANNEL THAT IS NOT ITS OWN: channel 15's SAMP_I after its sample, channel 0's CH_I
* before its edge 1, and both requests of channels 1 .. 14 throughout
meas tran gl15 max v(samp_i15) from=100n to=1045n
meas tran gl0 max v(ch_i0) from=0 to=582n
let glitch = (gl15 + gl0 + abs(gl15 - gl0))/2
foreach request samp_i1 ch_i1 samp_i2 ch_i2 samp_i3 ch_i3 samp_i4 ch_i4 samp_i5 ch_i5 samp_i6 ch_i6 samp_i7 ch_i7 samp_i8 ch_i8 samp_i9 ch_i9 samp_i10 ch_i10 samp_i11 ch_i11 samp_i12 ch_i12 samp_i13 ch_i13 samp_i14 ch_i14
  let other = vecmax(v($request))
  let glitch = (glitch + other + abs(glitch - other))/2
end
let glitch_max_v = glitch
echo "glitch_max_v = $&glitch_max_v"

* line and its 15 other channels with TOP's 200 um, from VTOP's 0.2 V step, less the DAC's 12 pF
meas tran qcl integ i(vtop) from=0.3n to=0.75n
let cp_line_ff = -qcl/0.2*1e15 - 12000
echo "cp_line_ff = $&cp_line_ff"
meas tran ivdd avg i(vdd) from=20n to=520n
meas tran ivddh avg i(vddh) from=20n to=520n
let ivdd_ua = -ivdd*1e6
let ivddh_ua = -ivddh*1e6
echo "ivdd_ua = $&ivdd_ua"
echo "ivddh_ua = $&ivddh_ua"
set lines = "$&cp_line_ff"
setplot const
destroy all

* CHARGE INTO THE HELD TOP OVER THE SHARE (75 ns .. edge 2), Vpix 0 .. 4.0 V in 17 steps
* TOP floats on 1 nF, and its charge is C times its move; TOP ends a few mV from 0.9 V, so each charge is
* referred to 0.9 V with the CS node's capacitance, from the table's own slope. The charge of a capacitor is
* exact whatever the time step, where integrating a source's current needed 20 ps steps.
* One unit cell at 20 ps steps: the charge runs' ceiling reads its current 0.7 % high.
tran 10p 5n 0 20p
meas tran qcu integ i(vcu) from=0 to=5n
set qcus = "$&qcu"
setplot const
destroy all
let cu = -$qcus
alter rtop = 1e12
alter cbig = 1n
let ctop = 1n + 12p + $lines*1e-15
let nv = 17
let qv = vector(17)
let vv = vector(17)
let ve = vector(17)
let k = 0
while k < nv
  let vp = 0.25*k
  let vv[k] = vp
  alter vpix dc = $&vp
  tran 10p 124.2n 0 0.5n
  meas tran v0 find v(top) at=75n
  meas tran v1 find v(top) at=124.17n
  set qs = "$&v1"
  set q0 = "$&v0"
  setplot const
  destroy all
  let qv[k] = ($qs - $q0)*ctop
  let ve[k] = $qs
  let k = k + 1
end
let held = qv
let pass = 0
while pass < 3
  let slope = (held[16] - held[0])/(vv[16] - vv[0])
  let held = qv + slope*(ve - 0.9)
  let pass = pass + 1
end
let slope = (held[16] - held[0])/(vv[16] - vv[0])
let cs_units = slope/cu
let dev = held - (held[0] + slope*vv)
let bow_lsb = vecmax(abs(dev))/(0.004*slope)
echo "cs_units = $&cs_units"
echo "bow_lsb = $&bow_lsb"
print vv held dev

* SHARE TIME CONSTANT: TOP FLOATING ON THE DAC, Vpix = 4.0 V (largest step), from 10 % to 1 % of the step left
alter cbig = 1e-18
alter vpix dc = 4.0
tran 10p 100n 0 10p
meas tran vf find v(top) at=99.5n
meas tran v0 find v(top) at=82n
let e10 = vf - 0.1*(vf - v0)
let e1 = vf - 0.01*(vf - v0)
meas tran t10 when v(top)=$&e10 rise=1 td=82n
meas tran t1 when v(top)=$&e1 rise=1 td=82n
let tau_share_ns = (t1 - t10)/ln(10)*1e9
echo "tau_share_ns = $&tau_share_ns"
.endc
.end
