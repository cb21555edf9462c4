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

## Attempt 4: an off-level below VSS

Every other row and part of the specification is built (CI run of 2026-12-25 on commit a6c7f26), so the
pumped off-level was tried on the sampler's hold bench at the fast corner, in a scratch copy of the sampler
netlist whose gate pull-down (XM13) ends on a new node VNEG in place of VSS. Nothing of it is in the product.

| VNEG | worst one-sided drift |
|---|---|
| 0 V (as built) | 2.23 LSB |
| -0.1 V, ideal source | 0.34 LSB |
| -0.2 V, ideal source | 0.09 LSB |
| -0.3 V, ideal source | 0.06 LSB |

So 0.1 to 0.2 V below VSS is enough. A clock-driven pump was then drawn as a scratch netlist: two kit
capacitors of 3 x 3 um driven from CLK in antiphase, a cross-coupled PMOS pair that resets each node to VSS
while its phase is high, two NMOS that pass the low node to VNEG, a diode-connected PMOS (0.15/1 um, well on
VSS) that clamps VNEG about one threshold below VSS, and 8 x 8 um of reservoir. Unloaded, with CLK at 256 kHz,
it gives -0.18 V at fast and 85 C, -0.31 V at tt and -0.42 V at slow and -40 C (-0.29 V at fast with a 4 MHz
clock), and draws 12 nA at 256 kHz and 142 nA at 4 MHz from VDD. The pump nodes swing to -0.6 V at the clock
edges, which forward-biases the NMOS junctions on them briefly.

With the pump on the sampler, the hold got far worse (85 mV of drift in the swung case): VNEG sat at +0.53 V
before the sampling instant and +0.79 V after it. The pull-down XM13 has its gate on SMPB, which is at VSS
while the sampler tracks, so with its source on VNEG it has 0.2 V of gate drive and carries far more than the
pump's 12 nA from the bootstrapped gate stack into VNEG. Any NMOS whose source is on VNEG needs a gate that
goes down to VNEG as well. The next step is a level shifter with its NMOS pair cross-coupled to VNEG (the off
device then sits at VGS = 0, about 0.5 nA for 0.15 um) driving XM13 between VNEG and VDD, with XM13 narrowed to
about 0.3 um, since it only discharges the gate node. That adds a port to the sampler and a block to the core,
and it was not integrated this session: the whole converter would need its benches and CI again. At slow and
-40 C a clamp one threshold down puts the gate 1.3 V below a 0.9 V plate, at the edge of the devices' 1.32 V.
