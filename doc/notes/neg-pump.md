# Pumped off-level below VSS (neg_pump)

neg_pump makes VNEG, the level that holds the samplers' NMOS gates off in hold, 0.12 to 0.35 V below VSS
depending on the corner. It is built for the plan in the architecture's section "Hold: an off-level below VSS"
and the numbers of attempt 4 in the note on sampler hold leakage. It is an xschem leaf of kit devices only
(`blocks/neg_pump/neg_pump.sch`) with its bench beside it.

## Design

| port | direction | function |
|---|---|---|
| CLK | in | the converter's clock at VDD levels (256 kHz at 16 kS/s, 4 MHz at 250 kS/s) |
| SPD | in | high at 250 kS/s, selects the small pump |
| EN | in | high while the converter runs, low to stop both pumps and tie VNEG to VSS |
| VNEG | out | the off-level |
| VDD, VSS | supply | 1.08 to 1.32 V |

The block contains two charge pumps of the same form, a clamp, a reservoir, a start-up kick and the tie for
power-down. SPD enables exactly one pump: the 16 kS/s pump has two 51 fF flying capacitors, the 250 kS/s pump
two of 5.2 fF. At 4 MHz the small pump gives 1.6 times the current of the large one at 256 kHz, which covers
the extra 14 nA of dumps at the higher rate, so the current left for the clamp, and with it VNEG, moves little
with the rate.

Each pump is two-phase. The gated clock drives the bottom plate of each flying capacitor through an inverter
with L = 0.5 um, and the top plate (the pump node) is reset to VSS while its plate is high and passed to VNEG
while it is low. Both switches are PMOS with their wells on VSS. A PMOS needs its gate below VNEG to pass to it,
so two small capacitors (2.7 fF) driven by the same phases, with a cross-coupled PMOS pair resetting them to VSS,
make switch gates that swing from VSS to about -1 V. These gate nodes move first and the slow plate edges
follow, so a pump node is already held when its plate moves. Every device on a node below VSS is a PMOS with
its well on VSS, so no n+ region sits on the pump nodes. The only n+ regions on VNEG are the sources of the tie
switch and of the tie driver (0.15 um each), and their junction areas are in the schematic.

The clamp is a diode-connected PMOS (2.2/0.5 um, well on VSS) from VSS to VNEG. Its level follows the
threshold, which moves with the corner in the same direction as the stress limit VDD - 1.5 V: about -0.15 V
at fast and 85 C, -0.24 V at typical and -0.33 V at slow and -40 C. The reservoir is 50 x 50 um (3.76 pF), so
a 60 fC dump moves VNEG 16 mV at cap_bcs.

The kick capacitor (17 x 17 um, 0.44 pF) sits between VNEG and a node that is at VDD while EN is low and
falls when EN rises. It is a tenth of the capacitance on VNEG, so VNEG is at -0.1 VDD some 20 ns after EN
rises, without waiting for the pump. When EN falls, a VDD-to-VNEG inverter turns the tie NMOS on, the kick
node rises slowly (its PMOS has L = 2 um) while the tie holds VNEG, and only then do the switch-gate plates go
high, which returns the switch gates to VSS. The pump nodes are at VSS or VNEG at that moment, so every
internal node rests within about 60 mV of VSS.

| device | size | reason |
|---|---|---|
| flying capacitors, 16 kS/s | 5.8 x 5.8 um, 51 fF | 25 nA into VNEG at 256 kHz, four times the 6 nA rule |
| flying capacitors, 250 kS/s | 1.8 x 1.8 um, 5.2 fF | at 4 MHz 1.6 times the 16 kS/s pump, covering 15 nA of dumps |
| switch-gate capacitors | 1.3 x 1.3 um, 2.7 fF | switch gates to about -1 V against their 1 fF load |
| plate inverters | 0.15/0.5 um | slow plate edges, so the switch gates lead |
| clamp | PMOS 2.2/0.5 um | -0.15 V at fast and 85 C with the pump's current less the load |
| reservoir | 50 x 50 um, 3.76 pF | 16 mV for a 60 fC dump |
| kick | 17 x 17 um, 0.44 pF | a tenth of VNEG's capacitance |
| tie switch | NMOS 0.15/0.13 um | least leakage at VGS = 0 while running |

## Results

