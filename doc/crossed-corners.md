# Crossed corners

The five locked corners pair slow devices with low supplies and fast devices with high supplies. The
specification's ranges (VDD 1.62 to 1.98 V, VDDH 4.5 to 5.5 V, -20 to 85 C) also allow the crossings
below, which we run outside CI with `make crossed`. They are defined in `review/crossed.toml`, which
includes the project's configuration and adds corners, so every bench is the one that CI runs.

| crossing | process | VDD (V) | VDDH (V) | temp (C) | passives | aimed at |
|---|---|---|---|---|---|---|
| ss_m20_h55 | ss | 1.62 | 5.5 | -20 | high | slow and cold with VDDH high: level-shifter contention |
| ff_85_l | ff | 1.62 | 4.5 | 85 | low | fast and hot at the low supplies |
| ss_m20_rclow | ss | 1.62 | 4.5 | -20 | low | slow devices against low resistors and capacitors |
| ff_85_rchigh | ff | 1.98 | 5.5 | 85 | high | fast devices against high resistors and capacitors |
| sf_85 | sf | 1.62 | 5.5 | 85 | typical | switches and level shifters, slow nfet |
| fs_m20 | fs | 1.62 | 4.5 | -20 | typical | switches and level shifters, slow pfet |
| fs_85 | fs | 1.62 | 4.5 | 85 | typical | switches and level shifters, slow pfet, hot |

Each block runs its shortest bench that checks the row in question. The skewed corners run only for the
switches and level shifters (`channel`, `startup`, `switch_ron`). For the comparator, the buffers and
the reference path the worst slow and cold supplies are VDD 1.62 V, and VDDH does not reach them, so
that crossing is the locked ss_m20 and is not run again. For the DAC switches the locked ss_m20
(1.62 V, VDDH 4.5 V) is already the worst slow and cold case. The skewed corners keep typical
passives, as sf_m20 does. The sf corners take VDDH high for contention in the level shifters, and the
fs corners take it low for the pfet halves of S_SAMP and the level shifters' pull-up.

## Results

Every figure is from the schematic with estimated wire loads, except the switch time constants, which
are taken on the extracted DAC. A dash means that the bench was not run at that crossing, for the
reasons above.

| block | figure | limit or budget | ss_m20_h55 | ff_85_l | ss_m20_rclow | ff_85_rchigh | sf_85 | fs_m20 | fs_85 | result |
|---|---|---|---|---|---|---|---|---|---|---|
| prism_tg5 (S_SAMP) | ron_samp_max_ohm | <= 2000 | 1082 | 1413 | 1401 | 1081 | 1153 | 1263 | 1545 | pass |
| prism_channel (S_CH) | tau_share_ns | <= 1.5 | 0.718 | 0.767 | 0.620 | 0.884 | 0.768 | 0.731 | 1.010 | pass |
| prism_channel | bow_lsb | <= 0.3 | 0.075 | 0.105 | 0.133 | 0.076 | 0.136 | 0.134 | 0.160 | pass |
| prism_ls5, non-overlap | t_nov_ns, smaller of two | >= 3 | 5.25 | 5.55 | 5.03 | 4.12 | 7.05 | 6.27 | 6.54 | pass |
| front end start-up (DR-7) | ipix_max_ua, worst case | < 1 | 0.604 | 0.407 | 0.540 | 0.436 | 0.675 | 0.452 | 0.353 | pass |
| front end start-up (DR-7) | top_max_v, worst case | < 1.8 | 0.004 | 0.018 | 0.004 | 0.018 | 0.017 | 0.002 | 0.016 | pass |
| prism_cdac_sw, bits 256 to 32 | tau_t/b_ns, largest | <= 2.5 | - | 1.39 | 1.50 | 1.77 | 1.93 | 1.55 | 1.82 | pass |
| prism_cdac_sw, bit 256 | ron_msb_t/b_ohm, larger | 2.5 ns / C | - | 484 | 510 | 484 | 599 | 484 | 557 | pass |
| prism_cdac_sw, bit 16 | tau_bit16_t/b_ns, larger | <= 2.5 | - | 1.16 | 1.37 | 1.49 | 1.69 | 1.19 | 1.38 | pass |
| prism_cdac_sw, bit 16 | ron_bit16_t/b_ohm, larger | 2.5 ns / C | - | 6183 | 7275 | 6183 | 7929 | 5570 | 6486 | pass |
| prism_cdac_sw, S_RST | ron_rst_ohm | <= 400 | - | 127 | 97 | 111 | 111 | 98 | 138 | pass |
| prism_comparator | t_decision_ns, larger | <= 12 | - | 1.11 | 1.43 | 0.57 | - | - | - | pass |
| prism_refbuf_n, prism_refbuf_p | pm_deg, smallest | >= 55 | - | 67.0 | 67.1 | 71.3 | - | - | - | pass |
| prism_ladder, prism_mux32 | smallest vrefm / rcal step (mV) | monotonic (> 0) | - | 3.99 / 0.99 | 3.98 / 1.00 | 3.99 / 0.98 | - | - | - | pass |
| prism_refdrv, DAC rails | zpeak_t/b_ohm, larger | no resonance, a few ohms | - | 4.37 | 4.06 | 5.56 | - | - | - | pass |

