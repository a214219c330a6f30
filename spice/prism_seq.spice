.subckt prism_seq SAMP CH A0 A1 A2 A3 ALL
+ SAMP_I0 SAMP_I1 SAMP_I2 SAMP_I3 SAMP_I4 SAMP_I5 SAMP_I6 SAMP_I7 SAMP_I8 SAMP_I9 SAMP_I10 SAMP_I11 SAMP_I12 SAMP_I13 SAMP_I14 SAMP_I15
+ CH_I0 CH_I1 CH_I2 CH_I3 CH_I4 CH_I5 CH_I6 CH_I7 CH_I8 CH_I9 CH_I10 CH_I11 CH_I12 CH_I13 CH_I14 CH_I15 VDD VSS

* NON-OVERLAP: EACH REQUEST PASSES ONLY AFTER THE OTHER'S, DELAYED, HAS GONE LOW
* Turn-off is two gate delays; turn-on waits for 11 delay cells and the level shifter's slower rise
* (its xa node rises through a weak pfet). Simulated t_nov at channel 15, at the far end: 4.5 ns at ff_85,
* 6.1 ns at tt, 9.0 ns at sf_m20; acquisition keeps about 53 ns and the share about 32 ns before edge 2.
XDS1 SAMP VSS VSS VDD VDD sd1 sky130_fd_sc_hd__dlygate4sd3_1 $ delay chain on the sampling request: 11 x 0.36 ns at ff_85 is about 4 ns
XDS2 sd1 VSS VSS VDD VDD sd2 sky130_fd_sc_hd__dlygate4sd3_1 $ stage 2 of 11
XDS3 sd2 VSS VSS VDD VDD sd3 sky130_fd_sc_hd__dlygate4sd3_1 $ stage 3 of 11
XDS4 sd3 VSS VSS VDD VDD sd4 sky130_fd_sc_hd__dlygate4sd3_1 $ stage 4 of 11
XDS5 sd4 VSS VSS VDD VDD sd5 sky130_fd_sc_hd__dlygate4sd3_1 $ stage 5 of 11
XDS6 sd5 VSS VSS VDD VDD sd6 sky130_fd_sc_hd__dlygate4sd3_1 $ stage 6 of 11
XDS7 sd6 VSS VSS VDD VDD sd7 sky130_fd_sc_hd__dlygate4sd3_1 $ stage 7 of 11
XDS8 sd7 VSS VSS VDD VDD sd8 sky130_fd_sc_hd__dlygate4sd3_1 $ stage 8 of 11
XDS9 sd8 VSS VSS VDD VDD sd9 sky130_fd_sc_hd__dlygate4sd3_1 $ stage 9 of 11
XDS10 sd9 VSS VSS VDD VDD sd10 sky130_fd_sc_hd__dlygate4sd3_1 $ stage 10 of 11
XDS11 sd10 VSS VSS VDD VDD sd11 sky130_fd_sc_hd__dlygate4sd3_1 $ stage 11 of 11
XDC1 CH VSS VSS VDD VDD cd1 sky130_fd_sc_hd__dlygate4sd3_1 $ delay chain on the share request: 11 x 0.36 ns at ff_85 is about 4 ns
XDC2 cd1 VSS VSS VDD VDD cd2 sky130_fd_sc_hd__dlygate4sd3_1 $ stage 2 of 11
XDC3 cd2 VSS VSS VDD VDD cd3 sky130_fd_sc_hd__dlygate4sd3_1 $ stage 3 of 11
XDC4 cd3 VSS VSS VDD VDD cd4 sky130_fd_sc_hd__dlygate4sd3_1 $ stage 4 of 11
XDC5 cd4 VSS VSS VDD VDD cd5 sky130_fd_sc_hd__dlygate4sd3_1 $ stage 5 of 11; also opens the address latch
XDC6 cd5 VSS VSS VDD VDD cd6 sky130_fd_sc_hd__dlygate4sd3_1 $ stage 6 of 11
XDC7 cd6 VSS VSS VDD VDD cd7 sky130_fd_sc_hd__dlygate4sd3_1 $ stage 7 of 11
XDC8 cd7 VSS VSS VDD VDD cd8 sky130_fd_sc_hd__dlygate4sd3_1 $ stage 8 of 11
XDC9 cd8 VSS VSS VDD VDD cd9 sky130_fd_sc_hd__dlygate4sd3_1 $ stage 9 of 11
XDC10 cd9 VSS VSS VDD VDD cd10 sky130_fd_sc_hd__dlygate4sd3_1 $ stage 10 of 11
XDC11 cd10 VSS VSS VDD VDD cd11 sky130_fd_sc_hd__dlygate4sd3_1 $ stage 11 of 11
XAS cd11 SAMP VSS VSS VDD VDD samp_nov sky130_fd_sc_hd__and2b_2 $ samp_nov = SAMP and not delayed CH; 16 gate inputs
XAC sd11 CH VSS VSS VDD VDD ch_nov sky130_fd_sc_hd__and2b_2 $ ch_nov = CH and not delayed SAMP; 16 gate inputs