Every figure is from the schematic (the xschem netlist of the committed schematic, kit models), simulated on
2026-12-25 in ngspice on one thread with `tb_neg_pump.sp`. The typical column is the committed bench run in its
folder. The other columns are copies of it in a scratch folder with only the `.lib` lines, `.temp`, and the `vdd`
and `iload` values changed and the include given an absolute path (no kit resistor is in the block, so the
resistor corner has no effect). The static load is 0.5 nA at typical and slow and 2 nA at fast and at the fast
crossing. A 60 fC dump (both samplers together) falls at every 16th clock cycle, starting at the 8th after EN. The
bench takes about 3 minutes.
The fast copy, for example, was made from the project's root ($ROOT) into a scratch folder ($SCRATCH) and run by

```
sed -e 's/mos_tt/mos_ff/; s/cap_typ/cap_bcs/; s/vdd=1.2 iload=0.5n/vdd=1.32 iload=2n/; s/.temp 27/.temp 85/' \
    -e "s#../../build/xschem/neg_pump.spice#$PWD/build/xschem/neg_pump.spice#" \
    blocks/neg_pump/tb_neg_pump.sp > $SCRATCH/h_fast.sp
cd $SCRATCH && SPICE_USERINIT_DIR=$ROOT/build/spice ngspice -b h_fast.sp
```

| figure | limit | tt | slow | fast | ff, 85 C, 1.08 V | ss, -40 C, 1.32 V |
|---|---|---|---|---|---|---|
| VNEG, 16 kS/s: average over a frame | | -0.239 | -0.331 | -0.147 | -0.137 | -0.354 |
| VNEG, 16 kS/s: shallowest, after a dump | -0.10 V | -0.224 | -0.319 | -0.128 | -0.119 | -0.340 |
| VNEG, 16 kS/s: deepest | VDD - 1.5 V | -0.248 | -0.334 | -0.157 | -0.145 | -0.362 |
| VNEG, 250 kS/s: average over a frame | | -0.214 | -0.224 | -0.149 | -0.133 | -0.324 |
| VNEG, 250 kS/s: shallowest, after a dump | -0.10 V | -0.206 | -0.215 | -0.139 | -0.124 | -0.316 |
| VNEG, 250 kS/s: deepest | VDD - 1.5 V | -0.222 | -0.231 | -0.157 | -0.142 | -0.331 |
| VNEG at the first sampling instant, 16 / 250 kS/s | -0.10 V | -0.226 / -0.138 | -0.197 / -0.120 | -0.149 / -0.146 | -0.139 / -0.122 | -0.243 / -0.147 |
| start-up to -0.10 V, clock cycles, both rates | 8 | below 0.05 | below 0.05 | below 0.05 | below 0.05 | below 0.05 |
| worst |VGS|, |VGD| or |VDS| of any device, V | 1.5 | 1.455 | 1.419 | 1.483 | 1.228 | 1.683 |
| power from VDD and CLK, 16 kS/s, nW | 40 at tt | 19.8 | 9.5 | 70.7 | 47.4 | 22.4 |
| power from VDD and CLK, 250 kS/s, nW | 200 at tt | 86.3 | 61.7 | 193.0 | 115.8 | 96.5 |
| EN low, clock stopped: VNEG, uV | a few mV | 1.5 | 1.8 | 7.6 | 9.0 | 1.2 |
| EN low, clock stopped: VDD current, nA | printed | 0.28 | 0.018 | 18.8 | 16.6 | 0.052 |

