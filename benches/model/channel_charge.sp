model block run: the channel's charge into TOP over the share, at 9 levels of Vpix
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

* PIXEL: source, 500 Ohm, 10 pF of column line; the 15 other channels hold, their pixels at 2.0 V
VPIX pixs 0 2.0
RPIX pixs pix 500
CPIX pix 0 10p
VPIXO pixo 0 2.0

* SAMP AND CH FROM KIT BUFFERS, AS FROM THE SAR'S FLIP-FLOPS (24 MHz, 41.67 ns a cycle)
* edge 11.5 of the frame before at 20 ns: CH off, SAMP on; edge 1 at 82.5 ns: SAMP off, CH on;
* edge 2 (first decision) at 124.17 ns; the next edge 11.5 at 520 ns
* CH starts low for 1 ns, so that the sequencer's address latch is transparent at the operating point.
VSAMPS samps 0 PWL(0 0 20n 0 20.1n {vdd} 82.5n {vdd} 82.6n 0)
VCHS chs 0 PWL(0 0 1n 0 1.1n {vdd} 20n {vdd} 20.1n 0 82.5n 0 82.6n {vdd} 520n {vdd} 520.1n 0)
XBS samps 0 0 vddl vddl samp sky130_fd_sc_hd__buf_2
XBC chs 0 0 vddl vddl ch sky130_fd_sc_hd__buf_2
CWS samp 0 10f $ 100 um of logic wire from the SAR
CWC ch 0 10f $ 100 um of logic wire from the SAR

* DEVICE UNDER TEST: CHANNEL 15 AT THE LINE'S FAR END, THE 15 OTHERS ON THE LINE'S TAPS, THE SEQUENCER
XSEQ samp ch vddl vddl vddl vddl 0
+ samp_i0 samp_i1 samp_i2 samp_i3 samp_i4 samp_i5 samp_i6 samp_i7 samp_i8 samp_i9 samp_i10 samp_i11 samp_i12 samp_i13 samp_i14 samp_i15
+ ch_i0 ch_i1 ch_i2 ch_i3 ch_i4 ch_i5 ch_i6 ch_i7 ch_i8 ch_i9 ch_i10 ch_i11 ch_i12 ch_i13 ch_i14 ch_i15 vdd 0 prism_seq
XCH pix line samp_i15 ch_i15 vdd vddh 0 prism_channel
XLN line top pixo pixo pixo pixo pixo pixo pixo pixo pixo pixo pixo pixo pixo pixo pixo
+ samp_i0 samp_i1 samp_i2 samp_i3 samp_i4 samp_i5 samp_i6 samp_i7 samp_i8 samp_i9 samp_i10 samp_i11 samp_i12 samp_i13 samp_i14
+ ch_i0 ch_i1 ch_i2 ch_i3 ch_i4 ch_i5 ch_i6 ch_i7 ch_i8 ch_i9 ch_i10 ch_i11 ch_i12 ch_i13 ch_i14 vdd vddh 0 prism_line

* TOP: ON 1 NF, SO THAT IT MOVES A FEW MV AND ITS CHARGE IS C TIMES THAT MOVE
* Integrating a source's current needed 20 ps steps to get within 0.1 fC; the capacitor's charge is exact
* whatever the step, and a 1 ns ceiling gives the charges of a 0.1 ns one within 0.1 fC in a third of the time.
CBIG top 0 1n
CDAC top 0 12p $ DAC top plate (512 Cu) with S_RST's junction and the comparator's input
.ic v(top)=0.9

* TOP'S PARASITIC FROM THE LINE AND ITS CHANNELS' SWITCHES: TOP HELD AND STEPPED 0.8 .. 1.0 V, CBIG SET ASIDE,
* BEFORE CH FIRST RISES; THE SHARE RUNS LEAVE TOP FLOATING
VTOP vtop 0 PWL(0 0.9 0.1n 0.9 0.2n 0.8 0.35n 0.8 0.55n 1.0 0.8n 1.0 0.9n 0.9)
RTOP vtop top 1m

.control
save v(top) i(vtop)
alter cbig = 1e-18
tran 10p 0.9n
meas tran qcl integ i(vtop) from=0.3n to=0.75n
set lines = "$&qcl"
setplot const
destroy all
let cline = -$lines / 0.2 - 12p
alter cbig = 1n
alter rtop = 1e12
* 0.5 V apart: the model's straight lines between them stay within 0.03 LSB of a table at 0.25 V
* (tt, ss_m20, sf_m20)
let k = 0
while k < 9
  let vp = 0.5 * k
  alter vpix dc = $&vp
  tran 10p 124.2n 0 1n
  meas tran v0 find v(top) at=75n
  meas tran v1 find v(top) at=124.17n
  let q = (v1 - v0) * (1n + 12p + cline) * 1e15
  echo "pix_v = $&vp"
  echo "share_charge_fc = $&q"
  echo "top_end_v = $&v1"
  destroy all
  let k = k + 1
end
.endc
.end