* ADDRESS LATCH
* The logic moves A and ALL at 11.5, the edge at which CH falls, so the select is held in a latch that opens
* only when CH, delayed by five cells, is low. ch_nov is low by then, and the new select settles before
* samp_nov rises six cells later, so neither the old nor the new channel sees a glitch. The latch closes five
* cells after edge 1, and the logic keeps A and ALL steady from 11.5 to 11.5.
XLA0 A0 cd5 VSS VSS VDD VDD held0 held0b sky130_fd_sc_hd__dlxbn_1 $ each output drives eight decoder inputs
XLA1 A1 cd5 VSS VSS VDD VDD held1 held1b sky130_fd_sc_hd__dlxbn_1 $ each output drives eight decoder inputs
XLA2 A2 cd5 VSS VSS VDD VDD held2 held2b sky130_fd_sc_hd__dlxbn_1 $ each output drives eight decoder inputs
XLA3 A3 cd5 VSS VSS VDD VDD held3 held3b sky130_fd_sc_hd__dlxbn_1 $ each output drives eight decoder inputs
XLAL ALL cd5 VSS VSS VDD VDD held_all sky130_fd_sc_hd__dlxtn_1 $ drives 16 gate inputs

* DECODER
XSEL0 held0b held1b held2b held3b VSS VSS VDD VDD sel0 sky130_fd_sc_hd__and4_1
XSEL1 held0 held1b held2b held3b VSS VSS VDD VDD sel1 sky130_fd_sc_hd__and4_1
XSEL2 held0b held1 held2b held3b VSS VSS VDD VDD sel2 sky130_fd_sc_hd__and4_1
XSEL3 held0 held1 held2b held3b VSS VSS VDD VDD sel3 sky130_fd_sc_hd__and4_1
XSEL4 held0b held1b held2 held3b VSS VSS VDD VDD sel4 sky130_fd_sc_hd__and4_1
XSEL5 held0 held1b held2 held3b VSS VSS VDD VDD sel5 sky130_fd_sc_hd__and4_1
XSEL6 held0b held1 held2 held3b VSS VSS VDD VDD sel6 sky130_fd_sc_hd__and4_1
XSEL7 held0 held1 held2 held3b VSS VSS VDD VDD sel7 sky130_fd_sc_hd__and4_1
XSEL8 held0b held1b held2b held3 VSS VSS VDD VDD sel8 sky130_fd_sc_hd__and4_1
XSEL9 held0 held1b held2b held3 VSS VSS VDD VDD sel9 sky130_fd_sc_hd__and4_1
XSEL10 held0b held1 held2b held3 VSS VSS VDD VDD sel10 sky130_fd_sc_hd__and4_1
XSEL11 held0 held1 held2b held3 VSS VSS VDD VDD sel11 sky130_fd_sc_hd__and4_1
XSEL12 held0b held1b held2 held3 VSS VSS VDD VDD sel12 sky130_fd_sc_hd__and4_1
XSEL13 held0 held1b held2 held3 VSS VSS VDD VDD sel13 sky130_fd_sc_hd__and4_1
XSEL14 held0b held1 held2 held3 VSS VSS VDD VDD sel14 sky130_fd_sc_hd__and4_1
XSEL15 held0 held1 held2 held3 VSS VSS VDD VDD sel15 sky130_fd_sc_hd__and4_1

