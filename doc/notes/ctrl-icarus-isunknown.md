# Icarus reports known outputs as unknown

## What was seen

A bench check of the form `$isunknown({SMP, CONV, SPD, LVL, MID, D, DONE})` fired at every falling edge,
although every bit printed as 0 or 1.

## Cause

Icarus 13 returns 1 for `$isunknown` of a concatenation even when every operand is known. The same call on a
single vector or a single bit gives the right answer.

## Fix

The reset test and the benches test each bit with `=== 1'bx` and `=== 1'bz` instead. A mutation with the D
reset removed then reads `unknown_outputs = 10`, as expected.
