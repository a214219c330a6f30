.subckt prism_comparator INP INN CLK OUT IBIAS VDD VSS

* BIAS: IBIAS SINKS ABOUT 10 UA THROUGH A PFET DIODE; ONE PFET COPY FEEDS THE NFET DIODE OF THE TAIL
XMBP IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7 $ diode at the bias block's sink; lvt keeps Vsg near 0.7 V (0.8 V at ss -20 C) so the sink stays saturated at 1.62 V; WL 32 for 2 mV sigma
XMBM nbias IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9 $ 2:1 copy, 20 uA into the nfet diode: twice the gm on nbias
XMBN nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ two fingers of the tail's, 20 uA
XCB nbias VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 75 fF holds the tail gate against clock and kick coupling

* PREAMPLIFIER: LVT NMOS PAIR, POLY LOADS (I*R TRACKS THE BIAS BLOCK'S POLY), GAIN 10 TO 12 OVER CORNERS
* input noise ~ sqrt(kT / (C * gain)): the current sets the bandwidth that C and the gain leave
* An overloaded input (the MSB step) lifts the tail by about 0.1 V, which kicks nbias through XMT's Cgd.
* The tail current, and with it the charge that the pair holds on INP, follows nbias back as it
* recovers. XMT's small gate and the diode's 20 uA cut that recovery to about 3 ns at ss -20 C (8 ns
* with a 160 um tail on 10 uA), so TOP holds no memory of the step at the next decision.
XMT tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=20 ad=11.6 as=12.8 pd=85.8 ps=94.4 $ 20 fingers, 10 x the diode: 200 uA for noise; half the gate of a 1.25 uA/um tail, Vdsat 0.11 V of the 0.27 V it gets at ss -20 C
XMA1 aon INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.3 ps=103 $ WL = 80 um2 for 0.86 mV pair sigma; 1.25 uA/um, near weak inversion for gm/Id and noise
XMA2 aop INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.3 ps=103 $ matched to XMA1
XRL1 VDD aon VSS sky130_fd_pr__res_high_po w=1.41 l=33 $ about 8 kOhm: 0.8 V drop at 100 uA leaves 0.8 V common mode at 1.62 V; gain gm*R 10 to 12
XRL2 VDD aop VSS sky130_fd_pr__res_high_po w=1.41 l=33 $ matched to XRL1
XCP1 aon aon aop aop sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clamp, own n-well: limits the swing to about +-0.9 V (ss -20 C), so the tail keeps 0.18 V on overload
XCP2 aop aop aon aon sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clamp, other polarity; off (Vsg = 0) near balance
XCL1 aon VSS sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 $ 30 fF added to each output: narrows the noise bandwidth (input noise ~ 1/sqrt(C)); settles well inside a bit cycle
XCL2 aop VSS sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 $ matched to XCL1

* STRONGARM LATCH: CLK LOW RESETS ALL FOUR NODES TO VDD; XN FALLS WHEN INP > INN
XM0 sat CLK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ clocked tail, decisions within 2 ns at ss
XCI1 dp VSS sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ 10 fF doubles the integration charge: halves the latch's own noise power
XCI2 dn VSS sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ matched to XCI1
XM1 dp aop sat VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.7 $ WL 4 um2: 2.4 mV pair sigma, divided by the preamp gain
XM2 dn aon sat VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.7 $ matched to XM1
XM3 xn xp dp VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ cross-coupled nfet; L 0.3 halves its offset share; there is time to spare
XM4 xp xn dn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ matched to XM3
XM5 xn xp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ cross-coupled pfet, restores the losing side to VDD; L 0.3 for matching
XM6 xp xn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ matched to XM5
XMR1 xn CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset; resets well within the 20 ns low phase
XMR2 xp CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset, matched to XMR1
XMR3 dp CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset of the pair's drain: no memory from the last decision
XMR4 dn CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset, matched to XMR3

* SR LATCH: TWO MATCHED INVERTERS KEEP THE LATCH'S STATE-DEPENDENT LOAD OFF XN AND XP; NOR LATCH HOLDS OUT
XIN1 xn VSS VSS VDD VDD sn sky130_fd_sc_hd__inv_1 $ same load and same state on xn and xp at every decision's start
XIN2 xp VSS VSS VDD VDD sp sky130_fd_sc_hd__inv_1 $ matched to XIN1
XSR1 sp qb VSS VSS VDD VDD q sky130_fd_sc_hd__nor2_1 $ q high once sn rises (INP > INN)
XSR2 sn q VSS VSS VDD VDD qb sky130_fd_sc_hd__nor2_1 $ matched to XSR1
XOB q VSS VSS VDD VDD OUT sky130_fd_sc_hd__buf_2 $ drives the logic's flip-flop and the wire to it
.ends prism_comparator
