# One-conversion deck ran at the default tolerance

## What was seen

With the energy of its frame added to the one-conversion deck, the fast corner read 45.5 pJ against 9.5 pJ at
typical and 8.5 pJ at slow, and code 680 for 682 (`signoff sim signoff/kosar.toml convert --corner fast
--samples 0`, extracted array and driver, commit b029196 with the trim's new input-switch timing). At fast
devices, 85 C and 1.08 V the same deck read 679. Through the conversion the deck drew 10.9 uA from VDD against
1.5 uA while sampling.

## Cause

The deck carried `.option method=gear` with no `reltol`, so ngspice ran at its default of 1e-3, while the sweep,
wake and power decks use 3e-4 (note on bench run time). A copy of the fast run with the latch's PMOS currents
saved showed 6.1 pC through each of the cross-coupled PMOS (M13 and M17) and 5.4 pC through each set inverter of
the output latch over one frame: sp and sn sat between the rails for most of every high half, both sides
conducting. This is the metastable branch that the run-time note shows under a loose `xtrtol`. A resolved latch
draws no static current, since the NMOS under the high side is off.

## Fix

The deck now runs at `reltol=3e-4`. The same copy at 3e-4 and at 1e-4 reads code 682 at the fast corner, 15.2 pJ
for the frame, and 16 fC through M13, so the 680 above was this artifact and not an offset of the converter.
Earlier fast-corner figures of this deck (1 LSB in the CI run of 2026-12-25) were taken at the same tolerance.
