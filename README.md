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
   prism_cdac: 512 Cu, bits 256..2 split in halves, bit 1 whole ---------------------------------+
   prism_cdac_sw: half A at VREFT unless DN, half B at VREFB unless UP; TOP reset to VREFM (5 V nfet)
                                                                                                  |
   prism_comparator: preamp + StrongARM + SR latch, TOP against VREFM ---> CMP --> prism_sar (RTL)
 VREF14 -- prism_ladder -- 3 x prism_mux32 -- prism_refbuf_n/p -- Rs -- pads (1 nH, 50 mOhm, 100 nF)
                                              pads -- R_d -- on-chip VREFT, VREFB rails with C_on
 CLK 24 MHz -- prism_sar: SAMP CH RST_TOP CMP_EN UP[8:0] DN[8:0] --> CODE[9:0], VALID
```

## Results

All figures below come from one run of `.ci/run` on a clean clone of commit 8815325 on 2026-12-19
(`make test`, which ends in `signoff run signoff/prism.toml`; verdict SIGNOFF OPEN). Every block was
simulated from its schematic with estimated wire loads: the DAC is not drawn yet, so no figure is from
an extracted layout. The logic ran in Icarus through ngspice's bridge, except in the power bench,
where it ran as sky130_fd_sc_hd transistors.

| figure | limit | result | worst corner | source |
|---|---|---|---|---|
| code span for 0 to 4.0 V, after calibration | at least 980 codes | 999.2 to 1001.0 codes | ff_85 | transistors, DAC schematic |
| transfer error at the eight inputs, after calibration | within +-3 LSB | 0.5 to 1.0 LSB | tt | transistors, DAC schematic |
| raw error at the calibration inputs, nominal trims | at most 16 LSB | 2.25 to 3.75 LSB (3.0 at tt) | ff_85 | transistors |
| phase margin of the reference buffers | at least 55 deg | 79.0 to 84.2 deg | ss_85 | transistors |
| comparator decision at 0.16 mV overdrive | at most 12 ns | 0.47 to 1.72 ns | ss_85 | schematic |
| power from VDD and VDDH at 2 MS/s | at most 2.4 mW | 0.944 mW | tt only | transistors, logic as cells |
| comparator offset before trim, sigma of 30 samples | reported | 1.06 mV | tt | schematic, mismatch |
| DNL, SNDR, INL, model agreement | see the specification | not built yet | | model |
| logic bench, reset test, routed slack | see the specification | not built yet | | logic |

The comparator's noise is 113 to 163 uV rms over the corners in the `cmp_noise` bench (`make review`,
2026-12-19), an estimate because ngspice has no periodic noise analysis: the preamplifier's share comes
from .noise, and the latch's share (59 to 70 uV before division by the preamplifier's gain) is a hand
formula written beside it in the bench. The model that carries it into the SNDR
figure is not built yet. Power splits as 0.91 mW from VDD and 0.03 mW from VDDH; the bench reference
VREF14 supplies another 0.014 mW.

The typical conversion (`make typical`, the convert bench at tt in the same run) calibrated to
vrefm 13 and rcal 16 and gave:

| input (V) | 0.050 | 0.600 | 1.150 | 1.700 | 2.300 | 2.850 | 3.400 | 3.950 |
|---|---|---|---|---|---|---|---|---|
| code | 24 | 162 | 300 | 437 | 587 | 725 | 863 | 1000 |
| error (LSB) | -0.5 | 0.0 | +0.5 | 0.0 | 0.0 | +0.5 | +1.0 | +0.5 |

CI took 15 to 24 minutes for `make test` on 8 cores: 897 s, 1425 s (the run above) and 1139 s in three
runs of the same day, each sharing the cores with a long design-review run. The third, on commit
3f59f6d, gave the same figures. The whole-circuit convert bench
is the longest part: three transient runs of eight conversions each at every corner. What is still
open is listed in `signoff/pending`, and the design review's tests are in `doc/design_review.rst`.

## Commands

Both commands do their own set-up on a machine that has the tools listed below.

| command | what it does |
|---|---|
| `make typical` | builds the logic, calibrates the circuit at tt (1.8 V, 27 C) and converts the eight DC inputs, then prints each code and its error in LSB |
| `make test` | builds everything from source, runs the unit tests, runs `signoff run` on every configuration in `signoff/` and prints the pending list |

Other targets: `make convert CORNER=ss_m20` runs the same conversion at another corner, and `make review`
runs the design-review benches. `make model`, `make calibrate` and `make layout` stop with an error
until the model and the drawn DAC exist.

## Tools

The project needs ngspice 45 (with the Icarus bridge `ivlng`), Icarus Verilog, Yosys with `read_slang`,
the sky130A kit under `$PDK_ROOT`, Python 3.11 with pytest, and `signoff`, the sign-off command of this
workplace. `signoff run` judges every row of the specification over the corners. Its last line is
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

VDDH and VDD must be up before PIX is driven, and PIX must never exceed VDDH + 0.3 V.
