model block run: each reference pad's DC resistance and recovery time under a step of DAC current
.include $ROOT/spice/prism_refdrv.spice
.include $ROOT/spice/prism_refdrv_net.spice
.include $ROOT/benches/board.inc

* TRIMS AT CODE 16
VLO lo 0 0
VHI hi 0 {vdd}
XBIAS vref14 ibc ibt ibm ibb vdd 0 prism_bias
RBC ibc vdd 1k
XREF vref14 lo lo lo lo hi lo lo lo lo hi padt padm padb vreft vrefb vrefmc ibt ibm ibb vdd 0 prism_refdrv

* LOADS: 20 UA, ABOUT THE DAC'S AVERAGE, STEPPED AT 1 US
* The DAC takes charge out of VREFT and PADM and returns it into VREFB.
IT vreft 0 pwl(0 0 1u 0 1.01u 20u)
IM padm 0 pwl(0 0 1u 0 1.01u 20u)
IB 0 vrefb pwl(0 0 1u 0 1.01u 20u)

.options klu
.control
save v(padt) v(padm) v(padb)
tran 20n 21u 0 50n
foreach rail t m b
  meas tran before_{$rail} find v(pad{$rail}) at=0.99u
  meas tran after_{$rail} find v(pad{$rail}) at=21u
  let swing = after_{$rail} - before_{$rail}
  let level = before_{$rail} + swing * (1 - exp(-1))
  meas tran settled_{$rail} when v(pad{$rail})=$&level cross=1
  let r = abs(swing) / 20u
  let tau = (settled_{$rail} - 1u) * 1e9
  echo "rail_r_ohm = $&r"
  echo "rail_tau_ns = $&tau"
end
.endc
.end