The DAC switch budget is a time constant of 2.5 ns on the switched half. The switch bench measures it
on the extracted DAC with TOP held at VREFM: one half steps from rail to rail, and tau is the time from
8 mV to 0.8 mV short of the settled level, divided by ln 10. The half then sees its capacitance to TOP,
to the substrate and to the other plates, which their switches hold, and the switches' own
capacitance. The extraction of the array with its dummy ring tied to VSS gives the following per half,
and the on-resistance limits follow from it. The cap corner sets these figures alone: ss_85, run on
its own, gives the same as ss_m20 to 0.1 fF.

| passives | bit 256 half: TOP, substrate, other plates (fF) | in all (pF) | Ron limit, bit 256 | bit 16 half: TOP, substrate, other plates (fF) | in all (fF) | Ron limit, bit 16 |
|---|---|---|---|---|---|---|
| low (ff_85_l, ss_m20_rclow) | 2176, 96, 421 | 2.69 | 928 Ohm | 136, 7, 34 | 177 | 14.2 kOhm |
| typical (sf_85, fs_m20, fs_85) | 2585, 96, 421 | 3.10 | 806 Ohm | 162, 7, 34 | 202 | 12.4 kOhm |
| high (ff_85_rchigh) | 3046, 96, 421 | 3.56 | 702 Ohm | 190, 7, 34 | 231 | 10.8 kOhm |

The coupling to the other plates is 14 % of bit 256's capacitance to TOP at typical passives. The
measured time constants are 2 to 30 % longer than the on-resistance at 10 uA times the extracted
capacitance, most for the VREFB nfets at the fast corners, so the time constant is the figure that
counts and an on-resistance just under its limit is not enough. With switches scaled to the bit
weight, bit 256 gave 2.64 ns and bits 128 to 32 up to 3.46 ns at ss_85, because the smaller bits carry
relatively more routing and coupling. With the switches of bits 256 to 32 widened 1.2 to 1.67 times,
bits 256 to 32 give at most 2.17 ns at the locked corners (ss_85) and 1.93 ns at the crossings
(sf_85), and bit 16 at most 1.96 ns (ss_85).

The buffers' margins are taken with each input fed from its ladder tap through its mux, at trim codes
0, 16 and 31. That source is 0.7 to 1.5 MOhm at tt and reaches 55 MOhm for VREFM's mux at ss_m20 and
code 31, where its transmission gates barely conduct. With the input pair's capacitance to
the tail it puts a pole and a zero near the crossover, which takes 7 to 14 deg off the margins that an
ideal source gave at these crossings (79.8, 80.8 and 78.6 deg).

The start-up figures are the worst of the bench's five cases, and `dr7_failures` was 0 at every
crossing. The rail impedance is largest at the lower edge of the band (1.02 MHz) at every crossing,
so it only falls across the band and shows no resonance. Its 5.56 Ohm at ff_85_rchigh is above the
4.4 to 5.1 Ohm of the locked corners.

## Runs

`make crossed CROSSED_OUT=build/work/frontend/crossed`, run from 03:22 to 03:50 UTC on 2026-12-20,
which runs `signoff sim review/crossed.toml BENCH --corner CROSSINGS -j 2` for each bench, gave the
front-end and switch figures, on the front end of commit 79d3aec. The comparator, buffer and reference
figures were taken again from 04:33 to 04:50 UTC with the same commands on commit 08125bf, which has the
comparator's final tail bias and VREF14 through 100 Ohm in every bench. The comparator's figures include
the bench's real case, a decision one bit cycle after an MSB-sized step.

The switch, comparator and buffer rows were taken again from 19:26 to 19:39 UTC on 2026-12-20 with
the same commands, on commit d2dc43f with the benches that this table describes: the switch bench with
its time constants on the extracted DAC (drawn with its dummy ring tied to a VSS port), the comparator
bench with VREFMC on the circuit's own line and pad in place of 20 pF, and the phase-margin bench with
each buffer fed from the ladder through its mux at trim codes 0, 16 and 31 and its loop broken between
OUT and INN.

The switch rows were taken again at every crossing and locked corner with `signoff sim review/crossed.toml
switch_ron` after the switches of bits 256 to 32 were widened, on the circuit of the CI run that the
README names.
