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
     - code widths 510 .. 513 are 0.9 to 1.2 LSB at vrefm 12 and at vrefm 20, at tt, in steps of 0.1 LSB, on the extracted DAC (0.9 to 1.1 LSB on the schematic before): no wide or missing code at mid-scale. The model with no mismatch, on the extracted DAC: DNL 0.21 to 0.22 LSB at vrefm 0, 0.05 LSB at vrefm 16 and 0.17 to 0.18 LSB at vrefm 31 (bit 1 swings from VREFM, so its steps grow as VREFM leaves the middle); with 5 mV on any one buffer at most 0.10 LSB; no missing code in any case (``model`` bench at tt and ss_m20)
   * - DR-2
     - sampling, share and first decision in half a cycle: a wrong first decision near 2.0 V
     - high
     - acquisition from edge 11.5, reset off at 0.5, preset release and SAMP off at 1, CH after a delay in prism_channel
     - ``first_settle`` bench at tt, ss_m20, ss_85, ff_85, starting from a previous code of 0 and of 1023; ``channel`` bench t_nov at all five corners; ``midscale`` code widths
     - first-decision settling at most 0.004 mV against 0.15 mV on the extracted DAC; t_nov 3.92 ns (ff_85) to 7.53 ns (sf_m20) against 3 ns, and at least 4.12 ns at the crossed corners
   * - DR-3
     - bond wire and on-chip capacitance ring (Q about 50); 1.5 mV at TOP at the next edge
     - high
     - C_on of 226 pF per DAC rail joined to its pad through R_d = 4.3 Ohm; the comparator's VREFM on a line of its own
     - ``rail_z`` bench at tt, ss_m20, ff_85 (1 MHz to 3 GHz); ``msb_step`` bench at tt, ss_m20, ff_85; ``refbuf_pm`` with R_d and C_on
     - rail impedance peaks at 4.35 to 5.12 Ohm at the band's 1 MHz edge, no resonance (4.06 to 5.56 Ohm at the crossed corners); TOP within 0.0009 mV (tt), 0.0105 mV (ss_m20), 0.022 mV (ss_85) and 0.0030 mV (ff_85) of its final level at the next edge on the extracted DAC, against 0.15 mV, after the comparator's tail bias was mended (0.141 mV at ss_m20 before, design notes); phase margin 79.1 to 84.3 deg
   * - DR-4
     - 1.8 V switches at 0.9 V had no gate drive at ss_m20
     - high
     - no VCM switches on bits 256 .. 2; TOP reset is a 5 V nfet on VDDH; VREFT switches are lvt pfets; no DAC switch narrower than 1 um
     - ``switch_ron`` bench at tt, ss_m20, ss_85; ``channel`` bench for S_SAMP and S_CH at all five corners; ``first_settle`` bench for TOP against VREFM when the reset opens
     - bit 256 at most 721 Ohm (ss_85, tau 1.9 ns with cap high), bit 16 at most 8.1 kOhm (tau 1.3 ns), reset 138 Ohm against 400; TOP within 0.132 mV of VREFM when the reset opens (ss_85) against 0.15 mV on the extracted DAC with the mended comparator, where the DAC's schematic gives 0.062 mV in the same bench; the difference is the drawn DAC's, and its cause was not pinned down; S_SAMP at most 1.71 kOhm against 2 kOhm, S_CH at most 538 Ohm (share tau at most 1.20 ns against 1.5 ns)
   * - DR-5
     - raw error 20 to 29 LSB against the function rows' 16 LSB: Cs parasitics and cap corners
     - high
     - Cs from unit cells, sized with the CS node's junctions to 100 Cu at tt
     - ``convert`` bench at every corner (raw offset and gain printed apart); ``channel`` bench charge per volt of Vpix
     - on the DAC's schematic: raw error 2.75 LSB at tt (stand-in), and at most 3.75 LSB over the corners with gain -0.03 to 0.14 % in the earlier CI run; Cs at 99.9 to 100.1 units over the corners. On the extracted DAC the raw error is 20.5 to 28.0 LSB, the gain -2.5 to -3.4 %: the extraction counts each drawn unit 3 % large (design notes), the row is open with a 'tool:' reason, and the trims still reach it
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
     - every transistor row met at ss_85 but the function rows, which miss at every corner on the extracted DAC for the reason under DR-5
   * - DR-9
     - the SNDR budget left no room for distortion
     - medium
     - comparator noise <= 200 uV, smooth INL <= 0.35 LSB, droop and settling <= 0.1 LSB rms
     - the model's SNDR with HD2, HD3 and noise floor apart; ``cmp_noise`` bench
     - SNDR met by 99 of 100 seeds 58.29 (ff_85) to 59.45 dB (ss_m20) against 55 dB. Without mismatch at tt: SNDR 59.76 dB, HD2 -86.2 dBc, HD3 -86.3 dBc, noise 0.362 LSB rms, so the noise dominates; the largest harmonic is HD2 at sf_m20 (-75.6 dBc), where the sampling switch's bow is largest. Comparator noise estimate 113 to 163 uV over the corners (preamplifier from .noise, latch by a hand formula)
   * - DR-10
     - calibration read single codes: up to 3.05 LSB after calibration
     - high
     - each calibration input converted at four levels a quarter LSB apart; vrefm balances the two errors; one correction step
     - unit tests of the calibration function (tests/test_calibration.py); ``make mismatch`` over eight seeds at tt; the model's error over 100 seeds at ss_m20
     - unit tests pass (offset 0.49 LSB, gain +-0.11 %, a 1.0 LSB bow of both signs, large errors); transfer error after calibration on transistors at most 1.0 LSB at every corner and 0.5 to 1.0 LSB over the eight mismatch seeds, on the extracted DAC. On the model at ss_m20, each of 100 seeds calibrated with its noise on: at most 1.50 LSB at the eight inputs (one conversion each), and the same at the other four corners

Runs
----

- The convert, phase-margin, decision-time and power figures are from the ``.ci/run`` of commit a88a3e1 on
  2026-12-20, with the drawn DAC's extraction in every whole-circuit bench.
- ``first_settle``, ``midscale`` and ``rail_z`` were run with ``signoff sim`` on the circuit of commit
  08125bf on 2026-12-20 and ``msb_step`` on the same circuit before its commit, all on the extracted DAC. ``first_settle`` at ss_85
  was also run on the DAC's schematic (``--schematic``) for comparison.
- ``channel``, ``startup`` and the crossed corners are from ``make crossed`` and ``signoff sim`` runs on
  2026-12-20, recorded in the notes on crossed corners. ``switch_ron`` was not run again, because the switches did not change.
- ``make mismatch`` ran on the circuit of commit 08125bf on 2026-12-20 (README).
- The model's figures (DR-1, DR-9, DR-10) are from the ``model`` bench in the ``.ci/run`` of commit 7bc64c2
  on 2026-12-20, at every corner.

Every block but the DAC was simulated from its schematic with estimated wire loads.
