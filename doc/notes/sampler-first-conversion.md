# First conversion after power-up

The controller's reset, which EN low gives asynchronously, holds SMP high, so the top plates follow the input
through power-down. The samplers' bootstrap capacitors are charged only in hold, with the gate node at VNEG,
the boost plate on VDD through M5 and the base on VSS through M9.

## The first code was 52 LSB off at slow

### What was seen

The wake deck now starts as a chip does: every supply ramps from 0 in 100 ns, the clock's first falling edge
loads the controller's reset state before the supplies are up, and EN rises 6.5 us later, with +0.2 V
differential on the input (centre of code 626, each side near mid-rail). At slow it read 574 in the first
frame and 626 in the second, 52 LSB against the 2 LSB of `first_conversion` (`signoff sim signoff/kosar.toml
wake --corner slow --samples 0`, schematic with the extracted array and driver, 2026-12-26).

The deck used before solved its operating point while d_cosim's outputs were still all zero, so SMP was low
until the first falling clock edge, 1.95 us in, and the bootstraps started charged. It read 0 LSB at every
corner in the clean-clone CI run of commit 7e05b1f.

### Cause

With SMP high from power-up no hold phase ever comes before the first sampling instant. M5 lifts the boost
plate with VDD while the base has no path down and follows it through the capacitor, so the capacitor holds
almost nothing and the gate node stops near VDD - |VTP| instead of VDD + VIN. The sampler's new block bench
(`tb_sampler_wake.sp`, SMP high from power-up, one side at 0.35 V through 1 kohm onto 3.2 pF starting at VCM)
shows the gate at 0.56 V at slow and the plate still 110 LSB from the input at the end of a 23.5 us tracking
phase (figures below from the bench's first version, before its case at 0 V was added; the present one reads
within 5 LSB of them). Through power-down the boost and gate nodes also had no DC path to either supply, so the first code
depended on how long EN had been low.

| corner | gate node while tracking | plate error at the end of tracking |
|---|---|---|
| tt | 0.63 V | 27.1 LSB |
| slow (ss, 1.08 V, -40 C) | 0.56 V | 110.0 LSB |
| ss, 1.08 V, 85 C | 0.57 V | 32.4 LSB |
| fs, 1.08 V, -40 C | 0.57 V | 58.6 LSB |
| sf, 1.08 V, -40 C | 0.56 V | 0.19 LSB |
| fast (ff, 1.32 V, 85 C) | 1.27 V | 0.00 LSB |

### Fix

The samplers take SMP with EN through a kit AND of drive 2 in kosar_core, and their PMOS halves take SMPB
alone on a port of their own (TRACKB). The sampler makes the complement of SMP for M9 and its level shifter
with an inverter of its own. While EN is low the bootstrap sits in its hold state, every node on a conducting
device: gate node on VNEG (tied to VSS by the pump), boost plate on VDD, base on VSS, and the plate on the
input through the PMOS halves. EN's rising edge then starts the bootstrap as a rising SMP does, and the
plates track from EN on. The controller and its model are unchanged.

On the block bench the gated sampler holds VDD across its capacitor in power-down (1.200 V at tt, 1.080 V at
slow) and tracks to within 0.0002 LSB at all six corners above; the held plate then sits 0.24 to 0.68 LSB
below the input, the usual charge injection of one side. On the wake deck the first code equals the second
at every corner (626 at tt, slow and fast, hand runs as above on the tree of the fix), and the plates hold the
input within 0.0003 LSB at the first sampling instant at every corner. Copies of the deck at 250 kS/s (SPEED
high, CLK 4 MHz, run from its flattened netlist with ngspice by hand) read 626 twice at tt and at slow.

## The plates floated in power-down below 0.3 V

### What was seen

With the bootstrap held in power-down, the plates and the node between the stacked gates (mid) followed the
input through the PMOS halves alone. A plate starting at VCM with its input side at 0 V was still 0.34, 0.44
and 0.20 V above it after 200 us at tt, slow and fast (copies of `tb_sampler_wake.sp` by hand). The first
code does not depend on it, since the whole switch tracks from EN on, but the plate was held only by a PMOS
near threshold.

### Cause

The PMOS halves, with their gates at VSS, conduct only while the input is above about |VTP|, and the NMOS
halves are off while the bootstrap is in hold.

### Attempt: parking pairs

Each sampler had a parking pair: two stacked minimum NMOS from IN to mid and two from mid to TOP, gated by the
pump's tie gate, exported as TIE, which is at VDD while EN is low and on VNEG otherwise. In power-down the
pairs conduct below VDD - VTN, where the PMOS halves leave off, and while running they sit on VNEG like the
NMOS halves.

A first cut with one 0.15/1 um device a side failed `hold_drift_plates` at fast, 1.44 LSB against 1 (hand
run). Longer devices leak more on this process: the block hold bench at fast with VNEG at -0.1 V read 2.14,
1.46 and 0.55 LSB for a single device of L 0.5, 0.3 and 0.13 um, against 0.34 LSB without a pair. Two stacked
minimum devices a side read 0.44 LSB there and 0.337 LSB on the plates deck, against 0.288 LSB without a pair,
and the hold deck on the array read 0.731 LSB at fast against 0.734 LSB (hand runs). The plate on an input at
0 V then ended a 6.4 us power-down within 0.3 uV of it at all six corners of the block bench, and the wake deck
read 626 twice at every corner in the clean-clone CI run of commit 6ba5ccc.

