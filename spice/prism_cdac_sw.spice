.subckt prism_cdac_sw B8A B8B B7A B7B B6A B6B B5A B5B B4A B4B B3A B3B B2A B2B B1A B1B B0 TOP UP0 UP1 UP2 UP3 UP4 UP5 UP6 UP7 UP8 DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 RST_TOP VREFT VREFM VREFB VDD VDDH VSS

* SPLIT BITS: HALF A AT VREFT UNLESS DN, HALF B AT VREFB UNLESS UP
* Sized for tau <= 2.5 ns at ss_85 on the extracted DAC, whose plates carry their routing and their coupling to
* the other plates; that share grows as the bits get smaller, so bits 128 to 32 are wider than their weight.
* Narrower nfets, with VREFB on their source, barely turn on at ss_m20 (narrow-width threshold plus body effect).
XDA8 DN8 VSS VSS VDD VDD ga8 sky130_fd_sc_hd__buf_4 $ gate of half A follows DN
XDB8 UP8 VSS VSS VDD VDD gb8 sky130_fd_sc_hd__inv_4 $ gate of half B is UP inverted
XPA8 B8A ga8 VREFT VREFT sky130_fd_pr__pfet_01v8_lvt w=12.0 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 128 Cu to VREFT, lvt for 1.3 V of gate drive
XNA8 B8A ga8 VREFB VSS sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ 128 Cu to VREFB
XPB8 B8B gb8 VREFT VREFT sky130_fd_pr__pfet_01v8_lvt w=12.0 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 128 Cu to VREFT
XNB8 B8B gb8 VREFB VSS sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ 128 Cu to VREFB

XDA7 DN7 VSS VSS VDD VDD ga7 sky130_fd_sc_hd__buf_4 $ gate of half A follows DN
XDB7 UP7 VSS VSS VDD VDD gb7 sky130_fd_sc_hd__inv_4 $ gate of half B is UP inverted
XPA7 B7A ga7 VREFT VREFT sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 64 Cu to VREFT, lvt for 1.3 V of gate drive
XNA7 B7A ga7 VREFB VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 64 Cu to VREFB
XPB7 B7B gb7 VREFT VREFT sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 64 Cu to VREFT
XNB7 B7B gb7 VREFB VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 64 Cu to VREFB

XDA6 DN6 VSS VSS VDD VDD ga6 sky130_fd_sc_hd__buf_2 $ gate of half A follows DN
XDB6 UP6 VSS VSS VDD VDD gb6 sky130_fd_sc_hd__inv_2 $ gate of half B is UP inverted
XPA6 B6A ga6 VREFT VREFT sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 32 Cu to VREFT, lvt for 1.3 V of gate drive
XNA6 B6A ga6 VREFB VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 32 Cu to VREFB
XPB6 B6B gb6 VREFT VREFT sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 32 Cu to VREFT
XNB6 B6B gb6 VREFB VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 32 Cu to VREFB

XDA5 DN5 VSS VSS VDD VDD ga5 sky130_fd_sc_hd__buf_2 $ gate of half A follows DN
XDB5 UP5 VSS VSS VDD VDD gb5 sky130_fd_sc_hd__inv_2 $ gate of half B is UP inverted
XPA5 B5A ga5 VREFT VREFT sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 16 Cu to VREFT, lvt for 1.3 V of gate drive
XNA5 B5A ga5 VREFB VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 Cu to VREFB
XPB5 B5B gb5 VREFT VREFT sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 16 Cu to VREFT
XNB5 B5B gb5 VREFB VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 Cu to VREFB

XDA4 DN4 VSS VSS VDD VDD ga4 sky130_fd_sc_hd__buf_1 $ gate of half A follows DN
XDB4 UP4 VSS VSS VDD VDD gb4 sky130_fd_sc_hd__inv_1 $ gate of half B is UP inverted
XPA4 B4A ga4 VREFT VREFT sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 Cu to VREFT, lvt for 1.3 V of gate drive
XNA4 B4A ga4 VREFB VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 Cu to VREFB
XPB4 B4B gb4 VREFT VREFT sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 Cu to VREFT
XNB4 B4B gb4 VREFB VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 Cu to VREFB

XDA3 DN3 VSS VSS VDD VDD ga3 sky130_fd_sc_hd__buf_1 $ gate of half A follows DN
XDB3 UP3 VSS VSS VDD VDD gb3 sky130_fd_sc_hd__inv_1 $ gate of half B is UP inverted
XPA3 B3A ga3 VREFT VREFT sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 Cu to VREFT, lvt for 1.3 V of gate drive
XNA3 B3A ga3 VREFB VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 Cu to VREFB
XPB3 B3B gb3 VREFT VREFT sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 Cu to VREFT
XNB3 B3B gb3 VREFB VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 Cu to VREFB

