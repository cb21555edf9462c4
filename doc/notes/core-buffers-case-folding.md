# Controller output buffers joined to their own inputs

## What was seen

While splitting the switching charge by driver, we probed the delayed level `lvl0` inside `kosar_core` and
ngspice answered that no such vector exists. The controller's output buffers in `kosar_core` drove nets named
like their ports (`xbsmp smp SMP`, `xblvl8 lvl8 LVL8`, `xbmid8 mid8 MID8`, `conv`, `spd`). ngspice folds every
name to lower case, so each buffer's output was the same node as its input. The blocks were driven straight
from the d_cosim bridges, whose ideal edges also paid the charge of the gate loads, and each buffer fought the
bridge at every edge. Only the inverters that make SMPB and the n-side levels worked as drawn.

## Cause

A netlist written with case carrying meaning (ports in capitals, buffered copies in lower case) for a
simulator in which case carries none. No test compared net names without case.

## Fix

The buffered nets are now `smp_buf`, `conv_buf`, `spd_buf`, `lvl_bufN` and `mid_bufN`. Every converter figure
from before this change rests on ideal controller edges and leaves the charge of those gate loads out of the
power rows; the figures in the README are from the runs after it.
