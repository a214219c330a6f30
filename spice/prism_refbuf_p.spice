.subckt prism_refbuf_p INP INN OUT IBIAS VDD VSS

* OUT SEES RS (20 OHM) INTO THE PAD'S 100 NF, A SHORT ABOVE 80 KHZ: THE OUTPUT STAGE HAS LITTLE VOLTAGE
* GAIN THERE, AND THE CLOSED-LOOP DC OUTPUT RESISTANCE IS 1/(A1*GM6). A FOLDED-CASCODE FIRST STAGE GIVES
* A1 OF SOME THOUSANDS. THE LOOP CROSSES WHERE GM1*GM6*RS/CC FALLS TO ONE, NEAR 300 KHZ

* BIAS: PRISM_BIAS SINKS 10 UA AT IBIAS. PB (= IBIAS) SETS THE PFET SOURCES, NB THE NFET SINKS
XMPD IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2 $ diode for the 10 uA sink; W/L 8, lvt: Vsg about 0.7 V, which leaves the sink over 0.9 V of Vds
XMPN nb IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2 $ 1:1, 10 uA into XMND
XMND nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ nfet diode, 10 uA; W/L 4 so the fold sinks need only 0.12 V of Vdsat
XMPCN vcn IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 5 uA into the vcn diode
XMNCN vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ W/L 1/4 at 5 uA: vcn about Vgs + 0.3 V, leaves 0.3 V on the fold sinks
XMNCB vcp nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of XMND: 5 uA out of the vcp string
XMPCB ycb ycb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9 $ copy of XMP3 at its current: ycb = VDD - Vsg(XMP3) at every corner
XRCB ycb vcp VSS sky130_fd_pr__res_high_po w=0.69 l=107.4 $ 50 kOhm at 5 uA: vcp 0.25 V under ycb, so XMP3 keeps about 0.25 V of Vsd and XMP3C its Vsg less 0.25 V

* INPUT PAIR: INN ON THE SIDE THAT FEEDS THE MIRROR'S DIODE, INP ON THE OUTPUT SIDE (NON-INVERTING)
* INN IS JOINED TO OUT IN PRISM_REFDRV, NOT HERE, SO THAT A BENCH CAN BREAK THE LOOP BETWEEN THEM
XMT tail IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2 $ 1:1 with XMPD: 10 uA tail; Vsd about 0.6 V at INP = 0.5 V and VDD = 1.62 V
XM1 f1 INN tail tail sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9 $ lvt, body on its source (own well), weak inversion; 64 um2 for offset
XM2 f2 INP tail tail sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9 $ matched to XM1

* FOLDING: NFET SINKS OF 10 UA, NFET CASCODES CARRY THE 5 UA LEFT OVER
XMN1 f1 nb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ 10 uA fold sink, 1:1 with XMND; f1 about 0.3 V
XMN2 f2 nb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ matched to XMN1
XMC1 d1 vcn f1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, 5 uA
XMC2 n1 vcn f2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMC1

* LOW-VOLTAGE CASCODE MIRROR: THE FIRST STAGE'S OUTPUT IS n1
XMP3 y3 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9 $ 5 uA, long L for matching and output resistance; W/L 8: Vdsat about 0.13 V
XMP4 y4 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9 $ matched to XMP3
XMP3C d1 vcp y3 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ cascode, 5 uA
XMP4C n1 vcp y4 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ matched to XMP3C

* SECOND STAGE: NFET COMMON SOURCE (SINKS THE DAC'S CHARGE FROM VREFB), PFET SOURCE
XM6 OUT n1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2 $ 40 uA near weak inversion, gm about 0.8 mS
XM7 OUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.3 ps=82.9 $ 4x XMPD: 40 uA

* COMPENSATION: n1 TO OUT (SHUNT ABOVE 1 KHZ, WHERE OUT IS HELD BY RS AND THE PAD)
XRZ n1 nz VSS sky130_fd_pr__res_high_po w=0.69 l=1.04 $ 1 kOhm: keeps the zero gm6/Cc in the left half plane
XCC nz OUT sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF with the gate of XM6: crossover 0.3 to 0.6 MHz, 4 to 8 times the Rs zero (80 kHz)
.ends prism_refbuf_p
