.subckt prism_refdrv VREF14
+ TRIM_VREFM0 TRIM_VREFM1 TRIM_VREFM2 TRIM_VREFM3 TRIM_VREFM4
+ TRIM_RCAL0 TRIM_RCAL1 TRIM_RCAL2 TRIM_RCAL3 TRIM_RCAL4
+ PADT PADM PADB VREFT VREFB VREFMC IBIAS_BUFT IBIAS_BUFM IBIAS_BUFB VDD VSS

* LADDER: 0.40 UA ON VREF14, 1.0 MV TAPS AT 1.3 V AND 0.5 V, 4.0 MV TAPS AT 0.9 V
XLAD VREF14
+ tapt0 tapt1 tapt2 tapt3 tapt4 tapt5 tapt6 tapt7 tapt8 tapt9 tapt10 tapt11 tapt12 tapt13 tapt14 tapt15 tapt16 tapt17 tapt18 tapt19 tapt20 tapt21 tapt22 tapt23 tapt24 tapt25 tapt26 tapt27 tapt28 tapt29 tapt30 tapt31
+ tapm0 tapm1 tapm2 tapm3 tapm4 tapm5 tapm6 tapm7 tapm8 tapm9 tapm10 tapm11 tapm12 tapm13 tapm14 tapm15 tapm16 tapm17 tapm18 tapm19 tapm20 tapm21 tapm22 tapm23 tapm24 tapm25 tapm26 tapm27 tapm28 tapm29 tapm30 tapm31
+ tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 tapb17 tapb18 tapb19 tapb20 tapb21 tapb22 tapb23 tapb24 tapb25 tapb26 tapb27 tapb28 tapb29 tapb30 tapb31
+ VSS prism_ladder

* TAP MUXES. VREFT: TAPT(RCAL), 1.284 V + RCAL MV. VREFM: TAPM(VREFM), 0.836 V + 4 MV * VREFM.
* VREFB: ITS TAPS ENTER IN REVERSE ORDER, SO RCAL PICKS TAPB(31 - RCAL), WHICH IS SELECTING WITH THE
* COMPLEMENT OF RCAL WITHOUT INVERTERS: VREFB = 0.516 V - RCAL MV
XMUXT
+ tapt0 tapt1 tapt2 tapt3 tapt4 tapt5 tapt6 tapt7 tapt8 tapt9 tapt10 tapt11 tapt12 tapt13 tapt14 tapt15 tapt16 tapt17 tapt18 tapt19 tapt20 tapt21 tapt22 tapt23 tapt24 tapt25 tapt26 tapt27 tapt28 tapt29 tapt30 tapt31
+ TRIM_RCAL0 TRIM_RCAL1 TRIM_RCAL2 TRIM_RCAL3 TRIM_RCAL4 inpt VDD VSS prism_mux32
XMUXM
+ tapm0 tapm1 tapm2 tapm3 tapm4 tapm5 tapm6 tapm7 tapm8 tapm9 tapm10 tapm11 tapm12 tapm13 tapm14 tapm15 tapm16 tapm17 tapm18 tapm19 tapm20 tapm21 tapm22 tapm23 tapm24 tapm25 tapm26 tapm27 tapm28 tapm29 tapm30 tapm31
+ TRIM_VREFM0 TRIM_VREFM1 TRIM_VREFM2 TRIM_VREFM3 TRIM_VREFM4 inpm VDD VSS prism_mux32
XMUXB
+ tapb31 tapb30 tapb29 tapb28 tapb27 tapb26 tapb25 tapb24 tapb23 tapb22 tapb21 tapb20 tapb19 tapb18 tapb17 tapb16 tapb15 tapb14 tapb13 tapb12 tapb11 tapb10 tapb9 tapb8 tapb7 tapb6 tapb5 tapb4 tapb3 tapb2 tapb1 tapb0
+ TRIM_RCAL0 TRIM_RCAL1 TRIM_RCAL2 TRIM_RCAL3 TRIM_RCAL4 inpb VDD VSS prism_mux32

* BUFFERS: NFET INPUT FOR 1.3 V AND 0.9 V, PFET INPUT FOR 0.5 V, EACH A FOLLOWER (INN ON OUT)
XBUFT inpt outt outt IBIAS_BUFT VDD VSS prism_refbuf_n
XBUFM inpm outm outm IBIAS_BUFM VDD VSS prism_refbuf_n
XBUFB inpb outb outb IBIAS_BUFB VDD VSS prism_refbuf_p

* SERIES RESISTORS, DAMPED RAILS AND THE COMPARATOR'S LINE
XNET outt outm outb PADT PADM PADB VREFT VREFB VREFMC VSS prism_refdrv_net
.ends prism_refdrv