VNEG against the static load at 16 kS/s, dumps off (the corner's load plus the step):

| added load | tt | slow | fast | ff, 85 C, 1.08 V |
|---|---|---|---|---|
| 0 | -0.241 | -0.331 | -0.149 | -0.139 |
| 2 nA | -0.237 | -0.329 | -0.146 | -0.136 |
| 6 nA | -0.226 | -0.318 | -0.139 | -0.126 |
| 12 nA | -0.205 | -0.297 | -0.126 | -0.109 |

With 14 nA of static load at fast and 85 C, seven times the samplers' 2 nA, VNEG is still at -0.126 V, so
the pump delivers well over the 6 nA that the two-thirds rule asks for.

The crossing of slow devices at -40 C with 1.32 V misses the stress limit. The clamp sits at -0.35 V there, so
the devices across VDD and VNEG (the tie driver here, the shifter and pull-down in the sampler) see 1.68 V. A
clamp set by a threshold sits about 0.2 V deeper at slow and -40 C than at fast and 85 C, while the two limits
at 1.32 V leave only 0.08 V between them, so no sizing of such a clamp meets this crossing.

## Design failures met

### One pump for both clock rates

A single pump (19 fF flying capacitors, the same switches, a 0.3/1 um clamp) was run at fast and 85 C at both
rates. VNEG sat at -0.172 V at 256 kHz and at -0.286 V at 4 MHz, 114 mV apart, against a window of 80 mV
(-0.18 to -0.10 V). A current-starved version (51 fF, plate inverters of L = 20 um, the final clamp) gave
-0.114 V at 256 kHz, -0.087 V after a dump, and -0.195 V at 4 MHz, still 81 mV apart and outside the window at
both ends.

A pump's current is its charge per edge times the clock, so it rises sixteenfold at 4 MHz while the load rises
only by the 14 nA of dumps, and the clamp's slope of about 90 mV a decade at 85 C turns that into 0.1 V.
Starving the plate drive does not remove it. Every stroke spends C times |VNEG| moving the pump node from VSS
to VNEG before any charge reaches VNEG, and the edge current that sets the charge at 4 MHz moves with the
corner, so a flying capacitor large enough for 256 kHz delivers either too much at fast or nothing at slow.

The SPD port now selects one of two pumps whose capacitors differ tenfold. The averages at the two rates agree
within 2 mV at fast (-0.147 and -0.149 V).

### Pump nodes above VSS at the plate edges

In the single-pump run above, with minimum plate inverters, the pump nodes rose to +0.56 V at the rising plate
edges while the switch gates swung to -1.1 V. That allows up to 1.66 V across the reset PMOS and
forward-biases the PMOS drains into their wells. The plate edge, under 1 ns into 19 fF, needs about 90 uA
through the reset switch, several times what a minimum PMOS carries.
Plate inverters of L = 0.5 um now slow the edges to a few nanoseconds, so the switch gates, which move with the
unslowed phases, lead the plates. The worst device sees 1.48 V at fast.

### Start-up at 4 MHz

A reservoir large enough for the dump (3 pF or more) needs about 0.3 pC to reach -0.10 V. In the 2 us of
8 cycles at 4 MHz that is 150 nA, close to the whole 250 kS/s power budget and far more than the clamp could
absorb once started. This is an estimate, not a run. The kick capacitor removes the need, and VNEG is below
-0.10 V within a twentieth of a clock cycle after EN at every corner and both rates.

### A switch gate kept its charge in power-down

With EN low and the clock stopped, one switch-gate node of each pump stayed at -0.88 V at typical 40 us after
EN fell. The clock stops with one phase low, and that node is reset only when the other phase goes low.
Nothing below VSS can be tied to VSS once the pump has stopped, because a PMOS would need a gate below the node
and an NMOS would forward-bias its junction while running. In power-down the plate of that node is now driven
high (a NAND of the phase and the delayed enable), which returns the node to VSS by charge. This happens after
the tie has pulled VNEG to VSS, so the pump node that the switch releases is already at VSS. The worst internal
node now rests 62 mV from VSS at typical (a switch gate, slightly above VSS and still falling) and the pump
nodes within 16 mV.

### A dump source of zero amplitude stopped the load-step run

The static-load run stopped with 'timestep too small' at 44.9 us at fast when its dump source was disabled by
setting its charge to zero. The bench now disables the dumps by delaying the first one past the end of the run.

## Integration

- Port order: `CLK SPD EN VNEG VDD VSS`. CLK, SPD and EN must be at VDD levels. SPD high at 250 kS/s.
- The bench's load is both samplers together: up to 60 fC at each sampling instant within 2 ns, and 2 nA static
  at fast and 85 C (0.5 nA at typical). Any capacitance the samplers add on VNEG adds to the reservoir and
  lowers the kick in proportion (0.4 pF would take it from 0.104 to 0.095 VDD).
- VDD - VNEG reaches 1.48 V at fast, so the sampler's devices across VDD and VNEG have 20 mV of margin there.
- With EN high the pump needs the clock. If the clock stops, VNEG holds on the reservoir and rises with the load
  (2 nA takes it 0.1 V in about 0.2 ms).
