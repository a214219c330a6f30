# prism-vth

prism-vth is a 10-bit, 2 MS/s single-ended SAR sensing channel on SKY130 for an AMOLED display driver.
It converts pixel threshold voltages from 0 to 4.0 V directly, with no scale-down capacitors and no
single-to-differential amplifier in front of it. A 2 pF sampling capacitor holds the pixel voltage and
shares its charge with the 10 pF top plate of the capacitor DAC, so the 4.0 V span lands on a 0.8 V
reference span. Two 5-bit trims (vrefm for offset, rcal for gain) restore the full code span after a
two-point calibration.

Sixteen channels share the line to the DAC. In row scan they sample a row of pixels at once and are
converted in turn, one a frame; in single mode one channel, chosen by CHSEL, samples and is converted in
every frame. The converter is hand-written SPICE on the sky130A kit, with synchronous SystemVerilog
control on sky130_fd_sc_hd cells. Every analog block is simulated as transistors together with the logic.

## Block diagram

```
 PIX0  --[S_SAMP 5 V TG]-- cs0  (prism_cs, 98 Cu drawn) --[S_CH 5 V nfet]--+ tap nearest the DAC
 ...                                                                        | LINE (wire, 16 taps 60 um apart) -- TOP
 PIX15 --[S_SAMP 5 V TG]-- cs15 (prism_cs, 98 Cu drawn) --[S_CH 5 V nfet]--+ far end                               |
 prism_seq: non-overlap delays once a column, latched 4-to-16 select, each channel's SAMP and CH gated in kit gates  |
                                                                                                                     |
   prism_cdac (drawn): 512 Cu common-centroid in a dummy ring, bits 256..2 in halves, bit 1 whole --------------------+
   prism_cdac_sw: half A at VREFT unless DN, half B at VREFB unless UP; TOP reset to VREFM (5 V nfet)
   prism_comparator: preamp + StrongARM + SR latch, TOP against VREFM ---> CMP --> prism_sar (RTL)
 VREF14 -- prism_ladder -- 3 x prism_mux32 -- prism_refbuf_n/p (followers) -- Rs -- pads (1 nH, 50 mOhm, 100 nF)
                                              pads -- R_d -- on-chip VREFT, VREFB rails with C_on
 CLK 24 MHz, SCAN, CHSEL[3:0] -- prism_sar: SAMP CH RST_TOP CMP_EN UP[8:0] DN[8:0] ADDR[3:0] SAMP_ALL
                                 --> CODE[9:0], CH_ID[3:0], VALID
```

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit d5e74fb on 2026-12-21 (`make test`, which
runs `signoff run` on the four configurations in `signoff/`; verdict SIGNOFF PASS for prism, prism_cdac, prism_cs and
prism_comparator). The capacitor DAC, every channel's sampling capacitor and the comparator are drawn
(`make layout`), and every whole-circuit figure below was simulated on their Magic extractions, with all
sixteen channels of the column. The other blocks were simulated from their schematics with estimated
wire loads. The logic ran in Icarus through ngspice's bridge, each output delayed by its routed
clock-to-output time at the corner, except in the power bench, where it ran as sky130_fd_sc_hd
transistors. The model ran on block simulations of the same corner, described in the datasheet
(`doc/datasheet.md`), which has every figure and the curves.

