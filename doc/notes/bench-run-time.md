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

## Model runs, planted faults and time points (2026-12-25)

The clean-clone CI run of 2026-12-25 took 54.6 minutes on 8 cores and 268 CPU-minutes. The eight sweep runs
took 121 of those, the 30 linearity runs 53, and the comparator fault 28, because it reran the 16 kS/s power
bench on its patched copy.

### Comparator fault

The fault is now aimed at the one conversion's energy row, which reads the energy drawn from VDD, VREF and VCM
over the frame that ends at DONE. In a patched copy (convert, tt, schematic) the frame took 90.6 pJ against
9.6 pJ unpatched and a limit of 20 pJ, in 134 s against the power bench's 15 to 28 minutes.

### Model runs

A linearity run spent 38 of its 83 s in the comparator's offset search and 42 s in the Icarus ramp. The
search runs 15 transients of 250 ns, and ngspice limits the step to the print step when no limit is given,
so each took at least 5000 points at 0.05 ns. Each transient starts at an operating point that already holds
the comparator in reset, so the first clock edge now comes at 25 ns instead of 125 ns, and the step limit is
0.2 ns. On one tt seed the search then gave the same offset within 15 uV and the decision time within 0.3%
in 7.4 s against 35 s. A limit of 0.5 ns moved the offset by 0.26 mV and the decision time by 4%, so it was
not taken.

In Icarus, the model's tasks were automatic, so every call built a new frame, and every plate on both sides
was checked at the end of each PH1 while sampling. The tasks are now static, which is safe because none of
them waits, and a full pass is skipped when no plate has moved and no input has changed since the last one.
The codes of the 18432-point ramp and of the 4096-point sine at tt are identical to those before, and the ramp
takes 31 s against 42 s.

Figures on the same seeds before and after (`signoff sim signoff/kosar.toml linearity dynamic --corner
tt,slow,fast --samples 2 -j 2`, schematic comparator and sampler, copies of the tree with and without the
change):

| corner | seed | offset (mV) | decision (ns) | DNL (LSB) | INL (LSB) | SNDR (dB) |
|---|---|---|---|---|---|---|
| tt | 1 | -5.841 / -5.856 | 7.30 / 7.29 | 0.1908 / 0.1909 | 0.2003 / 0.1999 | 59.60 / 59.61 |
| tt | 2 | 8.727 / 8.719 | 7.31 / 7.34 | 0.0752 / 0.0752 | 0.0813 / 0.0842 | 59.52 / 59.56 |
| slow | 1 | -4.867 / -4.867 | 19.44 / 19.50 | 0.1913 / 0.1913 | 0.1944 / 0.1944 | 60.04 / 60.04 |
| slow | 2 | -2.208 / -2.201 | 19.55 / 19.62 | 0.0758 / 0.0758 | 0.0900 / 0.0900 | 60.17 / 60.15 |
| fast | 1 | -6.925 / -6.874 | 4.06 / 4.08 | 0.1902 / 0.1902 | 0.2036 / 0.2203 | 58.91 / 58.95 |
| fast | 2 | 18.307 / 18.270 | 4.04 / 4.07 | 0.1323 / 0.0745 | 0.0818 / 0.0951 | 51.56 / 51.61 |
| tt | none | -0.004 / 0.004 | 7.18 / 7.20 | | | 59.58 / 59.61 |
| slow | none | 0.004 / 0.004 | 18.89 / 18.94 | | | 60.09 / 60.09 |
| fast | none | -0.004 / -0.004 | 3.99 / 3.91 | | | 58.95 / 58.89 |

The SNDR moves by at most 0.07 dB. DNL and INL move only where the offset moved by a few tens of uV: a
noiseless ramp with 17.3 hits a code resolves DNL to about 0.06 LSB, and the largest change (0.132 to
0.075 LSB, fast, seed 2) is one hit. A linearity run now takes 33 to 37 s against 71 to 83 s, and a dynamic
run 23 to 28 s against 54 to 62 s, two runs side by side while two other block benches shared the machine.

### Time points of the whole-converter decks

Trials ran on the one-conversion deck at typical with the sweep's `reltol=3e-4`, the latch nodes of the
comparator saved and `rusage` printed (one thread, one other run of ours and other block benches on the
machine, so times scatter by about 8%). A trial counts only if the code stays and sp and sn sit at the rails
from 30 ns after each rising CLKC to the end of the high half.

