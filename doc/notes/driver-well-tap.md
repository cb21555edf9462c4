# Well tap of the drawn driver

## What was seen

The first bp_driver layout used Magic's `ntap` type for the n-well tie. Magic wrote a buried n-layer over the
whole n-well with it, and Magic's own full DRC flagged that layer (NBL.e).

## Cause

In the kit's Magic technology `ntap` stands for the tap of an isolated well, with its buried layer, not for a
plain n+ contact in an n-well.

## Fix

The ties are drawn with `nsd`/`nsc` in the n-well and `psd`/`psc` on the substrate. The driver passes the kit's
KLayout deck through `signoff run signoff/dac.toml` and Magic's full DRC, both with no error.
