.subckt prism_refbuf_n INP INN OUT IBIAS VDD VSS

* OUT SEES RS (20 OHM) INTO THE PAD'S 100 NF, A SHORT ABOVE 80 KHZ: THE OUTPUT STAGE HAS LITTLE VOLTAGE
* GAIN THERE, AND THE CLOSED-LOOP DC OUTPUT RESISTANCE IS 1/(A1*GM6). A FOLDED-CASCODE FIRST STAGE GIVES
* A1 OF SOME THOUSANDS, SO THE BUFFER ADDS ABOUT 1 OHM TO RS. THE LOOP CROSSES WHERE GM1*GM6*RS/CC
* FALLS TO ONE, NEAR 600 KHZ, ABOVE RS WITH 100 NF (80 KHZ) AND FAR BELOW THE FOLDING POLES

* BIAS: PRISM_BIAS SINKS 10 UA AT IBIAS. PB (= IBIAS) SETS THE PFET SOURCES, NB THE NFET SINKS
XMPD IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2 $ diode for the 10 uA sink; W/L 8, lvt: Vsg about 0.7 V, which leaves the sink over 0.9 V of Vds
XMPN nb IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2 $ 1:1, 10 uA into XMND
XMND nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nfet diode, 10 uA
XMPCN vcn IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 5 uA into the vcn diode
XMNCN vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ W/L 1/4 at 5 uA: vcn about Vgs + 0.3 V, for the low-voltage cascode mirror
XMNCB vcp nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of XMND: 5 uA out of the vcp diode
XMPCB vcp vcp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L 1/2 at 5 uA: vcp about VDD - 1.0 V, leaves 0.3 V on the fold sources

* INPUT PAIR: INN ON THE SIDE THAT FEEDS THE MIRROR'S DIODE, INP ON THE OUTPUT SIDE (NON-INVERTING)
* INN IS JOINED TO OUT IN PRISM_REFDRV, NOT HERE, SO THAT A BENCH CAN BREAK THE LOOP BETWEEN THEM
XMT tail nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 with XMND: 10 uA tail
XM1 f1 INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9 $ lvt, weak inversion: tail about 0.45 V at VREFM = 0.9 V; 64 um2 for offset
XM2 f2 INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9 $ matched to XM1

* FOLDING: PFET SOURCES OF 10 UA, PFET CASCODES CARRY THE 5 UA LEFT OVER
XMP1 f1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2 $ 10 uA fold source: Vsd 0.29 to 0.45 V over corners against a Vdsat of 0.17 to 0.27 V
XMP2 f2 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2 $ matched to XMP1
XMC1 d1 vcp f1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ cascode, 5 uA, weak inversion
XMC2 n1 vcp f2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ matched to XMC1

* LOW-VOLTAGE CASCODE MIRROR: THE FIRST STAGE'S OUTPUT IS n1
XMN3 x3 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA, long L for matching and output resistance; W/L 1: Vdsat 0.14 to 0.22 V under the 0.24 to 0.30 V that vcn leaves
XMN4 x4 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMN3
XMN3C d1 vcn x3 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, 5 uA
XMN4C n1 vcn x4 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMN3C

* SECOND STAGE: NFET COMMON SOURCE, PFET SOURCE. AN NFET HOLDS n1 NEAR 0.7 V, LOW IN THE FOLDED
* CASCODE'S RANGE: A PFET HERE WOULD PUT n1 ONE VSG UNDER VDD AND SQUEEZE XMC2 AT FF_85.
* SOURCING IS THE 40 UA OF XM7: THE DAC DRAWS ABOUT 8 UA ON AVERAGE, ITS EDGES COME FROM C_ON AND 100 NF
XM6 OUT n1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2 $ 40 uA near weak inversion, gm about 0.6 mS
XM7 OUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.3 ps=82.9 $ 4x XMPD: 40 uA; Vdsat 0.17 V against 0.32 V of Vsd at VREFT and ss_m20

* COMPENSATION: n1 TO OUT (SHUNT ABOVE 1 KHZ, WHERE OUT IS HELD BY RS AND THE PAD)
XRZ n1 nz VSS sky130_fd_pr__res_high_po w=0.69 l=1.04 $ 1 kOhm: keeps the zero gm6/Cc in the left half plane
XCC nz OUT sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF with the gate of XM6: crossover 0.3 to 0.6 MHz, 4 to 8 times the Rs zero (80 kHz)
.ends prism_refbuf_n