In that run the sweep deck at tt on mismatch seed 3 found no operating point: gmin and source stepping
failed, then the transient operating point, and the run stopped at its first time point. With EN low at the
operating point the tie gate turns the pairs on, so the plates, which the deck starts at VCM, are tied to the
inputs. The same seed converged at once with the four devices commented out of that run's netlist (hand run).
The pairs were taken out, and the weakly held plate below 0.3 V stays open in `signoff/pending`.

### Second attempt: the pairs with the plates' start condition dropped

The sweep, one-conversion and power decks start the top plates at VCM with `.ic`, because without the pairs
they float at the operating point. With the pairs that start condition fights the inputs, so we took the
circuit of commit 6ba5ccc again with the `.ic` line removed from the sweep deck and ran its operating point on
the nominal tt run and mismatch seeds 1 to 5 (`signoff sim signoff/kosar.toml sweep --corner tt --samples 5`
in a copy, each run stopped once its operating point was settled or had failed). With the sparse solver, seed
3 still found none: gmin stepping, source stepping and the transient operating point failed, with NaN on
vref, vcm, the inputs and the shifters' nodes. With KLU, which the whole-converter decks now use, none of the
six had settled after 100 s, when they were stopped: the nominal run and seeds 2 to 4 had failed dynamic gmin
stepping, and seeds 1 and 5 had reported a singular matrix at the noise nodes of the trim switches' devices.
The same deck of the present tree, with the start condition and without the pairs, settles on every seed with
KLU in under two minutes. The start condition is therefore not the cause, and the pairs stay out.

### Third attempt: parking switches on a gate of their own (the fix)

The pairs of the first two attempts were on at every operating point, since the decks solve it with EN low.
The decks solve it with d_cosim's outputs at zero, so SMP is low there, while in a chip's power-down the
controller's reset holds SMP high. The switches now take a gate of their own inside the sampler, `park`: a
minimum PMOS passes hold_level (VDD while SMP is low) to it while TRACKB is low, and two minimum NMOS pull it
to VNEG while TRACKB or track_level is high. It is at VDD only while SMP, which kosar_core gates with EN, and
TRACKB, which it does not, are both low: that is power-down. At the decks' operating point TRACKB is high and
the switches are off, so the operating point sees the former circuit with five more devices a sampler. At the
sampling instant TRACKB rises before hold_level, which follows SMP through the sampler's own shifter.

Each step was run by hand with `signoff sim --samples 0` or with the sampler's block benches, on 2026-12-27:

- **Two series PMOS of L 1 um (a NOR) as the pull-up, and stacked pairs.** The node between the PMOS floated
  whenever one of them was off, and TRACKB's edge through the long gate kicked it to -0.81 V: 2.13 V across
  the upper PMOS on the deck on plates at fast, against 1.74 V for the rest of the sampler and the pump. The
  single PMOS from hold_level replaced it.
- **Stacked pairs with the single PMOS.** The plates deck at fast read 0.346 LSB and VNEG 133.1 mV, and the
  sweep deck's operating point settled on the nominal tt run and on mismatch seeds 1 to 5 (runs stopped
  after it). But the wake deck at slow stopped with "timestep too small" at 24.3 us, inside the first
  tracking phase. Each pair left a node between two off devices that only leakage held, which we took for
  the likely cause, and one minimum switch a side took their place.
- **One minimum switch a side (as built).** Block benches: a plate over an input at 0 V ends the 6.4 us
  power-down within 6.2 nV, 0.61 nV and 88 nV of it at tt, slow and fast (425, 129 and 339 mV before), and
  the gated tracking figures move by under 0.01 LSB. The hold bench at fast reads 0.554 LSB against 0.338,
  with 1.67 nA into VNEG in hold against 0.83. The tracking bench at fast reads the same on-resistance and
  74.9 dB, with 0.83 fF on the plate against 0.68 fF. At tt it reads 72.4 dB against 73.0 dB. Converter: the
  plates deck at fast reads 0.431 LSB against 0.287 LSB, VNEG 133.1 mV against 134.1 mV and a largest device
  voltage of 1.722 V against 1.737 V (CI run of bf42faf). The wake deck reads 626 twice at tt and fast, with VNEG 217.3 and
  143.8 mV at the first sampling instant, and at slow, where the stacked pairs had stopped, 626 twice with
  VNEG 188.1 mV. On the plates deck at fast TRACKB rises 0.31 ns before hold_level at the sampling instant,
  and over the first case's frame park stays at or below -0.123 V once EN is high.

### The power-down deck reads it

The power-down deck now starts as the wake deck does, with every supply up from 0 in 100 ns and the
controller's reset loaded before they are up. Its inputs rise with VCM and move to 0 V and VREF at 1 us, and
`powerdown_plates` reads each plate and middle node against its input at 20 us: 0.00034, 0.00046 and 0.00017
LSB at tt, slow and fast. With the parking switches' gates on track_level (the planted fault) the plate over
0 V stays 230, 252 and 171 LSB away. Solved with the supplies already up, the deck found no operating point at
slow with the sparse solver. That happened with the inputs at the ends and the former circuit, and with the
inputs at mid-scale and the stacked pairs. KLU with 1 Tohm on every node settled it, but the runs at tt and
fast were stopped after more than three times the sparse solver's run time.

The clean-clone CI run of commit 0777579 read the same: `powerdown_plates` 0.00034, 0.00046 and 0.00017 LSB,
the first conversion 626 twice at every corner, the plates deck 0.43 LSB at fast with VNEG 133 mV and 1.72 V
across its worst device, and the planted fault 230, 252 and 171 LSB.
