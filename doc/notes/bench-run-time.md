# Sweep run over ten minutes

## What was seen

The six-point sweep at typical, with gear integration at `reltol=1e-4`, took 12.0 minutes on one otherwise
idle thread with the first-cut blocks of the time. A transistor run may take at most ten.

## Cause

A profile of the one-conversion deck (5.2 us) put 113 of its 128 s in loading the matrix, that is in device
evaluation, over 34561 Newton iterations at 10020 time points. The time step is set by the clock edges, and
the tolerance sets how many iterations each edge takes.

## Fix

The same deck was run at three settings. Gear at `reltol=1e-3` took 21133 iterations but moved the code by two;
trapezoidal at `1e-4` took 27801; gear at `3e-4` took 26609 (23% fewer than at `1e-4`) and gave the same code as
at `1e-4`. The sweep, wake and power decks now use gear at `reltol=3e-4`; the hold and power-down decks are
short and keep `1e-4`. With the transistor blocks of today, the sweep takes 8.5 to 9.6 minutes on one thread
while seven other runs share the machine (`signoff sim` at tt, slow and fast).

## Seen again on a slower machine (2026-12-25)

The clean-clone CI run of 2026-12-25 took 61 minutes in all: the sweep runs took 17.1 to 19.7 minutes each with
up to eight runs sharing eight cores, against a time-out of 20, and the power run 19.2. The sweep deck alone
on one thread took 16.8 minutes. The cause is the machine, not the design: the bp_driver and phase_gen block
benches, unchanged since the day before, took 22 s and 94 s against 11 s and 46 s then, 2.0 times slower.

Where the time goes, from the one-conversion sweep deck at typical (4.9 us, 5484 accepted and 1855 rejected
time points, 27160 iterations, 145 of 166 s in loading the matrix): the points gather in the ten nanoseconds
after the rising clock edge, the falling edge and the end of PH1, about 90 per edge and cycle, with a median
step of 48 ps; between the edges the step is the 5 ns maximum. ngspice sets trtol to 1 because of the
controller's d_cosim and bridges.

Settings tried on the first two sweep points (codes 102 and 298 at `reltol=3e-4`, 404 s with five runs
sharing the machine):

| setting | time points | time | codes |
|---|---|---|---|
| `reltol=3e-4` (as built) | 14257 | 404 s | 102, 298 |
| `reltol=1e-4` | 20036 | 507 s | 102, 298 |
| `reltol=3e-4 vntol=1e-5 abstol=1e-10` | 14323 | 371 s | 102, 298 |
| `reltol=3e-4 xtrtol=2` | 11585 | 339 s | 102, 297 |

On the one-conversion deck, `xtrtol=4` and `xtrtol=7` gave codes 635 and 424 where the as-built setting
gives 681, so trtol may not be raised, and no tolerance buys the factor of two that is missing.

The wrong codes are a simulator artifact, not a comparator fault. We ran the one-conversion deck again at
`xtrtol=7` (typical, schematic, +0.3 V) with the latch nodes saved. In the first comparison the latch decides
correctly (sp at 0 V and sn at 1.2 V, 8 ns after CLKC rises), and about 13 ns after the clock edge both nodes
return to 0.56 V and stay there, the latch's metastable point, so the output latch sees no decision and the
code reads 424 for 682. The same happens in comparisons 4, 6 and 8. A regenerative latch cannot leave a
resolved state on its own, so the loose time-step control walked the solution onto the metastable branch.
Any later tolerance trial is judged on the latch waveforms (sp and sn held at the rails through the high
half) as well as on the code.

## Fix so far

The sweep, wake and power benches get the 30 minutes that signoff allows a run, so that a slow machine does
not void them. The ten minutes asked of a transistor run are missed on this machine by the sweep deck; the
power deck, 19.2 minutes in CI, was not run alone and is probably over too. The item stands in
signoff/pending. The way left is to split the sweep's six conversions over decks
that run side by side, which needs a script to join the figure; it is not built yet.