| figure | limit | result | worst corner | source |
|---|---|---|---|---|
| code span for 0 to 4.0 V, after calibration, 16 conversions of one row | at least 980 codes | 998.98 to 1001.06 codes | ss_85 | transistors, extracted DAC, Cs and comparator |
| transfer error at the eight inputs, each on a near and a far channel | within +-3 LSB | 0.5 to 1.5 LSB | ff_85 | transistors, extracted DAC, Cs and comparator |
| raw error at the calibration inputs, nominal trims, channel 0 | at most 16 LSB | 3.50 to 4.75 LSB | ss_85 | transistors, extracted DAC, Cs and comparator |
| model against the near channels' codes, same trims | within +-1.5 LSB | 0 to 1 code | ss_m20, ss_85, ff_85 | model and transistors |
| near against far channel, same input (project row) | at most 1 code | 0 to 1 code | ss_m20 | transistors |
| channel 15's CS node over its 7.5 us hold (project row) | at most 1.0 mV | 0.014 to 0.385 mV | ff_85 | transistors, extracted Cs |
| \|DNL\|, met by 99 of 100 seeds of 0.5 % unit mismatch | at most 0.8 LSB, no missing code | 0.504 to 0.543 LSB, no missing code | ff_85 | model |
| SNDR, 97.17 kHz full-range sine, met by 99 of 100 seeds | at least 55 dB | 58.71 to 59.63 dB | ff_85 | model |
| SNDR (stretch) | at least 58 dB | met, 58.71 dB at worst | ff_85 | model |
| \|INL\|, met by 99 of 100 seeds (stretch) | at most 0.5 LSB | 0.419 to 0.594 LSB, missed at sf_m20 and ff_85 | sf_m20 | model |
| phase margin of the reference buffers, fed through the ladder and muxes | at least 55 deg | 64.6 to 79.5 deg | ss_85 | transistors |
| comparator decision at 0.16 mV overdrive | at most 12 ns | 0.64 to 2.96 ns | ss_85 | extracted comparator |
| DAC switches' time constant, bits 256 to 16 (project rows, ss_m20 and ss_85) | at most 2.5 ns | 2.17 ns (VREFT), 2.14 ns (VREFB) | ss_85 | transistors, extracted DAC |
| power from VDD and VDDH at 2 MS/s, single mode | at most 2.4 mW | 0.973 mW | tt only | transistors, logic as cells |
| comparator noise (estimate from .noise) | at most 250 uV (stretch) | 99 to 139 uV rms | ff_85 | extracted comparator |
| DAC DNL from the extracted weights, no mismatch | at most 0.8 LSB | 0.046 to 0.064 LSB | ff_85 | extracted layout |
| drawn Cs in units of the drawn DAC's unit (project row) | 98.5 to 99.5 | 98.72 to 99.01 | ss_m20 | extracted layout |
| area of the drawn DAC, Cs and comparator | reported | 16,422, 3,226 and 3,808 um2 | | layout |
| comparator offset before trim, sigma of 30 samples | reported | 0.74 mV | tt | extracted comparator, mismatch |
| reference buffers' input offset, sigma of 30 samples | reported | 1.98, 1.80, 3.85 mV (VREFT, VREFM, VREFB) | tt | schematic, mismatch |
| logic testbench failures, unknown outputs after reset | 0 and 0 | 0 and 0 (1886 conversions in 32 rows and 15 resets) | | RTL, gate netlist |
| routing violations, setup and hold slack at 24 MHz, 5 % derate | 0, at least 0, at least 0 | 0, 0.165 ns, 0.151 ns | slow, fast | routed logic |

### Column

The convert bench's last pass is one row in row scan at the trims calibrated on channel 0 in single
mode. Test input i sits on channel i, near the DAC, and on channel 15 - i, toward the line's far end, so
the far channel of each pair holds longer. The row starts from the pads' state at the end of the pass
at nominal trims, which is their state in steady running. At tt (vrefm 13, rcal 16) the row gave:

| channel | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| input (V) | 0.050 | 0.600 | 1.150 | 1.700 | 2.300 | 2.850 | 3.400 | 3.950 | 3.950 | 3.400 | 2.850 | 2.300 | 1.700 | 1.150 | 0.600 | 0.050 |
| code | 25 | 162 | 299 | 437 | 587 | 724 | 862 | 999 | 999 | 862 | 724 | 587 | 437 | 299 | 162 | 25 |
| error (LSB) | +0.5 | 0.0 | -0.5 | 0.0 | 0.0 | -0.5 | 0.0 | -0.5 | -0.5 | 0.0 | -0.5 | 0.0 | 0.0 | -0.5 | 0.0 | +0.5 |

At tt the model, at the same trims, gave the near channels' codes. The calibrated trims were vrefm 12 to
14 and rcal 15 or 16 over the corners, the same as the model's own first solve at every corner but ff_85,
where the model took rcal 17 and the circuit's pass at nominal trims rcal 16 (vrefm 12 in both). The
largest error, 1.5 LSB, is at 3.950 V at ff_85 (code 1001 on channels 7 and 8). Every frame's CH_ID named
the channel that the logic was asked to convert. Channel 15's CS node, read before edge 1 of row frames 1
and 15 and stretched to its 7.5 us hold, moved 0.385 mV at ff_85, where S_CH leaks into the node, and at
most 0.045 mV at the other corners. `make hold` and `make crosstalk` take the two sweeps outside CI
(datasheet).