* CHANNEL GATES: SAMP_Ik = samp_nov and (SELk or ALL), CH_Ik = ch_nov and SELk
* Both are drive 2 on wires of one length, so that a channel's two requests keep their spacing.
XGS0 sel0 held_all samp_nov VSS VSS VDD VDD samp_g0 sky130_fd_sc_hd__o21a_2 $ drives up to 1.1 mm of wire and one level shifter
XGC0 sel0 ch_nov VSS VSS VDD VDD ch_g0 sky130_fd_sc_hd__and2_2 $ drives up to 1.1 mm of wire and one level shifter
XGS1 sel1 held_all samp_nov VSS VSS VDD VDD samp_g1 sky130_fd_sc_hd__o21a_2 $ drives up to 1.1 mm of wire and one level shifter
XGC1 sel1 ch_nov VSS VSS VDD VDD ch_g1 sky130_fd_sc_hd__and2_2 $ drives up to 1.1 mm of wire and one level shifter
XGS2 sel2 held_all samp_nov VSS VSS VDD VDD samp_g2 sky130_fd_sc_hd__o21a_2 $ drives up to 1.1 mm of wire and one level shifter
XGC2 sel2 ch_nov VSS VSS VDD VDD ch_g2 sky130_fd_sc_hd__and2_2 $ drives up to 1.1 mm of wire and one level shifter
XGS3 sel3 held_all samp_nov VSS VSS VDD VDD samp_g3 sky130_fd_sc_hd__o21a_2 $ drives up to 1.1 mm of wire and one level shifter
XGC3 sel3 ch_nov VSS VSS VDD VDD ch_g3 sky130_fd_sc_hd__and2_2 $ drives up to 1.1 mm of wire and one level shifter
XGS4 sel4 held_all samp_nov VSS VSS VDD VDD samp_g4 sky130_fd_sc_hd__o21a_2 $ drives up to 1.1 mm of wire and one level shifter
XGC4 sel4 ch_nov VSS VSS VDD VDD ch_g4 sky130_fd_sc_hd__and2_2 $ drives up to 1.1 mm of wire and one level shifter
XGS5 sel5 held_all samp_nov VSS VSS VDD VDD samp_g5 sky130_fd_sc_hd__o21a_2 $ drives up to 1.1 mm of wire and one level shifter
XGC5 sel5 ch_nov VSS VSS VDD VDD ch_g5 sky130_fd_sc_hd__and2_2 $ drives up to 1.1 mm of wire and one level shifter
XGS6 sel6 held_all samp_nov VSS VSS VDD VDD samp_g6 sky130_fd_sc_hd__o21a_2 $ drives up to 1.1 mm of wire and one level shifter
XGC6 sel6 ch_nov VSS VSS VDD VDD ch_g6 sky130_fd_sc_hd__and2_2 $ drives up to 1.1 mm of wire and one level shifter
XGS7 sel7 held_all samp_nov VSS VSS VDD VDD samp_g7 sky130_fd_sc_hd__o21a_2 $ drives up to 1.1 mm of wire and one level shifter
XGC7 sel7 ch_nov VSS VSS VDD VDD ch_g7 sky130_fd_sc_hd__and2_2 $ drives up to 1.1 mm of wire and one level shifter
XGS8 sel8 held_all samp_nov VSS VSS VDD VDD samp_g8 sky130_fd_sc_hd__o21a_2 $ drives up to 1.1 mm of wire and one level shifter
XGC8 sel8 ch_nov VSS VSS VDD VDD ch_g8 sky130_fd_sc_hd__and2_2 $ drives up to 1.1 mm of wire and one level shifter
XGS9 sel9 held_all samp_nov VSS VSS VDD VDD samp_g9 sky130_fd_sc_hd__o21a_2 $ drives up to 1.1 mm of wire and one level shifter
XGC9 sel9 ch_nov VSS VSS VDD VDD ch_g9 sky130_fd_sc_hd__and2_2 $ drives up to 1.1 mm of wire and one level shifter
XGS10 sel10 held_all samp_nov VSS VSS VDD VDD samp_g10 sky130_fd_sc_hd__o21a_2 $ drives up to 1.1 mm of wire and one level shifter
XGC10 sel10 ch_nov VSS VSS VDD VDD ch_g10 sky130_fd_sc_hd__and2_2 $ drives up to 1.1 mm of wire and one level shifter
XGS11 sel11 held_all samp_nov VSS VSS VDD VDD samp_g11 sky130_fd_sc_hd__o21a_2 $ drives up to 1.1 mm of wire and one level shifter
XGC11 sel11 ch_nov VSS VSS VDD VDD ch_g11 sky130_fd_sc_hd__and2_2 $ drives up to 1.1 mm of wire and one level shifter
XGS12 sel12 held_all samp_nov VSS VSS VDD VDD samp_g12 sky130_fd_sc_hd__o21a_2 $ drives up to 1.1 mm of wire and one level shifter
XGC12 sel12 ch_nov VSS VSS VDD VDD ch_g12 sky130_fd_sc_hd__and2_2 $ drives up to 1.1 mm of wire and one level shifter
XGS13 sel13 held_all samp_nov VSS VSS VDD VDD samp_g13 sky130_fd_sc_hd__o21a_2 $ drives up to 1.1 mm of wire and one level shifter
XGC13 sel13 ch_nov VSS VSS VDD VDD ch_g13 sky130_fd_sc_hd__and2_2 $ drives up to 1.1 mm of wire and one level shifter
XGS14 sel14 held_all samp_nov VSS VSS VDD VDD samp_g14 sky130_fd_sc_hd__o21a_2 $ drives up to 1.1 mm of wire and one level shifter
XGC14 sel14 ch_nov VSS VSS VDD VDD ch_g14 sky130_fd_sc_hd__and2_2 $ drives up to 1.1 mm of wire and one level shifter
XGS15 sel15 held_all samp_nov VSS VSS VDD VDD samp_g15 sky130_fd_sc_hd__o21a_2 $ drives up to 1.1 mm of wire and one level shifter
XGC15 sel15 ch_nov VSS VSS VDD VDD ch_g15 sky130_fd_sc_hd__and2_2 $ drives up to 1.1 mm of wire and one level shifter

