.subckt prism_analog PIX VOFF CLK SAMP CH RST_TOP CMP_EN
+ UP0 UP1 UP2 UP3 UP4 UP5 UP6 UP7 UP8 DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 CMP
+ VREF14 TRIM_VREFM0 TRIM_VREFM1 TRIM_VREFM2 TRIM_VREFM3 TRIM_VREFM4
+ TRIM_RCAL0 TRIM_RCAL1 TRIM_RCAL2 TRIM_RCAL3 TRIM_RCAL4 PADT PADM PADB VDD VDDH VSS

* FRONT END AND SHARED LINE
XCH PIX LINE SAMP CH VDD VDDH VSS prism_channel
XLN LINE TOP VOFF VDDH VSS prism_line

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