| setting | time points | rejected | iterations | time | code | latch |
|---|---|---|---|---|---|---|
| `reltol=3e-4`, 5 ns step limit (as the sweep was) | 8213 | 2108 | 30132 | 113 s | 682 | at the rails |
| the same with `itl4=30` | 8213 | 2108 | 30132 | 121 s | 682 | at the rails |
| the same with `maxord=3` | 8213 | 2108 | 30132 | 105 s | 682 | at the rails |
| controller bridge edges of 300 ps | 8280 | 2127 | 30413 | 111 s | 682 | at the rails |
| 20 ns step limit | 7633 | 2079 | 28510 | 113 s | 682 | at the rails |
| 20 ns step limit, `vntol=1e-5 abstol=1e-10` | 7695 | 2103 | 27786 | 99 s | 682 | at the rails |
| `method=trap` | 6188 | 1490 | 24185 | 86 s | 683 | at the rails |
| `chgtol=1e-13` | 4249 | 820 | 19555 | 67 s | 682 | 0.56 V on both nodes in comparisons 8 and 10 |

Four fifths of the accepted points lie within 10 ns of the rising clock edge, the falling edge and the end of
PH1. Newton iterations a point do not limit the step (raising `itl4` changed no count), and neither do the
controller's 100 ps bridge edges (300 ps changed no count), nor the integration order. A looser charge
tolerance (`chgtol=1e-13`) cut the run by 41% and left the latch at its metastable point (0.56 V on both
nodes) in comparisons 8 and 10, so the charge tolerance may not be raised either. Trapezoidal integration at
`3e-4` saved 20% of the iterations but moved the code from 682 to 683 on an input a third of an LSB from
that transition; it was not taken.

The sweep now runs with `vntol=1e-5 abstol=1e-10` and a 20 ns step limit between edges. On the sweep deck
(`signoff sim signoff/kosar.toml sweep --samples 0`, schematic, copies of the tree with and without the
change, two runs side by side) it gave:

| corner | iterations | run | codes | latch |
|---|---|---|---|---|
| tt, before | 158210 | 715 s | 103, 298, 513, 606, 777, 920 | at the rails in all 60 comparisons |
| tt, after | 146990 | 664 s | the same | at the rails |
| fast, before | 161576 | 763 s | the same | at the rails |
| fast, after | 152355 | 721 s | the same | at the rails |
| slow, after | 153258 | 974 s | the same | at the rails |

That is 6 to 7% of the iterations and of the run. The slow run shared the machine with the power run and the
fast sweep.
The power bench keeps its 50 ns step limit. With 200 ns it stopped with "timestep too small" at 46.9 us, on a
16 kS/s clock edge. As built it took 841 s at typical (2.95 uW at 250 kS/s, 0.255 uW at 16 kS/s, 178742
iterations, sp and sn at the rails in all 64 comparisons).

### What is left

We estimate the next clean-clone CI run at about 30 minutes and 205 CPU-minutes, from the run times above
scaled onto the CI schedule. The comparator fault no longer adds a 28-minute run after the rows, and the 30
linearity runs take about 24 CPU-minutes instead of 53. The 13 long transistor runs (eight sweeps, the
agreement bench's own sweep, power and three wake runs) still make two waves on 8 cores, and the clock edges,
not the tolerances, set the sweep's time. Every option that saves more lets the latch fall back to its
metastable point or moves a code, so splitting the sweep over decks run side by side is still the way to one
wave.

### The sweep's looser settings withdrawn

In the first whole sign-off run after the pump and the new sampler went in (a clone of commit f8d8af3), the
sweep on mismatch seed 4 at typical stopped with "timestep too small" at 4.757 us, the last comparison of its
first frame, so the row had no value. A copy of that run with the sweep's earlier settings (`reltol=3e-4`
alone and a 5 ns step limit) ran through and read 108, 303, 518, 611, 782 and 925, an offset of +5 LSB and a
residual of 0. The sweep is back on those settings, and the 7% they saved is given up.

## The slow sweep timed out in CI (2026-12-25)

### What was seen

The CI run on commit 08c6cb3, whose netlists and benches are those of 77f8422, failed its spec check after
57.8 minutes, against 52.8 minutes for our clean-clone run of 77f8422, which passed. Only the last lines of its
output were kept, so the failed row is not known from that run. In the clean-clone run the sweep at the slow
corner had taken 25 minutes of the 30 that signoff allows a run, with seven other runs on the machine.

