Design review
=============

The plan was reviewed once before any circuit was designed. Each finding is named as in the review,
with the fix that went into the plan and the test or run that shows it. Results name the run that
made them, and a finding whose test is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 20 6 20 22 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Result
   * - DR-1
     - VCM at VREFM: one vrefm step widened code 512 to 2.5 LSB and lost code 511
     - high
     - bits 256 .. 2 split in halves, M = half at VREFT and half at VREFB; only bit 1 switches to VREFM
     - ``midscale`` bench (make review): code widths 510 .. 513 at vrefm 12 and 20 on transistors; the model's DNL at vrefm 0, 16, 31 and with +-5 mV on each buffer
     - code widths 510 .. 513 are 0.9 to 1.2 LSB at vrefm 12 and at vrefm 20, at tt, in steps of 0.1 LSB, on the extracted DAC (0.9 to 1.1 LSB on the schematic before): no wide or missing code at mid-scale. The model with no mismatch, on the extracted DAC and Cs and with the references' droop: DNL 0.25 to 0.28 LSB at vrefm 0, 0.09 LSB at vrefm 16 and 0.16 to 0.17 LSB at vrefm 31 (bit 1 swings from VREFM, so its steps grow as VREFM leaves the middle); with 5 mV on any one buffer at most 0.14 LSB; no missing code in any case (``model`` bench at tt and ss_m20)
   * - DR-2
     - sampling, share and first decision in half a cycle: a wrong first decision near 2.0 V
     - high
     - acquisition from edge 11.5, reset off at 0.5, preset release and SAMP off at 1, CH after a delay in prism_channel
     - ``first_settle`` bench at tt, ss_m20, ss_85, ff_85, starting from a previous code of 0 and of 1023; ``channel`` bench t_nov at all five corners; ``midscale`` code widths
     - first-decision settling at most 0.004 mV against 0.15 mV on the extracted DAC (0.003 mV at ss_85 on the extracted DAC and Cs with the wider switches); t_nov 3.92 ns (ff_85) to 7.53 ns (sf_m20) against 3 ns, and at least 4.12 ns at the crossed corners
   * - DR-3
     - bond wire and on-chip capacitance ring (Q about 50); 1.5 mV at TOP at the next edge
     - high
     - C_on of 226 pF per DAC rail joined to its pad through R_d = 4.3 Ohm; the comparator's VREFM on a line of its own
     - ``rail_z`` bench at tt, ss_m20, ff_85 (1 MHz to 3 GHz); ``msb_step`` bench at tt, ss_m20, ff_85; ``refbuf_pm`` with R_d and C_on
     - rail impedance peaks at 4.35 to 5.12 Ohm at the band's 1 MHz edge, no resonance (4.06 to 5.56 Ohm at the crossed corners); TOP within 0.0009 mV (tt), 0.0105 mV (ss_m20), 0.022 mV (ss_85) and 0.0030 mV (ff_85) of its final level at the next edge on the extracted DAC, against 0.15 mV (0.006 mV at ss_85 on the extracted DAC and Cs with the wider switches), after the comparator's tail bias was mended (0.141 mV at ss_m20 before, design notes); phase margin 64.6 to 79.5 deg with each buffer fed from the ladder through its mux at trim codes 0, 16 and 31 (79.1 to 84.3 deg from an ideal source before)
   * - DR-4
     - 1.8 V switches at 0.9 V had no gate drive at ss_m20
     - high
     - no VCM switches on bits 256 .. 2; TOP reset is a 5 V nfet on VDDH; VREFT switches are lvt pfets; no DAC switch narrower than 1 um
     - ``switch_ron`` bench at tt, ss_m20, ss_85 (Ron, and tau of bits 256 to 16 on the extracted DAC), whose time constants the project rows ``switch_tau_t`` and ``switch_tau_b`` hold to 2.5 ns at ss_m20 and ss_85 in the sign-off; ``channel`` bench for S_SAMP and S_CH at all five corners; ``first_settle`` bench for TOP against VREFM when the reset opens
     - time constants on the extracted DAC with TOP held, each half with its capacitance to TOP, the substrate and the other plates: bits 256 to 16 at most 2.17 ns at ss_85 and 1.88 ns at ss_m20 against 2.5 ns, after bits 256 to 32 were widened (bit 256 2.64 ns and bits 128 to 32 up to 3.46 ns at ss_85 before, review of the finished converter below); reset 138 Ohm against 400; TOP within 0.0105 mV of VREFM when the reset opens (ss_85) against 0.15 mV on the extracted DAC and Cs (0.132 mV on the circuit of commit 08125bf, with Cs a schematic, whose cause was not pinned down); S_SAMP at most 1.71 kOhm against 2 kOhm, S_CH at most 538 Ohm (share tau at most 1.20 ns against 1.5 ns)
   * - DR-5
     - raw error 20 to 29 LSB against the function rows' 16 LSB: Cs parasitics and cap corners
     - high
     - Cs from unit cells, drawn from the DAC's own unit cell (prism_cs), sized with its edge fringe and the CS node's junctions to 100 of the DAC's units
     - ``convert`` bench at every corner (raw offset and gain printed apart); ``channel`` bench charge per volt of Vpix
     - on the extracted DAC and Cs: raw error 3.5 (tt) to 4.5 LSB (ss_m20, ss_85) against 16, offset -3.1 to -3.5 LSB, gain -0.31 to +0.14 %; the drawn Cs is 98.72 to 99.01 of the DAC's units (``cs_units``). With Cs still a schematic the extraction's over-count of each drawn unit had given 20.5 to 28.0 LSB (design notes)
   * - DR-6
     - bottom-plate sampling did nothing; S_SAMP's injection stays
     - medium
     - S_BOT dropped; S_SAMP no wider than needed; a junction diode on the CS node cancels the pfet's charge bow
     - ``channel`` bench bow after a two-point fit, all five corners
     - bow 0.10 LSB (tt) to 0.21 LSB (sf_m20) against 0.3 LSB
   * - DR-7
     - one supply missing at power-up put the pixel voltage on TOP
     - high
     - prism_ls5 holds its switch off without VDD; S_CH and the stubs are nfets only; S_SAMP's pfet well is switched to the higher of PIX and VDDH, and tied to VDDH while the switch conducts; supply order and PIX <= VDDH + 0.3 V while sampling in the datasheet
     - ``startup`` bench at tt, sf_m20, ff_85: VDDH ramped in 1 us and 100 us with VDD at 0 and PIX at 4.0 V; the reverse order
     - ``dr7_failures`` 0 at tt, ss_m20, ss_85, sf_m20 and ff_85 and at the seven crossings (TOP at or above 1.8 V, or more than 1 uA from PIX, in any case). TOP at most 17.9 mV (ff_85). Peak current from PIX at most 0.78 uA (sf_m20, the charging of the well's capacitor on the 1 us ramp) and at most 0.016 uA on the 100 us ramp; reverse order at most 0.0034 uA. Before the well switch the same deck gave 5.0 mA from PIX
   * - DR-8
     - no corner was slow and hot
     - medium
     - corner ss_85 in the locked limits
     - every row of ``signoff run`` at ss_85
     - every row met at ss_85
   * - DR-9
     - the SNDR budget left no room for distortion
     - medium
     - comparator noise <= 200 uV, smooth INL <= 0.35 LSB, droop and settling <= 0.1 LSB rms
     - the model's SNDR with HD2, HD3 and noise floor apart; ``cmp_noise`` bench
     - SNDR met by 99 of 100 seeds 58.28 (ff_85) to 59.42 dB (ss_m20) against 55 dB. Without mismatch at tt: SNDR 59.76 dB, HD2 -83.0 dBc, HD3 -89.3 dBc, noise 0.362 LSB rms, so the noise dominates; the largest harmonic is HD2 at sf_m20 (-73.9 dBc), where the sampling switch's bow is largest. Comparator noise estimate 113 to 163 uV over the corners (preamplifier from .noise, latch by a hand formula)
   * - DR-10
     - calibration read single codes: up to 3.05 LSB after calibration
     - high
     - each calibration input converted at four levels a quarter LSB apart; vrefm balances the two errors; one correction step; both trims solved together, so that a gain near half an rcal step does not flip rcal in the correction step
     - unit tests of the calibration function (tests/test_calibration.py); ``make mismatch`` over eight seeds at tt; the model's error over 100 seeds at ss_m20
     - unit tests pass (offset 0.49 LSB, gain +-0.11 %, a 1.0 LSB bow of both signs, large errors); transfer error at the eight inputs on transistors 0.5 (tt) to 1.5 LSB (ff_85) at the model's trims, on the extracted DAC and Cs, and 1.0 LSB at ss_85 and ff_85 with the first solve from the transistors' pass at nominal trims and both trims solved together (``signoff sim`` at commit f74f1da, design notes), and 0.5 to 1.0 LSB over the eight mismatch seeds, each calibrated on its own circuit (``make mismatch`` at commit 0c426d1, README). On the model at ss_m20, each of 100 seeds calibrated with its noise on: at most 1.50 LSB at the eight inputs (one conversion each), met by 99 of 100 seeds at every corner

Review of the finished converter
--------------------------------

Findings on the finished single channel, each named R-1 to R-9 with its fix and the test or run that
shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 20 6 20 22 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Result
   * - R-1
     - Cs a schematic against a drawn DAC: the extraction counts each drawn unit 3 % large, so the raw gain read -2.5 to -3.4 % and the function rows 20.5 to 28.0 LSB
     - high
     - Cs drawn as prism_cs from the DAC's own unit cell, strap and pitch (``layout/mim_unit.py``), 98 units in a ring of dummies, because the strap's fringe at the array's edge adds almost one unit; its own configuration holds it to 98.5 to 99.5 DAC units
     - ``convert`` bench at every corner; ``signoff run signoff/prism_cs.toml`` (DRC, LVS, ``cs_units``)
     - raw error 3.5 to 4.5 LSB against 16, calibrated trims vrefm 13 or 14 and rcal 15 or 16; ``cs_units`` 98.72 to 99.01; prism_cs SIGNOFF PASS, 3,226 um2
   * - R-2
     - the DAC's dummy ring reached VSS only through p+ taps, so its extraction left the ring and dummies on a floating node with 56 fF to TOP and about 95 fF to each half of bit 256
     - medium
     - a VSS port on prism_cdac and prism_cs, with each ring and its taps tied to it by metal
     - LVS and extraction of both cells; ``cdac_weights`` before and after
     - no floating node in either extraction; the weights did not move in any printed digit, because the extracted netlist had tied that node to ground through 1 mOhm
   * - R-3
     - ``prism/cdac_weights.py`` moved half B on a high decision, while the RTL, prism_cdac_sw and the model move half A
     - low
     - a high decision takes 2 C_kA, a low one gives 2 C_kB
     - unit tests (``tests/test_cdac_weights.py``, ``tests/test_linearity.py``) with a heavy and a light half on each side; ``cdac_weights`` at three corners
     - tests pass; the drawn DAC's DNL stays at 0.046 to 0.064 LSB
   * - R-4
     - the phase-margin bench drove each buffer from an ideal source, while the circuit feeds it from a ladder tap through a 32:1 mux (0.27 MOhm to tens of MOhm), and the input pair's capacitance to a tail that follows OUT makes a pole-zero pair near crossover
     - medium
     - the buffers get an inverting-input port and prism_refdrv makes the follower connection; the bench feeds each buffer from prism_ladder through its prism_mux32 at trim codes 0, 16 and 31 and breaks the loop between OUT and INN by Middlebrook's double injection, one buffer at a time
     - ``refbuf_pm`` at every corner; the fault ``refdrv_rs_decimal``
     - 64.6 (VREFM, ss_85, code 31) to 79.5 deg against 55 (79.1 to 84.3 deg from an ideal source); with ideal sources the new bench gives the old margins within 0.02 deg; the fault gives 4.6 deg and is caught
   * - R-5
     - the comparator benches held INN on 20 pF, where the circuit's VREFMC has 2 pF at the end of a 30 Ohm, 0.1 pF line from PADM, so the latch's kick moved INN about five times less than in the circuit
     - medium
     - ``cmp_decision``, ``cmp_offset`` and ``cmp_noise`` use prism_refdrv_net with PADM on 1 nH, 50 mOhm and 100 nF
     - the three benches at every corner (``cmp_offset`` over 30 samples at tt)
     - kick at VREFMC 1.0 mV (tt) to 1.7 mV (ff_85), settled to 1 uV within 5 ns; decision 0.47 to 1.76 ns, offset sigma 1.05 mV, noise 113 to 163 uV, each within 0.02 of what the old benches gave
   * - R-6
     - the switches' time constants took 2.63 pF for bit 256's half; on the extracted DAC with its routing and its coupling to the other plates bit 256 was 2.64 ns and bits 128 to 32 up to 3.46 ns at ss_85, against 2.5 ns
     - medium
     - the switches of bit 256 1.2 times wider, of bits 128 and 64 1.5 and 1.6 times, and bit 32's pfets 1.67 times; the crossed-corner table's Ron limits come from each corner's extracted capacitance
     - ``switch_ron`` bench, tau of bits 256 to 16 stepped on the extracted DAC with TOP held, at tt, ss_m20 and ss_85; ``msb_step`` and ``first_settle`` at ss_85
     - bits 256 to 16 at most 2.17 ns at ss_85, 1.88 ns at ss_m20 and 1.93 ns at the crossings, against 2.5 ns; at ss_85 TOP within 0.006 mV of its final level at the next edge after bit 256's step, within 0.003 mV at the first decision and within 0.0105 mV of VREFM when the reset opens, against 0.15 mV
   * - R-7
     - the reference pads recover over about four frames, and the model had fixed references while calibration converted 0.2 V four times and then 3.8 V four times
     - medium
     - the model converts frame by frame and books each rail's charge at every event, with each pad's resistance and time constant from a new block run; the two calibration inputs alternate
     - unit tests (a plate-by-plate reference, a pad's recovery, held inputs against long runs, the bank); the ``model`` bench's droop lines; ``model_error_lsb`` of the ``convert`` bench
     - each pad 19.2 to 26.0 Ohm and 1.62 to 2.20 us; a held 3.8 V moves the edge of code 962 by -0.36 to -0.63 LSB; the model gives the transistors' eight codes at tt and ss_m20 and one code apart at one input at the other three corners (one code low at one of the two highest inputs at every corner before)
   * - R-8
     - bit 1's VREFM switches were 0.84 um against the project's 1 um rule; comments in ``rail_z.sp`` (1 kOhm for 100 Ohm) and ``power.sp`` (trims at 16 while its pins set 17) were untrue; prism_refdrv.spice held a second subcircuit; the model bench printed its trims as a figure and its distortion lines without saying they come from the model without mismatch
     - low
     - XMN0 and XMP0 at 1 um; the comments mended and ``power.sp``'s pins set to 16; prism_refdrv_net in a file of its own; the trims printed as text and the distortion lines named ``*_nominal_*`` after a comment line
     - the CI run below (``power``, ``convert`` and ``model`` benches, the fault ``refdrv_rs_decimal`` on the new file)
     - power 0.960 mW at trims 16; the fault is caught at every corner
   * - R-9
     - the sign-off took 52 minutes on 8 cores and 352 CPU minutes, past CI's 2 hours on a 2-core machine
     - high
     - the convert bench calibrates on the model at its corner and runs two passes instead of three, the nominal one beside the rest; cheaper block runs; a 50 ps ceiling in ``cmp_decision`` and a +-5 mV ramp in ``cmp_offset``; the stand-in is gone; each bench run keeps at most two cores
     - the clean-clone ``.ci/run`` named below
     - ``make test`` 1689 s (28.2 minutes) on 8 cores and 179 CPU minutes, against 30 minutes and 190; SIGNOFF PASS for prism, prism_cdac and prism_cs; every figure the same as in the run before these last changes to the schedule

Review of the drawn core and the column plan
--------------------------------------------

A review of the signed-off single channel (A to F) and a second round on the column's plan (DR-11 to
DR-15, as the review names them) found the following.

.. list-table::
   :header-rows: 1
   :widths: 6 20 6 20 22 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Result
   * - A
     - no row read ``switch_ron``'s time constants, so the switches of before (2.64 ns, up to 3.46 ns at ss_85) would have passed, and a crossing not found printed 1 s
     - medium
     - project rows ``switch_tau_t`` and ``switch_tau_b`` hold both at most 2.5 ns at ss_m20 and ss_85, where slow devices, 1.62 V of drive and high capacitors meet; a crossing not found leaves the figure unprinted, and the row fails
     - ``switch_ron`` in the sign-off at ss_m20 and ss_85
     - switch_tau_t 2.17 ns and switch_tau_b 2.14 ns at ss_85, 1.88 and 1.82 ns at ss_m20 (CI run of commit e84617e); a copy of the deck with bit 32's crossing made unreachable printed no figure for it, and the row was not measured, so it fails
   * - B
     - ``make mismatch`` stopped at seeds 6 and 7: ``top_reset`` forced source stepping, which failed, and ngspice fell back to a transient operating point
     - medium
     - the block-run decks leave gmin stepping on; a log is refused on the transient fallback, a last stepping method that failed, no analysis, an error or a failed measure; the whole-circuit passes use the same check
     - unit tests of the log check; ``make mismatch``
     - every seed's operating point found by gmin stepping (top_reset 32 to 44 s); all eight seeds finished
   * - C
     - the mismatch table was from the circuit of commit 08125bf, before Cs was drawn
     - low
     - ``make mismatch`` run again on today's circuit
     - ``make mismatch JOBS=4`` at commit 0c426d1 (README)
     - transfer error 0.5 to 1.0 LSB over the eight seeds, vrefm 10 to 15, rcal 13 to 17
   * - D
     - the correction step moved ff_85 from vrefm 12, rcal 17 to 13, 16 (1.0 to 1.5 LSB), and the model's first solve took vrefm 14 at ss_85 where the transistors give 13
     - medium
     - the solve takes both trims together, the pair with the smallest larger error at the two inputs; the first solve comes from the transistors' pass at nominal trims and the correction step adds only the model's change to their codes
     - unit tests on the model's ff_85 codes; ``convert`` at ss_85 and ff_85 (commit f74f1da) and at every corner in the CI run below
     - trims vrefm 12 to 14 and rcal 15 to 17, the circuit's first solve the same as the model's own at every corner; ff_85 now at 12, 17; transfer error over the row's 16 conversions 1.0 LSB at every corner (CI run of commit e84617e), against 0.5 to 1.5 LSB over the single channel's eight before (CI run of commit 3eccd0d); at ss_85 and ff_85 on the single channel 1.0 LSB at both (design notes)
   * - E
     - a row after an idle spell starts from unloaded pads, up to 0.63 LSB from steady running at code 962 (ss_85), against 0.25 LSB of droop in the column's budget; the single channel's first frames read 3.95 V one code low at ss_85 and ff_85
     - medium
     - the logic converts a frame every 500 ns whenever CLK runs, so the pads' load never stops; the datasheet asks for the first row after a reset or a stopped clock to be discarded (8 us, four of the pads' time constants); the row pass starts from the pads' state at the end of the pass at nominal trims
     - the row pass of ``convert`` at every corner; the model's droop lines
     - the pads start the row where the pass at nominal trims left them (VREFT 1.2987 to 1.2989 V, VREFM 0.8994 to 0.8996 V, VREFB 0.4989 to 0.4999 V over the corners); 3.95 V reads the same code on its near and far channel, or codes one apart, at every corner, with 16 frames between them
   * - F
     - the plan read the half-LSB offset, the buffers' ports, Cs and the convert bench otherwise than the project
     - low
     - the plan was brought up to date; the rows left the pending list. The plan's bench table still says that the convert bench calibrates on the model, which D changed (pending list)
     - reading the plan
     - sections 1, 4 and 7 of the plan read as the project does, except the convert bench's first solve
   * - DR-11
     - in row scan SAMP stays low in frames 1 to 15, so a preset tied to SAMP is lost and every channel but the first reads 275 codes high
     - high
     - the acquisition term drives RST_TOP and UP = P in every frame; SAMP is that term gated by the frame's sampling
     - logic testbench (UP = P from 11.5 to edge 1 in every frame of both modes); the fault ``sar_preset_on_samp``; the row pass
     - logic bench 0 failures over 1886 conversions in 32 rows and 15 resets; the fault gives 1711 failures and is caught; in the row pass every channel but the first reads within 1.0 LSB at every corner
   * - DR-12
     - the bridge's one output vector already carried 32 bits; the address and CH_ID would have hung every column deck
     - high
     - a second output port (ADDR, SAMP_ALL, CH_ID, VALID); d_cosim takes the ports in order, inputs first
     - the row pass reads CH_ID back in every frame and fails on a wrong channel
     - the row pass ran at every corner, and every frame's CH_ID named the channel asked for
   * - DR-13
     - the column's benches cost several times the plan's estimate and skipped corners
     - high
     - the convert bench's last pass is a row at every corner, each test input on a near and a far channel; hold and crosstalk are make targets
     - CI time with the row in (README)
     - the row is in the sign-off at every corner; CI time and CPU time in the README; the two sweeps are make targets
   * - DR-14
     - the transfer-error budget did not close for 16 channels
     - high
     - column terms resized (2.93 LSB in all); calibration on channel 0 only
     - the row pass: transfer error over 16 conversions and ``channel_match`` at every corner
     - transfer error 1.0 LSB over 16 conversions and near against far channel 1 code at every corner (CI run of commit e84617e); the budget holds while the pixels stay still, see G
   * - DR-15
     - TOP's reset residue and the pads' memory pass charge from channel k - 1 to channel k
     - low
     - both counted as crosstalk in the budget (0.1 LSB)
     - ``make crosstalk``: mid-scale channels after neighbours at 0.05 V and 3.95 V in turn
     - at ss_85 the mid-scale channels after 0.05 V and after 3.95 V all read 509, and TOP's level before the share differed by 0.003 mV on average between the two groups (0.005 LSB), against 0.1 LSB (``make crosstalk`` at ss_85, commit e84617e; ff_85 was not run)
   * - G
     - with its pixel stepped by 4.0 V after the sample, channel 15's CS node moved 1.3 to 6.4 mV over its hold at ff_85 against 1.0 mV: S_SAMP's nfet, off with up to 4.0 V across it, leaks, which the plan's hold estimate (0.1 nA, S_CH alone) left out
     - high
     - none yet: a longer S_SAMP nfet or a T-switch with its middle node held, each weighed against the acquisition's Ron and the injection's bow (pending list)
     - ``make hold`` at ff_85 and ss_85
     - ``make hold`` at ff_85 (commit e84617e, nominal trims): 0.05 V stepped to 4.05 V moved the CS node +1.29 mV and read code 21 against 20 on channel 0; 3.95 V stepped to -0.05 V moved it -6.44 mV and read 995 against 997 on channel 8, two codes low. at ss_85 +0.15 mV and -0.79 mV, each reading the same code as its near channel. Unmet at ff_85; on the pending list
   * - H
     - after power-up the pads charge from 40 uA into 100 nF for milliseconds, and rows converted meanwhile carry their error
     - medium
     - the datasheet asks for those rows to be discarded
     - none, the references' power-up was not simulated
     - no figure

