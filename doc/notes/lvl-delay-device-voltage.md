# lvl_delay's inner node passes 1.5 V at fast

## What was seen

Reading the change that put lvl_delay on each LVL, we ran its block bench (`blocks/lvl_delay/tb_lvl_delay.sp`,
copies with only the corner lines changed, hand runs, 2026-12-27) and took the largest voltage across each
device's terminals from the saved nodes. At fast (mos_ff, cap_bcs, 1.32 V, VDDD 0.99 V) the node between the
long-channel inverter and the output inverter (`mid`) swings from -125 mV to 1.517 V, so M4 sees 1.517 V
drain to source and M6 1.517 V gate to source, against the kit's 1.5 V. At fast and -40 C it reaches 1.514 V;
at tt the overshoot is 157 mV above 1.2 V (1.357 V) and at slow 112 mV above 1.08 V.

The kit's delay gate that it replaced, in the same bench and load, reaches 1.508 V at fast, 85 C: its second
inner node swings from 188 mV below VSS to 1.503 V, the same mechanism. The bench now prints both figures as
`device_v` and `chain_device_v` (1.357 and 1.368 V at tt, 1.517 and 1.508 V at fast).

## Cause

The long-channel inverter (L = 1.5 um) drives `mid` weakly, and the output inverter's gate-drain capacitance
(1.12 um and 0.74 um at L = 0.13 um) kicks `mid` past the rails as OUT swings. The always-on gate in front
slows the long inverter's input, which keeps its own kick small, but nothing damps the kick from the output.

## Fix

Not made. A smaller output inverter or more capacitance on `mid` lowers the kick, but both move the delay,
and the two-step order at fast (0.110 ns against 0.1 ns) and the converter's sweeps would have to be run again
at every corner. The item stands in `signoff/pending` as `lvl_delay_device_voltage`, with these figures.
