# KOSAR datasheet

KOSAR is a 10-bit differential successive-approximation ADC, delivered as hard IP for IHP SG13G2 on sg13_lv
devices. It converts at 250 kS/s or 16 kS/s from a clock of 16 times the sample rate, and its clocked blocks
stop with EN low. The input is sampled on the top plates of two binary-weighted arrays of 512
cap_cmim units through bootstrapped, stacked transmission gates. Every bottom-plate move between VREF and
ground passes through VREF/2 (VCM) for a short phase first, which halves the charge drawn from VREF against a
one-step move. In hold the samplers' NMOS gates sit on VNEG, a level 0.13 to 0.33 V below VSS that an on-chip
charge pump makes from CLK, so that the sampled charge holds while the input swings. A SystemVerilog controller
sequences the frame and publishes an offset-binary code with a DONE strobe.

| feature | value |
|---|---|
| resolution | 10 bits, offset binary, 512 at mid-scale |
| sample rate | 250 kS/s (SPEED high) or 16 kS/s (SPEED low), clock 16 times the rate |
| input | differential, +-VREF full scale (+-0.9 V), each side 0 to 0.9 V around VCM |
| SNDR near Nyquist, 250 kS/s | 59.6 dB at tt, 58.95 dB worst corner (model) |
| DNL, INL over 10 mismatch seeds a corner | 0.36 LSB, 0.28 LSB worst (model) |
| power at tt, VDD, VREF and VCM | 2.93 uW at 250 kS/s, 0.253 uW at 16 kS/s (transistors) |
| power-down current at 85 C, fast | 582 nA (transistors; the 10 nA stretch goal is not met) |

Every figure here comes from the `.ci/run` of 2026-12-25 on a clean clone of commit a6c7f26, which ran
`signoff run` on `signoff/kosar.toml` and `signoff/dac.toml`, unless the text names another run. Transistor
figures simulate the half array and the bottom-plate driver from their Magic extraction (capacitance only) and
the other blocks from their schematics with junction areas and estimated wire loads between blocks. Model
figures come from `kosar_model`, whose parameters the same bench took from block simulations at its corner and
seed: the weights and top-plate parasitic from the extracted array, the comparator offset from a search on the
transistor comparator, the sampler's on-resistance over the input range, and the comparator noise from .noise
of the preamplifier. The noise is an estimate, since ngspice has no periodic noise analysis, and so is every
SNDR figure that rests on it.

## Ports

| port | direction | function |
|---|---|---|
| VINP, VINN | in | differential input, 0 to 0.9 V a side around VCM |
| VREF | in | 0.9 V reference |
| VCM | in | VREF/2, the middle level of the two-step switching |
| CLK | in | 16 times the sample rate: 4 MHz at 250 kS/s, 256 kHz at 16 kS/s |
| EN | in | high to convert; low resets the controller asynchronously, clears D and DONE and stops every clocked block |
| SPEED | in | high for 250 kS/s, low for 16 kS/s; a change abandons the frame in progress |
| D[9:0] | out | code, valid while DONE is high |
| DONE | out | high for one clock cycle when D is new |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Timing

A frame is 16 clock cycles. The controller changes its outputs on falling clock edges, and the comparator fires
on rising edges.

| falling edge | event |
|---|---|
| f_14 of the last frame | SMP rises: the top plates track the input for six cycles (1.5 us at 250 kS/s) |
| f_4 | SMP falls: the sampling instant |
| f_5 to f_13 | one bit decided a cycle, read at the falling edge after its comparison |
| f_14 | D loaded and DONE high for one cycle; the next frame's tracking starts |

The conversion latency from the sampling instant to DONE is 10 cycles (2.5 us at 250 kS/s). After EN rises,
the release passes two falling edges; the first frame then starts with its full tracking phase, and its code is
valid (first conversion against the second: 0 LSB at every corner, 16 kS/s, transistors; the second equals the
third). VNEG is below VSS by its working depth from the first sampling instant on. EN falling in
mid-frame abandons the frame without DONE. A SPEED change is synchronised through two falling edges, abandons
the frame without DONE and restarts the tracking phase.

## Operating conditions

| item | range |
|---|---|
| supply VDD | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| VREF, VCM | 0.9 V and 0.45 V, each through at most 100 ohm |
| input source | 1 kohm a side, as in every bench |
| CLK, EN, SPEED | 1 ns edges |

The corners of every row are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V,
85 C, bcs passives).

