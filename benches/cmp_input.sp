prism_comparator input capacitance at INP, the load that the comparator puts on TOP
* CLK low (latch reset) and both inputs at 0.9 V, as TOP sees the comparator between decisions. The
* capacitance is read from INP's current at 1 MHz, well below the preamp's output pole.
.include $ROOT/spice/prism_comparator.spice
.include $ROOT/spice/prism_bias.spice
.param vddh=5.0

VDDC vddc 0 {vdd}
VDDL vddl 0 {vdd}

VR14 vr14s 0 1.4
RR14 vr14s vr14 100
XBIAS vr14 ibias ibt ibm ibb vddl 0 prism_bias
RBT ibt vddl 1k
RBM ibm vddl 1k
RBB ibb vddl 1k

VINN inn 0 0.9
VINP inp 0 DC 0.9 AC 1
VCK clk 0 0

XDUT inp inn clk out ibias vddc 0 prism_comparator
CWOUT out 0 5f

.options sparse
.control
ac lin 1 1meg 1meg
let cin_ff = -imag(i(vinp)) / (2 * pi * 1e6) * 1e15
echo "cin_ff = $&cin_ff"
.endc
.end