The drawn DAC (`layout/prism_cdac.png`) places 512 units and a ring of 100 dummies on a 4.48 by 4.84 um
pitch. Each half of every split bit is mirrored about the array's centre, with bit 1 and the terminating
unit in the middle four cells. TOP runs on met4 straps over the rows, and each bottom plate leaves on met2
tracks under its columns and met3 buses to its pin on the lower edge. The sampling capacitor
(`layout/prism_cs.png`) is 98 units of the same cell, strap and pitch, 14 by 7 in a ring of 44 dummies,
drawn by the same code (`layout/mim_unit.py`). Both rings and their taps are tied to a VSS port by metal.
Magic's sky130A rules count the met4 strap over each unit as about 0.6 fF of coupling to its bottom plate,
which capm shields in silicon, so every drawn unit reads 3 % above the kit's model. Cs and the DAC now
carry that over-count alike, and the ratio between them is the drawn one. The strap's fringe at the
edge of Cs adds almost one unit, so 98 units with the CS node's junctions and diode make the 100 units
that the full scale needs (design notes). Each cell has its own configuration (`signoff/prism_cdac.toml`,
`signoff/prism_cs.toml`), which passes DRC in KLayout and Magic, LVS, and its own row.

### Comparator

The comparator (`layout/prism_comparator.png`, 57.0 by 66.8 um) is drawn by the kit's own device
generators in Magic (`layout/prism_comparator.tcl` with its two parts). The preamplifier's input pair is
one common-centroid row of two-finger units, A B B A A B B A, with a dummy finger at each end and the
tail on the same axis; its poly loads are interleaved segments; and the latch's pairs, reset switches
and capacitors are mirrored about the same axis, each part in its own guard ring. Its configuration
(`signoff/prism_comparator.toml`) passes DRC in KLayout and Magic, LVS, the LEF check and the decision
row on the extraction at the five corners, and every whole-circuit bench of `signoff/prism.toml`
simulates the extraction. The schematic keeps no estimated wire loads of its own.
`make comparator` at commit 5931983 ran each bench on both views:

| figure | schematic | extracted | worst corner |
|---|---|---|---|
| decision time at 0.16 mV overdrive, four decisions a corner (limit 12 ns) | 0.47 to 1.75 ns | 0.65 to 2.96 ns | ss_85 |
| input offset before trim, sigma of 30 samples at tt | 1.05 mV | 0.74 mV | |
| input-referred noise, estimate from .noise | 114 to 165 uV rms | 99 to 139 uV rms | ff_85 |
| preamplifier gain at 1 kHz | 10.0 to 12.0 | 10.7 to 12.8 | ff_85 |
| capacitance at INP, the load on TOP | 368 to 397 fF | 417 to 453 fF | sf_m20 |

The extraction, with its wiring's capacitance, decides more slowly and still within a quarter of its
limit. Its preamplifier gain is 5 to 7 % higher and its noise estimate lower; the cause was not traced.
The load on TOP grows by about 50 fF, 0.4 % of TOP's 13 pF, which the gain trim takes up.

The convert bench converts the two calibration inputs on channel 0 on transistors at nominal trims,
which gives the raw error and the calibration's first solve, and makes the correction step on the model
at its corner. It then converts one row in row scan on transistors at the final trims (Column, above).
`make typical` calibrates the circuit itself in three passes on transistors in single mode and converts
the eight inputs on channel 0; it was not run on the column.

### Model

