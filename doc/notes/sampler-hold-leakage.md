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

## Attempt 5: the off-level built, with its level shifter

The sampler now has a port VNEG, and its ports are IN TOP SMP SMPB VNEG VDD VSS. In hold the bootstrapped gate
node is pulled to VNEG in one step, through the cascode M12 (gate on VDD) and four NMOS in series (M13 to M16)
whose gates sit on hold_level. A level shifter inside the sampler makes hold_level, which is at VDD in hold and at
VNEG while tracking, and its complement track_level. Each output is lifted by two PMOS in series driven from SMP
or SMPB and pulled down by five NMOS in series to VNEG. The top one of the five is driven from SMP or SMPB and
opens the stack while the PMOS lift the output, and the other four are held off by the other output at VNEG. So
every NMOS that ends on VNEG has its gate at VNEG when it should be off, and the only pull-down of the gate node
sits behind M12. The gate is not pulled to VSS first, because the single step pushes at most 25.8 fC into VNEG
at each sampling instant, against the 30 fC allowed.

| device | W/L (um) | reason |
|---|---|---|
| M12 | 0.15/0.13 | its gate current in hold (VGS 1.5 V, channel on VNEG) flows into VNEG |
| M13 to M16 | four of 0.15/0.13 | off leakage into VNEG while tracking |
| shifter NMOS | 0.15/0.13, five a side | off leakage with the gate at VNEG, and gate current when on |
| shifter PMOS | two of 0.15/0.3 a side | off leakage, and a small kick on the output when SMP or SMPB rises |
| M6 | 0.3/1 | 0.1 nA from the boost plate into the held gate |
| M7 | 0.15/1 | while the gate is low it drains the boost capacitor through M10 |
| C2, base to VSS | cap_cmim 6 x 6 um, 55 fF | holds the boost plate near VDD when M10 dumps pass_n into base |

Every figure below comes from the schematic, on the sampler's block benches run by hand on 2026-12-25 (copies of
the decks with only the `.lib` lines, `.temp` and `vdd` changed). VNEG is an ideal source. The drift is the
worst one-sided drift over 62.5 us of the four cases (held and swung, both ends). Currents are what the sampler
pushes into VNEG, tracking in the 0.5 us before the sampling edge and holding late in the hold. The charge is
the integral over the sampling edge, and stress is the largest of |VGS|, |VGD| and |VDS| over every MOS, the
whole run and both VNEG levels.

| corner | drift, VNEG -0.10 V | drift, VNEG = VDD - 1.5 V | current at -0.10 V, tracking and holding | current at VDD - 1.5 V | charge at sampling | stress |
|---|---|---|---|---|---|---|
| tt (VDD - 1.5 = -0.30 V) | 0.033 LSB | 0.036 LSB | 0.024 and 0.053 nA | 0.053 and 0.122 nA | 22.0 fC | 1.78 V |
| slow (-0.42 V) | 0.028 LSB | 0.028 LSB | 0.009 and 0.009 nA | 0.016 and 0.033 nA | 19.7 fC | 1.89 V |
| fast (-0.18 V) | 0.338 LSB | 0.114 LSB | 0.44 and 0.63 nA | 0.66 and 0.83 nA | 25.6 fC | 1.75 V |
| ff, 85 C, 1.08 V (-0.42 V) | 0.371 LSB | 0.193 LSB | 0.37 and 0.43 nA | 2.55 and 2.86 nA | 24.8 fC | 1.71 V |
| ff with cap_wcs and res_wcs, 85 C, 1.32 V (-0.18 V) | 0.276 LSB | 0.093 LSB | 0.44 and 0.63 nA | 0.66 and 0.83 nA | 25.8 fC | 1.76 V |

The charge dominates the load on the pump at the fast rate. At 250 kS/s, 26 fC at each sampling instant and about
4 fC when tracking starts average 7.5 nA into VNEG for each sampler, against under 1 nA of static current. At
16 kS/s they average 0.5 nA.

The track bench, with VNEG at -0.15 V, before (the sampler as committed) and after:

