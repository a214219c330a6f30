# prism-vth datasheet

prism-vth is a 10-bit, 2 MS/s single-ended SAR converter on SKY130 that reads AMOLED pixel threshold
voltages from 0 to 4.0 V. A 2 pF sampling capacitor takes the pixel voltage through a 5 V transmission
gate and shares its charge with the 10 pF top plate of a binary capacitor DAC, so the 4.0 V span lands
on a 0.8 V reference span. The DAC switches its split bits between VREFT and VREFB around their exact
midpoint, a preamplifier and StrongARM latch compare the top plate with VREFM, and synchronous logic
runs one conversion in 12 cycles of a 24 MHz clock. Two 5-bit trims restore the offset and the gain
after a two-point calibration.

Every figure below names its source: the model (Python, on block simulations of the same corner), the
schematic, transistors (the whole converter in ngspice with its logic), or the extracted layout (the
drawn capacitor DAC, extracted by Magic). Unless a line says otherwise, every figure comes from the
`.ci/run` of commit 7bc64c2 on a clean clone on 2026-12-20, which ran `signoff run` on both
configurations over the five corners.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| PIX | in | 0 to 4.0 V | pixel voltage, sampled at edge 1 of each frame |
| VOFF | in | 0 to 4.0 V | far side of the 15 other channels' switches on the shared line |
| CLK | in | VDD | 24 MHz clock, 12 cycles a conversion |
| RST_N | in | VDD | reset of the logic, active low, asserted asynchronously and released from a register on the rising edge of CLK |
| TRIM_VREFM[4:0] | in | VDD | offset trim, 4.0 mV (1 LSB) a step, 16 nominal |
| TRIM_RCAL[4:0] | in | VDD | gain trim, 0.25 % a step, 16 nominal |
| VREF14 | in | 1.4 V | reference for the ladder and the bias, source impedance at most 100 Ohm |
| PADT, PADM, PADB | out | 1.3, 0.9, 0.5 V | reference pads, each with 100 nF to VSS off chip (1 nH and 50 mOhm allowed) |
| CODE[9:0] | out | VDD | result of the last frame, registered at edge 11.5 |
| VALID | out | VDD | high for one cycle from edge 11.5 when CODE is new |
| VDD | supply | 1.62 to 1.98 V | core, logic, comparator and references |
| VDDH | supply | 4.5 to 5.5 V | 5 V front end and level shifters |
| VSS | supply | 0 V | ground and substrate |

The reset release is not synchronised inside the block. A release within 4 ns of a clock edge can
split the logic's registers across that edge and spoil the first frame, so RST_N must come from a
register on CLK.

## Operating conditions

| condition | value |
|---|---|
| VDD | 1.62 to 1.98 V |
| VDDH | 4.5 to 5.5 V |
| temperature | -20 to 85 C |
| CLK | 24 MHz, 50 % duty cycle (2 MS/s) |
| PIX source | simulated with 500 Ohm and 10 pF of column line |
| PIX during sampling | at most VDDH + 0.3 V |

Power up VDDH and VDD before PIX is driven. With either supply absent and PIX at 4.0 V, at most
0.8 uA flows from PIX, because the well of the sampling switch follows the higher of PIX and VDDH, and
every 5 V switch is held off while VDD is absent. This figure is from the startup bench at every corner
and crossed corner, in the `signoff sim` and `make crossed` runs of 2026-12-20 that the design review
lists under DR-7.

## Conversion frame

A frame is 12 clock cycles (500 ns). Edges are counted from the frame's first rising edge 0.

| edge | action |
|---|---|
| 11.5 of the frame before | CODE and VALID registered; CH off; TOP reset to VREFM; bits 256, 16, 2 and 1 set to VREFT (the preset) and the rest to the midpoint; SAMP on |
| 0.5 | TOP reset off |
| 1 | preset released to the midpoint; SAMP off, which is the sampling instant after about 62 ns of acquisition |
| 1 + 4 to 8 ns | CH on, after a delay in the channel that keeps SAMP and CH apart (3.9 to 7.5 ns over the corners in the channel bench, design review DR-2) |
| 2 to 11 | one decision on each rising edge; the logic registers it at the following falling edge and moves that bit's capacitor |

