.subckt prism_channel PIX LINE SAMP_I CH_I VDD VDDH VSS
* LEVEL SHIFTERS TO VDDH (held off while VDD is absent)
* SAMP_I and CH_I come from prism_seq, which keeps them apart.
XLSS SAMP_I ens ensb VDD VDDH VSS prism_ls5 $ S_SAMP gates
XLSC CH_I enc encb VDD VDDH VSS prism_ls5 $ S_CH gates
* SAMPLING SWITCH, SAMPLING CAPACITOR, SHARE SWITCH (encb, S_CH's complement, drives nothing)
XSS PIX cs ens ensb VDDH VSS prism_tg5 wn=2.5 wp=6 nfn=2 nfp=2 $ Ron <= 2 kOhm at ss_85 over 0..4.0 V: no wider, for a small injection bow
XCS cs VSS prism_cs $ 98 Cu drawn from the DAC's own unit cell: with its edge fringe, the node's junctions and XDL, 99.8 of the DAC's extracted units at tt
XDL VSS cs sky130_fd_pr__diode_pw2nd_05v5 area=7.2 perim=10.7 $ C(V) linearisation: about 10 fF of n+ junction, whose falling C(V) offsets the convex bow of S_SAMP's pfet charge (it starts at |Vtp|)
XMCH LINE enc cs VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ S_CH: share tau <= 1.5 ns into Cs in series with 13 pF at ss_85. nfet only: over 0.4..1.4 V a pfet adds no conductance, and with PIX above VDDH (VDDH ramping) a pfet here passed PIX to TOP
* WIRE LOAD
CWCS cs VSS 3f $ about 30 um of met3 from the unit-cell array to the two switches
.ends prism_channel