## Specification

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| DC sweep, worst residual after the mean offset, 6 points, 250 kS/s | 2 LSB | 0 | 0 | 0.83 | transistors |
| the same sweep, 5 mismatch seeds | 2 LSB | 0 to 0.83 | | | transistors |
| one conversion of +0.3 V against code 682 (own row) | 2 LSB | 1 | 0 | 1 | transistors |
| hold drift over 62.5 us, input held and swung | 1 LSB | | | 3.41 (missed) | transistors |
| first conversion after EN against the third, 16 kS/s | 2 LSB | 0 | 0 | 0 | transistors |
| power at 250 kS/s | 5 uW | 2.93 | | | transistors |
| power at 16 kS/s | 0.5 uW | 0.253 | | | transistors |
| power-down current (stretch) | 10 nA | | | 582 (missed) | transistors |
| DNL, 10 mismatch seeds a corner | 0.8 LSB | 0.08 to 0.31 | 0.08 to 0.31 | 0.13 to 0.36 | model |
| INL, 10 mismatch seeds a corner | 1 LSB | 0.08 to 0.25 | 0.09 to 0.25 | 0.08 to 0.28 | model |
| SNDR, 123.96 kHz at 250 kS/s, 4096 samples | 55 dB | 59.58 | 60.09 | 58.95 | model |
| SNDR (stretch) | 57 dB | 59.58 | 60.09 | 58.95 | model |
| model against transistors at the sweep's 6 points | 1 LSB | 0 | | | model and transistors |
| controller bench failures | 0 | 0 | | | Icarus |
| outputs unknown after reset | 0 | 0 | | | Icarus |
| routing violations, controller | 0 | 0 | | | OpenROAD |
| worst slack, slow Liberty corner, 5% derate | 0 ns | 0.314 | | | OpenROAD |
| worst slack, fast Liberty corner, 5% derate | 0 ns | 0.103 | | | OpenROAD |

The hold row is met with the input held at the sampled end (0.41 LSB) and missed when the input swings to the
other end during the hold, by the subthreshold leakage of the sampler's top-side NMOS at 85 C. It stays open in
`signoff/pending` with four recorded attempts; the fourth shows that a gate off-level 0.1 to 0.2 V below VSS would
meet it, and is not built. The power-down current is a stretch goal and gates nothing.

## Power by supply

The power bench converts code 683 over whole frames at typical. The VREF share comes from the bench's VREF
charge, 668 Cu*VREF a conversion at 250 kS/s and 672 at 16 kS/s (Cu = 6.32 fF), and VDD takes the rest.

| rate | VDD | VREF | VCM | total |
|---|---|---|---|---|
| 250 kS/s | 2.07 uW | 0.85 uW | 0.006 uW | 2.93 uW |
| 16 kS/s | 0.198 uW | 0.055 uW | 0.0005 uW | 0.253 uW |

The model draws 483 Cu*VREF from VREF and no net VCM charge at the same code, on the extracted weights (the
agreement bench prints it). The difference is the extracted array's wiring between bottom plates of different
bits and to the substrate, which the model leaves out (note on switching charge). Over a full-scale sine the
model draws 285 Cu*VREF a conversion at tt.

With EN low and the clock stopped, the fast corner draws 559 nA from VDD, 13 nA from VREF and 10 nA from VCM.

## Offset

The converter has no offset trim. Without mismatch the sweep's mean offset is 0 LSB at tt and slow and -0.17
LSB at fast. On the 5 mismatch seeds of the typical sweep it ranges from -2.0 to +7.0 LSB (transistors). The
comparator alone, as the model benches measure it, has an input-referred offset of -14.1 to +8.7 mV over the
10 seeds at tt and -17.7 to +18.3 mV at fast (8 and 10 LSB), which sets most of that spread. The SNDR row runs
without mismatch; a seed with 10 LSB of offset would clip the test sine at -0.1 dBFS.

## Linearity

DNL and INL come from a code-density ramp through the model, 18432 conversions over 1.04 of full scale (17.3
hits a code), on each of the 10 mismatch seeds at each corner. The ramp runs without kT/C and comparator
noise, since DNL and INL describe the static transfer. The plot is seed 1 at tt.

![DNL and INL](dnl_inl.png)

## Dynamic performance

The dynamic bench converts a sine of 2031 cycles in 4096 samples (123.96 kHz at 250 kS/s) at -0.1 dBFS,
with kT/C noise, the comparator's offset and noise, and the sampler's on-resistance over the input range
(3.5 kohm at most at tt, 4.7 kohm at slow). The third harmonic aliases to 122 kHz. The comparator noise
estimate is 389 uV rms at tt, 288 uV at slow and 486 uV at fast, against 508 uV of quantisation noise.

| corner | SNDR | ENOB | comparator noise (estimate) |
|---|---|---|---|
| tt | 59.58 dB | 9.61 | 389 uV |
| slow | 60.09 dB | 9.69 | 288 uV |
| fast | 58.95 dB | 9.50 | 486 uV |

A hand run of the same bench at the fast corner with the supply at 1.08 V, where the sampler's on-resistance
spread is widest, read 58.6 dB.

![spectrum at tt](spectrum.png)

## Layout

The half array is drawn as a common centroid of 32 by 16 units, 139 by 78 um, with a ring of dummy units; both
arrays of the converter use it. Its extraction puts 24.6 fF between TOP and the substrate, and four trim units
a side take out the gain error this would give. The bottom-plate driver is 5.7 by 10.7 um. The rest of the
analog core is not drawn yet.

![half array](cdac_layout.png)

The controller goes through the kit's stock OpenROAD flow on sg13g2_stdcell: 282 cells on a core of 92.6 by
90.7 um (4139 um2 of cells) in a 128 by 128 um die with its power ring, with no routing violation.

![routed controller](ctrl_layout.png)
