# Model benches: failures met while building them

The linearity, dynamic and agreement benches (`benches/model.tcl`) simulate the extracted array, the
comparator and the sampler at their corner and seed, then run `kosar_model` in Icarus. These are the faults
we met on the way, each with its cause and fix.

## The return to the sampling state was charged twice

At code 683 the model first drew 890 Cu*VREF from VREF in a conversion, where a charge model of the same
sequence gives 476. The model moved every plate that disagreed with LVL when SMP rose at f_14. The controller
loads LVL and MID on that same edge, so the plates that were due to pass through VCM went straight to their
new rail, then to VCM with PH1 and back: one step and a two-step move on top of it. SMP edges now move only the
trim plates, and the other plates move at PH1 edges alone. The model then draws 483 Cu*VREF and no net VCM
charge at code 683 with design values (476 without the trim units and Cp).

## The first conversion after power-up read 768 for 683

EN starts low with no edge, so the controller's reset state never reached the model's plates, and C8 of the
p side stayed at ground through the first sampling phase. Every plate is now checked at the end of each PH1
while SMP is high, so the sampling state is set before the first sampling instant.

## Vectors lost between analyses in ngspice

A `let` vector lives in the plot of the last analysis. The array deck's p-side capacitances were gone after
the n-side AC run, and the comparator's offset search read stale window limits after each transient. The
array deck now prints each side before the next run, and the search keeps its window in shell variables
(`set`). `meas ... find` takes a vector, not an expression, so the sampler deck forms `v(input) - v(plate)`
with `let` first.

## The decision time failed on mismatch seeds

The comparator deck first measured the decision time at +0.5 LSB of input. With mismatch the offset ranged
from -14 to +9 mV over the first seeds at typical, so on four seeds out of ten the p output never rose and
the run stopped. The time is now taken at the offset plus 0.5 LSB, and the search window is +-60 mV (it
was +-20 mV), with a run that ends at the window's edge stopped as an error.

## Icarus speed

Icarus takes about 1.5 us for each pass of a loop over a real array, and it has no unpacked array ports on
functions. Recomputing the top node from every plate at each PH1 edge cost 150 us a call and 99 s for the
ramp. The model now moves only the plates in MID and CD at a PH1 edge, and updates the top voltage and each
source's charge from those moves alone. The 18432-conversion ramp runs in about 30 s.

## DNL scatter from noise

With the comparator's noise on (0.39 mV at typical, an estimate from .noise), the ramp's 17 hits a code gave
0.39 LSB of DNL on the nominal model, almost all of it counting scatter. DNL and INL are static, so the ramp
runs without kT/C and comparator noise (`+noiseless`), and the SNDR row judges the noise. The nominal model
then reads 0.13 LSB of DNL, from the extracted weights.

## The dynamic bench read a half-loaded code (2026-12-25)

### What was seen

In the clean-clone CI run of commit 7e05b1f the dynamic bench read 4.7, 4.3 and 5.1 dB at tt, slow and fast,
while the linearity and agreement benches and the self-checking bench passed. The model with the ungated
controller, on the same parameters, read 59.56 dB; with the gated one, 270 of the 4096 codes differed, most of
them close to the complement of the other, which near Nyquist is the neighbouring sample.

### Cause

The bench writes D when DONE rises. The controller loads D[9:4], D[3:0] and DONE on the same falling edge, but
now through three different clock gates, and in Icarus the gated clocks of the registers rise in different delta
cycles, so the bench could read DONE high while part of D still held the previous code. A monitor that printed
the same signals 2 ns after each edge showed no difference between the two controllers.

### Fix

The bench reads D 1 ps after DONE rises. On the same parameters the gated controller then reads 59.5647 dB
like the ungated one, whose 4096 codes do not change. Hand runs on the final tree (`signoff sim
signoff/kosar.toml dynamic linearity --corner tt,slow,fast --samples 2`) read 59.57, 60.10 and 58.99 dB, and
the planted sampler fault in a patched copy 43.64 and 43.04 dB at tt and slow, so it is still caught.
