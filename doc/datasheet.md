# KOSAR datasheet

KOSAR is a 10-bit differential successive-approximation ADC, delivered as hard IP for IHP SG13G2 on sg13_lv
devices. It converts at 250 kS/s or 16 kS/s from a clock of 16 times the sample rate, and its clocked blocks
stop with EN low. The input is sampled on the top plates of two binary-weighted arrays of 512
cap_cmim units through bootstrapped, stacked transmission gates. Every bottom-plate move between VREF and
ground passes through VREF/2 (VCM) for a short phase first, which halves the charge drawn from VREF against a
one-step move. In hold the samplers' NMOS gates sit on VNEG, a level 0.13 to 0.33 V below VSS that an on-chip
charge pump makes from CLK, so that the sampled charge holds while the input swings. A SystemVerilog controller
sequences the frame and publishes an offset-binary code with a DONE strobe. It runs on a second supply, VDDD,
with the digital pins, and level shifters carry its outputs, CLK and EN into the core.

| feature | value |
|---|---|
| resolution | 10 bits, offset binary, 512 at mid-scale |
| sample rate | 250 kS/s (SPEED high) or 16 kS/s (SPEED low), clock 16 times the rate |
| input | differential, +-VREF full scale (+-0.9 V), each side 0 to 0.9 V around VCM |
| SNDR near Nyquist, 250 kS/s | 59.58 dB at tt, 58.97 dB worst corner (model) |
| DNL, INL over 10 mismatch seeds a corner | 0.27 LSB, 0.24 LSB worst (model) |
| power at tt, VDD, VREF, VCM and VDDD | 3.60 uW at 250 kS/s (hand run at the power deck's 30 ns step), 0.315 uW at 16 kS/s, the pump and shifters included (transistors) |
| controller power at tt, VDDD 0.9 V | 4.08 uW at 250 kS/s, 0.279 uW at 16 kS/s (routed design, an estimate) |
| figure of merit, P / (2^ENOB fs), 250 kS/s, tt | 39.4 fJ a step with the controller, 18.5 fJ without |
| power-down current at 85 C, fast | 796 nA (transistors; the 10 nA stretch goal is not met) |

Every figure here comes from the `.ci/run` of 2026-12-27 on a clean clone of commit 0777579, which ran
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
| CLK | in, VDDD | 16 times the sample rate: 4 MHz at 250 kS/s, 256 kHz at 16 kS/s |
| EN | in, VDDD | high to convert; low resets the controller asynchronously, clears D and DONE and stops every clocked block |
| SPEED | in, VDDD | high for 250 kS/s, low for 16 kS/s; a change abandons the frame in progress |
| D[9:0] | out, VDDD | code, valid while DONE is high |
| DONE | out, VDDD | high for one clock cycle when D is new |
| VDD, VSS | supply | 1.08 to 1.32 V, the analog core |
| VDDD | supply | 0.81 to 0.99 V, the controller and the digital pins; every VDDD net that reaches a VDD gate passes a level shifter |

## Timing

A frame is 16 clock cycles. The controller changes its outputs on falling clock edges, and the comparator fires
on rising edges.

| falling edge | event |
|---|---|
| f_14 of the last frame | SMP rises: the top plates track the input for six cycles (1.5 us at 250 kS/s) |
| f_4 | SMP falls: the sampling instant |
| f_5 to f_13 | one bit decided a cycle, read at the falling edge after its comparison |
| f_14 | D loaded and DONE high for one cycle; the next frame's tracking starts |

The conversion latency from the sampling instant to DONE is 10 cycles (2.5 us at 250 kS/s). While EN is low
the samplers' bootstrap capacitors charge from the supplies, and the top plates follow the input through the
PMOS halves of the switches and, below about 0.3 V on an input side, through two minimum parking switches a
sampler that conduct in power-down alone, so no node floats (every top plate and middle node within
0.0005 LSB of its input at 0 V and at VREF after 19 us, at every corner, transistors). EN's rising edge starts the bootstraps, the release passes two falling edges, and
the first frame then starts with its full tracking phase, so its code is valid however long EN was low (first
conversion after power-up against the second: 0 LSB at every corner, 16 kS/s, transistors). VNEG is below VSS by its working depth from the first sampling instant on. EN falling in
mid-frame abandons the frame without DONE. A SPEED change is synchronised through two falling edges, abandons
the frame without DONE and restarts the tracking phase.

## Operating conditions

| item | range |
|---|---|
| supply VDD | 1.08 to 1.32 V |
| supply VDDD | 0.81 to 0.99 V, 0.9 V typical |
| temperature | -40 to 85 C |
| VREF, VCM | 0.9 V and 0.45 V, each through at most 100 ohm |
| input source | 1 kohm a side, as in every bench |
| CLK, EN, SPEED | 1 ns edges |

The corners of every row are tt (1.2 V and VDDD 0.9 V, 27 C), slow (ss, 1.08 V and 0.81 V, -40 C, wcs passives)
and fast (ff, 1.32 V and 0.99 V, 85 C, bcs passives).

## Specification

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| DC sweep, worst residual after the mean offset, 6 points, 250 kS/s | 2 LSB | 0 | 0 | 0 | transistors |
| the same sweep, 5 mismatch seeds | 2 LSB | 0 to 0.5 | | | transistors |
| one conversion of +0.3 V against code 682 (own row) | 2 LSB | 0 | 0 | 0 | transistors |
| energy of that conversion's frame, VDDD included (own row) | 20 pJ | 11.73 | | | transistors |
| trim break-before-make, smaller gap (own row) | 0.2 ns | 0.459 | 0.622 | 0.351 | transistors |
| two-step order at the drivers, smaller gap (own row) | 0.1 ns | 0.391 | 0.744 | 0.128 | transistors |
| driver map: every bottom plate against the rail its bit's LVL selects, DC (own row) | 1000 uV | 0.1 | 0.004 | 3.7 | transistors, `signoff sim` hand runs |
| hold drift over 62.5 us, DAC held and comparator idle, input held and swung | 1 LSB | | | 0.13 (hand run at a 30 ns step; 0.73 at 10 ns) | transistors |
| hold drift over 62.5 us, DAC held and comparator idle, input held and swung, on two cap_cmim plates a side (own row) | 1 LSB | | | 0.43 | transistors |
| VNEG below VSS over the hold, 16 kS/s (own row) | 100 mV | 211 | 190 | 133 | transistors |
| VNEG below VSS at the first sampling instant after EN (own row) | 100 mV | 217 | 188 | 144 | transistors |
| largest device voltage, sampler with its own level shifter, and pump (own row) | 1.5 V | 1.70 | 1.65 | 1.72 (missed) | transistors |
| first conversion after power-up and EN against the second, +0.2 V, 16 kS/s | 2 LSB | 0 | 0 | 0 | transistors |
| power at 250 kS/s | 5 uW | 3.60 (hand run at a 30 ns step; 3.59 at 10 ns) | | | transistors |
| power at 16 kS/s | 0.5 uW | 0.315 | | | transistors |
| power-down current (stretch) | 10 nA | 20.0 | 1.35 | 796 (missed) | transistors |
| top plates and middle nodes against their inputs, at 0 V and VREF, after 19 us of power-down (own row) | 1 LSB | 0.00034 | 0.00046 | 0.00017 | transistors |
| DNL, 10 mismatch seeds a corner | 0.8 LSB | 0.08 to 0.25 | 0.08 to 0.27 | 0.07 to 0.27 | model |
| INL, 10 mismatch seeds a corner | 1 LSB | 0.11 to 0.24 | 0.10 to 0.24 | 0.10 to 0.23 | model |
| SNDR, 123.96 kHz at 250 kS/s, 4096 samples | 55 dB | 59.58 | 60.08 | 58.97 | model |
| SNDR (stretch) | 57 dB | 59.58 | 60.08 | 58.97 | model |
| model against transistors at the sweep's 6 points | 1 LSB | 0 | | | model and transistors |
| controller bench failures | 0 | 0 | | | Icarus |
| outputs unknown after reset | 0 | 0 | | | Icarus |
| routing violations, controller | 0 | 0 | | | OpenROAD |
| worst slack, slow Liberty corner, 5% derate | 0 ns | 0.311 | | | OpenROAD |
| worst slack, fast Liberty corner, 5% derate | 0 ns | 0.102 | | | OpenROAD |
| setup slack at VDDD 0.81 V, slow Liberty times 3.40 (own row) | 0 ns | 8.71 | | | OpenROAD, transistors |
| controller power at 250 kS/s, VDDD 0.9 V (own row) | 2 uW | 4.08 (missed) | | | OpenROAD, estimate |
| controller power at 16 kS/s, VDDD 0.9 V (own row) | 0.15 uW | 0.279 (missed) | | | OpenROAD, estimate |

The hold row is met with the samplers' NMOS gates held on VNEG. Its deck carries the kit's 55 mohm in series
with each of the array's 512 units on a floating plate, and with the clock running ngspice adds up to several
millivolts of numerical drift there, so the plates deck, the same blocks on two cap_cmim plates a side, stands
in for it. The device-stress row is missed and open in `signoff/pending`. The power-down current is a stretch
goal and gates nothing.

## Power by supply

The power bench converts code 683 over whole frames at typical. Each supply's share is its own integral over
the frames. The pump's share is the channel current of its PMOS on VDD, an estimate. VDDD in the bench feeds
the input side of the level shifters and the buffers on VDDD; the controller itself runs in d_cosim, and its
power is OpenROAD's estimate on the routed design with the switching activity of the self-checking bench, at
the typical Liberty scaled to 0.9 V. The table is a hand run of the power deck at its 30 ns step, which read
within 0.2% of the same deck at 10 ns in the CI run of commit 0777579.

| rate | VDD | of which the pump | VREF | VCM | VDDD, bench | analog total | controller | whole converter |
|---|---|---|---|---|---|---|---|---|
| 250 kS/s | 2.69 uW | 0.090 uW | 0.855 uW | 0.007 uW | 0.050 uW | 3.60 uW | 4.08 uW | 7.68 uW |
| 16 kS/s | 0.255 uW | 0.021 uW | 0.055 uW | 0.0002 uW | 0.004 uW | 0.315 uW | 0.279 uW | 0.594 uW |

VREF gives 668 Cu*VREF a conversion at 250 kS/s (Cu = 6.32 fF) and VCM a net 10.7. The model draws 483.5 and no
net VCM charge at the same code, on the extracted weights (the agreement bench prints it). The difference is the
extracted array's wiring between bottom plates of different bits and to the substrate, which the model leaves
out (note on switching charge).

The Walden figure of merit, P / (2^ENOB fs), takes ENOB from the model's SNDR near Nyquist at 250 kS/s
The analog power at each corner is the one conversion's
frame energy times 250 kS/s; the controller's at slow and fast is the typical
estimate scaled by the square of VDDD (0.81 V and 0.99 V against 0.9 V), a rough figure.

| corner | ENOB | analog power | controller | FoM, analog only | FoM, whole converter |
|---|---|---|---|---|---|
| tt | 9.61 | 2.93 uW | 4.08 uW | 15.1 fJ | 36.0 fJ |
| slow | 9.69 | 2.44 uW | 3.31 uW | 11.9 fJ | 27.9 fJ |
| fast | 9.50 | 4.69 uW | 4.94 uW | 25.9 fJ | 53.1 fJ |

From the power bench at typical instead, the figure is 18.5 fJ a step for the analog supplies and 39.4 fJ for
the whole converter at 250 kS/s, and 25.3 and 47.7 fJ at 16 kS/s, where the ENOB of 250 kS/s is assumed.

With EN low and the clock stopped, the fast corner draws 692 nA from VDD, 15 nA from VREF, 10 nA from VCM and
79 nA from VDDD, and 2.1 and 2.8 nA flow through the two inputs, at 0 V and VREF; the trim's join is open, since the controller holds SMP high.
The controller's own leakage with EN low is 23 nW at the fast Liberty (flow script), beside these currents.

## Off-level below VSS

neg_pump makes VNEG from CLK while EN is high. SPEED selects one of two two-phase pumps (51 fF flying
capacitors at 16 kS/s, 5.2 fF at 250 kS/s), so that the current into its clamp, a diode-connected PMOS, and
with it VNEG, moves little with the rate. A 3.76 pF reservoir takes the 25 fC that each sampler's gate brings
at each sampling instant, and a kick capacitor puts VNEG at about -0.1 VDD within 20 ns of EN rising. With EN
low a switch ties VNEG to VSS. The depth follows the PMOS threshold, as does the stress limit VDD - 1.5 V.

| figure | tt | slow | fast | source |
|---|---|---|---|---|
| VNEG below VSS, worst over the hold at 16 kS/s | 211 mV | 190 mV | 133 mV | transistors |
| VNEG below VSS at the first sampling instant after EN | 217 mV | 188 mV | 144 mV | transistors |
| largest device voltage in the sampler with its own level shifter, and the pump | 1.70 V | 1.65 V | 1.72 V | transistors |

## Offset

The converter has no offset trim. Without mismatch the sweep's mean offset is 0 LSB at every corner. On the 5
mismatch seeds of the typical sweep it ranges from -5 to +4 LSB (transistors; each device added to the core
changes what a seed draws, so the range moves from one version of the core to the next), most of it the
comparator's own offset, which the model benches measure on the transistor comparator for each seed. The SNDR row runs without
mismatch; a seed with 10 LSB of offset would clip the test sine at -0.1 dBFS.

## Linearity

DNL and INL come from a code-density ramp through the model, 18432 conversions over 1.04 of full scale (17.3
hits a code), on each of the 10 mismatch seeds at each corner. The ramp runs without kT/C and comparator
noise, since DNL and INL describe the static transfer. The plot is seed 1 at tt.

![DNL and INL](dnl_inl.png)

## Dynamic performance

The dynamic bench converts a sine of 2031 cycles in 4096 samples (123.96 kHz at 250 kS/s) at -0.1 dBFS,
with kT/C noise, the comparator's offset and noise, and the sampler's on-resistance over the input range
(3.5 kohm at most at tt, 4.8 kohm at slow). The third harmonic aliases to 122 kHz. The comparator noise
estimate is 389 uV rms at tt, 288 uV at slow and 489 uV at fast, against 508 uV of quantisation noise.

| corner | SNDR | ENOB | comparator noise (estimate) |
|---|---|---|---|
| tt | 59.58 dB | 9.61 | 389 uV |
| slow | 60.08 dB | 9.69 | 288 uV |
| fast | 58.97 dB | 9.50 | 489 uV |

A hand run of the same bench at the fast corner with the supply at 1.08 V read 58.6 dB on the sampler before
the off-level (commit a6c7f26).

![spectrum at tt](spectrum.png)

## Layout

The half array is drawn as a common centroid of 32 by 16 units, 139 by 78 um, with a ring of dummy units; both
arrays of the converter use it. Its extraction puts 24.6 fF between TOP and the substrate, and four trim units
a side take out the gain error this would give. The bottom-plate driver is 5.7 by 10.7 um. The rest of the
analog core, the pump among it, is not drawn yet.

![half array](cdac_layout.png)

The controller goes through the kit's stock OpenROAD flow on sg13g2_stdcell: 259 cells, 41 flip-flops behind
one shared clock inverter and six clock gates, 4121 um2 of cells in a 128 by 128 um die with its power ring, with
no routing violation (CI run of commit 7e05b1f).

![routed controller](ctrl_layout.png)
