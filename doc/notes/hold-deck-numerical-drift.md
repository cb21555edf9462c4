# Numerical drift of the hold deck on the array

## What was seen

With the pump in the core and the hold deck's clock running at 256 kHz, the fast corner read 5.43 and
5.49 LSB in the two cases with the p-side plate sampled at 0.9 V, and 0.34 and 0.28 LSB in the two with the
n-side plate there (`signoff sim signoff/kosar.toml hold --corner fast --samples 0`, extracted array, the
tree of commit f8d8af3 before the deck started from rest). A copy of that run with the plates saved showed the p-side plate
falling 9.42 mV over the 62.5 us while the n-side moved 0.13 mV. The sampler's block bench, with the same
devices and two 32.6 um cap_cmim plates, gave 0.34 LSB a side at most.

## Cause

The kit's cap_cmim puts a 55 mohm resistor and an inner node in series with every unit, so the floating top
plate carries 512 stiff branches (the corner-crossings note first met this at slow and -40 C). We ran the same
copy with each array unit replaced by the kit's own capacitor model (cmim_core, same width and length) behind
55 ohm in place of 55 mohm. That changes nothing below about 1 THz, since 55 ohm times 6.9 fF is 0.4 ps:

| run (fast corner, p-side plate sampled at 0.9 V and held) | p-side plate | n-side plate |
|---|---|---|
| kit cap_cmim, gear, reltol 1e-4 (the deck) | -9.42 mV | +0.13 mV |
| kit cap_cmim, gear, reltol 3e-4 | +0.74 mV | +0.16 mV |
| kit cap_cmim, gear, reltol 1e-3 | -9.49 mV | +0.13 mV |
| kit cap_cmim, trapezoidal, reltol 1e-4 | -7.81 mV | +0.13 mV |
| kit cap_cmim, KLU | stopped | |
| units behind 55 ohm, gear, reltol 1e-4 | -0.18 mV | +0.16 mV |

The plate sampled at 0 V is the same in every run; the plate at 0.9 V wanders by several millivolts with the
solver's settings and settles at -0.18 mV once the series branches are no longer stiff. A smaller deck (one
sampler open on the typed cdac netlist, no clock) shows the same at the slow corner: +1.69 mV with the kit's
model, -0.018 mV with 1 ohm and -0.0017 mV with 55 ohm; at the fast corner +0.95 mV against -0.0064 mV.
Tolerances (vntol 1e-9, abstol 1e-15), pivoting (pivrel 0.5), rshunt, gmin, chgtol, backward Euler and a 5 ns
step did not bring the kit model within a millivolt. With the clock running the time points grow about tenfold,
and so does the error.

## What we do

- The hold deck keeps the extracted array and the kit's model, since that is the converter; its figure is
  printed, and the hold row stays in `signoff/pending` while the deck cannot resolve a millivolt.
- `benches/hold_plates.sp` runs both samplers, the comparator, the phase generator and the pump with two kit
  cap_cmim plates of 32.6 um a side in place of each array. Two branches a plate drift less than 0.001 mV
  numerically, and nothing that leaks is left out, since the array's bottom plates only face the top plate
  through the capacitors. Its row, `hold_drift_plates`, holds the same 1 LSB at the fast corner.
- Changing the kit's model inside a sign-off bench is not done; the 55 ohm copies above were hand runs.