`prism/model.py` converts frame by frame. At every event of a frame (the reset, the preset's release,
the share and each bit's move) it keeps TOP's charge, books the charge that each reference rail gives to
its plates, and lets each reference pad recover through its resistance into its capacitor. It carries
the comparator's offset and noise, the kT/C noise of the sample and of the reset, and 0.5 % unit
mismatch from fixed seeds. The `model` bench (`prism/model_bench.py`) first simulates the blocks at its
corner (the extracted DAC's capacitances, TOP's capacitance and reset charge, the channel's charge table,
the references at every trim code, each pad's resistance and recovery time, the comparator's offset and
noise), then calibrates each of 100 seeds with the circuit's own calibration function and takes DNL and
INL on held inputs and a 4096-point spectrum. The convert bench runs the same block simulations for its
correction step and compares the model's codes with the near channels' codes of its row at the same
trims.

The pads' memory is small but real: a held 3.8 V input leaves VREFT 0.21 to 0.37 mV low and VREFB
0.16 to 0.30 mV high, which moves the edge of code 962 by -0.36 to -0.63 LSB over the corners. The
calibration takes it out with the gain, and the calibration inputs alternate so that both see the same
history.

### Logic

`prism_sar` runs one conversion a frame in either mode. An acquisition term, high from 11.5 to edge 1 of
every frame, holds TOP's reset and the DAC's preset, and SAMP is that term gated by the frame's sampling
(every frame in single mode, the row's last frame in row scan). ADDR, SAMP_ALL and the next mode are
decided at 10.5 and change at 11.5; CH_ID is registered with CODE. RST_N is asserted at once and
released through two falling-edge stages. The analog top decodes ADDR in prism_seq.

`tb/prism_sar_tb.sv` drives the logic through a charge-balance model of the DAC, the comparator and
sixteen channels, each with its own input, written in SystemVerilog. It checks every code, CH_ID, the
preset in every acquisition, SAMP against CH on every half cycle, a change of SCAN at every frame of a
row, CHSEL changes in every frame, and reset releases at 14 points across a clock period.
`tb/prism_sar_reset_tb.sv` starts from unknown inputs and counts outputs that stay unknown after reset,
on the RTL and on the synthesised gate netlist. `flow/run.sh` takes prism_sar through the stock OpenROAD
flow on sky130_fd_sc_hd at 24 MHz, with both clock edges constrained in `flow/prism_sar.sdc`, times the
routed block at ss (1.60 V, -40 C) and ff (1.95 V, -40 C) with a 5 % derate, and writes each output's
clock-to-output delay at ss, ff and tt. The whole-circuit benches delay each output of the logic by that
figure at their corner, in XSPICE buffers between the bridge and the analog top.

### Mismatch

`make mismatch` converts at tt over eight fixed mismatch seeds, each calibrated on its own circuit in
three passes on transistors. Its run at commit 0c426d1 on 2026-12-21 (`make mismatch JOBS=4`, the circuit
above with the drawn Cs and the widened DAC switches) gave:

| seed | vrefm | rcal | raw error (LSB) | code span (codes) | transfer error (LSB) |
|---|---|---|---|---|---|
| 1 | 11 | 16 | 4.50 | 1000.00 | 1.0 |
| 2 | 11 | 17 | 5.00 | 998.98 | 1.0 |
| 3 | 15 | 14 | 4.25 | 1000.59 | 0.5 |
| 4 | 14 | 15 | 3.25 | 1001.02 | 1.0 |
| 5 | 14 | 17 | 2.50 | 1000.59 | 0.5 |
| 6 | 10 | 16 | 6.50 | 1000.43 | 1.0 |
| 7 | 12 | 13 | 9.75 | 999.32 | 1.0 |
| 8 | 14 | 15 | 4.25 | 999.15 | 0.5 |

Every seed calibrated, with a transfer error of at most 1.0 LSB. That commit's calibration still rounded
the gain on its own before the offset (design notes). The trims span vrefm 10 to 15 and rcal 13 to 17,
at least 10 steps inside either end of their reach.

### CI time

`make test` took 3892 s (64.9 minutes) on 8 cores in the run above, against an aim of 30 minutes, and its
processes used 409 CPU minutes, against 190 (the `times` line of `.ci/run`). A 2-core machine would need
at least 205 minutes, past CI's limit of 2 hours; that is an estimate, and no 2-core run was made. Both
aims are missed and stand on the pending list.

The column doubles the cost of a simulated frame: a pass has 11,030 equations against 5,219 for the
single channel and 1,955 MOS in ngspice's inventory against about 920 (design notes). The convert bench
is the long path. Its pass at nominal trims (8 frames) took 20 to 23 minutes under CI's load and its row
pass (17 frames) 31 to 33 minutes, after the pass at nominal trims, since the row takes its trims from
it. By ngspice's own count the ten passes took 267.8 of the 409 CPU minutes. Both are needed at every
corner by the rows that they feed: the raw error comes from the first, and the code span, transfer error,
channel match, hold droop and the model's agreement from the second. Step ceilings of 2 to 20 ns, trtol, itl4,
bypass and Gear integration were tried on the first three frames of the row at tt, and none cuts the cost
without moving a judged figure (design notes). The block runs that give the model its parameters cost
about 5 CPU minutes a set (287 s on one core at tt), and the convert bench, the model bench and the load
fault each run a set at every corner. The faults rerun the model bench at every corner after the rows.

`make signoff` gives each bench run at most two cores and runs as many at once as there are cores. It
starts `signoff/prism.toml` first and runs the three drawn blocks' configurations beside it on two cores.
Runs of one design differ by several minutes, mostly in how long the same passes take under the machine's
load. The clean-clone runs of commit 5daadf3 took 75.0 minutes and 460 CPU minutes, its ten passes 303.6
CPU minutes for iterations within 0.2 % of these, and that of commit 6d00d4c, whose figures equal those
above, 75.7 minutes and 469 CPU minutes (it failed only on the planted cross-link slip, whose patch no
longer applied). Each column pass holds about 1.3 GB, so running other simulations beside the sign-off
can run the machine out of memory.

What is still open is listed in `signoff/pending`, and the design review's tests are in
`doc/design_review.rst`. The crossed corners, which run outside CI, are in `doc/crossed-corners.md`.

## Commands

Both commands do their own set-up on a machine that has the tools listed below.

| command | what it does |
|---|---|
| `make typical` | builds the logic, calibrates the circuit itself at tt (1.8 V, 27 C) and converts the eight DC inputs, then prints each code and its error in LSB |
| `make test` | builds everything from source, runs the unit tests, runs `signoff run` on every configuration in `signoff/` and prints the pending list |

Other targets:

| command | what it does |
|---|---|
| `make convert CORNER=ss_m20` | the typical conversion at another corner, calibrated on the circuit |
| `make model CORNER=ss_m20` | the model on that corner's block runs: SNDR, DNL and INL met by 99 of 100 seeds, and the design review's model runs |
| `make calibrate CORNER=ss_m20` | converts the two calibration inputs on the model at that corner and prints both trims (`vrefm=14 rcal=15`) |
| `make plots RUN=...` | redraws the datasheet's curves from a finished `make test`, naming the run |
| `make layout` | draws the capacitor DAC, the sampling capacitor and the comparator into `build/layout/` and redraws their pictures in `layout/` |
| `make views` | writes a LEF abstract of each drawn block into `build/views/` |
| `make comparator` | the drawn comparator beside its schematic at every corner: decision time, offset (30 samples at tt), noise estimate and the load on TOP |
| `make mismatch` | the convert bench at tt over eight fixed mismatch seeds, each calibrated on its own circuit, one run a core |
| `make hold` | rows in row scan at ss_85 and ff_85 with channel 15 at 0.05 V and at 3.95 V and its pixel stepped by 4.0 V after the sample: its code and its CS node's move |
| `make crosstalk` | a row at ss_85 and ff_85 with mid-scale channels between neighbours at 0.05 V and 3.95 V in turn: their codes and TOP's residue before each share |
| `make crossed` | each block's shortest bench at the crossed corners of `review/crossed.toml` |
| `make review` | the design-review benches |


## Tools

The project needs ngspice 45 (with the Icarus bridge `ivlng`), Icarus Verilog, Yosys with `read_slang`,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout with its Python module, Magic and Netgen,
the sky130A kit under `$PDK_ROOT`, Python 3.11 with pytest and NumPy (matplotlib for `make plots`
only), and `signoff`, the sign-off command of this workplace. `signoff run` judges every row of the specification over the corners. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list `signoff/pending`, which CI prints.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| PIX0 .. PIX15 | in | 0 to 4.0 V | pixel voltages, one a channel, sampled at edge 1 of their frame |
| CLK | in | VDD | 24 MHz clock, 12 cycles a conversion |
| RST_N | in | VDD | reset of the logic, active low, synchronised inside |
| SCAN, CHSEL[3:0] | in | VDD | row scan (SCAN = 1), or single mode on channel CHSEL |
| TRIM_VREFM[4:0] | in | VDD | offset trim, 1 LSB a step, 16 nominal |
| TRIM_RCAL[4:0] | in | VDD | gain trim, 0.25 % a step, 16 nominal |
| VREF14 | in | 1.4 V | reference for the ladder and the bias, source impedance at most 100 Ohm |
| PADT, PADM, PADB | out | 1.3, 0.9, 0.5 V | reference pads, each with 100 nF to VSS off chip |
| CODE[9:0], CH_ID[3:0], VALID | out | VDD | result and its channel, registered at edge 11.5 of the frame, VALID high for one cycle |
| VDD | supply | 1.62 to 1.98 V | core |
| VDDH | supply | 4.5 to 5.5 V | 5 V front end and level shifters |
| VSS | supply | 0 V | ground |

VDDH and VDD should be up before PIX is driven. With either supply absent and PIX at 4.0 V, at most 0.8 uA
flows from PIX (start-up bench), because S_SAMP's well follows the higher of PIX and VDDH. While
sampling, that well is tied to VDDH, so PIX must stay below VDDH + 0.3 V.
