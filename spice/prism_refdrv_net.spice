.subckt prism_refdrv_net OUTT OUTM OUTB PADT PADM PADB VREFT VREFB VREFMC VSS

* WIRE LOADS: BUFFER OUTPUT TO RS, ABOUT 300 UM OF METAL 3 EACH
CWT OUTT VSS 0.1p $ estimated route
CWM OUTM VSS 0.1p $ estimated route
CWB OUTB VSS 0.1p $ estimated route

* RS: BUFFER OUTPUT TO PAD. RS WITH 100 NF IS A ZERO AT 80 KHZ THAT GIVES BACK THE PAD CAPACITOR'S PHASE;
* THE LOOPS CROSS AT 0.3 TO 0.6 MHZ. RS IS ALSO MOST OF THE RAIL'S DC RESISTANCE (THE BUFFERS ADD ABOUT
* 1 OHM): 20 OHM TIMES THE DAC'S CODE-DEPENDENT CURRENT (A FEW UA) IS ITS DROOP. HALF THE RS PUTS THE
* ZERO AT 160 KHZ AND HALVES THE CROSSOVER: IT WOULD NEED MORE BUFFER CURRENT
XRST OUTT PADT sky130_fd_pr__res_generic_po w=12 l=5 $ 20 Ohm: 0.42 square of 48 Ohm/sq poly
XRSM OUTM PADM sky130_fd_pr__res_generic_po w=12 l=5 $ 20 Ohm, as Rs of VREFT
XRSB OUTB PADB sky130_fd_pr__res_generic_po w=12 l=5 $ 20 Ohm, as Rs of VREFT

* DAC RAILS (DR-3): C_ON ON CHIP, JOINED TO THE PAD BY R_D = 2 SQRT(1 NH / 226 PF) = 4.2 OHM,
* WHICH DAMPS THE BOND WIRE'S TANK (335 MHZ) TO Q = 0.5; THE RAIL THEN PEAKS AT NO MORE THAN R_D
XRDT PADT VREFT sky130_fd_pr__res_generic_po w=20 l=1.8 $ 4.3 Ohm: 0.09 square, wide for the DAC's current pulses
XRDB PADB VREFB sky130_fd_pr__res_generic_po w=20 l=1.8 $ 4.3 Ohm, as R_d of VREFT
XCT0 VREFT VSS sky130_fd_pr__cap_mim_m3_1 w=168 l=168 $ 56.6 pF; four make 226 pF, 201 pF at the low cap corner (1.78 fF/um2)
XCT1 VREFT VSS sky130_fd_pr__cap_mim_m3_1 w=168 l=168 $ 56.6 pF
XCT2 VREFT VSS sky130_fd_pr__cap_mim_m3_1 w=168 l=168 $ 56.6 pF
XCT3 VREFT VSS sky130_fd_pr__cap_mim_m3_1 w=168 l=168 $ 56.6 pF
XCB0 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=168 l=168 $ 56.6 pF; four make 226 pF, 201 pF at the low cap corner
XCB1 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=168 l=168 $ 56.6 pF
XCB2 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=168 l=168 $ 56.6 pF
XCB3 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=168 l=168 $ 56.6 pF

* COMPARATOR'S VREFM: A LINE OF ITS OWN FROM PADM, NO DAC CURRENT ON IT
RLM PADM VREFMC 30 $ estimated wire, about 600 um of metal 3 at 1 um
CLM VREFMC VSS 0.1p $ estimated wire capacitance
XCM VREFMC VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF at the comparator end: takes the kickback that the preamp lets through
.ends prism_refdrv_net
