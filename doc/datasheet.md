# prism-vth datasheet

prism-vth is a 10-bit, 2 MS/s single-ended SAR converter on SKY130 that reads AMOLED pixel threshold
voltages from 0 to 4.0 V. A 2 pF sampling capacitor takes the pixel voltage through a 5 V transmission
gate and shares its charge with the 10 pF top plate of a binary capacitor DAC, so the 4.0 V span lands
on a 0.8 V reference span. The DAC switches its split bits between VREFT and VREFB around their exact
midpoint, a preamplifier and StrongARM latch compare the top plate with VREFM, and synchronous logic
runs one conversion in 12 cycles of a 24 MHz clock. Two 5-bit trims restore the offset and the gain
after a two-point calibration.

Sixteen such channels share one line to the DAC, so that a row of pixels is sampled at once and
converted in turn (row scan), or one channel is sampled and converted in every frame (single mode).
Each channel has its own sampling switch, its own drawn sampling capacitor and its own share switch on
the line; the DAC, the comparator, the references and the logic serve all sixteen.

Every figure below names its source: the model (Python, on block simulations of the same corner), the
schematic, transistors (the whole converter with all sixteen channels in ngspice with its logic), or the
extracted layout (the drawn capacitor DAC, sampling capacitors and comparator, extracted by Magic). Unless
a line says otherwise, every figure comes from the `.ci/run` of commit d5e74fb on 2026-12-21 on a clean
clone, which ran `signoff run` on the four configurations over their corners.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| PIX0 .. PIX15 | in | 0 to 4.0 V | pixel voltages, one a channel; channel 0 sits nearest the DAC on the shared line and channel 15 at its far end |
| CLK | in | VDD | 24 MHz clock, 12 cycles a conversion |
| RST_N | in | VDD | reset of the logic, active low; asserted at once and released inside through two falling-edge stages |
| SCAN | in | VDD | 0 for single mode, 1 for row scan |
| CHSEL[3:0] | in | VDD | the channel of single mode |
| TRIM_VREFM[4:0] | in | VDD | offset trim, 4.0 mV (1 LSB) a step, 16 nominal |
| TRIM_RCAL[4:0] | in | VDD | gain trim, 0.25 % a step, 16 nominal |
| VREF14 | in | 1.4 V | reference for the ladder and the bias, source impedance at most 100 Ohm |
| PADT, PADM, PADB | out | 1.3, 0.9, 0.5 V | reference pads, each with 100 nF to VSS off chip (1 nH and 50 mOhm allowed) |
| CODE[9:0] | out | VDD | result of the last frame, registered at edge 11.5 |
| CH_ID[3:0] | out | VDD | the channel that CODE belongs to, registered with it |
| VALID | out | VDD | high for one cycle from edge 11.5 when CODE is new |
| VDD | supply | 1.62 to 1.98 V | core, logic, comparator and references |
| VDDH | supply | 4.5 to 5.5 V | 5 V front end and level shifters |
| VSS | supply | 0 V | ground and substrate |

SCAN and CHSEL pass through one register on the falling edge. The logic decides the next frame at edge
10.5 from the values that they had at 9.5, so a change after 9.5 takes effect a frame later.

## Modes

| mode | pins | what a frame does |
|---|---|---|
| single | SCAN = 0, CHSEL[3:0] | channel CHSEL samples from 11.5 of the frame before to edge 1 and is converted; the other 15 hold |
| row scan | SCAN = 1 | a row is 16 frames (8 us): all 16 channels sample together from 11.5 of the row's last frame to edge 1 of its frame 0, and frame k converts channel k |

A row always runs to its 16th frame, whatever SCAN and CHSEL do, and the next row starts only behind an
acquisition of all 16 channels. Entering row scan from single mode costs no frame, because the last
single frame's acquisition samples all 16. After a reset the first frame converts channel 0, which
samples while RST_N is low, and row scan starts behind it. Channel k holds its sample for k frames in
a row, channel 15 for 7.5 us.