### Cause

A second clean clone of 08c6cb3, run the same way with HOME at /root, with three one-conversion runs and the
controller's flow of other work on the machine, lost the slow sweep: its ngspice ended 30 minutes after it
started, the time-out, with no figure in its log, while the fast sweep and four mismatch seeds at typical
finished in 24 to 26 minutes. That run was stopped there.
Every other figure of the two runs of 77f8422 and 3a2f9d5 that share a deck is identical to the last digit, so
the decks are repeatable and the time-out is the one cause that a busier machine can add.

### Fix

`patience = 2` in signoff/kosar.toml gave every run 60 minutes. The level shifters of the second supply and
the delay gates of the two-step order take the core from 788 to 1260 MOS, and in the clean-clone CI run of commit 7e05b1f (8 cores, two of our hand
runs on the machine for its first 15 minutes) the slow sweep took 59.5 minutes and the typical sweeps 33.5, so
the setting is now `patience = 3`, 90 minutes a run. That whole run took 106.7 minutes and 593 CPU-minutes,
13 minutes inside the 120 that CI is given; the times of its benches are in the README.

## The wake deck stopped at slow (2026-12-25)

### What was seen

With the level shifters in the core, the wake deck at the slow corner (`signoff sim signoff/kosar.toml wake
--corner slow`, schematic, hand run) stopped with "timestep too small" at 116.07 us, on a clock edge of the
second frame at 16 kS/s, trouble with node vref, so neither of its rows had a figure.

### Cause

The deck let the step grow to 50 ns between edges. The hold deck had stopped the same way at typical, and both
decks run the converter at 16 kS/s, where every edge follows a long quiet stretch of the clock.

### Fix

The step is held to 10 ns, as in the hold deck. Hand runs then read the first code equal to the second at tt,
slow and fast, and the clean-clone CI run of commit 7e05b1f read the same, with VNEG 219, 200 and 144 mV below
VSS at the first sampling instant. The runs take 18 to 32 minutes against 7 to 10.

## CI timed out on the final tree of 2026-12-26

### What was seen

The CI run of commit bc55502 did not finish within its 120 minutes. Our clean-clone run of commit 6ba5ccc, the
same circuit with the parking pairs in, had taken 117.0 minutes and 713 CPU-minutes on 8 cores. In that run the
sweep at the slow corner took 82 minutes against 40 to 44 at typical, and the one conversion took 16 minutes at
slow against 7 at typical and 8 at fast. The hold deck took 36 to 40 minutes at each of its three corners.

### Cause

We ran the one-conversion deck of the final tree at typical and slow with `rusage all` (hand runs, four
ngspice runs on the machine, schematic blocks and extracted array and driver):

| corner | solver | accepted | rejected | iterations | load | factor | solve | run |
|---|---|---|---|---|---|---|---|---|
| tt | Sparse 1.3 | 8090 | 3236 | 42549 | 533 s | 72 s | 15 s | 646 s |
| slow | Sparse 1.3 | 8219 | 3311 | 44435 | 592 s | 555 s | 71 s | 1245 s |
| tt | KLU | 8093 | 3230 | 43233 | 536 s | 23 s | 6 s | 590 s |
| slow | KLU | 8212 | 3285 | 45281 | 555 s | 25 s | 7 s | 614 s |

The slow corner takes as many time points and iterations as typical. The difference is all in the sparse
solver, which factors the matrix of 5757 equations in 12.5 ms an iteration at -40 C against 1.7 ms at 27 C; a
profile of the running process put 40% of its samples in the sparse elimination loop. KLU factors it in
0.55 ms at both corners. The codes and margins stay: 682 at both corners, energy 11.881 and 9.971 pJ against
11.882 and 9.969, trim margin 0.476 and 0.650 ns as before, two-step order 0.384 and 0.289 ns against 0.387 and
0.291. `maxord=2` with KLU gave the same points and iterations as KLU alone.

The hold deck ran at tt and slow only for the rows of VNEG's depth and of device stress. The deck on plates
carries the same sampler, pump and kit gates, and reads the same figures at fast (VNEG 134.1 mV and 1.737 V
there, against 134 mV and 1.743 V on the converter) in 2 minutes.

### Fix