XDA2 DN2 VSS VSS VDD VDD ga2 sky130_fd_sc_hd__buf_1 $ gate of half A follows DN
XDB2 UP2 VSS VSS VDD VDD gb2 sky130_fd_sc_hd__inv_1 $ gate of half B is UP inverted
XPA2 B2A ga2 VREFT VREFT sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 Cu to VREFT, lvt for 1.3 V of gate drive
XNA2 B2A ga2 VREFB VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 Cu to VREFB
XPB2 B2B gb2 VREFT VREFT sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 Cu to VREFT
XNB2 B2B gb2 VREFB VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 Cu to VREFB

XDA1 DN1 VSS VSS VDD VDD ga1 sky130_fd_sc_hd__buf_1 $ gate of half A follows DN
XDB1 UP1 VSS VSS VDD VDD gb1 sky130_fd_sc_hd__inv_1 $ gate of half B is UP inverted
XPA1 B1A ga1 VREFT VREFT sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 Cu to VREFT, lvt for 1.3 V of gate drive
XNA1 B1A ga1 VREFB VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 Cu to VREFB
XPB1 B1B gb1 VREFT VREFT sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 Cu to VREFT
XNB1 B1B gb1 VREFB VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 Cu to VREFB

* BIT 1: VREFT ON UP, VREFB ON DN, VREFM OTHERWISE
XU0 UP0 VSS VSS VDD VDD gu0 sky130_fd_sc_hd__inv_1 $ pfet gate, low on UP
XD0 DN0 VSS VSS VDD VDD gd0 sky130_fd_sc_hd__buf_1 $ nfet gate, high on DN
XM0 UP0 DN0 VSS VSS VDD VDD gm0 sky130_fd_sc_hd__nor2_1 $ middle state when neither
XMB0 gm0 VSS VSS VDD VDD gmb0 sky130_fd_sc_hd__inv_1 $ complement for the middle switch's pfet
XP0 B0 gu0 VREFT VREFT sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit; 1 um, because narrower devices lose their drive to the narrow-width threshold
XN0 B0 gd0 VREFB VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit; 1 um, as XP0
XMN0 B0 gm0 VREFM VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt: 0.9 V leaves little gate drive at ss_m20; 1 um, as XP0
XMP0 B0 gmb0 VREFM VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pairs with the nfet around 0.9 V

* TOP RESET TO VREFM
* 5 V nfet on a VDDH gate: 3.6 V of drive at 0.9 V where a 1.8 V switch has none at ss_m20
XLSR RST_TOP grst grstb VDD VDDH VSS prism_ls5 $ VDDH gate drive for the reset switch; holds it off while VDD is absent
XSR TOP grst VREFM VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 0.14 kOhm at ss_85: TOP settles to VREFM within one cycle after the preset step; its fixed injection is trimmed out

* WIRE LOADS
* The drawn array carries each bottom plate's route inside it; only the short drop to the switch is left here
CWA8 B8A VSS 5f $ pin at the array's edge to the switch, estimate
CWB8 B8B VSS 5f $ pin at the array's edge to the switch, estimate
CWA7 B7A VSS 5f $ pin at the array's edge to the switch, estimate
CWB7 B7B VSS 5f $ pin at the array's edge to the switch, estimate
CWA6 B6A VSS 5f $ pin at the array's edge to the switch, estimate
CWB6 B6B VSS 5f $ pin at the array's edge to the switch, estimate
CWA5 B5A VSS 5f $ pin at the array's edge to the switch, estimate
CWB5 B5B VSS 5f $ pin at the array's edge to the switch, estimate
CWA4 B4A VSS 5f $ pin at the array's edge to the switch, estimate
CWB4 B4B VSS 5f $ pin at the array's edge to the switch, estimate
CWA3 B3A VSS 5f $ pin at the array's edge to the switch, estimate
CWB3 B3B VSS 5f $ pin at the array's edge to the switch, estimate
CWA2 B2A VSS 5f $ pin at the array's edge to the switch, estimate
CWB2 B2B VSS 5f $ pin at the array's edge to the switch, estimate
CWA1 B1A VSS 5f $ pin at the array's edge to the switch, estimate
CWB1 B1B VSS 5f $ pin at the array's edge to the switch, estimate
CW0 B0 VSS 5f $ pin at the array's edge to the switch, estimate
.ends prism_cdac_sw