| figure | tt before | tt after | fast before | fast after |
|---|---|---|---|---|
| Ron, min and max | 3088 and 3611 ohm | 3030 and 3521 ohm | 2998 and 3684 ohm | 2948 and 3246 ohm |
| Ron spread times CT | 1.67 ns | 1.57 ns | 1.97 ns | 0.86 ns |
| (1 kohm + Ron max) times CT | 14.75 ns | 14.46 ns | 13.49 ns | 12.23 ns |
| injection, spread over 0.05 to 0.85 V | 0.060 mV | 0.210 mV | 0.127 mV | 0.236 mV |
| injection, bow after the end-point line | 0.007 mV | 0.111 mV | 0.006 mV | 0.099 mV |
| sine, residual after offset, delay and gain | 0.211 mV | 0.205 mV | 0.169 mV | 0.152 mV |
| sine, SNDR of the 24 samples | 72.1 dB | 72.5 dB | 74.5 dB | 75.0 dB |
| energy per 4 us period | 0.034 pJ | 0.039 pJ | 0.066 pJ | 0.062 pJ |

### Failures met on the way

- Gate current. The first cut (stacks of 0.3 um, M12 at 1 um) drew 1.44 nA in hold at -0.10 V. An operating
  point with an ammeter on every terminal showed 0.49 nA of tunnelling through the gate of M12 and about 86 pA
  through each 0.3 um NMOS that is on with its channel at VNEG. Every device on VNEG was narrowed to 0.15 um.
- Off leakage at this corner is far above the figures of the earlier attempts, because VNEG forward-biases the
  body of every NMOS whose source sits on it. At ff and 85 C with VNEG at -0.18 V and VGS = 0, one NMOS of
  0.15/0.13 passes 1.7 nA (0.3 um passes 1.3 nA, the inverse narrow-width effect), two in series 0.53 nA and four
  in series 0.23 nA. The junctions themselves pass well under 1 pA. A PMOS at VGS = 0 leaks 0.8 nA at 0.15/0.13
  and 0.06 nA at 0.15/1, so M6 at 0.3/0.13 put 1.8 nA from the boost plate into the held gate. M6 was lengthened
  to 1 um.
- The long M6 slowed the gate's rise, and while the gate was low, M7 drained the boost capacitor through M10
  into base. With IN at 0 the tracking gate fell from 1.15 V to 1.05 V at tt, and Ron rose by about 15%. M7 was
  made weak (0.15/1). That raised the kick on the boost plate, when M10 empties pass_n into base, to 0.35 V above
  VDD, so C2 was added on base, which brings it to 0.04 V.
- A shifter PMOS of 0.3/1 um lifted its output 0.4 V above VDD through its channel charge when SMP rose. Two
  short PMOS in series replaced it.
- At slow with VNEG at -0.42 V the operating point failed ("timestep too small"), and the track deck failed the
  same way when C2 stood before C1 in the netlist. Both benches now give a `.nodeset` on the shifter outputs
  (every sampler starts in hold), and C2 follows C1 in the schematic.

### What is still open

- Stress. The steady state sits exactly at 1.5 V when VNEG is at VDD - 1.5 V (for example, the off shifter
  stack between VDD and VNEG), so any edge kick exceeds it. The worst are 1.71 to 1.89 V, at the edges of SMP. The kicks come from the shifter outputs going 0.15 to 0.2 V above VDD or below VNEG
  when SMP and SMPB switch, from the gate node dipping below VNEG when pass_n falls, and from gate_stack being
  lifted to 1.34 V when hold_level rises. Even at VNEG = -0.10 V the shifter and the stack reach 1.57 to 1.68 V.
  The fix has not been found yet. Slower edges into the shifter, damping capacitance on its outputs, or a
  shifter output that swings less than VDD - VNEG would each trade against the sampling delay and the injection.
- Injection. The gate now ends 0.1 to 0.2 V lower, through a pull-down of 0.15 um devices in place of 1 um, and
  the signal-dependent part grew from 0.06 to 0.21 mV at tt and from 0.13 to 0.24 mV at fast. It is still within
  the 0.25 LSB (0.44 mV) of the budget, but worse than before. The pull-down speed is not the cause, since M12
  at 0.3 um gives 0.24 mV at fast, and every pull-down and shifter device at 0.3 um gives 0.45 mV. Driving the
  PMOS M2 and M4 from hold_level, so that they open together with the NMOS, gives 0.41 mV.
- At fast devices with 1.08 V and VNEG held at -0.10 V, the drift is 0.371 LSB, just above 0.35. The pump gives
  a deeper VNEG there, and at -0.42 V the drift is 0.193 LSB.
- With VNEG at -0.42 V and fast devices at 1.08 V, the sampler pushes 2.6 to 2.9 nA into VNEG, because the body
  forward bias grows with |VNEG|.