The converter runs a frame every 500 ns while CLK runs, whether or not its codes are read, so the
DAC's load on the reference pads never stops. The pads recover with about 20 Ohm and 100 nF (1.8 to
2.2 us). After a reset or after CLK has stopped, the first row (8 us, four time constants) must be
discarded: it starts from unloaded pads, which put the edge of code 962 up to 0.63 LSB away from a row
in steady running (ss_85), and one row leaves about 0.01 LSB of that. After power-up the pads start
from 0 V and charge from each buffer's 40 uA output bias into their 100 nF, which takes milliseconds, so
every row converted before PADT, PADM and PADB have settled must be discarded too. The references'
power-up time was not simulated, and this datasheet gives no figure for it.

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

A frame is 12 clock cycles (500 ns). Edges are counted from the frame's first rising edge 0. Every
action of the logic reaches the analog blocks its clock-to-output later (at most 3.3 ns at the slow
corner of the routed logic).

| edge | action |
|---|---|
| 11.5 of the frame before | CODE, CH_ID and VALID registered; CH off; TOP reset to VREFM; bits 256, 16, 2 and 1 set to VREFT (the preset) and the rest to the midpoint, in every frame; the channel address moves; SAMP on for the sampling channels once CH is off |
| 0.5 | TOP reset off |
| 1 | preset released to the midpoint; SAMP off, which is the sampling instant after about 60 ns of acquisition |
| 1 + 4 to 9 ns | CH of the frame's channel on, after the column's sequencer has seen SAMP low (t_nov 3.9 ns at ff_85, 5.2 ns at tt and 7.4 ns at sf_m20 at a channel change, and 4.5 to 9.1 ns for channel 15 alone, in the channel bench on the column; ss_m20 and ss_85 were not run) |
| 2 to 11 | one decision on each rising edge; the logic registers it at the following falling edge and moves that bit's capacitor |

The column's sequencer holds the non-overlap delays once, latches the channel address while CH is low,
and gates each channel's SAMP and CH with its select in kit gates, so no channel sees a request while
the address moves.

The ideal transfer puts 0 V at the middle of code 12 and 4.0 V at the middle of code 1012, 4.000 mV a
code. The eight test inputs are 0.050, 0.600, 1.150, 1.700, 2.300, 2.850, 3.400 and 3.950 V. Because
the comparator decides against VREFM itself, the nominal transfer puts 0 V on the edge of codes 11 and
12, half an LSB below the ideal one. The vrefm trim moves in whole LSB, so the calibration leaves up to
half an LSB of that offset.

## Calibration

The two trims are set once for each part, at its temperature and supplies, on channel 0 in single mode,
and every channel converts at those trims. Run the calibration in steady running, after the first row
has been discarded:

1. Set both trims to 16 and convert 0.200 V and 3.800 V, each at four levels a quarter LSB apart
   (for example 0.1985, 0.1995, 0.2005 and 0.2015 V), and take the mean code of each. Alternate the two
   inputs (0.1985, 3.7985, 0.1995, 3.7995 V and so on), so that both means see the same history of the
   reference pads, which recover over about four frames.
2. Find the rcal that makes the slope between the two means ideal (0.25 % a step) and the vrefm that
   then balances the errors at the two inputs (1 LSB a step; each step up moves every code down by one).
   Both fall between steps. Of the steps on either side of each, take the pair whose larger predicted
   error at the two inputs is smallest, and of two equal pairs the one nearer the present trims.
3. Convert the eight levels again at those trims, solve again, and move each trim by at most one step.

Solving both trims together matters where the gain lies near half an rcal step. Rounding the gain on
its own then moves rcal one way in the first solve and back in the second, and vrefm follows it.

