# prism-vth

prism-vth is a 10-bit, 2 MS/s single-ended SAR sensing channel on SKY130 for an AMOLED display driver.
It converts pixel threshold voltages from 0 to 4.0 V directly, with no scale-down capacitors and no
single-to-differential amplifier in front of it. A 2 pF sampling capacitor holds the pixel voltage and
shares its charge with the 10 pF top plate of the capacitor DAC, so the 4.0 V span lands on a 0.8 V
reference span. Two 5-bit trims (vrefm for offset, rcal for gain) restore the full code span after a
two-point calibration.

The converter is hand-written SPICE on the sky130A kit, with synchronous SystemVerilog control on
sky130_fd_sc_hd cells. Every analog block is simulated as transistors together with the logic.

## Block diagram

```
 PIX --[S_SAMP 5 V TG]-- CS (Cs, 99 Cu) --[S_CH 5 V nfet]-- LINE (16-channel line, 15 off stubs) - TOP
                                                                                                  |
   prism_cdac (drawn): 512 Cu common-centroid in a dummy ring, bits 256..2 in halves, bit 1 whole -+
   prism_cdac_sw: half A at VREFT unless DN, half B at VREFB unless UP; TOP reset to VREFM (5 V nfet)
                                                                                                  |
   prism_comparator: preamp + StrongARM + SR latch, TOP against VREFM ---> CMP --> prism_sar (RTL)
 VREF14 -- prism_ladder -- 3 x prism_mux32 -- prism_refbuf_n/p -- Rs -- pads (1 nH, 50 mOhm, 100 nF)
                                              pads -- R_d -- on-chip VREFT, VREFB rails with C_on
 CLK 24 MHz -- prism_sar: SAMP CH RST_TOP CMP_EN UP[8:0] DN[8:0] --> CODE[9:0], VALID
```

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit 7bc64c2 on 2026-12-20
(`make test`, which runs `signoff run` on both configurations in `signoff/`; verdicts SIGNOFF PASS for
prism_cdac and SIGNOFF OPEN for prism). The capacitor DAC is drawn (`make layout`), and every
whole-circuit figure below was simulated on its Magic extraction. The other blocks were simulated from
their schematics with estimated wire loads. The logic ran in Icarus through ngspice's bridge, except in
the power bench, where it ran as sky130_fd_sc_hd transistors. The model ran on block simulations of
the same corner, described in the datasheet (`doc/datasheet.md`), which has every figure and the
curves.

| figure | limit | result | worst corner | source |
|---|---|---|---|---|
| code span for 0 to 4.0 V, after calibration | at least 980 codes | 998.9 to 1001.0 codes | tt | transistors, extracted DAC |
| transfer error at the eight inputs, after calibration | within +-3 LSB | 1.0 LSB at every corner | all | transistors, extracted DAC |
| model against transistors at the eight inputs | within +-1.5 LSB | 1 code at every corner | all | model and transistors |
| \|DNL\|, met by 99 of 100 seeds of 0.5 % unit mismatch | at most 0.8 LSB, no missing code | 0.457 to 0.484 LSB, no missing code | ff_85 | model |
| SNDR, 97.17 kHz full-range sine, met by 99 of 100 seeds | at least 55 dB | 58.29 to 59.45 dB | ff_85 | model |
| SNDR (stretch) | at least 58 dB | met, 58.29 dB at worst | ff_85 | model |
| \|INL\|, met by 99 of 100 seeds (stretch) | at most 0.5 LSB | 0.391 to 0.556 LSB, missed at sf_m20 | sf_m20 | model |
| raw error at the calibration inputs, nominal trims | at most 16 LSB | 20.5 to 28.0 LSB, open (see below) | ff_85 | transistors, extracted DAC |
| the same on the DAC's schematic (stand-in) | at most 16 LSB | 2.75 LSB | tt only | transistors, DAC schematic |
| phase margin of the reference buffers | at least 55 deg | 79.1 to 84.3 deg | ss_85 | transistors |
| comparator decision at 0.16 mV overdrive | at most 12 ns | 0.47 to 1.78 ns | ss_85 | schematic |
| power from VDD and VDDH at 2 MS/s | at most 2.4 mW | 0.960 mW | tt only | transistors, logic as cells |
| comparator noise (estimate from .noise) | at most 250 uV (stretch) | 113 to 163 uV rms | ff_85 | schematic |
| DAC DNL from the extracted weights, no mismatch | at most 0.8 LSB | 0.046 to 0.064 LSB | ff_85 | extracted layout |
| area of the drawn DAC | reported | 16,422 um2 (152.8 x 107.5 um) | | layout |
| comparator offset before trim, sigma of 30 samples | reported | 1.06 mV | tt | schematic, mismatch |
| reference buffers' input offset, sigma of 30 samples | reported | 1.98, 1.80, 3.85 mV (VREFT, VREFM, VREFB) | tt | schematic, mismatch |
| logic testbench failures, unknown outputs after reset | 0 and 0 | 0 and 0 | | RTL, gate netlist |
| routing violations, setup and hold slack at 24 MHz, 5 % derate | 0, at least 0, at least 0 | 0, 0.298 ns, 0.155 ns | slow, fast | routed logic |

