.subckt prism_line LINE TOP
+ PIX0 PIX1 PIX2 PIX3 PIX4 PIX5 PIX6 PIX7 PIX8 PIX9 PIX10 PIX11 PIX12 PIX13 PIX14
+ SAMP_I0 SAMP_I1 SAMP_I2 SAMP_I3 SAMP_I4 SAMP_I5 SAMP_I6 SAMP_I7 SAMP_I8 SAMP_I9 SAMP_I10 SAMP_I11 SAMP_I12 SAMP_I13 SAMP_I14
+ CH_I0 CH_I1 CH_I2 CH_I3 CH_I4 CH_I5 CH_I6 CH_I7 CH_I8 CH_I9 CH_I10 CH_I11 CH_I12 CH_I13 CH_I14 VDD VDDH VSS
* SHARED LINE, ESTIMATED UNTIL DRAWN
* LINE is channel 15's tap at the far end (the worst one); the taps of channels 14 .. 0 follow every
* 60 um of channel pitch, then 200 um to the DAC's top plate. Metal 3, 1.0 um wide: 0.047 Ohm/sq,
* 0.15 fF/um (0.094 fF/um to the substrate by the kit's Magic rules, the rest to neighbours and crossings).
* One RC section per 60 um: 2.8 Ohm, 9 fF.
R1 LINE t1 2.8 $ 60 um of met3
C1 t1 VSS 9f $ 60 um of met3
R2 t1 t2 2.8 $ 60 um of met3
C2 t2 VSS 9f $ 60 um of met3
R3 t2 t3 2.8 $ 60 um of met3
C3 t3 VSS 9f $ 60 um of met3
R4 t3 t4 2.8 $ 60 um of met3
C4 t4 VSS 9f $ 60 um of met3
R5 t4 t5 2.8 $ 60 um of met3
C5 t5 VSS 9f $ 60 um of met3
R6 t5 t6 2.8 $ 60 um of met3
C6 t6 VSS 9f $ 60 um of met3
R7 t6 t7 2.8 $ 60 um of met3
C7 t7 VSS 9f $ 60 um of met3
R8 t7 t8 2.8 $ 60 um of met3
C8 t8 VSS 9f $ 60 um of met3
R9 t8 t9 2.8 $ 60 um of met3
C9 t9 VSS 9f $ 60 um of met3
R10 t9 t10 2.8 $ 60 um of met3
C10 t10 VSS 9f $ 60 um of met3
R11 t10 t11 2.8 $ 60 um of met3
C11 t11 VSS 9f $ 60 um of met3
R12 t11 t12 2.8 $ 60 um of met3
C12 t12 VSS 9f $ 60 um of met3
R13 t12 t13 2.8 $ 60 um of met3
C13 t13 VSS 9f $ 60 um of met3
R14 t13 t14 2.8 $ 60 um of met3
C14 t14 VSS 9f $ 60 um of met3
R15 t14 t15 2.8 $ 60 um of met3
C15 t15 VSS 9f $ 60 um of met3
R16 t15 TOP 9.4 $ 200 um of met3 to the DAC
C16 TOP VSS 30f $ 200 um of met3 to the DAC
* CHANNELS 14 .. 0 ON THEIR TAPS (channel 15 is placed on LINE by the level above)
XCH14 PIX14 t1 SAMP_I14 CH_I14 VDD VDDH VSS prism_channel
XCH13 PIX13 t2 SAMP_I13 CH_I13 VDD VDDH VSS prism_channel
XCH12 PIX12 t3 SAMP_I12 CH_I12 VDD VDDH VSS prism_channel
XCH11 PIX11 t4 SAMP_I11 CH_I11 VDD VDDH VSS prism_channel
XCH10 PIX10 t5 SAMP_I10 CH_I10 VDD VDDH VSS prism_channel
XCH9 PIX9 t6 SAMP_I9 CH_I9 VDD VDDH VSS prism_channel
XCH8 PIX8 t7 SAMP_I8 CH_I8 VDD VDDH VSS prism_channel
XCH7 PIX7 t8 SAMP_I7 CH_I7 VDD VDDH VSS prism_channel
XCH6 PIX6 t9 SAMP_I6 CH_I6 VDD VDDH VSS prism_channel
XCH5 PIX5 t10 SAMP_I5 CH_I5 VDD VDDH VSS prism_channel
XCH4 PIX4 t11 SAMP_I4 CH_I4 VDD VDDH VSS prism_channel
XCH3 PIX3 t12 SAMP_I3 CH_I3 VDD VDDH VSS prism_channel
XCH2 PIX2 t13 SAMP_I2 CH_I2 VDD VDDH VSS prism_channel
XCH1 PIX1 t14 SAMP_I1 CH_I1 VDD VDDH VSS prism_channel
XCH0 PIX0 t15 SAMP_I0 CH_I0 VDD VDDH VSS prism_channel
.ends prism_line