`make calibrate CORNER=...` runs this procedure on the model, and `make typical` and `make convert`
on the transistor circuit. The sign-off's convert bench takes the first solve from its pass on
transistors at nominal trims and makes the correction step on the model, whose change from nominal
trims to the first solve's is added to the transistors' codes. It then converts one row on transistors
at the final trims, each test input on a channel near the DAC (channel i) and on one toward the line's
far end (channel 15 - i), starting from the pads' state at the end of the pass at nominal trims.

The transfer-error budget of the column, in LSB at PIX (the limit is 3 LSB):

| term | budget | what holds it |
|---|---|---|
| offset after calibration | 0.6 | vrefm in whole LSB, four levels a calibration input |
| gain after calibration | 0.73 | rcal in 0.25 % steps, at the outermost test inputs |
| INL against the two-point line | 0.6 | the model's worst, 0.594 LSB (sf_m20) |
| reference droop | 0.25 | steady running; the first row after an idle spell discarded |
| hold droop | 0.25 | channel 15's CS node over 7.5 us (1.0 mV) |
| crosstalk | 0.1 | TOP's reset residue and the pads' memory |
| channel to channel | 0.4 | S_SAMP's and S_CH's injection mismatch, Cs mismatch |
| sum | 2.93 | |

The hold-droop term holds while a channel's pixel stays where it was sampled. A pixel moved by 4.0 V
during the hold breaks it at ff_85 (Open items).

## Results

The corners are tt (1.8 V, 5.0 V, 27 C), ss_m20 (1.62 V, 4.5 V, -20 C, passives high), ss_85 (1.62 V,
4.5 V, 85 C, passives high), sf_m20 (1.62 V, 5.5 V, -20 C) and ff_85 (1.98 V, 5.5 V, 85 C, passives low).
Each range runs from the best to the worst corner, and the worst corner is named.

| figure | limit | result | worst corner | source |
|---|---|---|---|---|
| code span for 0 to 4.0 V, after calibration on channel 0, over one row's 16 conversions | at least 980 codes | 998.98 to 1001.06 codes | ss_85 | transistors, extracted DAC, Cs and comparator |
| transfer error at the eight inputs, each on a near and a far channel | within +-3 LSB | 0.5 to 1.5 LSB | ff_85 | transistors, extracted DAC, Cs and comparator |
| raw error at the calibration inputs, nominal trims, channel 0 | at most 16 LSB | 3.50 to 4.75 LSB (offset -3.1 to -3.6 LSB, gain -0.31 to +0.08 %) | ss_85 | transistors, extracted DAC, Cs and comparator |
| model against the near channels at the eight inputs, same trims | within +-1.5 LSB | 0 to 1 code | ss_m20, ss_85, ff_85 | model and transistors |
| near against far channel at the same input | at most 1 code | 0 to 1 code | ss_m20 | transistors |
| channel 15's CS node over its 7.5 us hold, pixel held | at most 1.0 mV | 0.014 to 0.385 mV | ff_85 | transistors, extracted Cs |
| \|DNL\|, met by 99 of 100 seeds of 0.5 % unit mismatch | at most 0.8 LSB, no missing code | 0.504 to 0.543 LSB, no missing code | ff_85 | model, extracted DAC and Cs |
| SNDR, 97.17 kHz full-range sine, 4096 samples, met by 99 of 100 seeds | at least 55 dB (58 dB stretch) | 58.71 to 59.63 dB | ff_85 | model |
| \|INL\|, met by 99 of 100 seeds (stretch) | at most 0.5 LSB | 0.419 to 0.594 LSB, missed at sf_m20 and ff_85 | sf_m20 | model |
| phase margin of each reference buffer, fed through the ladder and its mux at trim codes 0, 16, 31 | at least 55 deg | 64.6 to 79.5 deg | ss_85 | transistors |
| comparator decision at 0.16 mV overdrive | at most 12 ns | 0.64 to 2.96 ns | ss_85 | extracted comparator |
| DAC switches' time constant, bits 256 to 16, each half | at most 2.5 ns | 2.17 ns (VREFT), 2.14 ns (VREFB) | ss_85 | transistors, extracted DAC |
| power from VDD and VDDH at 2 MS/s, single mode | at most 2.4 mW | 0.973 mW | tt only | transistors, logic as cells |
| comparator noise, input-referred | reported (250 uV stretch) | 99 to 139 uV rms, an estimate from .noise | ff_85 | extracted comparator |
| comparator offset before trim, sigma of 30 samples | reported | 0.74 mV | tt only | extracted comparator, mismatch |
| reference buffers' input offset, sigma of 30 samples | reported | 1.98, 1.80 and 3.85 mV (VREFT, VREFM, VREFB) | tt only | schematic, mismatch |
| DAC DNL from the extracted weights, no mismatch | at most 0.8 LSB | 0.046 to 0.064 LSB | ff_85 | extracted layout |
| drawn Cs in units of the drawn DAC's mean unit | 98.5 to 99.5 | 98.72 to 99.01 | ss_m20 | extracted layout |
| logic testbench, failed checks | 0 | 0 (1886 conversions in 32 rows and 15 resets, every code seen) | | RTL |
| outputs unknown after reset | 0 | 0 (RTL and gate netlist) | | RTL, gates |
| routing violations, stock OpenROAD flow | 0 | 0 | | routed logic |
| setup slack at 24 MHz, 5 % derate | at least 0 ns | 0.165 ns | slow (ss, 1.60 V, -40 C) | routed logic |
| hold slack, 5 % derate | at least 0 ns | 0.151 ns | fast (ff, 1.95 V, -40 C) | routed logic |