The raw error at nominal trims misses its 16 LSB on the extracted DAC because of the extraction rather
than the circuit. Magic's sky130A rules keep the MIM top plate (capm) on a plane of its own, so the
met4 strap on each unit is counted as about 0.6 fF of coupling to the bottom plate, which capm shields in
silicon. The drawn unit then reads 3 % above the kit's model, against a sampling capacitor that is
still a schematic, and the raw gain moves by -2.5 to -3.4 %. The trims still take it out (rcal 2 to 6
of 0 to 31). On the DAC's schematic the same bench gives 2.75 LSB. Both rows are open in
`signoff/pending` with a reason that starts with 'tool:', and `make standin` (part of `make test`)
holds the schematic figure to the limit. The design notes have the details and the trims' reach. The
model, which reads the extracted capacitances, finds the same raw errors (+2 and -21 to -28 LSB).

The drawn array (`layout/prism_cdac.png`) places 512 units and a ring of 100 dummies on a 4.48 by
4.84 um pitch. Each half of every split bit is mirrored about the array's centre, with bit 1 and the
terminating unit in the middle four cells. TOP runs on met4 straps over the rows, and each bottom plate
leaves on met2 tracks under its columns and met3 buses to its pin on the lower edge. Its own
configuration, `signoff/prism_cdac.toml`, passes DRC in KLayout and Magic, LVS and `cdac_dnl`.

The typical conversion (`make typical`, the convert bench at tt in the same run) calibrated to vrefm 13
and rcal 5 and gave:

| input (V) | 0.050 | 0.600 | 1.150 | 1.700 | 2.300 | 2.850 | 3.400 | 3.950 |
|---|---|---|---|---|---|---|---|---|
| code | 25 | 162 | 299 | 437 | 586 | 724 | 861 | 999 |
| error (LSB) | +0.5 | 0.0 | -0.5 | 0.0 | -1.0 | -0.5 | -1.0 | -0.5 |
| model code | 25 | 162 | 299 | 437 | 586 | 724 | 861 | 998 |

### Model

