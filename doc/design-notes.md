# Design notes

Each entry is a failure met while building the converter: what was seen, why, and what changed. The last entry checks the trims' reach.

## The logic bridge hung on a 33-bit output

- Symptom: the first whole-circuit run never left the initial transient solution; ngspice used a full core with no progress.
- Cause: ngspice's Icarus bridge (d_cosim with `ivlng`) hangs when one Verilog port is wider than 32 bits. The first wrapper put samp, ch, rst_top, cmp_en, up, dn, code and valid on one 33-bit output.
- Fix: the wrapper's output vector is exactly 32 bits and leaves valid out; the benches know the frame timing. A test deck with a 32-bit and a 33-bit port showed the limit.

## Every clock edge counted twice in the logic

- Symptom: the first conversions at tt gave codes such as 512 and 237 for 3.8 V; cmp_en fell at edge 6.5 instead of 11.5.
- Cause: the bridge from the analog clock to the logic passes an unknown level while the clock crosses between its thresholds. Verilog takes both 1 to x and x to 0 as falling edges, so the frame counter advanced twice on some edges. A trace of the wrapper's input showed `11x` then `110` around each edge.
- Fix: the cosimulation wrapper passes only settled levels on to prism_sar. The product RTL is unchanged.

## The convert bench did not find the kit cells of the upper levels

- Symptom: `unknown subckt: sky130_fd_sc_hd__clkbuf_4` on the first run.
- Cause: signoff's netlist holds the listed leaf blocks and the kit cells under them. The cells that only the channel, the top level or the bench use are not in it.
- Fix: the convert bench copies the kit's own subcircuits of those cells from the kit's standard-cell netlist into its run folder.

## DAC switches too slow at ss_85

- Symptom: the switch bench gave 1.38 kOhm for the VREFB switch of bit 256 at ss_85 (tau 3.6 ns with cap high, budget 2.5 ns) and 456 Ohm for the top-plate reset (budget 400 Ohm).
- Cause: the first sizes were set at ss_m20, but at 85 C the nfets lose more to mobility than they gain in threshold.
- Fix: VREFB nfets of bits 256 to 32 widened 1.75 times, the reset switch from 6 to 8 um. ss_85 now gives 721 Ohm and 339 Ohm.

## The sampling switch bowed the transfer by 0.4 LSB

- Symptom: the channel bench at tt gave 0.37 to 0.45 LSB of bow in the charge delivered to the held top plate against Vpix, against a budget of 0.3 LSB.
- Cause: the channel charge of S_SAMP's pfet, which only exists above its threshold, is released onto the CS node at the sampling instant, so the injected charge grows with Vpix above about 1 V. A dummy pfet did not cancel it, because its channel dissolves at the shared level of about 0.9 V and gives the charge back.
- Fix: about 10 fF of n+ junction diode on the CS node, whose falling C(V) bends the other way. The bow is 0.10 LSB at tt and at most 0.21 LSB at sf_m20. Cs is 99 unit cells, which with the node's junctions makes 100 units at tt.

## The share switch passed the pixel to TOP during power-up

- Symptom: with VDD at 0, PIX at 4.0 V and VDDH ramped over 100 us, TOP reached 3.71 V at tt with S_CH as a transmission gate.
- Cause: while VDDH is below PIX, the pfet of S_CH has its gate at no more than VDDH and conducts from the CS node.
- Fix: S_CH and the 15 stubs of the shared line are single 5 V nfets. Over the share's range of 0.4 to 1.4 V the pfet added no conductance. TOP now stays below 10 mV in the same deck.

## Comparator decisions flipped near threshold in simulation

- Symptom: in the offset bench the latch's decision changed within about 5 mV of its threshold, which looked like hysteresis.
- Cause: ngspice's default truncation-error tolerance (trtol 7) let the time step grow through the latch's regeneration.
- Fix: the offset bench and the whole-circuit decks set `trtol=1`. The whole-circuit deck with KLU and a 1 ns step ceiling then runs in half the time of the default solver at 0.2 ns and gives the same codes.

## VREF14 sagged by 10 mV through its source impedance

- Symptom: the rail bench gave VREFM at 0.8936 V instead of 0.900 V at tt, with every ladder ratio exact.
- Cause: prism_bias draws about 10 uA from VREF14, and the bench fed VREF14 through 1 kOhm.
- Fix: the datasheet asks for a VREF14 source impedance of at most 100 Ohm. The remaining error is a gain and offset error within the trims' reach.

## Small DAC switches slewed for 30 ns at ss_m20