The comparator's noise figure is an estimate because ngspice has no periodic noise analysis. The
preamplifier's share is its output noise from .noise divided by its gain, and the latch's share is a
hand formula for the StrongARM's integration noise, divided by the same gain. The model draws this
noise at every decision, with the kT/C noise of the sample and of TOP's reset.

### Hold and crosstalk

Two sweeps run outside CI, each a row in row scan at nominal trims (`make hold`, `make crosstalk`, runs
of commit e84617e on 2026-12-21).

`make hold` puts channel 15 at 0.05 V and at 3.95 V and steps its pixel by 4.0 V one clock after the
row's sample, so that S_SAMP stands off 4.0 V for the whole 7.5 us hold. The CS node is read 30 ns
after the sample and before edge 1 of row frame 15:

| corner | 0.05 V stepped to 4.05 V | 3.95 V stepped to -0.05 V |
|---|---|---|
| ff_85 | +1.29 mV, code 21 against 20 on channel 0 | -6.44 mV, code 995 against 997 on channel 8 |
| ss_85 | +0.15 mV, code 23 against 23 on channel 0 | -0.79 mV, code 995 against 995 on channel 8 |

Both miss the 1.0 mV that the budget holds at ff_85, and both meet it at ss_85. With the pixel held, the row pass of CI gives
0.014 to 0.385 mV. The charge leaks through S_SAMP's nfet, off with its gate at 0 V, and grows as its
source goes below ground (the step to -0.05 V).

`make crosstalk` puts the odd channels at 2.000 V between even ones at 0.05 V and 3.95 V in turn, so
half of the mid-scale channels follow a conversion of 0.05 V and half one of 3.95 V. At ss_85 all eight
read 509, and TOP's level against VREFM before the share differed by 0.003 mV (0.005 LSB) between the
two groups, against the 0.1 LSB of crosstalk in the budget. TOP sits 4.02 mV below VREFM there in every
frame, the reset switch's charge, which the calibration takes out with the offset. ff_85 was not run.

### The model

The model converts by charge balance at TOP, frame by frame. After the reset opens and the preset is
released, TOP holds the channel's charge for the pixel voltage, TOP's reset charge and the preset's
step. Each decision compares TOP's deviation from the VREFM pad with the comparator's offset plus its
noise, and moves half A or half B of that bit between VREFT and VREFB. Bit 1 moves from VREFM. At every
event the charge that each rail gives to its plates, and that the reset switch takes from the VREFM pad,
lowers that pad, which recovers through its resistance into its capacitor. Its parameters come from
block runs that the same bench makes at its corner:

| parameter | block run |
|---|---|
| each bottom plate's capacitance to TOP | AC on the extracted DAC |
| TOP's capacitance with the channel cut off, and TOP's reset charge | the analog top with the channel open, its reset opened and bit 256's half B stepped by its rails |
| the channel's charge per volt, as a table over 0 to 4.0 V | the channel with the extracted Cs on the shared line, TOP held on 1 nF, 9 pixel levels |
| VREFT, VREFM and VREFB at each trim code | the ladder's taps and the buffers' offsets at DC |
| each pad's resistance and recovery time | the references with a 20 uA step of load on each rail |
| comparator offset and noise | the cmp_offset deck without mismatch on a +-3 mV ramp, and the cmp_noise deck |

The model's unit mismatch is 0.5 % per unit, drawn from fixed seeds. The kit gives 0.16 % for the
8.9 um2 unit (0.47 % over the square root of the area). Static linearity is taken on inputs held until
the pads repeat from frame to frame. Against the transistors the model gives the same eight codes at
tt and sf_m20, and differs by one code at one or two of the eight inputs at ss_m20, ss_85 and ff_85.

The pads' memory, from the model bench at each corner:

| corner | VREFT, VREFM, VREFB below unloaded at a held 3.8 V (mV) | edge of code 962 moved by it (LSB) |
|---|---|---|
| tt | 0.262, -0.280, -0.205 | -0.453 |
| ss_m20 | 0.337, -0.363, -0.267 | -0.585 |
| ss_85 | 0.368, -0.397, -0.300 | -0.631 |
| sf_m20 | 0.255, -0.271, -0.195 | -0.441 |
| ff_85 | 0.205, -0.220, -0.160 | -0.359 |

The calibration takes this out with the gain and offset.

## Curves

The plots are drawn by `scripts/plots.py` from the run named in each title (`make plots RUN=...`
after a sign-off run).

![Transfer error after calibration at each corner](transfer_error.png)

![DNL and INL of the model at tt, no mismatch](linearity.png)

![Spectrum of the model at tt](spectrum.png)

The drawn capacitor DAC, 512 units and 100 dummies, and the sampling capacitor, 98 units of the same
cell and 44 dummies (`make layout`, which redraws both pictures):

![Drawn capacitor DAC](../layout/prism_cdac.png)

![Drawn sampling capacitor](../layout/prism_cs.png)

The drawn comparator (`make layout`, which redraws its picture), the preamplifier below and the latch
above, on one axis:

![Drawn comparator](../layout/prism_comparator.png)

## Drawn blocks

Three blocks are drawn and signed off on their own, each with its configuration in `signoff/`: DRC in
KLayout and Magic, LVS, extraction and the block's rows. `make views` writes a LEF abstract of each into
`build/views/`, which the configuration lists and signoff's LEF check compares with the layout. The sizes
and pins below are those of the LEF views at commit d5e74fb.

| block | size (um) | pins on met2 | pins on met4 |
|---|---|---|---|
| prism_cdac | 152.82 x 107.46 | B8A, B8B .. B2A, B2B, B1A, B1B, B0, BD on the lower edge, VSS | TOP |
| prism_cs | 72.18 x 44.70 | VSS | CS |
| prism_comparator | 57.00 x 66.81 | INP, INN, IBIAS on the lower edge, CLK, OUT on the upper edge, VDD on the left side, VSS on the right side | |