`prism/model.py` converts by charge balance at TOP, with the comparator's offset and noise, the kT/C
noise of the sample and of the reset, and 0.5 % unit mismatch from fixed seeds. The `model` bench
(`prism/model_bench.py`) first simulates the blocks at its corner (the extracted DAC's capacitances,
TOP's capacitance and reset charge, the channel's charge table, the references at every trim code, the
comparator's offset and noise), then calibrates each of 100 seeds with the circuit's own calibration
function and takes DNL, INL and a 4096-point spectrum. The convert bench runs the same block
simulations beside its circuit passes and compares the model's codes with the transistors' at the same
trims. The datasheet describes each block run.

### Logic

`tb/prism_sar_tb.sv` converts 1418 inputs across the range, both ends and mid-scale included, through a
charge-balance model of the DAC and comparator written in SystemVerilog, and checks every code and the
frame's outputs on every half cycle. `tb/prism_sar_reset_tb.sv` starts from unknown inputs and counts
outputs that stay unknown after reset, on the RTL and on the synthesised gate netlist. `flow/run.sh`
takes prism_sar through the stock OpenROAD flow on sky130_fd_sc_hd at 24 MHz, with both clock edges
constrained in `flow/prism_sar.sdc`, and times the routed block at ss (1.60 V, -40 C) and ff (1.95 V,
-40 C) with a 5 % derate. The flow's timing showed the preset bits of UP dropping for up to 1.2 ns at
edge 11.5, which the RTL no longer does (design notes).

### Mismatch

`make mismatch` converts at tt over eight fixed mismatch seeds, on the extracted DAC. Its run on the
circuit of commit 08125bf (2026-12-20) gave:

| seed | vrefm | rcal | raw error (LSB) | code span (codes) | transfer error (LSB) |
|---|---|---|---|---|---|
| 1 | 13 | 4 | 23.75 | 1001.28 | 1.0 |
| 2 | 14 | 5 | 21.75 | 999.15 | 0.5 |
| 3 | 13 | 3 | 26.00 | 1000.00 | 0.5 |
| 4 | 12 | 5 | 24.50 | 998.72 | 1.0 |
| 5 | 14 | 6 | 19.50 | 1000.85 | 0.5 |
| 6 | 12 | 6 | 22.50 | 999.41 | 0.5 |
| 7 | 11 | 3 | 27.75 | 1000.85 | 0.5 |
| 8 | 13 | 5 | 22.25 | 1000.43 | 1.0 |

Every seed calibrates, with a transfer error of at most 1.0 LSB. The raw errors carry the extraction's
gain shift described above.

### CI time

`make test` took 3099 s (52 minutes) on 8 cores in the run above, against an aim of 30 minutes, and its
processes used 352 minutes of CPU time. The convert bench is the long path. Each of its three passes at
a corner is one transient run of eight conversions, and one pass took 9.2 minutes on an idle core of
this machine (tt, timed alone on 2026-12-20). Under the load of the other benches the passes took 12 to
17 minutes each. The clean-clone runs before the model existed used 80 CPU minutes in all for 18
such passes and everything else, so each pass then took under half of today's 9.2 minutes. The decks
have changed since only in the logic's handling of the preset bits. The model's
block runs add about 4 CPU minutes at each corner in the model bench, in the convert bench and in the
planted comparator fault. They run at a lower priority, so the passes keep the cores. The overrun is
listed in `signoff/pending`.

What is still open is listed in `signoff/pending`, and the design review's tests are in
`doc/design_review.rst`. The crossed corners, which run outside CI, are in `doc/crossed-corners.md`.

## Commands

Both commands do their own set-up on a machine that has the tools listed below.

| command | what it does |
|---|---|
| `make typical` | builds the logic, calibrates the circuit at tt (1.8 V, 27 C) and converts the eight DC inputs, then prints each code and its error in LSB |
| `make test` | builds everything from source, runs the unit tests, runs `signoff run` on every configuration in `signoff/` and prints the pending list |

Other targets:

| command | what it does |
|---|---|
| `make convert CORNER=ss_m20` | the typical conversion at another corner |
| `make model CORNER=ss_m20` | the model on that corner's block runs: SNDR, DNL and INL met by 99 of 100 seeds, and the design review's model runs |
| `make calibrate CORNER=ss_m20` | converts the two calibration inputs on the model at that corner and prints both trims (`vrefm=14 rcal=6`) |
| `make plots RUN=...` | redraws the datasheet's curves from a finished `make test`, naming the run |
| `make layout` | draws the capacitor DAC into `build/layout/prism_cdac.gds` and redraws `layout/prism_cdac.png` |
| `make mismatch` | the convert bench at tt over eight fixed mismatch seeds, one run a core |
| `make standin` | the convert bench on the DAC's schematic at tt, held to the raw-error limit |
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
| PIX | in | 0 to 4.0 V | pixel voltage, sampled at edge 1 of each frame |
| CLK | in | VDD | 24 MHz clock, 12 cycles a conversion |
| RST_N | in | VDD | asynchronous reset of the logic, active low |
| TRIM_VREFM[4:0] | in | VDD | offset trim, 1 LSB a step, 16 nominal |
| TRIM_RCAL[4:0] | in | VDD | gain trim, 0.25 % a step, 16 nominal |
| VREF14 | in | 1.4 V | reference for the ladder and the bias, source impedance at most 100 Ohm |
| PADT, PADM, PADB | out | 1.3, 0.9, 0.5 V | reference pads, each with 100 nF to VSS off chip |
| CODE[9:0], VALID | out | VDD | result, registered at edge 11.5 of the frame, VALID high for one cycle |
| VDD | supply | 1.62 to 1.98 V | core |
| VDDH | supply | 4.5 to 5.5 V | 5 V front end and level shifters |
| VSS | supply | 0 V | ground |

VDDH and VDD should be up before PIX is driven. With either supply absent and PIX at 4.0 V, at most 0.8 uA
flows from PIX (start-up bench), because S_SAMP's well follows the higher of PIX and VDDH. While
sampling, that well is tied to VDDH, so PIX must stay below VDDH + 0.3 V.
