# prism-vth datasheet

prism-vth is a 10-bit, 2 MS/s single-ended SAR converter on SKY130 that reads AMOLED pixel threshold
voltages from 0 to 4.0 V. A 2 pF sampling capacitor takes the pixel voltage through a 5 V transmission
gate and shares its charge with the 10 pF top plate of a binary capacitor DAC, so the 4.0 V span lands
on a 0.8 V reference span. The DAC switches its split bits between VREFT and VREFB around their exact
midpoint, a preamplifier and StrongARM latch compare the top plate with VREFM, and synchronous logic
runs one conversion in 12 cycles of a 24 MHz clock. Two 5-bit trims restore the offset and the gain
after a two-point calibration.

Every figure below names its source: the model (Python, on block simulations of the same corner),
the schematic, transistors (the whole converter in ngspice with its logic), or the extracted layout
(the drawn capacitor DAC, extracted by Magic). RUN_NOTE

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
0.8 uA flows from PIX (startup bench, every corner), because the well of the sampling switch follows
the higher of PIX and VDDH, and every 5 V switch is held off while VDD is absent.

## Conversion frame

A frame is 12 clock cycles (500 ns). Edges are counted from the frame's first rising edge 0.

| edge | action |
|---|---|
| 11.5 of the frame before | CODE and VALID registered; CH off; TOP reset to VREFM; bits 256, 16, 2 and 1 set to VREFT (the preset) and the rest to the midpoint; SAMP on |
| 0.5 | TOP reset off |
| 1 | preset released to the midpoint; SAMP off, which is the sampling instant after about 62 ns of acquisition |
| 1 + 4 to 8 ns | CH on, after a delay in the channel that keeps SAMP and CH apart at every corner |
| 2 to 11 | one decision on each rising edge; the logic registers it at the following falling edge and moves that bit's capacitor |

The ideal transfer puts 0 V at the middle of code 12 and 4.0 V at the middle of code 1012, 4.000 mV a
code. The eight test inputs are 0.050, 0.600, 1.150, 1.700, 2.300, 2.850, 3.400 and 3.950 V.

## Calibration

The two trims are set once for each part, at its temperature and supplies:

1. Set both trims to 16 and convert 0.200 V and 3.800 V, each at four levels a quarter LSB apart
   (for example 0.1985, 0.1995, 0.2005 and 0.2015 V), and take the mean code of each.
2. Set rcal from the slope between the two means (0.25 % a step), then vrefm so that the errors at the
   two inputs balance (1 LSB a step, a higher code moving every code down).
3. Convert the eight levels again at those trims, solve again, and move each trim by at most one step.

`make calibrate CORNER=...` runs this procedure on the model. The convert bench runs the same Python
function on the transistor circuit.

## Results

RESULTS_TABLE

## Curves

CURVES

## Area and power

AREA_POWER

## Open items

OPEN_ITEMS
