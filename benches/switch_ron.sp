On-resistance of the DAC switches and the top-plate reset, and the time constants of bits 256 to 16 on the extracted DAC
.include $ROOT/spice/prism_cdac_sw.spice
.include $ROOT/spice/prism_cdac.spice
.param vddh=5.0 vrail=0.9

VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
VT vreft 0 1.3
VM vrefm 0 {vrail}
VB vrefb 0 0.5

* STATES: BIT 256 HALF A AT VREFT, HALF B AT VREFB, BIT 1 AT VREFM, RESET ON
VLO lo 0 0
VHI hi 0 {vdd}
XSW b8a b8b b7a b7b b6a b6b b5a b5b b4a b4b b3a b3b b2a b2b b1a b1b b0 top
+ lo lo lo lo lo lo lo lo lo  lo lo lo lo lo lo lo lo lo hi vreft vrefm vrefb vdd vddh 0 prism_cdac_sw

* TEST CURRENTS INTO EACH SWITCHED NODE: 10 UA, 1 UA ON THE SMALL BIT
IA 0 b8a 10u
IB 0 b8b 10u
I0 0 b0 10u
I4A 0 b4a 1u
I4B 0 b4b 1u
IR 0 top 10u

* TIME CONSTANTS: A SECOND SWITCH BLOCK ON THE EXTRACTED DAC
* TOP is held at VREFM, so each plate sees its whole capacitance: to TOP, to the substrate, and to the
* other plates, which their switches hold (about 14 % of bit 256's). As in a conversion, one half moves at a time, every
* 40 ns: DN8 takes half A of bit 256 to VREFB and back, then UP8 takes half B to VREFT and back, then
* the same for bits 128, 64, 32 and 16.
VDN8 dn8 0 PWL(0 0 10n 0 10.1n {vdd} 50n {vdd} 50.1n 0)
VUP8 up8 0 PWL(0 0 90n 0 90.1n {vdd} 130n {vdd} 130.1n 0)
VDN7 dn7 0 PWL(0 0 170n 0 170.1n {vdd} 210n {vdd} 210.1n 0)
VUP7 up7 0 PWL(0 0 250n 0 250.1n {vdd} 290n {vdd} 290.1n 0)
VDN6 dn6 0 PWL(0 0 330n 0 330.1n {vdd} 370n {vdd} 370.1n 0)
VUP6 up6 0 PWL(0 0 410n 0 410.1n {vdd} 450n {vdd} 450.1n 0)
VDN5 dn5 0 PWL(0 0 490n 0 490.1n {vdd} 530n {vdd} 530.1n 0)
VUP5 up5 0 PWL(0 0 570n 0 570.1n {vdd} 610n {vdd} 610.1n 0)
VDN4 dn4 0 PWL(0 0 650n 0 650.1n {vdd} 690n {vdd} 690.1n 0)
VUP4 up4 0 PWL(0 0 730n 0 730.1n {vdd} 770n {vdd} 770.1n 0)
XSWS s8a s8b s7a s7b s6a s6b s5a s5b s4a s4b s3a s3b s2a s2b s1a s1b s0 vrefm
+ lo lo lo lo up4 up5 up6 up7 up8  lo lo lo lo dn4 dn5 dn6 dn7 dn8 lo vreft vrefm vrefb vdd vddh 0 prism_cdac_sw
XDAC vrefm s8a s8b s7a s7b s6a s6b s5a s5b s4a s4b s3a s3b s2a s2b s1a s1b s0 0 0 prism_cdac

* the tail from 8 mV down to 0.8 mV must be resolved to better than 0.1 mV
.options reltol=1e-4

.control
save v(b8a) v(b8b) v(b0) v(b4a) v(b4b) v(top) v(vreft) v(vrefm) v(vrefb) v(s8a) v(s8b) v(s7a) v(s7b) v(s6a) v(s6b) v(s5a) v(s5b) v(s4a) v(s4b)

* RAILS FOLLOW THE VREFM TRIM'S REACH, 0.83 TO 0.97 V
dc vm 0.83 0.97 0.01
let ron_t = (v(b8a) - v(vreft)) / 10u
let ron_b = (v(b8b) - v(vrefb)) / 10u
let ron_m = (v(b0) - v(vrefm)) / 10u
let ron_4t = (v(b4a) - v(vreft)) / 1u
let ron_4b = (v(b4b) - v(vrefb)) / 1u
let ron_r = (v(top) - v(vrefm)) / 10u
meas dc ron_msb_t_ohm max ron_t
meas dc ron_msb_b_ohm max ron_b
meas dc ron_bit1_m_ohm max ron_m
meas dc ron_bit16_t_ohm max ron_4t
meas dc ron_bit16_b_ohm max ron_4b
meas dc ron_rst_ohm max ron_r

* TAU FROM THE TAIL: THE TIME FROM 8 MV TO 0.8 MV SHORT OF THE SETTLED LEVEL IS TAU LN(10)
* The settled level is taken at the end of each 40 ns window, because the other switch's leakage holds
* the plate a fraction of a millivolt off its rail at ff_85.
tran 50p 820n 0 100p
let ln10 = ln(10)
foreach bit 8 7 6 5 4
  let start = 10e-9 + 160e-9 * (8 - $bit)
  let t1 = start
  let t2 = start + 40e-9
  let t3 = start + 80e-9
  let t4 = start + 120e-9
  let t5 = start + 160e-9
  let e2 = t2 - 1e-9
  let e3 = t3 - 1e-9
  let e4 = t4 - 1e-9
  let e5 = t5 - 1e-9
  meas tran a_low find v(s{$bit}a) at=$&e2
  meas tran a_high find v(s{$bit}a) at=$&e3
  meas tran b_high find v(s{$bit}b) at=$&e4
  meas tran b_low find v(s{$bit}b) at=$&e5
  let a_fall_1v = a_low + 8e-3
  let a_fall_2v = a_low + 0.8e-3
  let a_rise_1v = a_high - 8e-3
  let a_rise_2v = a_high - 0.8e-3
  let b_rise_1v = b_high - 8e-3
  let b_rise_2v = b_high - 0.8e-3
  let b_fall_1v = b_low + 8e-3
  let b_fall_2v = b_low + 0.8e-3

  * A failed meas keeps the last bit's value, so every crossing and time constant is deleted first: a
  * crossing that is not found then leaves no vector, the let below it fails and no figure is printed.
  unlet a_fall_1 a_fall_2 a_rise_1 a_rise_2 b_rise_1 b_rise_2 b_fall_1 b_fall_2
  unlet tau_a_b tau_a_t tau_b_t tau_b_b tau_t tau_b
  meas tran a_fall_1 when v(s{$bit}a)=$&a_fall_1v fall=1 from=$&t1 to=$&t2
  meas tran a_fall_2 when v(s{$bit}a)=$&a_fall_2v fall=1 from=$&t1 to=$&t2
  meas tran a_rise_1 when v(s{$bit}a)=$&a_rise_1v rise=1 from=$&t2 to=$&t3
  meas tran a_rise_2 when v(s{$bit}a)=$&a_rise_2v rise=1 from=$&t2 to=$&t3
  meas tran b_rise_1 when v(s{$bit}b)=$&b_rise_1v rise=1 from=$&t3 to=$&t4
  meas tran b_rise_2 when v(s{$bit}b)=$&b_rise_2v rise=1 from=$&t3 to=$&t4
  meas tran b_fall_1 when v(s{$bit}b)=$&b_fall_1v fall=1 from=$&t4 to=$&t5
  meas tran b_fall_2 when v(s{$bit}b)=$&b_fall_2v fall=1 from=$&t4 to=$&t5
  let tau_a_b = (a_fall_2 - a_fall_1) / ln10 * 1e9
  let tau_a_t = (a_rise_2 - a_rise_1) / ln10 * 1e9
  let tau_b_t = (b_rise_2 - b_rise_1) / ln10 * 1e9
  let tau_b_b = (b_fall_2 - b_fall_1) / ln10 * 1e9
  let tau_t = (tau_a_t + tau_b_t + abs(tau_a_t - tau_b_t)) / 2
  let tau_b = (tau_a_b + tau_b_b + abs(tau_a_b - tau_b_b)) / 2
  let weight = 2 ^ $bit
  echo "bit $&weight"
  echo "tau_t_ns = $&tau_t"
  echo "tau_b_ns = $&tau_b"
end
.endc
.end