- Symptom: at ss_m20 the eight test inputs gave an error of +2.0 LSB at 3.4 V. The residue at the comparator before each decision showed the step of bit 32 short by 1.45 mV (18.55 mV against 20.0 mV) and the step of bit 16 long by the same amount; the bottom plate of bit 32 took about 30 ns to fall from VREFT to VREFB.
- Cause: the VREFB switches of the small bits were scaled down with the bit weight to 0.42 to 0.45 um. With VREFB (0.5 V) on their source, these narrow nfets have the kit's narrow-width threshold plus body effect, and at ss_m20 only about 0.2 V of overdrive was left. The switch bench had only measured the wide switches of bit 256.
- Fix: no switch of the DAC is narrower than 1 um. The residue steps at ss_m20 are now binary to within 0.01 mV, and the same input converts to 861 (ideal 862 with the calibration's offset left).

## Bit 256 settles to 0.14 mV at ss_m20, against 0.15 mV

- Symptom: the MSB-step bench left 0.146 mV on TOP at the next rising edge at ss_m20 for the step to VREFT (0.141 mV with the wider reset switch of a later note), against 0.036 mV at tt and a budget of 0.15 mV.
- Cause: not the switches. The bottom plate of bit 256 is within 0.03 mV of VREFT 16 ns after the edge, and 40 % wider VREFT pfets changed nothing. TOP first overshoots by 2.6 mV and then creeps back with a time constant near 10 ns: the 190 mV step drives the comparator's preamplifier into its clamps, and the charge that its input pair's gate-drain capacitance pulls onto the floating TOP node returns only as the clamped outputs recover.
- Fix: at first none, with the figure 0.009 mV inside its budget. The input pair's charge turned out not to be the cause; the cause was the comparator's tail bias, and its fix is under "The comparator's tail bias held a memory of the MSB step".

## The top plate kept a memory of the previous code at ss_85

- Symptom: at ss_85 the calibration codes were not monotonic in the input (63, 62, 63, 63 for four levels a quarter LSB apart) and skipped from 960 to 962. The first-decision bench, extended to start from the end of a previous conversion, left TOP 0.25 mV (previous code 0) to 1.9 mV (previous code 1023) away from VREFM when the reset opened, against 0.15 mV.
- Cause: at edge 11.5 the preset moves every bottom plate that is not already in its preset state, so TOP jumps by an amount that depends on the previous code, and the reference rails ring for some 20 ns. The reset switch, at 0.34 kOhm on about 11 pF, had not pulled TOP back to VREFM by edge 0.5, so part of the previous code stayed on TOP as charge.
- Fix: the reset switch is 20 um wide (0.14 kOhm at ss_85). The residue at release is at most 0.068 mV at ss_85 for either previous code. Its larger fixed injection moves the offset before trim by a few LSB, which the vrefm trim takes out.

## The mid-scale ramp missed the codes it was meant to measure

- Symptom: the mid-scale bench reported codes 510 to 513 as not spanned, at both trims, after the reset switch was widened.
- Cause: the ramp was placed around 2.000 V for the raw offset of +1.4 LSB that tt had shown before; the wider reset switch moved it to -2.6 LSB, so the ramp covered codes 505 to 511.
- Fix: the bench first converts one probe input and centres the ramp on the code it gives, so the ramp follows whatever offset the circuit has.

## The comparator's tail bias held a memory of the MSB step

- Symptom: after the MSB step, TOP crept by 0.141 mV between the next rising edge and its final level at ss_m20 (0.086 mV at ss_85) in the MSB-step bench, against 0.15 mV. The comparator alone on a floating 13 pF node, stepped by 186 mV through a capacitor, crept by 0.156 mV at ss_m20, so the DAC and the rails played no part.
- Cause: the preamplifier's tail rather than the input pair's gate-drain capacitance. The step lifts the tail by 0.1 V, and the gate-drain capacitance of the 160 um tail device kicks its gate (nbias) up by 3.4 mV. nbias, with about a picofarad of gate on a 10 uA diode, recovered with a time constant near 8 ns at ss_m20. The tail current followed it back, and so did the charge that the input pair holds on TOP. With nbias held on an ideal 1 uF the creep was 0.001 mV. A cascoded input pair with an ideal cascode bias still left 0.129 mV, because the overloaded side's output is clamped to 0.45 V and leaves the cascode no headroom at 1.62 V.
- Fix: the tail device is 80/1 um instead of 160/1 um, and its diode carries 20 uA instead of 10 uA. The kick is smaller and nbias recovers with a time constant near 3 ns. The tail current, and with it the gain, noise and decision time, is kept. The MSB-step bench now leaves at most 0.0033 mV at every corner it runs (ss_85 included), and the comparator draws 10 uA more from VDD.

## The extracted DAC converts 2.9 % short of the schematic

- Symptom: with the drawn DAC in the converter, the convert bench at tt gave codes 64 and 938.5 at the calibration inputs at nominal trims (62 and 962 ideal), a raw gain error of -2.83 % and a raw error of 23.5 LSB against 3.0 LSB on the DAC's schematic. After calibration (rcal 5, vrefm 13) the code span was 998.9 codes and the transfer error 1.0 LSB.
- Cause: the extracted unit is 20.19 fF at tt against the kit model's 19.59 fF. Magic adds about 0.6 fF a unit of met4-to-met3 coupling between TOP's strap and the bottom plate, most of it inside the capm outline. Magic's sky130A rules keep capm on a plane of its own, outside the metal stack, so it never shields met4 from met3. In silicon capm lies between the two and carries TOP's potential, so there is no such coupling there. Cs is still a schematic of the same unit, so only one side of the Cs to Cdac ratio carries the over-count.
- Fix: at first none in the circuit, because the layout is right and sizing Cs to an extraction artefact would put the silicon 3 % off, and a stand-in on the DAC's schematic held the function rows. Cs is now drawn from the DAC's own unit cell and strap (prism_cs), so that both sides of the ratio carry the same over-count. The next entry covers what that showed.

## The drawn Cs held one unit more than its count

- Symptom: with Cs drawn as 99 units in a ring of dummies, the model bench at tt gave raw errors of -4.50 and +4.75 LSB at nominal trims, a gain of +1.0 %, and calibrated to rcal 20. The channel bench counted the CS node as 104.0 of the kit's units, which is 100.95 of the DAC's extracted units against the 100 that the full scale needs.
- Cause: the extracted Cs is 2018.6 fF at tt, 99.97 of the DAC's extracted 20.192 fF units. Of its 78.8 fF of wiring, 59 fF is the strap's over-count of 0.598 fF a unit, the same as on every DAC unit, so it cancels in the ratio. The other 20 fF is the met4 strap's fringe to the dummies and the ring at the array's edge. In the DAC the same fringe is TOP's stray to VSS, which weighs no bit, but in Cs it adds to the sampling capacitance. That fringe is real metal coupling, so silicon has it too.
- Fix: Cs is 98 units (14 by 7 in its ring). prism_cs's own sign-off configuration measures the drawn Cs in units of the drawn DAC's mean unit (the cs_units bench) and holds it to 98.5 to 99.5, so that the CS node with its junctions and diode stays within 0.5 % of 100 units. It gives 98.72 (ss_m20) to 99.01 (ff_85), and the channel bench at tt counts the whole CS node as 102.88 of the kit's units, 99.8 of the DAC's extracted units.

## The dummy rings reached VSS only through the substrate

- Symptom: prism_cdac's extracted netlist put its ring and its 100 dummies on a node of their own, untied_substrate, with 56 fF to TOP and 96 fF and 92 fF to the two halves of bit 256.
- Cause: the ring met VSS only through p+ taps, and the cell had no VSS port, so Magic found no metal path from the ring to any port.
- Fix: prism_cdac and prism_cs have a VSS port, and each ring and its taps are tied to it by metal. The extracted weights did not move in any printed digit (dnl_lsb 0.05372 at tt before and after), because the extracted netlist that the benches simulate already tied untied_substrate to ground through 1 mOhm (an Rsubstrate line at its end). The netlist no longer depends on that line, and silicon gets the tie that the layout now draws.

## The DAC switches missed their time constant on the extracted array

- Symptom: the switch bench, stepping one half at a time on the extracted DAC with TOP held, gave bit 256 a time constant of 2.64 ns at ss_85 against the 2.5 ns budget, and bits 128, 64 and 32 3.0 to 3.5 ns. The earlier 1.9 ns had taken 2.63 pF for bit 256's half. TOP itself still settled to within 0.113 mV of its final level at the next rising edge after bit 64's step to VREFB, against 0.15 mV, but the routed logic will take up to 3.2 ns of that half cycle.
- Cause: each half carries its routing and its coupling to the other plates, whose switches hold them, beyond its capacitance to TOP (3.56 pF in all for bit 256's half at cap high). That share grows as the bits get smaller, so switches scaled with the bit weight got slower.
- Fix: the switches of bit 256 are 1.2 times wider, those of bits 128 and 64 1.5 and 1.6 times, and bit 32's pfets 1.67 times. The switch bench now measures every bit from 256 to 16, and gives at most 2.17 ns at ss_85 and 1.88 ns at ss_m20.

## The reference buffers lost phase margin behind the ladder

- Symptom: the phase-margin bench had driven each buffer from an ideal source. With the ladder and its prism_mux32 in front, the margin fell from 79.1 to 84.3 deg to 64.6 to 79.5 deg, lowest for the VREFM buffer at ss_85 and trim code 31.
- Cause: the ladder tap and the mux leave 0.27 MOhm to over 4 MOhm on the buffer's input (3.8 to 55 MOhm for VREFM at ss_m20, where the mux gates barely conduct at 0.96 V). The input pair's gate capacitance to a tail that follows OUT then makes a pole-zero pair near the 0.3 to 0.6 MHz crossover.
- Fix: none needed in the buffers, which keep 9.6 deg over the 55 deg row. Each buffer now has an inverting-input port, prism_refdrv makes the follower connection, and the bench breaks the loop between OUT and INN with Middlebrook's double injection, one buffer at a time, fed from the ladder through its mux at trim codes 0, 16 and 31. With ideal sources in place of the muxes it gives the old bench's margins within 0.02 deg.

## The comparator benches held INN too firmly

- Symptom: cmp_decision, cmp_offset and cmp_noise held INN on 20 pF, while the circuit's VREFMC has 2 pF at the end of a 30 Ohm, 0.1 pF line from PADM. The latch's kick moved INN by 0.20 mV there and moves VREFMC by about 1.0 mV (tt) to 1.7 mV (ff_85).
- Cause: the benches were written before the comparator's own VREFM line was added.
- Fix: the three benches drive the circuit's network (prism_refdrv_net, with PADM on 1 nH, 50 mOhm and 100 nF). The kick has settled to 1 uV within 5 ns, and the figures hardly moved: decision 0.48 to 1.76 ns, offset sigma 1.05 mV at tt, noise 113 to 163 uV.

## The DAC weight measurement moved the wrong half

- Symptom: `prism/cdac_weights.py` moved half B on a high decision, and its test said so, while prism_sar, prism_cdac_sw and the model move half A.
- Cause: the measurement's step table paired UP with a high decision, while in the circuit a high decision (TOP above VREFM) sets DN.
- Fix: a high decision now takes 2 C_kA and a low one gives 2 C_kB, and the tests check that a heavy half A widens code 512 and a heavy half B code 511. The drawn halves differ by at most 0.02 units, so the drawn DAC's DNL stays at 0.046 to 0.064 LSB.

## The pixel drove 5 mA into VDDH at power-up

- Symptom: in the start-up bench, with PIX at 4.0 V while VDDH ramped from 0 and VDD stayed at 0, 5.0 mA flowed from PIX at tt. The reverse order (VDD up, VDDH at 0) gave the same current into VDDH.
- Cause: S_SAMP's pfet had its n-well on VDDH, so its junction at PIX was forward-biased whenever PIX stood above VDDH.
- Fix: two cross-gated 5 V pfets switch the well to the higher of PIX and VDDH. A first version with only that pair let the well float while PIX was within 1 V of VDDH, and at ss_85 the pfet's impact-ionisation current pulled it down by about 0.1 V a frame while sampling 4.0 V. A third pfet now ties the well to VDDH while the switch conducts, driven from the well so that it stays off while VDD is absent. The current from PIX is now at most 0.78 uA, the charging of the well's 27 fF on a 1 us ramp, at every corner and crossing.

## The preset bits dropped for a nanosecond at 11.5

- Symptom: timing of the routed logic at the slow corner (ss, 1.60 V, -40 C) showed UP[8], UP[4], UP[1] and UP[0] falling 1.9 to 2.3 ns after edge 11.5 and rising again 2.9 to 3.2 ns after it, whenever the bit had been decided up. Half B of bit 256 was driven towards VREFB for up to 1.2 ns while TOP was being reset.
- Cause: at 11.5 the decision register cleared every bit while SAMP rose, and UP is the OR of the two. The clear reached the output gate before SAMP did. The whole-circuit benches run the logic in Icarus with no delay, so they could not show it.
- Fix: at 11.5 the decision register keeps its preset bits and clears them at 0.5, while SAMP holds UP high. Each bit of UP now changes on one edge only. The logic testbench and the flow were run again (setup slack 0.298 ns, hold 0.155 ns).

## The model's channel charge moved with the time step

- Symptom: the channel's charge into the held TOP, integrated from the holding source's current, changed by up to 23 fC (3 LSB) between 20 ps and 100 ps steps. At 20 ps the table matched 5 ps within 0.1 fC, but 17 levels took 7 minutes at each corner.
- Cause: the measure integrates the current over the stored time points, and at 100 ps the current spikes of the switch edges fall between them.
- Fix: the model's run holds TOP on 1 nF instead and takes the charge as C times TOP's move, plus the line's share. At 100 ps this agrees with the 20 ps integration within 0.3 fC and takes 72 s. TOP ends a few mV from 0.9 V, so each point is referred to 0.9 V with the table's own slope.

## The references at 32 trim codes took 3.5 minutes

- Symptom: the model's reference run needed 6 s for each operating point, because ngspice fell back to gmin stepping every time, so 32 codes took 211 s at each corner.
- Cause: each code is a fresh operating point of the ladder, three muxes and three buffers.
- Fix: the muxes carry no DC current, so a code's reference is its tap plus the buffer's offset. The run takes every tap from one operating point and the buffers' offsets at codes 0, 16 and 31, interpolated between. It takes 20 s and matched 32 separate operating points at tt within 10 uV, the resolution of the printed values.

## Splitting the convert passes changed their codes

- Symptom: to shorten the sign-off, each convert pass was run as two decks of four conversions side by side. At four of the five corners the first pass then gave one code less at one of the four 3.8 V levels than the single deck (tt: 938, 938, 938, 939 against 938, 938, 939, 939). The run was no shorter either, because the machine was already CPU-bound.
- Cause: the second deck's first conversion follows the start-up rather than four earlier conversions. What carries over is the reference pads' droop, which the entry on the references' memory below describes.
- Fix: the passes run as single decks again, as the converter runs in use.

## The references remembered the last frames' codes

- Symptom: the DAC takes charge out of VREFT and the VREFM pad and returns it into VREFB in every frame, and each pad recovers through Rs into its 100 nF with a time constant of about 1.8 us, almost four frames. Calibration converted 0.2 V four times and then 3.8 V four times, so the two means saw different histories, and the model, whose references were fixed, could not follow either.
- Cause: a half that leaves its preset rail during a conversion is put back at 11.5, which carries about C (VREFT - VREFB) from VREFT to VREFB every frame, 6 pC in all, whatever the code. On top of that come TOP's moves while plates sit on a rail, which depend on the input, and the reset switch's charge from the VREFM pad, which follows the code. The rails' block run gives each pad 20.9 to 21.1 Ohm and 1.75 to 1.81 us at tt, so a held input leaves VREFT and VREFB a few tenths of a millivolt apart from their unloaded levels.
- Fix: the model now converts frame by frame. At every event of a frame (reset, preset release, share, each bit's move) it keeps TOP's charge, gives each rail the charge that its plates draw, and lets each pad recover as a capacitor tau / R behind R, both from the rails' block run. A scalar plate-by-plate reference in the tests gives the same droop to nine digits. Static linearity is taken on inputs held until the rails repeat from frame to frame. The calibration inputs now alternate (0.2 V, 3.8 V, four times), so that both means see the same history.

## The sign-off took 52 minutes on eight cores

- Symptom: `make test` took 3099 s and 352 CPU minutes in the CI run of commit 7bc64c2, and one convert pass at tt took 447 s on an idle core.
- Profile of one pass at tt (`rusage all`): 5,219 equations, 18,280 accepted and 5,393 rejected time points for 4.11 us, and 86,690 iterations. Of 706 s of transient under load, 534 s went to device evaluation, 62 s to factoring, 20 s to solving and 30 s to truncation control. Three quarters of the accepted points lie within 4 ns after a clock edge, where the latch regenerates at trtol=1 after each rising edge and the DAC and the rails switch after each falling edge. ngspice's own code takes 91 % of the time, libm 7 % and the logic's cosimulation 0.1 %.
- Cause: not the pass. The pass deck of commit 615d82e, run beside today's on the same netlist, takes the same time points (18,252 and 5,334), iterations and time within 3 %. The work around it grew: three sets of block runs at each corner, the model's seeds twice at each corner, three passes in turn at each corner and three more in the stand-in. Some 20 simulations shared 8 cores, and a pass then cost up to 657 CPU seconds instead of 447.
- Fix: the convert bench takes its trims from the model calibrated on its corner's block runs, so it runs two passes instead of three, and the stand-in is gone with the function rows met. The block runs take 62 s instead of 212 s at tt (a 1 ns step ceiling and 9 levels in the channel's run, source stepping for the operating points, a +-3 mV offset ramp). cmp_decision runs under a 50 ps step ceiling instead of 20 ps and cmp_offset ramps over +-5 mV instead of +-10 mV, which halves both without moving their figures. In the sign-off each bench run keeps at most two cores, so that the convert bench's pass at nominal trims runs beside its test pass, and signoff runs as many bench runs at once as there are cores. With one core a run, the passes ran in turn, and a clean-clone run took 1914 s and 181 CPU minutes; with two it took 1689 s and 179 CPU minutes (the run named in the README). Tried and dropped: `bypass=1` (31 % faster, wrong codes) and a 2 ns step ceiling in the passes (same codes, 2 % faster).

## The block runs lost their operating point on two mismatch seeds

- Symptom: `make mismatch` stopped at seeds 6 and 7, after both had finished their passes. The top_reset block run printed "source stepping failed", and ngspice fell back to a transient operating point, which the block runs refuse.
- Cause: top_reset and references forced source stepping (`gminsteps=0`) to save time, so ngspice had no second method before its transient fallback.
- Fix: both decks leave gmin stepping on, and ngspice tries gmin stepping and then source stepping. A block run's log is refused when it shows the transient fallback, when the last stepping method in it failed, when it shows no analysis, or on an error or a failed measure. A stepping method that failed and was followed by one that completed is accepted. At tt top_reset now finds every one of the eight seeds' operating points by gmin stepping, in 32 to 44 s, and references in 12 to 21 s, about 20 s more for the two than with source stepping.

## The convert bench calibrated on the model

The sign-off's convert bench took its trims from the model calibrated on its corner's block runs, until the next entry. The model's raw errors at nominal trims matched the circuit's pass at nominal trims within a quarter LSB at every corner in the CI run named in the README, and its trims were vrefm 13 or 14 and rcal 15 or 16. The circuit's own calibration (`make convert`, three passes on transistors) was run on the same circuit at tt, ss_85 and ff_85:

| corner | model's trims | circuit's own trims | transfer error at the model's trims | at the circuit's |
|---|---|---|---|---|
| tt | 13, 16 | 13, 16 | 0.5 LSB | 0.5 LSB |
| ss_85 | 14, 15 | 13, 15 | 1.0 LSB | 1.0 LSB |
| ff_85 | 13, 16 | 13, 16 | 1.5 LSB | 1.5 LSB |

At ss_85 the model's offset at 0.2 V was a quarter LSB above the circuit's, so its vrefm rounded one step higher. It cost nothing in transfer error there. The circuit's own calibration was not run at ss_m20 and sf_m20. The bench prints the model's and the circuit's first solve side by side at every corner. `make typical`, `make convert` and `make mismatch` keep the circuit's own calibration, because a mismatch sample's block runs draw other mismatch than its passes.

## The correction step left the better trims at ff_85

- Symptom: at ff_85 the first solve took vrefm 12 and rcal 17, on the model and on transistors alike, and the correction step moved the trims to 13 and 16. On transistors that raised the transfer error at the eight inputs from 1.0 to 1.5 LSB, the worst of the five corners. At ss_85 the model's first solve took vrefm 14 where the circuit's pass at nominal trims gives 13.
- Cause: the solve rounded the gain to an rcal step on its own and only then set vrefm for that rcal. At ff_85 the gain lies within a quarter LSB of half a step. The model read -4.00 and -2.75 LSB at the two inputs at nominal trims (+0.56 steps of gain, so rcal 17) and +0.50 and -0.75 LSB at 12 and 17 (-0.56 steps, so rcal back to 16, with vrefm 13 for it). Each pass rounds rcal the other way, and the correction step follows whichever came last. It left a larger error of 0.75 LSB at the calibration inputs for 13 and 16, where the solve itself predicted 0.94 LSB and the model reads -1.00 and 0.00 LSB. Over 40 inputs from 0.05 to 3.95 V the model's largest error is 0.50 LSB at 12 and 17 and 1.50 LSB at 13 and 16. At ss_85 the model's offset at 0.2 V lies a quarter LSB above the circuit's (previous entry), so its vrefm rounded one step higher.
- Fix: the solve takes, of the rcal steps on either side of the exact gain and the vrefm steps on either side of the offset, the pair whose larger predicted error at the two inputs is smallest, and of two equal pairs the one nearer the trims that it starts from. The correction step then keeps trims that no neighbour beats. The convert bench takes the first solve from its pass on transistors at nominal trims. Its correction step runs on the model, which carries each trim code's references and the pads' droop from the block runs, but only the model's change from nominal trims to the first solve's trims is added to the transistors' codes, so the model's own offset does not enter. The test pass now waits for the pass at nominal trims, which puts one pass more on the bench's long path: at ff_85 and ss_85 with two cores each, side by side, a run took 25 minutes.

The transfer error at the eight inputs on transistors, before (the CI run named in the README, trims from the model) and after (`signoff sim` of the convert bench at commit f74f1da):

| corner | trims before | transfer error before | trims after | transfer error after | errors after (LSB) |
|---|---|---|---|---|---|
| ss_85 | 14, 15 | 1.0 LSB | 13, 15 | 1.0 LSB | +0.5 +1.0 +0.5 0.0 0.0 +0.5 0.0 +0.5 |
| ff_85 | 13, 16 | 1.5 LSB | 12, 17 | 1.0 LSB | +0.5 0.0 +0.5 0.0 0.0 -0.5 -1.0 -0.5 |

At ss_85 the eight errors now average +0.38 LSB. The code span was 999.57 codes at ss_85 and 998.72 codes at ff_85, and the model gave the transistors' eight codes at both corners. tt, ss_m20 and sf_m20 were not run with the new flow.

## The column's address latch held its own input

- Symptom: the first prism_seq named its latch outputs a0 .. a3, beside the latch inputs A0 .. A3.
- Cause: SPICE names are case-blind, so each latch's input and output were one net, and the address went
  to the decoder without the latch.
- Fix: the outputs are named held0 .. held3. The runs made on the first version had the address tied to
  a constant, so each of them selected the channel that it meant to.

## The logic's delays ran time backwards in the bridge

- Symptom: with each output of the logic delayed inside Icarus by its routed clock-to-output time, a
  pass at nominal trims at tt ran to its end with 88 lines of "Error: time reversal (1.486e-09 ->
  1.463e-09) in Icarus Shim VPI!", the first at RST_TOP's delay after time zero. A three-frame row had
  shown 36 of them.
- Cause: ngspice rejects a time step that overshoots and retries a shorter one, while Icarus has already
  moved on to the delayed event and cannot step back.
- Fix: the wrapper passes the outputs at once, and the deck delays each one in an XSPICE buffer, whose
  event queue steps back with the analog solver. The bridge keeps its own delay of 1 ns on every output,
  and each buffer adds the rest of the flow's clock-to-output time of its output at the corner's library
  (ss for ss_m20, ss_85 and sf_m20, ff for ff_85, tt for tt). At the fast library the flow's times are
  0.89 to 1.06 ns, so those outputs come at the bridge's 1 ns, up to 0.12 ns late. A first try cut the
  bridge's delay to 10 ps and put the whole time in the buffers: a two-frame deck ran clean with UP 3.44 ns
  after the falling edge at the slow library, but the CI run of commit a2b5f76 stopped at four corners
  of five with the same time reversals in the pass at nominal trims. With the bridge at 1 ns no pass has
  shown one. Whole-circuit passes now refuse their log on the same lines as the block runs, errors
  included.
- With the routed delays, `msb_step` at ss_85 on the column left TOP within 0.0046 mV (step up) and
  0.022 mV (step down) of its final level at the next rising edge, against 0.15 mV.

## The column doubled the cost of a frame

- Symptom: the pass at nominal trims took 1571 s at tt on a machine loaded with six or seven runs, against
  447 s on an idle core and up to 657 s under load for the single channel, at the same codes.
- Cause: the column has 1888 MOS against about 920. prism_seq holds 750 of them (the two delay chains
  176, the address latches 106, the decoder 160, the 32 channel gates 288), and the 15 added channels 450.
  Device evaluation was three quarters of a pass before.
- Fix: none in the circuit, since every block is simulated as transistors. The row pass is 17 frames, so
  a corner's convert bench now runs 25 frames of the column in place of 16 frames of the single channel.
  The benches' time-outs were raised (convert 150 minutes, model 60, power 90).

## Channel 15 loses its sample when its pixel moves

- Symptom: in a row with channel 15's pixel stepped by 4.0 V after the sample (`make hold`, ff_85), its
  CS node moved +1.29 mV (0.05 V to 4.05 V) and -6.44 mV (3.95 V to -0.05 V) over its 7.5 us hold,
  against 1.0 mV, and the second read two codes below the same input on channel 8. With the pixel held,
  the row pass gives 0.385 mV at ff_85. A first deck of the column alone, with the line driven between
  0.4 and 1.4 V, gave +3.37 and -2.47 mV.
- Cause: S_SAMP's nfet is off with its gate at 0 V, and at ff_85 it leaks about 0.55 nA with 4.0 V
  across it; below ground its source gives it a positive gate drive. The plan's hold estimate counted
  S_CH alone.
- Fix: none yet. A longer nfet in S_SAMP, or a T-switch whose middle node is held while it is off, each
  weighed against the acquisition's Ron and the injection's bow, is the next step.

## Trim reach against four sigma of offset and gain

This entry is a check rather than a failure. The trims must take out the systematic error that the calibration finds at each corner plus four sigma of the random part.

- Offset at PIX comes from the comparator, multiplied by Ctot/Cs = 6.67 (0.60 mV at TOP is one 4.0 mV LSB), and from the VREFM buffer one to one. The VREFT and VREFB buffers move the span R = (VREFT - VREFB)/2, so their offsets are a gain error of sqrt(sT^2 + sB^2)/0.8 V. The ladder's taps come from one string and are left out.
- The sigmas are from 30 mismatch samples at each corner (cmp_offset and refbuf_offset benches, 2026-12-20, commit 08125bf).

| corner | comparator sigma (mV) | VREFT / VREFM / VREFB sigma (mV) | 4 sigma of offset (LSB) | 4 sigma of gain (rcal steps) |
|---|---|---|---|---|
| tt | 1.06 | 1.98 / 1.80 / 3.85 | 7.3 | 8.7 |
| ss_m20 | 1.04 | 2.16 / 1.98 / 3.84 | 7.2 | 8.8 |
| ss_85 | 1.08 | 2.13 / 1.95 / 3.80 | 7.5 | 8.7 |
| sf_m20 | 1.04 | 2.14 / 1.96 / 3.77 | 7.2 | 8.7 |
| ff_85 | 1.10 | 1.85 / 1.69 / 3.84 | 7.5 | 8.5 |

The comparator benches now hold INN on the circuit's own VREFM network. The CI run named in the README gives 1.05 mV of comparator sigma at tt, 0.01 mV below the table's, which is taken as it stands.

The systematic part is the trim that the calibration chose at each corner in the CI run named in the README: vrefm 13 or 14 and rcal 15 or 16 over the five corners, on the extracted DAC and Cs.

- vrefm: at least 13 steps remain on either side against 7.5 steps of four sigma. The offset is reached at every corner.
- rcal: at least 15 steps remain on either side against 8.8 steps of four sigma. The gain is reached at every corner. Before Cs was drawn, the extraction's over-count of the DAC alone had taken rcal to 2 to 6 and left only 2 to 6 steps towards zero.

## The load fault no longer reached the simulation

- Symptom: once prism_comparator is listed with its layout in `signoff/prism.toml`, the planted fault
  `cmp_load_decimal`, which shortened the preamplifier's loads in the schematic, changes nothing that
  is simulated. Every bench runs on the extraction, and LVS does not compare resistor bodies (read in
  signoff's help for drawn blocks; the old patch was not run against the drawn comparator).
- Cause: the slip belongs in the drawing now, since the drawing is what the benches see.
- Fix: the preamplifier's script takes each load segment's length from one variable (`segment`), and
  the fault patches that to 1.1 um. In a patched copy of commit e39ebcb, `cmp_noise` at tt gave a gain
  of 2.52 and 363 uV (12.02 and 115 uV unpatched), and the model at ff_85 gave an SNDR of 53.96 dB,
  below its 55 dB (`signoff sim` of each bench, one corner).

## Magic's generator in the preamplifier's script

- Symptom: while the preamplifier was drawn, its multi-finger devices came out wrong under
  `units microns`, and a GDS written after `drc style drc(full)` came back from extraction with its
  loads as res_generic_po and no resistors found.
- Cause: not pinned down. The latch's script draws its multi-finger devices under `units microns` and
  passes LVS, so the first may depend on the generator's parameters; the DRC style change evidently
  changed what Magic wrote for the high-resistance poly.
- Fix: the preamplifier's script draws in internal units and restores the user's units at its end, and
  the top script writes the GDS before any DRC is run. Both were seen in the runs that drew the part.

## The latch's integration capacitors needed their top plates brought out

- Symptom: a met3 landing under each of XCI1 and XCI2 for the top plate's via broke capm spacing
  (Magic's capm.11, 1.34 um, and KLayout's capm.2b_a, 1.2 um).
- Cause: the 2.1 um plates leave no room for other met3 inside the MIM's keep-out.
- Fix: each top plate is taken up on met4 and down again through via3 and via2 beside the plate, on
  mirrored straps, so dp and dn keep equal wiring.

## aon's drain tracks were longer than aop's

- Symptom: in the extraction of commit e39ebcb aon carried 27.71 fF of wiring and aop 27.55 fF.
- Cause: in the pair's A B B A A B B A order the A units (aon's drains) are the outer ones, so aon's
  upper track reached x = 9.23 um while aop's stopped at its last drain, at -6.65 um.
- Fix: aop's upper track runs on to -9.23 um, the mirror of aon's end. Both nets then carry 27.82 fF.

## xn and xp saw different neighbours

- Symptom: in the extraction of commit 13d031d xn carried 7.12 fF of wiring and xp 6.93 fF.
- Cause: the two cross links are mirror images in x but pass one above the other. The upper link ran
  0.475 um below the p-tap ring's metal 1, and the lower one had only the short gate straps below it.
- Fix: a VSS metal 1 shield below the lower link mirrors the ring above the upper one, and both links sit
  0.185 um from their VSS neighbour and 0.24 um from each other. In signoff's pex of commit 5931983 xn
  carries 7.45 fF and xp 7.41 fF, and dp and dn, which cross the shield, 6.03 fF each.
- The comparator's offset without mismatch, from the model's block run, was +0.096 mV at ff_85 and -0.004
  to -0.003 mV at the other corners in the CI run of commit 5daadf3. In that of commit d5e74fb it is
  -0.004 to -0.003 mV at every corner.
- The planted cross-link slip patches these lines, and the clean-clone run of commit 6d00d4c failed its
  fault check because the patch no longer applied. The patch now draws the second link as a copy of the
  first at the new height, and LVS refuses it again.

## CI stays past its aims of 30 minutes and 190 CPU minutes

- Symptom: `make test` took 75.0 minutes on 8 cores and 460 CPU minutes in the CI run of commit 5daadf3.
- Cause: the convert bench's column passes. By ngspice's own count (`rusage all`) in that run, the passes
  at nominal trims took 1264 to 1408 s of CPU at the five corners and the row passes 2219 to 2412 s,
  303.6 CPU minutes for the 125 frames. That is more than the aim for the whole run. The row pass at tt
  has 11,030 equations and 1,955 BSIM4 devices, and took 159,829 iterations at 11 ms each, three quarters
  of it in device evaluation. The row needs the trims that the first pass gives, so one corner's two
  passes run one after the other, about 60 minutes on one core against the aim of 30 for the whole run.
- Every frame feeds a row at every corner. The raw error comes from the pass at nominal trims, and the
  code span, transfer error, channel match, hold droop and model agreement come from the row. The
  specification keeps every analog block as transistors with no ideal delay between the blocks, so the
  sequencer (750 of the MOS) cannot be replaced by characterised delays.
- Tried on the row deck of that run at tt, stopped at 1.7 us (the reset and two frames), with signoff's
  start-up lines and one thread, four to seven runs at a time on 8 cores:

| change | iterations | accepted points | analysis time | codes | VREFM pad at the end |
|---|---|---|---|---|---|
| none (run twice) | 30,366 | 6,470 | 380 s, 312 s | 25 25 162 | 0.8924650 V |
| trtol = 7 in place of 1 | 30,366 | 6,470 | 386 s | 25 25 162 | 0.8924650 V |
| itl4 = 30, and itl4 = 100 | 30,366 | 6,470 | 392 s, 376 s | 25 25 162 | 0.8924650 V |
| 2 ns step ceiling | 29,012 | 5,951 | 318 s | 25 25 162 | 0.8924650 V |
| 5 ns step ceiling | 28,400 | 5,710 | 281 s | 25 25 162 | 0.8924650 V |
| 20 ns step ceiling | 28,309 | 5,687 | 273 s | 25 25 162 | 0.8924650 V |
| bypass=1 | 30,925 | 6,460 | 292 s | 25 25 162 | 0.8925964 V |
| bypass=1 and method=gear | 40,883 | 8,670 | 307 s | 25 25 162 | 0.8923141 V |

- The two runs of the same deck differ by 20 % in analysis time at the same iterations, because the load
  on the machine changed, so the iterations are the measure. trtol and itl4 leave every step where it was, and
  the steps near each clock edge are set by the breakpoints of the clock and of the logic's bridges. The
  ceilings save at most 7 % of the iterations and move channel 15's CS node by up to 5 uV at its first
  hold read, a fifth of the 0.024 mV hold droop at tt. bypass=1 moves the VREFM pad by 0.13 mV (0.03 LSB
  at PIX), and it gave wrong codes in a whole pass before (the entry on the 52-minute sign-off).
- Fix: none. Each change above either keeps the cost or moves a figure that a row judges, so the aims
  stay on the pending list with the figures of the CI run named in the README. In the clean-clone run of
  commit d5e74fb the same passes, within 0.2 % of the iterations, took 267.8 CPU minutes, and the whole
  run 64.9 minutes and 409 CPU minutes: the cost of an iteration follows the load on the machine.

## The datasheet left out the pads' power-up

- Symptom: the datasheet said when conversions can be trusted after a reset or a stopped clock (discard
  the first row, 8 us) and nothing of power-up. A user who powers up, releases RST_N and discards one row
  would convert on pads still far from their levels, and its codes would carry the pads' error.
- Cause: after VDD and VREF14 come up, PADT, PADM and PADB start from 0 V. Each buffer's output stage
  sources only its class-A 40 uA (XM7 in prism_refbuf_n and prism_refbuf_p), so each pad charges its
  100 nF at about 0.4 V/ms, and PADT needs about 3.3 ms to reach 1.3 V before it settles. This is
  arithmetic on the sizes, not a run. The first-row rule covers only the pads' recovery through about
  20 Ohm in steady running.
- Fix: the datasheet's Modes section asks for every row converted before the three pads have settled to
  be discarded, and says that the references' power-up time was not simulated. The circuit is unchanged,
  because no requirement is missed in steady running.
