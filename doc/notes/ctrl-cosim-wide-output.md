# Controller cosimulation lost SMP and CONV

## What was seen

The first shared object built with the stock `ngspice vlnggen` converted correctly in the smoke deck (682 in
both frames, DONE one cycle wide), but SMP never moved and the SMP low-time measure failed. A waveform dump
showed CONV pulsing exactly like DONE and SMP staying low exactly like D[0].

## Cause

The output vector has 34 bits, so Verilator declares it as a 64-bit port. The shim that vlnggen compiles into
the shared object tests each output bit with `topp->name & (1 << i)`. The shift is done in 32-bit int, so for
bits 32 and 33 it is undefined, and on x86 it wraps to bits 0 and 1. SMP (bit 33) therefore copied D[0] and
CONV (bit 32) copied DONE. Every bit below 32 was correct.

## Fix

The build script copies the installed shim folder into the output folder, changes `(1 << ` to `(1ULL << `, and
places the copy first on the ngspice source path through a private .spiceinit, where vlnggen looks for the
shim. The script stops if there is nothing to patch. With the patched shim, a dump of all 34 outputs in ngspice
matched an Icarus run of the same stimulus at 39 consecutive cycles, and the smoke deck prints smp_low = 2.5 us.
