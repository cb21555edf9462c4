# Device stress in the sampler with its gates on VNEG

## What was seen

The sampler's hold bench prints the largest |VGS|, |VGD| or |VDS| of its 30 devices over the run. With the gate
pull-down on VNEG and its level shifter, it reads 1.71 to 1.89 V over the corners and crossings, against the
kit's 1.5 V (schematic, block bench, VNEG from an ideal source at -0.10 V and at VDD - 1.5 V; note on sampler
hold leakage, attempt 5). At the fast corner with VNEG at -0.147 V, the level the pump holds there, 21 of the 30
devices pass 1.45 V and the worst is M13, at 1.72 V.

## Cause

In hold the bootstrap PMOS M5, M6 and M7 sit between the boost plate at VDD and the gate node at VNEG, and the
shifter's off devices and the pull-down stack sit between VDD and VNEG. At 1.32 V and -0.147 V that is 1.467 V
by construction, 33 mV short of the limit. Every edge then adds to it: the shifter outputs overshoot VDD and
VNEG by 0.15 to 0.2 V when SMP and SMPB switch, the gate node dips below VNEG when pass_n falls, and gate_stack
is lifted to 1.34 V as hold_level rises. Copies of the block bench at the fast corner, 4 us long, with two input
cases at each VNEG level:

| attempt | change | worst, VNEG -0.147 V | worst, VNEG -0.18 V | charge into VNEG a sample |
|---|---|---|---|---|
| 1 | as built | 1.72 and 1.73 V (M13) | 1.75 V (M13) | 24 to 26 fC |
| 2 | 5 fF on the gate node, 3 fF on each shifter output | 1.62 and 1.63 V (M5) | 1.65 V (M5) | 38 to 41 fC |
| 2b | 10 fF and 6 fF | 1.59 and 1.60 V (M5) | 1.63 V (M5) | 50 to 57 fC |
| 3 | VNEG at VSS, as a bound | 1.68 and 1.68 V (M13) at -0.10 V; 1.58 and 1.59 V (M13) at 0 V | | |

Damping the nodes moves the worst device from the shifter to the bootstrap and doubles the charge the pump must
absorb, and the bootstrap alone stays above 1.5 V. With VNEG at VSS the shifter still overshoots past 1.5 V,
and M5 to M7 reach 1.51 to 1.53 V, so the built bootstrap and its edges are over the limit at 1.32 V with no
off-level at all.

## Status

The `device_stress` row stays in `signoff/pending` with its figure from the converter's hold deck. A sampler that
meets it needs the shifter's outputs to swing less than VDD - VNEG (a cascoded or clamped output) and a
bootstrap whose PMOS do not span the boost plate and VNEG in hold. Neither is built.
