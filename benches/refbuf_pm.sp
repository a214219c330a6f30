refbuf_pm: loop gain of the three reference buffers, fed from the ladder through their muxes, under their full load
.param vddh=5.0
.include $ROOT/spice/prism_bias.spice
.include $ROOT/spice/prism_ladder.spice
.include $ROOT/spice/prism_mux32.spice
.include $ROOT/spice/prism_refbuf_n.spice
.include $ROOT/spice/prism_refbuf_p.spice
.include $ROOT/spice/prism_refdrv_net.spice

* SUPPLIES: VDDB FEEDS THE THREE BUFFERS ONLY, SO ITS CURRENT IS THEIRS
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VREF vref 0 1.4
RREF vref vref14 100
CREF vref14 0 100n
XBIAS vref14 icmp ibt ibm ibb vdd 0 prism_bias
XMCMP icmp icmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the comparator's bias diode

* TRIM CODE, ONE FOR BOTH TRIMS: THE CONTROL SCRIPT SETS 0, 16 AND 31
VC0 code0 0 0
VC1 code1 0 0
VC2 code2 0 0
VC3 code3 0 0
VC4 code4 0 {vdd}

* LADDER AND TAP MUXES, AS IN PRISM_REFDRV: VREFB'S MUX TAKES ITS TAPS IN REVERSE ORDER
XLAD vref14
+ tapt0 tapt1 tapt2 tapt3 tapt4 tapt5 tapt6 tapt7 tapt8 tapt9 tapt10 tapt11 tapt12 tapt13 tapt14 tapt15 tapt16 tapt17 tapt18 tapt19 tapt20 tapt21 tapt22 tapt23 tapt24 tapt25 tapt26 tapt27 tapt28 tapt29 tapt30 tapt31
+ tapm0 tapm1 tapm2 tapm3 tapm4 tapm5 tapm6 tapm7 tapm8 tapm9 tapm10 tapm11 tapm12 tapm13 tapm14 tapm15 tapm16 tapm17 tapm18 tapm19 tapm20 tapm21 tapm22 tapm23 tapm24 tapm25 tapm26 tapm27 tapm28 tapm29 tapm30 tapm31
+ tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 tapb17 tapb18 tapb19 tapb20 tapb21 tapb22 tapb23 tapb24 tapb25 tapb26 tapb27 tapb28 tapb29 tapb30 tapb31
+ 0 prism_ladder
XMUXT
+ tapt0 tapt1 tapt2 tapt3 tapt4 tapt5 tapt6 tapt7 tapt8 tapt9 tapt10 tapt11 tapt12 tapt13 tapt14 tapt15 tapt16 tapt17 tapt18 tapt19 tapt20 tapt21 tapt22 tapt23 tapt24 tapt25 tapt26 tapt27 tapt28 tapt29 tapt30 tapt31
+ code0 code1 code2 code3 code4 inpt vdd 0 prism_mux32
XMUXM
+ tapm0 tapm1 tapm2 tapm3 tapm4 tapm5 tapm6 tapm7 tapm8 tapm9 tapm10 tapm11 tapm12 tapm13 tapm14 tapm15 tapm16 tapm17 tapm18 tapm19 tapm20 tapm21 tapm22 tapm23 tapm24 tapm25 tapm26 tapm27 tapm28 tapm29 tapm30 tapm31
+ code0 code1 code2 code3 code4 inpm vdd 0 prism_mux32
XMUXB
+ tapb31 tapb30 tapb29 tapb28 tapb27 tapb26 tapb25 tapb24 tapb23 tapb22 tapb21 tapb20 tapb19 tapb18 tapb17 tapb16 tapb15 tapb14 tapb13 tapb12 tapb11 tapb10 tapb9 tapb8 tapb7 tapb6 tapb5 tapb4 tapb3 tapb2 tapb1 tapb0
+ code0 code1 code2 code3 code4 inpb vdd 0 prism_mux32

* BUFFERS, EACH LOOP BROKEN BETWEEN OUT AND INN
* Middlebrook's double injection: VI in series (INN side +), II into OUT. Both are zero in DC, so the
* followers keep their operating point. Each is set to 1 in AC in a run of its own.
XBT inpt xt outt ibt vddb 0 prism_refbuf_n
XBM inpm xm outm ibm vddb 0 prism_refbuf_n
XBB inpb xb outb ibb vddb 0 prism_refbuf_p
VIT xt outt dc 0 ac 0
VIM xm outm dc 0 ac 0
VIB xb outb dc 0 ac 0
IIT 0 outt dc 0 ac 0
IIM 0 outm dc 0 ac 0
IIB 0 outb dc 0 ac 0

* RS, DAMPED RAILS AND THE COMPARATOR'S LINE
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

* Source stepping finds the followers' operating point in a quarter of the iterations that gmin stepping takes
.options gminsteps=0

.control
save v(vdd) v(vddb) i(vddb) v(xt) v(xm) v(xb) v(outt) v(outm) v(outb) i(vit) i(vim) i(vib)

* BUFFER POWER AT CODE 16
tran 10n 2u
meas tran ivdd avg i(vddb) from=1u to=2u
let ivdd_ua = -ivdd*1e6
echo "ivdd_ua = $&ivdd_ua"
meas tran vddv avg v(vddb) from=1u to=2u
let pbuf_mw = ivdd_ua*vddv*1e-3
echo "pbuf_mw = $&pbuf_mw"

* LOOP GAIN AT TRIM CODES 0, 16 AND 31
* Tv = -v(OUT)/v(INN) with VI driven, Ti = i(into OUT's side)/i(into INN's side) with II driven, where the
* current into INN's side is -i(VI). T = (Tv Ti - 1)/(Tv + Ti + 2) holds with any loading on either side.
* One loop is broken at a time, with the other two closed: the taps share the ladder, so the three loops
* are coupled through its resistance near the crossover.
set supply = $&vddv
foreach code 0 16 31
  let high = $supply * ($code gt 0)
  let low = $supply * ($code gt 16)
  alter vc4 dc = $&high
  alter vc3 dc = $&low
  alter vc2 dc = $&low
  alter vc1 dc = $&low
  alter vc0 dc = $&low
  echo "trim_code = $code"
  foreach buffer t m b
    alter vi{$buffer} acmag=1
    ac dec 50 10k 1g
    let tv = -v(out{$buffer}) / v(x{$buffer})
    set voltage_plot = $curplot
    alter vi{$buffer} acmag=0

    alter ii{$buffer} acmag=1
    ac dec 50 10k 1g
    let ti = -(1 + i(vi{$buffer})) / i(vi{$buffer})
    let tv = {$voltage_plot}.tv
    let loop = (tv * ti - 1) / (tv + ti + 2)
    alter ii{$buffer} acmag=0

    let gain = mag(loop)
    let phase = cph(loop) * 180 / pi
    * a crossing that is not found leaves a margin of 0, which fails the row
    let ugf = 0
    let ph = -180
    meas ac ugf when gain=1 fall=last
    meas ac ph find phase at=ugf
    let pm = 180 + ph
    let f_khz = ugf / 1e3
    echo "pm_deg = $&pm"
    echo "ugf_khz = $&f_khz"
    destroy $voltage_plot
  end
end
.endc
.end
