# Sampler leaks when the input swings during the hold

## What was seen

The hold bench at the fast corner (ff, 1.32 V, 85 C) gives 0.30 LSB of differential drift over 62.5 us with
the input held at the sampled end, but 3.81 LSB when the input swings to the other end of full scale 100 ns
after the sampling instant (`signoff sim signoff/kosar.toml hold --corner fast`, schematic). The hold row
takes the worst of the four cases, so it is missed. The sampler's own bench at the same corner shows 3.9 mV
of drift on one 3.2 pF plate, about 190 pA.

## Cause

With the plate at 0 V and the input at 0.9 V, the top-side NMOS has its gate and its source both at 0 V. An
operating point of the open sampler puts 184 pA through it, with the middle node 49 mV above the plate. An
sg13_lv NMOS at VGS = 0 leaks about 1.4 nA per um of width at this corner at L = 0.13 um, and more at
longer L (2.1, 3.4, 8.0 and 10.8 nA/um at 0.15, 0.18, 0.3 and 0.5 um), so a longer channel makes it worse.
The stack helps only fourfold because the middle node needs just 49 mV to balance the two devices. The PMOS
devices are not the path: their gates sit 0.42 V above the plate and they pass well under 1 pA.

## Attempts

Each was run on the sampler's hold bench at the fast corner and is given as the worst one-sided drift.

| attempt | change | drift |
|---|---|---|
| 1 | as built: two stacked gates, NMOS 0.5 um | 2.23 LSB a side (3.81 LSB differential in the whole-core hold bench) |
| 2 | three stacked gates, every width 1.5 times | 2.07 LSB a side |
| 3 | NMOS at the minimum width, 0.15 um | 1.87 LSB a side |

The differential limit of 1 LSB allows about 0.5 LSB a side, so all three miss by about four times.

## What would fix it

The NMOS must be held off with a negative VGS in both directions of the swing. That needs either an off-level
below VSS on its gate, pumped there by a kit capacitor as the bootstrap lifts it when on, or a middle node
driven to the held plate voltage within a millivolt, which needs an amplifier running through every hold.
A gate below VSS forward-biases the n+ junctions of the device that drives it, so the pumped level must stay
within about 0.3 V of VSS. Neither is designed yet, and the row stays pending with its figure. The held cases
meet the row.

## Where the fourth way stands

Every other row and part of the specification is built (CI run of 2026-12-25 on commit a6c7f26), and the
pumped off-level is still not designed. A small negative level would do: with a subthreshold swing near 90 mV
a decade at 85 C (our estimate from the textbook slope factor, not simulated), 0.1 V below VSS cuts the leak
about twelvefold, where fourfold is needed. The difficulty is the holder. The gate is pulled to VSS in hold by
an NMOS stack, and an NMOS whose source is pumped 0.1 V below its grounded gate conducts and would pull the
level back, so the pump needs its own switched rail (a cross-coupled NMOS pair, as in negative
charge pumps) that releases before the pump fires and keeps its charge for 62.5 us. That is a new block with
its own timing, and it was not started this session.