The comparator is drawn by the kit's own device generators in Magic, in two parts on one vertical axis.
The preamplifier's input pair is one row of 18 fingers of 10 um, in two-finger units ordered A B B A A B
B A round shared drains, with a dummy finger at each end, and its tail is the row below it on the same
axis, with one finger of the bias diode at each end. A p-tap ring round both is tied to VSS. The two
poly loads are six 11 um segments of res_high_po, interleaved A B A B A B, and the clamps and load
capacitors are mirrored about the axis. The latch's input pair, cross-coupled pairs and reset switches
are mirrored about the same axis, inside their own p-tap ring and n-well taps, and the SR latch's kit
cells (inv_1, nor2_1, buf_2 and two tap cells, from the kit's GDS) sit in a row turned over so that its
n-well joins the pfets'. In the extraction (signoff's pex of commit 5931983), aon and aop each
carry 27.82 fF of wiring and dp and dn 6.03 fF each. The two cross links pass one above the other, each
with VSS metal on its far side, and xn carries 7.45 fF against 7.41 fF on xp. The SR latch's q and qb
routes and the output buffer sit on one side only.

The extraction against the schematic, from `make comparator` at commit 5931983 (each bench at the five
corners on both views, the offset from 30 mismatch samples at tt):

| figure | schematic | extracted | worst corner |
|---|---|---|---|
| decision time at 0.16 mV overdrive, four decisions a corner (limit 12 ns) | 0.47 to 1.75 ns | 0.65 to 2.96 ns | ss_85 |
| input offset before trim, sigma of 30 samples at tt | 1.05 mV | 0.74 mV | |
| input-referred noise, estimate from .noise | 114 to 165 uV rms | 99 to 139 uV rms | ff_85 |
| preamplifier gain at 1 kHz | 10.0 to 12.0 | 10.7 to 12.8 | ff_85 |
| capacitance at INP, the load on TOP | 368 to 397 fF | 417 to 453 fF | sf_m20 |

The extraction, with its wiring's capacitance, decides more slowly and still within a quarter of its
12 ns at ss_85. Its preamplifier gain is 5 to 7 % higher and its noise estimate lower, and its offset
sigma is lower too; neither difference was traced to its cause. The load on TOP grows by about 50 fF,
0.4 % of TOP's 13 pF, which the gain trim takes up. The systematic offset from the block runs of the CI
run above is -0.004 to -0.003 mV at every corner.

## Area and power

| part | area | power at tt, 2 MS/s |
|---|---|---|
| capacitor DAC (drawn) | 16,422 um2 (152.8 x 107.5 um) | |
| sampling capacitor (drawn), one a channel | 3,226 um2, 51,623 um2 for 16 | |
| logic (routed by the stock flow) | 11,661 um2 die, 3,964 um2 of cells | |
| comparator (drawn) | 3,808 um2 (57.0 x 66.8 um) | |
| other analog blocks | not drawn | |
| VDD (core, logic, sequencer, comparator, references) | | 0.941 mW (0.523 mA) |
| VDDH (front end, level shifters) | | 0.031 mW (6.2 uA) |
| both supplies | | 0.973 mW, against 2.4 mW |
| VREF14 (bench reference, not counted) | | 0.014 mW (10.2 uA) |

The power bench runs the logic as its sky130_fd_sc_hd transistor netlist in single mode on channel 0,
with the whole column, and averages the supply currents over frames 0 and 1 (power bench, same run).
Row scan runs the same conversion a frame, with one acquisition of all sixteen channels a row in place of
one a frame; it was not simulated for power.

## Open items

- A pixel that moves by 4.0 V while its channel holds leaks charge through S_SAMP's nfet: channel 15's CS
  node moves by 1.3 to 6.4 mV over its 7.5 us hold at ff_85 against the 1.0 mV (0.25 LSB) that the budget
  holds (Hold and crosstalk). A longer nfet or a T-switch is the next step; until then the pixel should stay
  within a few hundred mV of its sampled level until its channel has been converted.
- INL (stretch) misses 0.5 LSB at some corners on the model (Results). The sampling switch's bow is
  largest at sf_m20.
- The CI run takes longer than its aims of 30 minutes and 190 CPU minutes, because the column doubles the
  cost of every simulated frame (README).
- Only the two capacitors and the comparator are drawn. Every other block was simulated from its
  schematic with estimated wire loads.