- The sweep, wake, power and one-conversion decks use KLU (`.option klu`). The hold, hold-on-plates and
  power-down decks keep the sparse solver, whose figures the hold rows were judged on.
- VNEG's depth and the device stress are read from the deck on plates at every corner, and the hold deck on
  the converter runs at fast alone, for the hold row.
- The wake deck keeps its 10 ns step. With 20 ns it ran through at slow without KLU (626 and 626, VNEG 188.5 mV,
  the same as at 10 ns), but with KLU at fast it stopped with "timestep too small" at 64.5 us, in the first
  frame (hand runs).
- In the first clean-clone run with KLU (commit 9c48cba), the sweep at slow found no operating point: KLU
  reported the noise nodes of the trim switches' MOS singular, gmin and source stepping failed, and the run
  read a garbage 2.5 LSB. That run was stopped. With `rshunt=1e12` (1 Tohm from every node to ground) the
  operating points of the sweep at tt, slow, fast and mismatch seeds 1 to 5 settled at once (hand runs of
  that run's decks). The top plates, about 3.3 pF at 0.45 V, lose under 1 nV a frame through it. The
  one-conversion, wake and power decks settled at every corner run with KLU alone and keep it so.

## CI timed out again on the final tree of 2026-12-27

### What was seen

The CI run of commit 28b9271 did not finish within its 120 minutes; its output ends inside the spec check
of signoff/kosar.toml. Our clean-clone run of commit d533df7, the same circuit and decks, was stopped at
103 minutes. By then it had run two waves of whole-converter runs on eight cores:

| run | start | length |
|---|---|---|
| agreement's sweep, sweep at tt, slow and fast, seeds 1 to 4 | 0 min | 51 to 56 min |
| sweep seed 5 | 52 min | 49 min |
| wake at tt and fast | 53 min | 31 and 42 min |
| hold at fast | 54 min | 43 min |
| power at tt, wake at slow | 52 and 53 min | over 50 min, unfinished |
| one conversion at tt, slow and fast | 84 to 86 min | 10 to 11 min |

### Cause

Nine whole-converter sweeps (the agreement bench's own, three corners and five seeds) are the first rows, and
eight run at once, so the ninth starts only when the first wave ends; the power deck (2.6 frames at 16 kS/s
and 4.4 at 250 kS/s) and the three wake runs are each about as long as a sweep, so the second wave is as long
as the first, and the faults' four one-conversion runs follow. With eight runs side by side each ran about
1.6 times slower than alone on this machine (a sweep alone took about 33 minutes by the one-conversion deck's
rate). A profile of the one-conversion deck (perf, 60 s of a KLU run at typical) put 65% of the samples in
the PSP model's evaluation and 12% more in its maths library calls, so run time follows the number of MOS:
1294 in the schematic of kosar_adc, of which 264 in the kit's delay gates (three on each LVL, three on SMP).

### Fix

- **lvl_delay on each LVL.** Six devices (an always-on gate, an inverter of L = 1.5 um that sets the delay
  and an output inverter) replace the three kit delay gates, 180 MOS fewer. The one-conversion deck at
  typical (direct ngspice runs with `rusage all`, four to six other runs on the machine) took 479 s against
  525 s, 42192 iterations against 42858, with the same code (682) and trim margin (0.476 ns), 11.735 pJ
  against 11.881 pJ, and a two-step order of 0.391 ns against 0.384 ns. At slow and fast it read 682 with
  order 0.699 and 0.110 ns and trim 0.650 and 0.362 ns; at fast with 1.08 V and at slow with 1.32 V 682,
  order 0.262 and 0.344 ns, trim 0.504 and 0.428 ns (`signoff sim ... convert`, schematic blocks, hand runs).
  At fast the order is set by MID falling before the next PH1 at bit 7, which lvl_delay does not touch
  (0.108 ns there in a run of the tree before it). The sweep at typical read 103, 298, 513, 606, 777 and
  920 in 39 minutes with five to seven other runs on the machine.
- **The power deck measures one frame at 250 kS/s** (DONE 4 to 5) in place of two, and ends after DONE 5,
  4.2 us sooner. The input is held, so every frame at one rate draws the same charge.
- **The 16 kS/s decks: a 10 ns step and the sparse solver.** Copies of the power and wake decks at typical
  (lvl_delay in the core, direct ngspice runs started side by side, five to nine runs on the machine) were
  compared by how far each had got after the same time:

  | deck | setting | simulated after 8 min |
  |---|---|---|
  | power | KLU, 50 ns step | 18.9 us |
  | power | KLU, 20 ns step | 41.6 us |
  | power | KLU, 10 ns step | 43 us |
  | power | KLU, 5 ns step | 35.2 us |
  | wake | KLU, 50 ns step | 16.9 us after 7 min, against 35.2 us at 10 ns |

  At 16 minutes the power deck had reached 109 us with the sparse solver against 95 us with KLU (10 ns), and
  the wake deck 112.6 us against the 21 minutes that KLU took to the same point. The whole wake run with KLU
  and 10 ns took 1538 s, 139917 iterations at 28187 accepted and 6105 rejected points, 1395 s of it in device
  evaluation, and read 626 and 626 with VNEG 217.8 mV. The power deck now limits its step to 10 ns, the wake
  deck keeps 10 ns, and both go back to the sparse solver. In the clean-clone CI runs the wake deck had taken
  18, 18 and 27 minutes at tt, fast and slow with the sparse solver (commit 6ba5ccc) and 31, 42 and over
  50 with KLU (commit d533df7, a machine about 1.2 times slower by its sweeps). The one-conversion and sweep
  decks keep KLU, which ran the one conversion at 590 s against 646 s at typical and halved it at slow.

### Tried and not taken

- Clock edges of 0.2 ns in place of 1 ns on the one-conversion deck: 478 s against 479 s, and the two-step
  order fell from 0.391 to 0.191 ns.
- The hold deck with KLU, or with a 50 ns step: its first case (sampled at the positive end, held) read a
  drift of 0.046 LSB (KLU, 50 ns), 0.336 LSB (sparse, 50 ns) and 0.733 LSB as built (sparse, 10 ns), in
  14, 10 and 13 minutes. The figure moves by more than half an LSB with the solver and the step, as the
  pending row on the hold deck's numerical drift says, so the deck stays as it is.

### The clean-clone run of commit bf42faf

`.ci/run` on a clean clone of commit bf42faf (2026-12-27, eight cores, HOME from mktemp, CI=true, one hand
run of ours on the machine for its first 13 minutes) ended SIGNOFF OPEN on both configurations in 102.4
minutes and 639 CPU-minutes. The first wave (agreement, three sweeps and four seeds) took 38 to 44 minutes;
the second held the fifth seed (38), the power deck (46.5), the hold deck (43.5) and the wake deck (23, 23
and 40 at tt, fast and slow); the one conversion took 6.4 to 7.2 minutes, and the faults 14 after the spec
check. Against the run of commit d533df7 the waves are 10 to 15 minutes shorter each, but the power, hold and
wake-at-slow runs are still as long as a sweep, so the run needs two full waves whatever the sweep's length;
the next cut has to take devices or time points out of every whole-converter run, or a second wave's worth of
runs out of CI.

### The clean-clone run of commit 0777579

`.ci/run` on a clean clone of commit 0777579 (2026-12-27, eight cores, HOME from mktemp, CI=true, no other run
of ours on the machine) ended SIGNOFF OPEN on both configurations in 124.4 minutes and 764 CPU-minutes, over
the 120 minutes that CI gets. The first wave took 43 to 47 minutes; the second held the fifth seed (47), the
power deck (54.4), the hold deck (51.5) and the wake deck (27, 27 and 45 at tt, fast and slow); the one
conversion took 9.3 to 9.4 minutes, and the faults 26 after the spec check, where the n-side driver fault's
three one-conversion runs took 9 to 17 minutes each, two at a time. That commit adds five MOS to each sampler
and a fault of three power-down runs. The one-conversion deck at tt, run four at a time on the same machine
that day, took 519 s on the core of commit dc0c940 and 537 s on that of 0777579, so the parking switches
account for about 3% and the machine's speed on the day for most of the 22 minutes over the run of bf42faf.

## CI timed out on commit dd87435

### What was seen

The CI run of commit dd87435, whose circuit is that of 0777579, did not finish within its 120 minutes. It had
printed the spec check of `signoff/kosar.toml` and was running the faults. Our clean-clone run of 0777579 had
taken 124.4 minutes.

### Cause

signoff starts runs in the order of the rows, one a core. The agreement bench's sweep, the three corner sweeps
and four mismatch seeds filled the eight cores for 43 to 47 minutes. The fifth seed then started with the power
(54.4 minutes), hold (51.5) and wake decks (27, 27 and 45), so the second wave was as long as the first. The
faults added 26 minutes, most of them the n-side driver fault's three one-conversion runs, two at a time.

### Trials

Copies of the decks of that CI run were run directly in ngspice with `rusage all`, seven to fourteen runs on
eight cores, so times compare only within one batch.

| deck | setting | iterations | result |
|---|---|---|---|
| one conversion, tt | as built (gear) | 42398 | 704 s, code 682 |
| one conversion, tt | `method=trap` | 33428 | 575 s, code 683 |
| one conversion, slow and fast | `method=trap` | 34262 and 34280 | codes 683 and 684, against 682 |
| one conversion, tt | `method=trap reltol=1e-4` | 44290 | code 682 |
| sweep, tt | `method=trap` | | "timestep too small" at 19.8 us |
| wake to 40 us, tt | step of 10, 30, 60 and 150 ns | 27699, 22485, 21402 and 21188 | |
| wake to 40 us, slow | sparse, as built | 33912 | 349 of 1001 s factoring |
| wake to 40 us, slow | KLU | 76203 | 1288 s |
| wake to 40 us, slow | sparse with `rshunt=1e12` | 28082 | 55 of 801 s factoring |
| wake, three corners | sparse with `rshunt=1e12`, 30 ns | | 626 and 626, VNEG 217.6, 188.1 and 143.7 mV |
| power, tt | 30 ns step | 206903 | 3.599 and 0.3151 uW, against 3.595 and 0.3150 |
| hold, fast | 30 ns step | | 0.128 LSB, against 0.726 at 10 ns |
| hold, fast | `method=trap` | | 0.901 LSB |
| one conversion with the n-side fault on C7, and on C4 | | | 783 s and 792 s |

Trapezoidal integration moved the code by up to two LSB and stopped the sweep, so the whole-converter decks
stay on gear. Past 30 ns the 16 kS/s decks gain little, because the clock edges set their points. The hold
deck's figure moves with its step, as the note on its numerical drift says, and neither step gives a figure
to trust below a few millivolts; the deck on plates, which resolves it, reads 0.43 LSB at fast. Moving the
fault from C7 to C4 did not shorten its runs.

A clean-clone `.ci/run` of commit 88861ed also ran signoff with `-j 16` on the eight cores, so that the nine
sweeps and the 16 kS/s decks would start together. After 88 minutes no sweep had finished, nor had the hold and
power decks, and it was stopped. The sharing cost more than the second wave it was to save: the deck on plates
took 10 to 11 minutes against 4.2 to 4.5, and the flow 14.2 against 6.4.

### Fix

- The wake deck takes `rshunt=1e12`, as the KLU decks do, and a 30 ns step. The power and hold decks take a
  30 ns step. The hold deck at fast, one of the longest runs of the second wave, took 948 s for its first case
  against 1356 s at 10 ns in the same batch, and ran all four cases through (0.128 LSB).
- The n-side driver fault is aimed at a new row, the driver map, which reads every bottom plate of both arrays
  against the rail that its LVL selects, DC at both levels (0.1, 0.004 and 3.7 uV at tt, slow and fast, and
  0.9 V with the fault). The faults then end with the comparator fault's one-conversion run.
- signoff keeps one run a core.

### The clean-clone run of commit b007d73

`.ci/run` on a clean clone of commit b007d73 (2026-12-27, eight cores, HOME from mktemp, CI=true), whose
decks are those of the final tree but for the hold deck's 10 ns step, started at 22:37 UTC. Its sweeps took 53
to 58.5 minutes, against 43 to 47 in the run of 0777579, so the machine ran about 1.2 times slower that day,
and they read the same codes and offsets. Its wake decks took 26.0 to 27.1 minutes at all three corners,
against 27, 27 and 45 minutes at a 10 ns step in the run of 0777579, and read 626 and 626 with VNEG 217.6,
188.1 and 143.7 mV. When this note was written, 86 minutes in, the fifth seed, the power deck and the hold deck
were still running, so the run's total time is not known. From the times above we estimate about 100 minutes
for this tree on the machine of the 0777579 run, with the fifth seed and the power deck ending the second wave
and the comparator fault's one conversion the last of the faults. That is an estimate, not a run.
