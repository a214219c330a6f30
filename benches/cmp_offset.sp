prism_comparator input offset: INP ramps across INN while the comparator decides at 24 MHz
* Up ramp, then down ramp, 0.2 mV per decision over INN -10 mV .. +10 mV (100 decisions each way).
* offset_mv is INP - INN at the middle of the two switching points: the input at which OUT changes,
* taken at the clock edge that first decided the other way less half a step; hyst_mv is their gap.
* Mismatch comes from signoff's samples; without them this prints the systematic offset.
.include $ROOT/spice/prism_comparator.spice
.include $ROOT/spice/prism_bias.spice
.include $ROOT/spice/prism_refdrv_net.spice

VDDC vddc 0 {vdd}
VDDL vddl 0 {vdd}

VR14 vr14s 0 1.4
RR14 vr14s vr14 100
XBIAS vr14 ibias ibt ibm ibb vddl 0 prism_bias
RBT ibt vddl 1k
RBM ibm vddl 1k
RBB ibb vddl 1k

* INN: VREFMC, 2 pF at the end of the comparator's own line from PADM, as in the circuit. The buffer
* is a source of 1 Ohm, its closed-loop output resistance. Above the pad's 80 kHz corner PADM is held by
* the bond wire and 100 nF, not by the buffer.
VINN vrefm 0 0.9
VOUTT outt 0 1.3
VOUTB outb 0 0.5
RBUFM vrefm outm 1
XNET outt outm outb padt padm padb vreft vrefb inn 0 prism_refdrv_net
LPM padm em1 1n
RPM em1 em2 50m
CPM em2 0 100n

* INP: TOP, 13 pF through 1 kOhm
* decisions at t_k = 10 ns + k * 41.667 ns; ramp -5 mV at t_2 to +5 mV at t_52, back to -5 mV at t_102
* (offset sigma is about 1.05 mV; a sample beyond the ramp finds no switching point and fails the run)
VINP vinps 0 PWL(0 0.895 93.333n 0.895 2176.667n 0.905 4260n 0.895)
RINP vinps inp 1k
CINP inp 0 13p

VCK ck24 0 PULSE(0 {vdd} 10n 0.2n 0.2n 20.633n 41.6667n)
VEN en 0 {vdd}
XAND ck24 en 0 0 vddl vddl clk sky130_fd_sc_hd__and2_2

XDUT inp inn clk out ibias vddc 0 prism_comparator

CWOUT out 0 5f
XCKI clk 0 0 vddl vddl ckff sky130_fd_sc_hd__inv_1
XFF ckff out 0 0 vddl vddl qff sky130_fd_sc_hd__dfxtp_1

* the latch regenerates in a few 10 ps: a tight truncation-error bound keeps the decision numerically
* exact near zero input (the default trtol=7 let single coarse steps flip decisions within +-5 mV at the latch)
.options trtol=1

.control
save v(vddc) v(clk) v(out) v(inp) v(inn)
tran 0.5n 4273.333n
meas tran vdd_now find v(vddc) at=5n
let vh = vdd_now / 2
* up ramp: first rise of OUT after the start-up decisions (OUT is low from t_0 on)
meas tran tup when v(out)=$&vh rise=1 from=60n
let tkup = 10e-9 + floor((tup - 10e-9) / 41.6667e-9) * 41.6667e-9 + 0.1e-9
meas tran vpu find v(inp) at=$&tkup
meas tran vnu find v(inn) at=$&tkup
let vup = vpu - vnu
* down ramp: first fall of OUT after the top of the ramp
meas tran tdn when v(out)=$&vh fall=1 from=2186.667n
let tkdn = 10e-9 + floor((tdn - 10e-9) / 41.6667e-9) * 41.6667e-9 + 0.1e-9
meas tran vpd find v(inp) at=$&tkdn
meas tran vnd find v(inn) at=$&tkdn
let vdn = vpd - vnd
* each switching point lies half a 0.2 mV step before the edge that first decided the other way
let vsw_up = vup - 0.1e-3
let vsw_dn = vdn + 0.1e-3
let offs = (vsw_up + vsw_dn) / 2 * 1e3
let hyst = (vsw_up - vsw_dn) * 1e3
echo "offset_mv = $&offs"
echo "hyst_mv = $&hyst"
.endc
.end