* WIRES TO THE CHANNELS, ESTIMATED UNTIL DRAWN
* The sequencer sits beside the DAC, and channel k is 200 + 60 k um away along the line. Metal 2, 0.28 um
* wide, beside 31 other such wires:
* 0.45 Ohm/um and 0.15 fF/um, one pi section a wire.
RWS0 samp_g0 SAMP_I0 90 $ 200 um
CWS0A samp_g0 VSS 15.0f
CWS0B SAMP_I0 VSS 15.0f
RWC0 ch_g0 CH_I0 90 $ 200 um
CWC0A ch_g0 VSS 15.0f
CWC0B CH_I0 VSS 15.0f
RWS1 samp_g1 SAMP_I1 117 $ 260 um
CWS1A samp_g1 VSS 19.5f
CWS1B SAMP_I1 VSS 19.5f
RWC1 ch_g1 CH_I1 117 $ 260 um
CWC1A ch_g1 VSS 19.5f
CWC1B CH_I1 VSS 19.5f
RWS2 samp_g2 SAMP_I2 144 $ 320 um
CWS2A samp_g2 VSS 24.0f
CWS2B SAMP_I2 VSS 24.0f
RWC2 ch_g2 CH_I2 144 $ 320 um
CWC2A ch_g2 VSS 24.0f
CWC2B CH_I2 VSS 24.0f
RWS3 samp_g3 SAMP_I3 171 $ 380 um
CWS3A samp_g3 VSS 28.5f
CWS3B SAMP_I3 VSS 28.5f
RWC3 ch_g3 CH_I3 171 $ 380 um
CWC3A ch_g3 VSS 28.5f
CWC3B CH_I3 VSS 28.5f
RWS4 samp_g4 SAMP_I4 198 $ 440 um
CWS4A samp_g4 VSS 33.0f
CWS4B SAMP_I4 VSS 33.0f
RWC4 ch_g4 CH_I4 198 $ 440 um
CWC4A ch_g4 VSS 33.0f
CWC4B CH_I4 VSS 33.0f
RWS5 samp_g5 SAMP_I5 225 $ 500 um
CWS5A samp_g5 VSS 37.5f
CWS5B SAMP_I5 VSS 37.5f
RWC5 ch_g5 CH_I5 225 $ 500 um
CWC5A ch_g5 VSS 37.5f
CWC5B CH_I5 VSS 37.5f
RWS6 samp_g6 SAMP_I6 252 $ 560 um
CWS6A samp_g6 VSS 42.0f
CWS6B SAMP_I6 VSS 42.0f
RWC6 ch_g6 CH_I6 252 $ 560 um
CWC6A ch_g6 VSS 42.0f
CWC6B CH_I6 VSS 42.0f
RWS7 samp_g7 SAMP_I7 279 $ 620 um
CWS7A samp_g7 VSS 46.5f
CWS7B SAMP_I7 VSS 46.5f
RWC7 ch_g7 CH_I7 279 $ 620 um
CWC7A ch_g7 VSS 46.5f
CWC7B CH_I7 VSS 46.5f
RWS8 samp_g8 SAMP_I8 306 $ 680 um
CWS8A samp_g8 VSS 51.0f
CWS8B SAMP_I8 VSS 51.0f
RWC8 ch_g8 CH_I8 306 $ 680 um
CWC8A ch_g8 VSS 51.0f
CWC8B CH_I8 VSS 51.0f
RWS9 samp_g9 SAMP_I9 333 $ 740 um
CWS9A samp_g9 VSS 55.5f
CWS9B SAMP_I9 VSS 55.5f
RWC9 ch_g9 CH_I9 333 $ 740 um
CWC9A ch_g9 VSS 55.5f
CWC9B CH_I9 VSS 55.5f
RWS10 samp_g10 SAMP_I10 360 $ 800 um
CWS10A samp_g10 VSS 60.0f
CWS10B SAMP_I10 VSS 60.0f
RWC10 ch_g10 CH_I10 360 $ 800 um
CWC10A ch_g10 VSS 60.0f
CWC10B CH_I10 VSS 60.0f
RWS11 samp_g11 SAMP_I11 387 $ 860 um
CWS11A samp_g11 VSS 64.5f
CWS11B SAMP_I11 VSS 64.5f
RWC11 ch_g11 CH_I11 387 $ 860 um
CWC11A ch_g11 VSS 64.5f
CWC11B CH_I11 VSS 64.5f
RWS12 samp_g12 SAMP_I12 414 $ 920 um
CWS12A samp_g12 VSS 69.0f
CWS12B SAMP_I12 VSS 69.0f
RWC12 ch_g12 CH_I12 414 $ 920 um
CWC12A ch_g12 VSS 69.0f
CWC12B CH_I12 VSS 69.0f
RWS13 samp_g13 SAMP_I13 441 $ 980 um
CWS13A samp_g13 VSS 73.5f
CWS13B SAMP_I13 VSS 73.5f
RWC13 ch_g13 CH_I13 441 $ 980 um
CWC13A ch_g13 VSS 73.5f
CWC13B CH_I13 VSS 73.5f
RWS14 samp_g14 SAMP_I14 468 $ 1040 um
CWS14A samp_g14 VSS 78.0f
CWS14B SAMP_I14 VSS 78.0f
RWC14 ch_g14 CH_I14 468 $ 1040 um
CWC14A ch_g14 VSS 78.0f
CWC14B CH_I14 VSS 78.0f
RWS15 samp_g15 SAMP_I15 495 $ 1100 um
CWS15A samp_g15 VSS 82.5f
CWS15B SAMP_I15 VSS 82.5f
RWC15 ch_g15 CH_I15 495 $ 1100 um
CWC15A ch_g15 VSS 82.5f
CWC15B CH_I15 VSS 82.5f
.ends prism_seq