The ideal transfer puts 0 V at the middle of code 12 and 4.0 V at the middle of code 1012, 4.000 mV a
code. The eight test inputs are 0.050, 0.600, 1.150, 1.700, 2.300, 2.850, 3.400 and 3.950 V. Because
the comparator decides against VREFM itself, the nominal transfer puts 0 V on the edge of codes 11 and
12, half an LSB below the ideal one. The vrefm trim moves in whole LSB, so the calibration leaves up to
half an LSB of that offset.

## Calibration

The two trims are set once for each part, at its temperature and supplies:

1. Set both trims to 16 and convert 0.200 V and 3.800 V, each at four levels a quarter LSB apart
   (for example 0.1985, 0.1995, 0.2005 and 0.2015 V), and take the mean code of each.
2. Set rcal from the slope between the two means (0.25 % a step), then vrefm so that the errors at the
   two inputs balance (1 LSB a step; each step up moves every code down by one).
3. Convert the eight levels again at those trims, solve again, and move each trim by at most one step.

`make calibrate CORNER=...` runs this procedure on the model. The convert bench runs the same Python
function on the transistor circuit.

## Results

The corners are tt (1.8 V, 5.0 V, 27 C), ss_m20 (1.62 V, 4.5 V, -20 C, passives high), ss_85 (1.62 V,
4.5 V, 85 C, passives high), sf_m20 (1.62 V, 5.5 V, -20 C) and ff_85 (1.98 V, 5.5 V, 85 C, passives low).
Each range runs from the best to the worst corner, and the worst corner is named.

| figure | limit | result | worst corner | source |
|---|---|---|---|---|
| code span for 0 to 4.0 V, after calibration | at least 980 codes | 998.9 to 1001.0 codes | tt | transistors, extracted DAC |
| transfer error at the eight inputs, after calibration | within +-3 LSB | 1.0 LSB at every corner | all | transistors, extracted DAC |
| model against transistors at the eight inputs, same trims | within +-1.5 LSB | 1 code at every corner | all | model and transistors |
| \|DNL\|, met by 99 of 100 seeds of 0.5 % unit mismatch | at most 0.8 LSB, no missing code | 0.457 to 0.484 LSB, no missing code in 500 seeds | ff_85 | model, extracted DAC |
| SNDR, 97.17 kHz full-range sine, 4096 samples, met by 99 of 100 seeds | at least 55 dB (58 dB stretch) | 58.29 to 59.45 dB | ff_85 | model |
| \|INL\|, met by 99 of 100 seeds (stretch) | at most 0.5 LSB | 0.391 to 0.556 LSB, missed at sf_m20 | sf_m20 | model |
| raw error at the calibration inputs, nominal trims | at most 16 LSB | 20.5 to 28.0 LSB, open (see open items) | ff_85 | transistors, extracted DAC |
| the same on the DAC's schematic (stand-in) | at most 16 LSB | 2.75 LSB | tt only | transistors, DAC schematic |
| phase margin of each reference buffer | at least 55 deg | 79.1 to 84.3 deg | ss_85 | transistors |
| comparator decision at 0.16 mV overdrive | at most 12 ns | 0.47 to 1.78 ns | ss_85 | schematic |
| power from VDD and VDDH at 2 MS/s | at most 2.4 mW | 0.960 mW | tt only | transistors, logic as cells |
| comparator noise, input-referred | reported (250 uV stretch) | 113 to 163 uV rms, an estimate from .noise | ff_85 | schematic |
| comparator offset before trim, sigma of 30 samples | reported | 1.06 mV | tt only | schematic, mismatch |
| reference buffers' input offset, sigma of 30 samples | reported | 1.98, 1.80 and 3.85 mV (VREFT, VREFM, VREFB) | tt only | schematic, mismatch |
| DAC DNL from the extracted weights, no mismatch | at most 0.8 LSB | 0.046 to 0.064 LSB | ff_85 | extracted layout |
| logic testbench, failed checks | 0 | 0 (1418 conversions, every code seen) | | RTL |
| outputs unknown after reset | 0 | 0 (RTL and gate netlist) | | RTL, gates |
| routing violations, stock OpenROAD flow | 0 | 0 | | routed logic |
| setup slack at 24 MHz, 5 % derate | at least 0 ns | 0.298 ns | slow (ss, 1.60 V, -40 C) | routed logic |
| hold slack, 5 % derate | at least 0 ns | 0.155 ns | fast (ff, 1.95 V, -40 C) | routed logic |

