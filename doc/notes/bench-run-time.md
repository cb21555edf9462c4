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
