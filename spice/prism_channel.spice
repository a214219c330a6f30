.subckt prism_channel PIX LINE SAMP CH VDD VDDH VSS
* NON-OVERLAP, VDD DOMAIN: EACH SWITCH TURNS ON ONLY AFTER THE OTHER'S REQUEST, DELAYED, HAS GONE LOW
* Turn-off is one gate delay; turn-on waits for 11 delay cells and the level shifter's slower rise
* (its xa node rises through a weak pfet). Simulated t_nov: 3.9 ns at ff_85, 5.3 ns at tt, 7.5 ns at
* sf_m20; acquisition keeps about 55 ns and the share about 34 ns before edge 2.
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
XDC5 cd4 VSS VSS VDD VDD cd5 sky130_fd_sc_hd__dlygate4sd3_1 $ stage 5 of 11
XDC6 cd5 VSS VSS VDD VDD cd6 sky130_fd_sc_hd__dlygate4sd3_1 $ stage 6 of 11
XDC7 cd6 VSS VSS VDD VDD cd7 sky130_fd_sc_hd__dlygate4sd3_1 $ stage 7 of 11
XDC8 cd7 VSS VSS VDD VDD cd8 sky130_fd_sc_hd__dlygate4sd3_1 $ stage 8 of 11
XDC9 cd8 VSS VSS VDD VDD cd9 sky130_fd_sc_hd__dlygate4sd3_1 $ stage 9 of 11
XDC10 cd9 VSS VSS VDD VDD cd10 sky130_fd_sc_hd__dlygate4sd3_1 $ stage 10 of 11
XDC11 cd10 VSS VSS VDD VDD cd11 sky130_fd_sc_hd__dlygate4sd3_1 $ stage 11 of 11
XAS cd11 SAMP VSS VSS VDD VDD samp_i sky130_fd_sc_hd__and2b_1 $ samp_i = SAMP and not delayed CH
XAC sd11 CH VSS VSS VDD VDD ch_i sky130_fd_sc_hd__and2b_1 $ ch_i = CH and not delayed SAMP
* LEVEL SHIFTERS TO VDDH (held off while VDD is absent)
XLSS samp_i ens ensb VDD VDDH VSS prism_ls5 $ S_SAMP gates
XLSC ch_i enc encb VDD VDDH VSS prism_ls5 $ S_CH gates
* SAMPLING SWITCH, SAMPLING CAPACITOR, SHARE SWITCH (encb, S_CH's complement, drives nothing)
XSS PIX cs ens ensb VDDH VSS prism_tg5 wn=2.5 wp=6 nfn=2 nfp=2 $ Ron <= 2 kOhm at ss_85 over 0..4.0 V: no wider, for a small injection bow
XCS cs VSS prism_cs $ 98 Cu drawn from the DAC's own unit cell: with its edge fringe, the node's junctions and XDL, 99.8 of the DAC's extracted units at tt
XDL VSS cs sky130_fd_pr__diode_pw2nd_05v5 area=7.2 perim=10.7 $ C(V) linearisation: about 10 fF of n+ junction, whose falling C(V) offsets the convex bow of S_SAMP's pfet charge (it starts at |Vtp|)
XMCH LINE enc cs VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ S_CH: share tau <= 1.5 ns into Cs in series with 13 pF at ss_85. nfet only: over 0.4..1.4 V a pfet adds no conductance, and with PIX above VDDH (VDDH ramping) a pfet here passed PIX to TOP
* WIRE LOAD
CWCS cs VSS 3f $ about 30 um of met3 from the unit-cell array to the two switches
.ends prism_channel