The comparator's noise figure is an estimate because ngspice has no periodic noise analysis. The
preamplifier's share is its output noise from .noise divided by its gain, and the latch's share is a
hand formula for the StrongARM's integration noise, divided by the same gain. The model draws this
noise at every decision, with the kT/C noise of the sample and of TOP's reset.

### The model

The model converts by charge balance at TOP. After the reset opens and the preset is released, TOP
holds the channel's charge for the pixel voltage, TOP's reset charge and the preset's step. Each
decision compares TOP's deviation from VREFM, the charge over the total capacitance, with the
comparator's offset plus its noise, and moves half A or half B of that bit between VREFT and VREFB.
Bit 1 moves from VREFM. Its parameters come from block runs that the same bench makes at its corner:

| parameter | block run |
|---|---|
| each bottom plate's capacitance to TOP | AC on the extracted DAC |
| TOP's capacitance with the channel cut off, and TOP's reset charge | the analog top with the channel open, its reset opened and bit 256's half B stepped by its rails |
| the channel's charge per volt, as a table over 0 to 4.0 V | the channel on the shared line, TOP held on 1 nF, 17 pixel levels |
| VREFT, VREFM and VREFB at each trim code | the ladder's taps and the buffers' offsets at DC |
| comparator offset and noise | the cmp_offset deck without mismatch, and the cmp_noise deck |

The model's unit mismatch is 0.5 % per unit, drawn from fixed seeds. The kit gives 0.16 % for the
8.9 um2 unit (0.47 % over the square root of the area). Against the transistors the model reads one
code low at one of the two highest test inputs at every corner and matches the other six. This points
to a gain effect of about 0.5 LSB that it leaves out, such as the reference rails' droop during a
conversion.

## Curves

The plots are drawn by `scripts/plots.py` from the run named in each title (`make plots RUN=...`
after a sign-off run).

![Transfer error after calibration at each corner](transfer_error.png)

![DNL and INL of the model at tt, no mismatch](linearity.png)

![Spectrum of the model at tt](spectrum.png)

The drawn capacitor DAC, 512 units and 100 dummies (`make layout`, which redraws this picture):

![Drawn capacitor DAC](../layout/prism_cdac.png)

## Area and power

| part | area | power at tt, 2 MS/s |
|---|---|---|
| capacitor DAC (drawn) | 16,422 um2 (152.8 x 107.5 um) | |
| logic (routed by the stock flow) | 8,350 um2 die, 2,086 um2 of cells | |
| analog blocks other than the DAC | not drawn | |
| VDD (core, logic, comparator, references) | | 0.929 mW (0.516 mA) |
| VDDH (front end, level shifters) | | 0.031 mW (6.2 uA) |
| both supplies | | 0.960 mW, against 2.4 mW |
| VREF14 (bench reference, not counted) | | 0.014 mW (10.2 uA) |

The power bench runs the logic as its sky130_fd_sc_hd transistor netlist and averages the supply
currents over two frames (power bench, same run).

## Open items

- The raw error at nominal trims is 20.5 to 28.0 LSB on the extracted DAC against 16 LSB. Magic's
  sky130A rules count about 0.6 fF of met4-to-met3 coupling in each drawn unit that the MIM top plate
  shields in silicon, so the extracted unit is 3 % larger than the kit's model and the sampling capacitor,
  still a schematic, is not. The trims reach it (rcal 2 to 6). On the DAC's schematic the raw error is
  2.75 LSB at tt. For the same reason rcal keeps only 2 to 6 steps towards zero on the extracted DAC,
  against 8.8 steps for four sigma of the buffers' offsets.
- INL (stretch) is 0.556 LSB at sf_m20 against 0.5 LSB. The sampling switch's bow is largest there.
- The reset release is not synchronised inside the block (see Pins).
- The whole-circuit benches drive the DAC from the logic with no gate delay. The routed logic takes up
  to 3.2 ns from the falling edge to an output at the slow corner, which leaves the DAC 17.6 ns of the
  half cycle; this has not been simulated.
- Only the DAC is drawn. Every other block was simulated from its schematic with estimated wire loads.
