.subckt prism_analog PIX0 PIX1 PIX2 PIX3 PIX4 PIX5 PIX6 PIX7 PIX8 PIX9 PIX10 PIX11 PIX12 PIX13 PIX14 PIX15
+ CLK SAMP CH RST_TOP CMP_EN
+ UP0 UP1 UP2 UP3 UP4 UP5 UP6 UP7 UP8 DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 A0 A1 A2 A3 ALL CMP
+ VREF14 TRIM_VREFM0 TRIM_VREFM1 TRIM_VREFM2 TRIM_VREFM3 TRIM_VREFM4
+ TRIM_RCAL0 TRIM_RCAL1 TRIM_RCAL2 TRIM_RCAL3 TRIM_RCAL4 PADT PADM PADB VDD VDDH VSS

* COLUMN: SEQUENCER, CHANNEL 15 AT THE LINE'S FAR END, CHANNELS 14 .. 0 ON THE LINE'S TAPS
XSEQ SAMP CH A0 A1 A2 A3 ALL
+ samp_i0 samp_i1 samp_i2 samp_i3 samp_i4 samp_i5 samp_i6 samp_i7 samp_i8 samp_i9 samp_i10 samp_i11 samp_i12 samp_i13 samp_i14 samp_i15
+ ch_i0 ch_i1 ch_i2 ch_i3 ch_i4 ch_i5 ch_i6 ch_i7 ch_i8 ch_i9 ch_i10 ch_i11 ch_i12 ch_i13 ch_i14 ch_i15 VDD VSS prism_seq
XCH15 PIX15 LINE samp_i15 ch_i15 VDD VDDH VSS prism_channel
XLN LINE TOP
+ PIX0 PIX1 PIX2 PIX3 PIX4 PIX5 PIX6 PIX7 PIX8 PIX9 PIX10 PIX11 PIX12 PIX13 PIX14
+ samp_i0 samp_i1 samp_i2 samp_i3 samp_i4 samp_i5 samp_i6 samp_i7 samp_i8 samp_i9 samp_i10 samp_i11 samp_i12 samp_i13 samp_i14
+ ch_i0 ch_i1 ch_i2 ch_i3 ch_i4 ch_i5 ch_i6 ch_i7 ch_i8 ch_i9 ch_i10 ch_i11 ch_i12 ch_i13 ch_i14 VDD VDDH VSS prism_line

* CAPACITOR DAC
XDAC TOP b8a b8b b7a b7b b6a b6b b5a b5b b4a b4b b3a b3b b2a b2b b1a b1b b0 VSS VSS prism_cdac
XSW b8a b8b b7a b7b b6a b6b b5a b5b b4a b4b b3a b3b b2a b2b b1a b1b b0 TOP
+ UP0 UP1 UP2 UP3 UP4 UP5 UP6 UP7 UP8 DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8
+ RST_TOP VREFT PADM VREFB VDD VDDH VSS prism_cdac_sw

* COMPARATOR
* Its clock is gated by the logic's enable in a kit gate; the enable only moves while CLK is low
XCKG CLK CMP_EN VSS VSS VDD VDD clkc sky130_fd_sc_hd__and2_2 $ drives the comparator's clock input
XCMP TOP VREFMC clkc cmpo IBIAS_CMP VDD VSS prism_comparator
XCMPB cmpo VSS VSS VDD VDD CMP sky130_fd_sc_hd__buf_2 $ isolates the latch from the logic's wire

* REFERENCES AND BIAS
XREF VREF14 TRIM_VREFM0 TRIM_VREFM1 TRIM_VREFM2 TRIM_VREFM3 TRIM_VREFM4
+ TRIM_RCAL0 TRIM_RCAL1 TRIM_RCAL2 TRIM_RCAL3 TRIM_RCAL4 PADT PADM PADB VREFT VREFB VREFMC
+ IBIAS_BUFT IBIAS_BUFM IBIAS_BUFB VDD VSS prism_refdrv
XBIAS VREF14 IBIAS_CMP IBIAS_BUFT IBIAS_BUFM IBIAS_BUFB VDD VSS prism_bias

* WIRE LOADS
CWTOP TOP VSS 40f $ TOP from the line's end to the array and the comparator, estimate
CWCK clkc VSS 15f $ comparator clock route, estimate
CWCMP CMP VSS 20f $ decision to the logic, estimate
.ends prism_analog
