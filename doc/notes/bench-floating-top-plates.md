# Operating point failed once the real sampler was in

## What was seen

With the transistor sampler and comparator in place, `make convert` stopped before the transient: gmin and
source stepping failed and every node of the last iteration was NaN. Removing either the samplers or the
comparator from a copy of the deck let the operating point converge, and so did a small deck with one sampler
pair and a comparator on two 3.2 pF capacitors. Putting the two `cdac` arrays in that small deck brought the
failure back.

## Cause

At the operating point the controller's outputs are still at their initial 0, because its asynchronous reset
is a `negedge EN` event and EN starts low. SMP is therefore low, both samplers are open and each top plate
is a floating cluster: the plate, 512 internal nodes of the kit's `cap_cmim` (each behind 55 mohm) and the
comparator gates, tied to the rest of the circuit only by subthreshold leakage. That matrix is badly
conditioned, and a Verilator option that fires initial edges (`--x-initial-edge`) did not change the outputs
that d_cosim gives at the operating point. In the transient the reset reaches SMP at the first falling clock
edge, 125 ns in, and the top plates track the input from then on.

## Fix

The decks on kosar_adc give both top plates a starting charge with `.ic v(xadc.xcore.top_p)={vcm}
v(xadc.xcore.top_n)={vcm}`. The benches discard the first 600 ns, in which EN is low and SMP is high, so the
starting value does not reach a figure. With it, the conversion at typical gives 681 for an ideal 682.
The hold bench drives SMP itself and needs no `.ic`.
