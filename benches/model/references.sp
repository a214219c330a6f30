model block run: VREFT, VREFM and VREFB at DC, and the ladder's taps
.include $ROOT/spice/prism_refdrv.spice
.include $ROOT/spice/prism_refdrv_net.spice
.include $ROOT/benches/board.inc
.param code=16

* TRIM CODES: BIT K OF CODE ON BOTH TRIMS
.func bit(k) {floor(code / 2**k) - 2 * floor(code / 2**(k + 1))}
VM0 m0 0 {vdd * bit(0)}
VM1 m1 0 {vdd * bit(1)}
VM2 m2 0 {vdd * bit(2)}
VM3 m3 0 {vdd * bit(3)}
VM4 m4 0 {vdd * bit(4)}

XBIAS vref14 ibc ibt ibm ibb vdd 0 prism_bias
RBC ibc vdd 1k
XREF vref14 m0 m1 m2 m3 m4 m0 m1 m2 m3 m4 padt padm padb vreft vrefb vrefmc ibt ibm ibb vdd 0 prism_refdrv

* The muxes carry no DC current, so each code's reference is its tap plus the buffer's offset. The taps come
* from one operating point, and the offsets from codes 0, 16 and 31, to be interpolated between.
.options klu
.control
foreach trim 0 16 31
  alterparam code = $trim
  reset
  op
  let vt = v(vreft)
  let vm = v(vrefmc)
  let vb = v(vrefb)
  echo "trim_code = $trim"
  echo "vreft_v = $&vt"
  echo "vrefm_v = $&vm"
  echo "vrefb_v = $&vb"
end
foreach ladder t m b
  let k = 0
  while k < 32
    let tap = v(xref.tap{$ladder}$&k)
    echo "tap{$ladder}_v = $&tap"
    let k = k + 1
  end
end
.endc
.end
