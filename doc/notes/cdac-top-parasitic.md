# Top-plate parasitic of the drawn half array

## What was seen

The first drawn half array (32 by 16 units at 3.94 by 3.44 um, one TopMetal1 strip a column, a TopMetal2 bar
joining the strips) is clean in DRC and LVS and meets the weight row, but its extracted TOP carries 24.6 fF to
VSS against the 1.5 fF that the budget gives the array. On the extracted array the sweep at typical read 100
for 103 and 923 for 920, a gain error of 3 LSB at the ends, and `sweep_error` was 3.17 LSB against 2.

Also met on the way: signoff refuses `cparasitic` instances in a drawn cell's schematic as ideal elements, so
the estimated plate loads left `cdac.tcl`; extraction gives them now.

## Cause

Magic's extraction rules for the kit give every TopMetal1 edge a fringe to the substrate that a Metal5 plate
below shields only in part. We measured it on plain shapes in Magic:

| shapes | TOP to substrate |
|---|---|
| TopMetal1 20 x 20 um alone | 5.25 fF |
| the same over Metal5 reaching 0, 2, 5, 10 and 20 um past its edges | 2.99, 2.57, 2.01, 1.59, 1.59 fF |
| the same with Metal4 or Metal1 under the Metal5 as well | 1.59 fF |
| 40 x 40 um over Metal5 reaching 10 um past | 3.18 fF |
| the same 20 um patch inside a 2 um wide TopMetal1 ring at 2 um | 0 (5.5 fF to the ring) |

So about 20 aF/um of free TopMetal1 edge reaches the substrate whatever lies below, and only a facing
TopMetal1 shape takes it. Over an array of separate bottom plates it is 34 aF/um where the plate margin is
narrow. A 126 by 55 um array has 360 um of outline alone.

## Attempts

| attempt | TOP to VSS |
|---|---|
| strips a column and a TopMetal2 bar (as drawn) | 24.6 fF |
| the same with a TopMetal1 spine over the last row in place of the TopMetal2 bar | 23.0 fF |
| five TopMetal1 blocks under 30 um wide (Slt.c), bridged over the last row, no TopMetal2 | 22.1 fF, and 0.21 units of weight error from the tracks now under TOP |
| seven columns as plain shapes: strips, one sheet, sheet over 0.24 um plate gaps, Metal4 under the gaps | 6.8, 7.0, 6.1, 5.6 fF |
| the whole array as one sheet with a 5 um Metal5 ring around it (plain shapes) | 10.7 fF to the substrate and 10.0 fF to the ring |

No TOP routing over this array gets near 1.5 fF in Magic's model. Interleaving TopMetal1 strips on the
bottom-plate nets between the TOP strips would take the fringe, but the 1.64 um width and space of TopMetal1
double the column pitch, and strips of 1.64 um took little of it in a trial (7.0 against 8.2 fF for four
columns). The row `cdac_top_parasitic` stays missed at 24.6 fF and listed, after these three attempts.

## Fix

The converter does not need a small parasitic, only no gain error. Two units of C8 and two of C7 a side have
bottom plates of their own (BT8, BT7). A trim switch holds them at the input while SMP is high, and joins each
to its bit 0.7 ns after SMP falls, when the sampler is open. Those four units carry no sampled charge, so the
input's weight falls by 26.4 fF at typical while each bit keeps its full weight. One trim pair rests on VREF
and the other on ground on each side, so the offset does not move. The cap corners move the trim units by 10%
and leave the wiring parasitic where it is: the trim reads 24.0 fF at the fast corner and 28.8 fF at the slow
one, against the array's 24.6 fF plus about 3.5 fF of sampler, comparator and estimated wiring.

On the extracted array with the trim, the sweep at typical gives 103, 298, 513, 606, 777 and 920 for the
ideal codes, 0 LSB (hand run `signoff sim signoff/kosar.toml sweep --corner tt --samples 0`).