Runs
----

- The results of the drawn core's repairs and of the column (A to G, DR-11 to DR-15) are from the
  ``.ci/run`` of commit e84617e on 2026-12-21 on a clean clone, with all sixteen channels, the drawn DAC's
  and every Cs's extraction and the routed logic's delays, unless a row names another run. ``make hold``
  and ``make crosstalk`` ran on the same commit. ``make mismatch`` ran at commit 0c426d1, on the single
  channel with the drawn Cs.
- The results of R-1 to R-9 and of DR-1 to DR-10 where they name no other run are from the ``.ci/run``
  of commit 3eccd0d on 2026-12-20, on the single channel.
- ``switch_ron`` (tau), ``first_settle`` and ``msb_step`` at ss_85 were run with ``signoff sim`` on the
  circuit of commit 3eccd0d. ``msb_step`` and ``first_settle`` now step at the routed logic's slowest
  clock-to-output and hold the column. ``msb_step`` at ss_85 on the column (commit e84617e, UP 3.335 ns
  and DN 2.735 ns after the falling edge) left TOP within 0.0046 mV of its final level at the next rising
  edge after bit 256's step up and within 0.022 mV after its step down, against 0.15 mV; ``first_settle``
  at ss_85 was started on the column and stopped unfinished. ``midscale`` and
  ``rail_z`` were run on the circuit of commit 08125bf.
- ``channel``, ``startup`` and the crossed corners are from ``make crossed`` and ``signoff sim`` runs on
  2026-12-20, recorded in the notes on crossed corners. On the column the ``channel`` bench was run at tt
  and its non-overlap figures at ff_85 and sf_m20, and ``startup`` at sf_m20 (dr7_failures 0).

Every block but the DAC, Cs and the comparator was simulated from its schematic with estimated wire
loads. The comparator was drawn after the runs above. The ``.ci/run`` of commits e39ebcb, 5daadf3 and
d5e74fb on 2026-12-21 repeated the sign-off on its extraction and passed (README).
