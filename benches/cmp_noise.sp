prism_comparator input-referred noise: an estimate from .noise
* Method (ngspice has no periodic noise analysis and its devices are silent in transient):
* 1. With CLK low (latch reset, its input gates loading the preamp) and both inputs at 0.9 V, .noise gives
*    the preamp's differential output noise v(aop,aon). The StrongARM samples that output within its
*    integration window of some 100 ps, far wider in bandwidth than the preamp's output pole, so the whole
*    output noise from 1 kHz to 10 GHz is sampled (below 1 kHz it moves as offset; the model's SNDR bins
*    start near 0.5 kHz). It is referred to the input by the preamp's gain A0, from .ac at 1 kHz.
* 2. The StrongARM's own input noise, v^2 = 4 k T gamma / (gm/Id * C * Vint) (input pair's current noise
*    integrated on the drain nodes until the pfets engage), is divided by A0. Its values are design
*    estimates, not simulated: gm/Id 5 /V, C 20 fF at each of the pair's drains (10 fF MIM plus about
*    10 fF of junctions and gates), Vint 0.4 V, gamma 1, and T = 358 K (85 C) at every corner.
* cmp_noise_uv = sqrt(preamp term^2 + latch term^2), in uV rms.
* The bench's source resistors are noiseless: TOP's kT/C and the reference noise are budgeted elsewhere.
.include $ROOT/spice/prism_comparator.spice
.include $ROOT/spice/prism_bias.spice
.include $ROOT/spice/prism_refdrv_net.spice
.param vddh=5.0

VDDC vddc 0 {vdd}
VDDL vddl 0 {vdd}

VR14 vr14s 0 1.4
RR14 vr14s vr14 100 noisy=0
XBIAS vr14 ibias ibt ibm ibb vddl 0 prism_bias
RBT ibt vddl 1k noisy=0
RBM ibm vddl 1k noisy=0
RBB ibb vddl 1k noisy=0

* INN: VREFMC, 2 pF at the end of the comparator's own line from PADM, as in the circuit, with the buffer
* as a source of 1 Ohm. The control script makes the line's resistors noiseless.
VINN vrefm 0 0.9
VOUTT outt 0 1.3
VOUTB outb 0 0.5
RBUFM vrefm outm 1 noisy=0
XNET outt outm outb padt padm padb vreft vrefb inn 0 prism_refdrv_net
LPM padm em1 1n
RPM em1 em2 50m noisy=0
CPM em2 0 100n

* INP: TOP, 13 pF through 1 kOhm, the noise input
VINP vinps 0 DC 0.9 AC 1
RINP vinps inp 1k noisy=0
CINP inp 0 13p

* CLK held low by the enable in the kit gate: the StrongARM is in reset
VCK ck24 0 0
VEN en 0 0
XAND ck24 en 0 0 vddl vddl clk sky130_fd_sc_hd__and2_2

XDUT inp inn clk out ibias vddc 0 prism_comparator
CWOUT out 0 5f
XFF vddl out 0 0 vddl vddl qff sky130_fd_sc_hd__dfxtp_1

.options sparse
.control
alter @r.xnet.rlm[noisy]=0
alter @r.xnet.xrsm.rsky130_fd_pr__res_generic_po[noisy]=0
ac dec 10 1k 10k
let a0v = abs(v(xdut.aop) - v(xdut.aon))
let a0 = a0v[0]
noise v(xdut.aop, xdut.aon) vinp dec 50 1k 10g
setplot noise1
let s2 = onoise_spectrum * onoise_spectrum
let p2 = integ(s2)
let np = length(p2) - 1
let vout = sqrt(p2[np])
let vpre = vout / ac1.a0
let kb = 1.380649e-23
let vlat = sqrt(4 * kb * 358 * 1 / (5 * 20e-15 * 0.4)) / ac1.a0
let vtot = sqrt(vpre * vpre + vlat * vlat) * 1e6
let vpre_uv = vpre * 1e6
let vlat_uv = vlat * 1e6
let a0p = ac1.a0
echo "preamp_gain = $&a0p"
echo "preamp_noise_uv = $&vpre_uv"
echo "latch_noise_uv = $&vlat_uv"
echo "cmp_noise_uv = $&vtot"
.endc
.end
