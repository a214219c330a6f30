.subckt prism_tg5 A B EN ENB VDDH VSS wn=2.5 wp=6 nfn=2 nfp=2
* 5 V TRANSMISSION GATE
* Sizes come from the instance; the defaults are S_SAMP's: Ron <= 2 kOhm over 0..4.0 V at ss_85
* (VDDH 4.5 V), with the pfet no wider than 4.0 V needs, since its channel charge bows the transfer.
* B is the drain: the fingers' shared middle diffusion, half the junction of A.
* Diffusion beyond the gate 0.29 um (contact and its spacing to a 5 V gate), as in the kit's generators.
XMN B EN A VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 nf={nfn} ad={int((nfn+1)/2)*wn/nfn*0.29} as={int((nfn+2)/2)*wn/nfn*0.29} pd={2*int((nfn+1)/2)*(wn/nfn+0.29)} ps={2*int((nfn+2)/2)*(wn/nfn+0.29)} $ minimum 5 V length: least channel charge for its conductance
XMP B ENB A well sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 nf={nfp} ad={int((nfp+1)/2)*wp/nfp*0.29} as={int((nfp+2)/2)*wp/nfp*0.29} pd={2*int((nfp+1)/2)*(wp/nfp+0.29)} ps={2*int((nfp+2)/2)*(wp/nfp+0.29)} $ minimum 5 V length

* WELL AT THE HIGHER OF A AND VDDH
* A well on VDDH takes milliamps from A through the pfet's junction whenever A is above VDDH (a pixel
* driven while VDDH ramps or is absent). The well follows A instead. The pfet can then pass A to B,
* which only charges B.
XMWA well VDDH A well sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ charges only the well: minimum size
XMWH well A VDDH well sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size; subthreshold once A is within 1 V of VDDH

* WELL TIE WHILE THE SWITCH CONDUCTS
* With A within 1 V of VDDH, XMWH alone leaves the well floating, and the pfet's impact-ionisation
* current while it charges B pulls the well down further every frame. XMWS ties the well to VDDH
* while EN is high. Its gate driver runs from the well, so that with EN low (always, while VDD is
* absent) XMWS stays off even with A above VDDH. While sampling, A must stay below VDDH + 0.3 V.
XMWS well wtie VDDH well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settles the well (about 50 fF) within 1 ns at ss_85
XMTP wtie EN well well sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one small gate: minimum size
XMTN wtie EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one small gate: minimum size
XCW well VDDH sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ about 27 fF: the well follows VDDH when A and VDDH ramp together, and moves less in the hold; no larger, since A charges it through XMWA while VDDH ramps below A
XDW VSS well sky130_fd_pr__model__parasitic__diode_pd2nw area=45 perim=27 $ the shared n-well to substrate, about 5 x 9 um
.ends prism_tg5
