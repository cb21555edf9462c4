# KOSAR

KOSAR is a 10-bit differential SAR ADC, hard IP for IHP SG13G2 on sg13_lv devices (1.08 to 1.32 V, -40 to
85 C). It converts at 16 kS/s or 250 kS/s from a clock of 16 times the sample rate and sleeps with EN low. The
input is sampled on the top plates of two binary-weighted cap_cmim arrays through bootstrapped, stacked
transmission gates. Every bottom-plate move between VREF and ground passes through VREF/2 (VCM) for a short
phase first, which roughly halves the charge drawn from VREF. In hold the samplers' NMOS gates sit on VNEG,
0.13 to 0.33 V below VSS, from a charge pump clocked by CLK, so that the top-side device stays off when the
input swings. The controller and the pins CLK, EN, SPEED, D and DONE are on a second supply, VDDD (0.81 to
0.99 V), and every VDDD net that reaches a VDD gate passes a level shifter. The half array and its driver are
drawn in Magic, and every converter bench simulates them extracted.

```
 VINP --1k-+- sampler --TOP_P--+-- cdac (C8..C0, CD; BT8, BT7) <== bp_driver x10 <==+
           +- trim_switch x2 --'                                                   | LVL, LVLB, MID, PH1
                               +--> comparator --OUTP/OUTN--+                      |
                               |        ^ CLKC              |  buffers on VDDD    level_shift x25, VDDD to VDD
 VINN --1k-+- sampler --TOP_N--+-- cdac (C8..C0, CD; BT8, BT7) <== bp_driver x10 <==+   ^ SMP CONV SPD LVL MID CLK EN
           +- trim_switch x2 --'                            v                          |
                                          kosar_ctrl on VDDD (SystemVerilog) ----------+
                                          ^ CLK EN SPEED               | D[9:0] DONE
                                   phase_gen: CLK, CONV, SPD -> CLKC, PH1
                                   neg_pump:  CLK, SPD, EN -> VNEG (both samplers' hold level)
```

Four units a side (two of C8, two of C7) are trim units: their bottom plates follow the input while SMP is
high and join their bit when the sampler has opened. They carry no sampled charge, which takes out the gain
error of the 25 fF that the extracted array puts between TOP and the substrate. The join closes three kit
delay gates after SMP falls and opens as SMP rises, and the trim's input switches close only after the same
delay, so neither side of the join ever meets the other.

## Results

The full table, with power by supply, offset, the DNL and INL plots, the spectrum and both layouts, is in the
datasheet (`doc/datasheet.md`). The figures below come from `.ci/run` on a clean clone of commit 0777579,
2026-12-27 (`signoff run` on both configurations, eight cores, HOME empty), unless a row names another run.
Transistor rows simulate the half array and the driver from their Magic extraction (capacitance only) and the other blocks from
their schematics with junction areas and estimated wire loads. Model rows come from `kosar_model`, whose
parameters each run takes from block simulations at its own corner and seed; their comparator noise is an
estimate from .noise. Controller power is an estimate from OpenROAD on the routed design.

| row | limit | tt | slow | fast | source | status |
|---|---|---|---|---|---|---|
| DC sweep, worst residual after the mean offset, 250 kS/s | 2 LSB | 0 | 0 | 0 | transistors | met |
| the same sweep on 5 mismatch seeds | 2 LSB | 0 to 0.5 | | | transistors | met |
| one conversion of +0.3 V against code 682 (own row) | 2 LSB | 0 | 0 | 0 | transistors | met |
| energy of that conversion's frame, VDDD included (own row) | 20 pJ | 11.73 | | | transistors | met |
| trim break-before-make, smaller gap (own row) | 0.2 ns | 0.459 | 0.622 | 0.351 | transistors | met |
| two-step order at the drivers, smaller gap (own row) | 0.1 ns | 0.391 | 0.744 | 0.128 | transistors | met |
| driver map: every bottom plate against the rail its bit's LVL selects, DC (own row) | 1000 uV | 0.1 | 0.004 | 3.7 | transistors, `signoff sim` hand runs | met |
| hold drift over 62.5 us, DAC held and comparator idle, input held and swung | 1 LSB | | | 0.13 | transistors, hand run at a 30 ns step | met, figure numerically uncertain (0.73 at 10 ns) |
| hold drift over 62.5 us, DAC held and comparator idle, input held and swung, on two cap_cmim plates a side (own row) | 1 LSB | | | 0.43 | transistors | met |
| VNEG below VSS, worst over the hold, 16 kS/s (own row) | 100 mV | 211 | 190 | 133 | transistors | met |
| VNEG below VSS at the first sampling instant after EN (own row) | 100 mV | 217 | 188 | 144 | transistors | met |
| largest device voltage, sampler with its own level shifter, and pump (own row) | 1.5 V | 1.70 | 1.65 | 1.72 | transistors | missed, pending |
| first conversion after power-up and EN against the second, +0.2 V, 16 kS/s | 2 LSB | 0 | 0 | 0 | transistors | met |
| power at 250 kS/s, VDD, VREF, VCM and VDDD (pump 0.090) | 5 uW | 3.60 | | | transistors, hand run at a 30 ns step (3.59 at 10 ns) | met |
| power at 16 kS/s (pump 0.021) | 0.5 uW | 0.315 | | | transistors | met |
| power-down current (stretch): VDD, VREF, VCM and VDDD | 10 nA | 20.0 | 1.35 | 796 (692, 15, 10, 79) | transistors | missed, stretch |
| top plates and middle nodes against their inputs, at 0 V and VREF, after 19 us of power-down (own row) | 1 LSB | 0.00034 | 0.00046 | 0.00017 | transistors | met |
| DNL, 10 mismatch seeds a corner | 0.8 LSB | 0.25 | 0.27 | 0.27 | model | met |
| INL, 10 mismatch seeds a corner | 1 LSB | 0.24 | 0.24 | 0.23 | model | met |
| SNDR, 123.96 kHz at 250 kS/s, 4096 samples | 55 dB | 59.58 | 60.08 | 58.97 | model | met |
| SNDR (stretch) | 57 dB | 59.58 | 60.08 | 58.97 | model | met |
| model against transistors at the sweep's six points | 1 LSB | 0 | | | model, transistors | met |
| controller bench failures; outputs unknown after reset | 0; 0 | 0; 0 | | | Icarus | met |
| controller routing violations | 0 | 0 | | | OpenROAD | met |
| controller worst slack, slow and fast Liberty, 5% derate | 0 ns | 0.311 (slow), 0.102 (fast) | | | OpenROAD | met |
| controller setup slack at VDDD 0.81 V, slow Liberty times 3.40 (own row) | 0 ns | 8.71 | | | OpenROAD, transistors | met |
| controller power at 250 kS/s, VDDD 0.9 V (own row) | 2 uW | 4.08 | | | OpenROAD, estimate | missed, pending |
| controller power at 16 kS/s, VDDD 0.9 V (own row) | 0.15 uW | 0.279 | | | OpenROAD, estimate | missed, pending |
| half array: worst weight error, share of the total times 512 (own row) | 0.1 unit | 0.019 | 0.017 | 0.021 | extracted array | met |
| half array: TOP to VSS (own row) | 1.5 fF | 24.6 | 24.6 | 24.6 | extracted array | missed, pending |
| driver: MSB plate within 1/4 LSB after PH1, 250 kS/s (own row) | 80 ns | 14.7 | 19.6 | 10.8 | extracted driver | met |

The controller and the pins CLK, EN, SPEED, D and DONE are on VDDD. Its outputs, CLK and EN reach the core
through 25 level shifters, and a structural test fails on any VDD gate input of kosar_core that a VDDD net
drives. The controller takes its falling edge from one shared inverter and six kit clock gates, which brought
its estimated power from 9.3 to about 4 uW at 250 kS/s; the plan's 2 uW needs fewer clocked registers (note on
the controller's power). Its leakage with EN low is 23 nW at the fast Liberty, beside the power-down current.

The controller's reset holds SMP high through power-down, and a bootstrap capacitor charges only in hold. The
samplers therefore take SMP with EN, and their PMOS halves take SMPB alone. With EN low every node of the
bootstrap sits on a conducting device and the top plates follow the input through the PMOS halves, and EN's
rising edge starts the bootstrap as a rising SMP would (note on the first conversion after power-up). Below
about 0.3 V on an input side the PMOS halves barely conduct, so each sampler also has two minimum parking
switches, IN to the node between the stacked gates and that node to TOP. Their gate is at VDD only while SMP
and TRACKB are both low, which happens in power-down alone, and on VNEG otherwise; the power-down deck reads
every plate and middle node within a thousandth of an LSB of its input at the end of 19 us at each end of the
range (`powerdown_plates`).

The samplers hold their NMOS gates on VNEG from the pump, which ends the hold leakage of the top-side NMOS at
85 C (3.41 LSB before). The hold deck on the array carries the kit's 55 mohm in series with each of 512 units
on a floating plate, and with its clock running ngspice adds up to several millivolts of numerical drift there:
the fast corner has read 0.13, 0.34 and 0.74 LSB in runs that differ only in step and start, and 5.4 LSB in one run
before the deck started from rest. The plates deck, with the same blocks on two cap_cmim plates a side, resolves
the drift and stands in for it (note on the hold deck's numerical drift). The device-stress row is missed: in
hold the bootstrap PMOS and the level shifter span VDD and VNEG, 1.467 V at fast, and the edges of SMP add to
it (note on device stress in the sampler).

The extracted array puts 24.6 fF between TOP and the substrate, sixteen times its budget, because Magic gives
every TopMetal1 edge a fringe to the substrate that Metal5 does not shield. The trim units take that gain out,
and the sweep reads the ideal codes at every corner (note on the top-plate parasitic of the drawn half array).

The power bench prints the charge of one conversion at code 683 and 250 kS/s: VREF supplies 668 Cu*VREF and
VCM a net 10.7. The model, on the same run's extracted weights, draws 483.5 and none from VCM at that code; the
extracted array's wiring between plates adds the rest (note on switching charge).

## Sign-off

`signoff` is a tool the project needs: it judges the benches against the locked limits in
`signoff/kosar.limits.toml` and the drawn core (DRC, LVS, extraction and its own rows) against
`signoff/dac.toml`. Only a last line of SIGNOFF PASS is signed off. The drawn core's run ends SIGNOFF OPEN,
because the items in `signoff/pending` are open; each has its reason there. The clean-clone `.ci/run` of
commit 0777579 (2026-12-27, eight cores, HOME from mktemp, CI=true) ended SIGNOFF OPEN on both
configurations, exit 0: 24 of the 27 items of the spec check of signoff/kosar.toml passed, and the three
missed (device stress and the controller's two power rows) stand in `signoff/pending`, the drawn core's run
was open only on the top-plate parasitic, and all five planted faults of the converter and the layout fault
of the drawn core were caught. It took 124.4 minutes, and the CI run of commit dd87435, on the same circuit,
did not finish within its 120 minutes. The changes to the benches' run time since then are in the note on
bench run time, and the state of the clean-clone run of commit b007d73 is under Testbenches. Every row and
part of the specification is built; what stays open are misses, each with its best figure.

## Getting started

Two commands do all the set-up on a fresh machine of this kind (ngspice, xschem, Verilator, Icarus, Magic,
netgen, KLayout, OpenROAD with its flow scripts, Python with numpy, the IHP SG13G2 kit under `$PDK_ROOT` and
`signoff` on the path):

| command | what it does |
|---|---|
| `make convert` | builds the netlists, the layout and the controller, then converts +0.3 V differential at typical (ideal code 682) through `signoff sim` |
| `bash .ci/run` | installs missing packages (numpy for the metrics script), builds everything from source, runs `tests/run.tcl` and the metrics script's tests, then `signoff run` on `signoff/dac.toml` and `signoff/kosar.toml` |

`make sim BENCH=sweep CORNER=slow` runs one bench at one corner through `signoff sim`, without its mismatch
samples, in `build/sim/`. `make layout` draws the half array and the driver into `build/layout/`. `make plots`
renders `doc/cdac_layout.png` from it, and the datasheet's DNL, INL, spectrum and controller pictures from the
last `signoff run` of `signoff/kosar.toml` (`SPEC=` names another run's spec folder); it needs matplotlib
(`python3 -m pip install matplotlib`), which nothing else uses. The OpenROAD flow scripts are found through
`$FLOW_HOME` (`/opt/orfs/flow` when unset).

## Ports of kosar_adc

| port | direction | function |
|---|---|---|
| VINP, VINN | in | differential input, 0 to 0.9 V a side around VCM, through 1 kohm a side |
| VREF | in | 0.9 V reference |
| VCM | in | VREF/2, the middle level of the two-step switching |
| CLK | in, VDDD | 16 times the sample rate: 4 MHz at 250 kS/s, 256 kHz at 16 kS/s |
| EN | in, VDDD | low: power-down, controller reset, D and DONE cleared |
| SPEED | in, VDDD | high: 250 kS/s timing (short PH1); low: 16 kS/s |
| D[9:0] | out, VDDD | offset-binary code, 512 at mid-scale, valid while DONE is high |
| DONE | out, VDDD | high for one clock cycle when a new code is loaded |
| VDD, VSS | supply | 1.08 to 1.32 V, the analog core |
| VDDD | supply | 0.81 to 0.99 V (0.9 V typical), the controller and the digital pins |

## Blocks

| block | view | contents |
|---|---|---|
| sampler | `blocks/sampler/sampler.sch` | two stacked transmission gates, NMOS gates bootstrapped from a 390 fF kit capacitor and pulled to VNEG in hold through a cascode and four stacked NMOS, whose gates come from a level shifter between VDD and VNEG; the PMOS halves on TRACKB, which stays low through power-down; two minimum parking switches whose gate is at VDD in power-down alone |
| neg_pump | `blocks/neg_pump/neg_pump.sch` | two-phase charge pumps of 51 fF (16 kS/s) and 5.2 fF (250 kS/s) flying capacitors with PMOS switches, a diode-connected PMOS clamp, a 3.76 pF reservoir, a start-up kick and a tie to VSS while EN is low |
| cdac | `blocks/cdac/cdac.spice`, generated by `cdac.tcl`; layout by `layout/dac_core.tcl` | 512 units of cap_cmim 2 x 2 um, C8..C0 and CD, two units each of C8 and C7 on the trim plates BT8 and BT7; common centroid of 32 by 16 units, 139 x 78 um |
| bp_driver | `blocks/bp_driver/bp_driver.sch`; layout by `layout/dac_core.tcl` | PMOS to VREF, transmission gate to VCM, NMOS to ground, break-before-make; 5.7 x 10.7 um |
| trim_switch | `blocks/trim_switch/trim_switch.sch` | a trim plate on the input while SMP is high, on its bit once JOIN rises |
| comparator | `blocks/comparator/comparator.sch` | PMOS-input integrating preamplifier, NMOS latch, output latch held through CLKC low |
| phase_gen | `blocks/phase_gen/phase_gen.sch` | CLKC = CLK and CONV, PH1 pulse after each falling edge |
| level_shift | `blocks/level_shift/level_shift.sch` | VDDD to VDD: a latch of two NMOS pull-downs and two PMOS stacks, an always-on transmission gate that matches the true input's delay to its complement's, and output inverters giving OUT and OUTB |
| lvl_delay | `blocks/lvl_delay/lvl_delay.sch` | the late copy of each LVL: an always-on transmission gate, a long-channel inverter (L = 1.5 um) that sets the delay and follows the corners as the kit's delay gates do, and an output inverter; six devices in place of three kit delay gates |
| kosar_core | `blocks/kosar_core/kosar_core.spice` | both samplers (SMP with EN) and arrays, the pump, 20 drivers, four trim switches, comparator, phase_gen, wire loads between blocks, 25 level shifters for the VDDD nets (LVL then through lvl_delay), the decisions' buffers on VDDD |
| kosar_ctrl | `rtl/kosar_ctrl.sv` | frame, sequence, reset and SPEED rules; outputs registered on the falling edge from one shared inverted clock, through six kit clock gates that open only on the edges where their registers change |
| kosar_adc | `blocks/kosar_adc/kosar_adc.spice` | kosar_core and kosar_ctrl through d_cosim and Verilator |
| kosar_model | `model/kosar_model.sv` | real-number model around kosar_ctrl: sampled charge on CT plus Cp, both arrays' weights and trim units, two-step plate moves with their VREF and VCM charge, sampler Ron(V), kT/C, comparator offset and noise |

## Testbenches

Converter benches and the drawn core's benches are in `benches/` and are run by `signoff` at each corner;
block benches sit beside their schematics and are run by hand at the corner written in them. Converter bench
times are wall-clock from the clean-clone CI run of commit 0777579 (2026-12-27), with up to eight runs
sharing eight cores, unless the row names another run; block bench times are hand runs on one thread. That
whole `.ci/run` took 124.4 minutes and 764 CPU-minutes of user time, against the 30 minutes and 200
CPU-minutes it aims at (`signoff/pending`), and the CI run of commit dd87435 on the same circuit did not finish
within its 120 minutes. Nine whole-converter sweeps (the agreement bench's, three corners and five seeds) fill
the eight cores for 43 to 47 minutes, the ninth follows with the power, hold and wake decks, and the faults
took 26 minutes after them. Since then the 16 kS/s decks step at most 30 ns, the wake deck factors at -40 C as
fast as at 27 C, and the n-side driver fault runs on the driver map in place of three one-conversion runs
(note on bench run time). The clean-clone `.ci/run`
of commit b007d73, whose decks are those of this tree but for the hold deck's 10 ns step, was still running
when this was written. Its sweeps took 53 to 58.5 minutes, on a machine about 1.2 times slower than on the day
of the 0777579 run, and read the same codes, and its wake decks took 26.0 to 27.1 minutes at all three corners. Every run may take 90 minutes (`patience = 3`). The sweep deck is over the ten
minutes asked of a transistor run. The sweep and one-conversion decks use KLU, which halved the one conversion
at slow (614 s against 1245 s, hand runs). The wake and power decks, which KLU slowed, keep the sparse solver,
and the wake deck's 1 Tohm from every node to ground lets it factor at -40 C as fast as at 27 C. The hold deck
on the array runs at fast alone, and each LVL passes lvl_delay in place of three kit delay gates (180 MOS
fewer, the PSP model being three quarters of a run's time).

| bench | purpose | runs in CI | run time |
|---|---|---|---|
| `benches/sweep.sp` | six DC points at odd and even code centres over +-0.8 of full scale, 250 kS/s | 3 corners, 5 seeds | 43 to 47 min; 53 to 56 in the run of commit b007d73 |
| `benches/convert.sp` | one conversion of +0.3 V at 250 kS/s, the energy of its frame, the trim's two break-before-make gaps and the two-step order at the drivers; also `make convert` | 3 corners, 1 more in a fault | 9.3 to 9.4 min |
| `benches/hold.sp` | top-plate drift over 62.5 us with the DAC held, the comparator idle and the clock at 16 kS/s, input held and swung at both ends; 30 ns step | fast | 51.5 min at a 10 ns step; 58 min at 30 ns in a hand run with seven to thirteen others on the machine |
| `benches/hold_plates.sp` | the same drift with both samplers, the comparator and the pump on two cap_cmim plates a side; VNEG over the hold; largest device voltage of the p-side sampler and the pump | 3 corners | 4.2 to 4.5 min |
| `benches/wake.sp` | from power-up (supplies up from 0 in 100 ns, the controller's reset with SMP high before they are up), EN at 6.5 us, +0.2 V at 16 kS/s; the first code against the second; VNEG and the top plates' error at the first sampling instant; 30 ns step, 1 Tohm from every node to ground; every supply is at 0 V at its operating point, which at slow ngspice finds only by its transient fallback (signoff notes it) | 3 corners | 26.0 to 27.1 min (run of commit b007d73); 27 min, 45 at slow, at a 10 ns step |
| `benches/power.sp` | integer frames at 16 and 250 kS/s, a SPEED and clock change in cycle 5, each supply's share and the pump's; 30 ns step | tt | 54.4 min at a 10 ns step |
| `benches/driver_map.sp` | every bottom plate of both arrays against the rail its bit's LVL selects, all LVL high and then low, from rest | 3 corners, 3 more in a fault | 44 s for the three corners (`signoff sim`, hand run) |
| `benches/powerdown.sp` | from power-up with EN low: VDD, VREF, VCM, VDDD and input current, and each top plate and middle node against its input once the input sides have moved to 0 V and VREF | 3 corners, 3 more in a fault | 1.8 to 3.1 min |
| `benches/model.tcl linearity` | array, comparator and sampler at the run's corner and seed, then an 18432-conversion ramp through the model; DNL and INL | 3 corners, 10 seeds each | 1.4 to 2.7 min |
| `benches/model.tcl dynamic` | the same block runs, then a 4096-sample sine at 123.96 kHz through the model; SNDR | 3 corners, 3 more in a fault | 1.0 to 1.1 min |
| `benches/model.tcl agreement` | the same block runs, the transistor sweep, and the model at the sweep's six inputs | tt | 44.6 min |
| `tests/ctrl/ctrl_test.tcl` | the controller's reset test and self-checking bench around the model, in Icarus | once, 1 more in a fault | 3 s |
| `flow/run_flow.tcl` | kosar_ctrl through the stock OpenROAD flow, timed at the slow and fast Liberty corners and at 0.81 V (slow Liberty with the delay ratio that `flow/derate.sp` measures on the kit cells), power from a gate-level run of the self-checking bench at both rates, leakage with EN low (`flow/leakage.sp` scales it to VDDD) | once | 6.4 min |
| `benches/dac_weights.sp` | bit weights and TOP parasitic of the extracted half array, from an AC run | 3 corners | 1 s |
| `benches/dac_driver.sp` | the extracted driver's MSB-plate step up and down through VCM at 250 kS/s | 3 corners | 13 to 14 s |
| `layout/dac_core.tcl` | draws cdac and bp_driver in Magic and measures LU.b and wide-line spaces | `make layout` | 1 s |
| `blocks/sampler/tb_sampler_track.sp` | on-resistance over the input range, settling, injection, sine tracking | by hand | 1.7 min |
| `blocks/sampler/tb_sampler_wake.sp` | the first tracking phase after power-up and EN, with SMP taken with EN and with SMP alone; the bootstrap's power-down state, and a plate on an input side at 0 V through power-down | by hand | 2 s |
| `blocks/sampler/tb_sampler_hold.sp` | one plate's drift, input held and swung, VNEG current and charge, device stress, VNEG from a source | by hand | 30 s |
| `blocks/neg_pump/tb_neg_pump.sp` | VNEG against load, start-up at both rates, a 60 fC dump, power, EN low | by hand | 3 min |
| `blocks/comparator/tb_comparator.sp` | decision time at three common modes, output latch, energy, kickback | by hand | 2.2 min |
| `blocks/bp_driver/tb_bp_driver.sp` | two-step settling of the MSB plate and its VREF and VCM charge | by hand | 11 s |
| `blocks/phase_gen/tb_phase_gen.sp` | PH1 width in both modes, CLKC delay and energy | by hand | 46 s |
| `blocks/level_shift/tb_level_shift.sp` | delays, high time of a 4 MHz clock, static current, energy and device voltage, at the corners and at the supply crossings | by hand | 21 s |
| `blocks/lvl_delay/tb_lvl_delay.sp` | delay, edges and input charge against three kit delay gates behind the same shifter, swing, supply current, largest device voltage (1.517 V at fast against 1.508 V for the kit gate, pending), at the corners and crossings written in it | by hand | 52 s |

The block benches were run once more at four corner crossings (slow and cold, fast and hot at 1.08 V, and the
passives against the transistors both ways); the table and the misses are in the note on corner crossings.

## Planted faults

| fault | slip | aimed at | result in the clean-clone CI run of commit 0777579 |
|---|---|---|---|
| `n_driver_on_p_level` | the n-side C7 driver on the p-side level | `driver_map` | the n-side C7 plate 0.9 V from its rail at tt in a patched copy (`signoff sim`, hand run); on `convert_error` before, code 512 for 682 at every corner |
| `comparator_tail_to_vdd` | the preamplifier tail pulled to VDD in reset | `convert_energy` | 92.8 pJ against 20, caught |
| `cdac_c8_unit_on_c7` | one C8 unit of the layout on the C7 bus | `cdac_weight` | 1.0 unit at every corner, caught |
| `sampler_boost_cap_to_vss` | the sampler's bootstrap capacitor on VSS in place of its switched plate | `sndr` (model) | 43.1 to 51.5 dB at the three corners, caught |
| `sampler_parking_gate_on_track_level` | the sampler's parking switches gated by track_level in place of park | `powerdown_plates` | 230, 252 and 171 LSB at tt, slow and fast, caught |
| `late_abandon_at_cycle_13` | the controller's late abandon compares the SPEED stage one edge early | `ctrl_bench` | caught |

## Repository

| folder | contents |
|---|---|
| `blocks/` | one folder a block: schematic or netlist, block testbench |
| `rtl/` | controller, cosimulation wrapper and its build script |
| `benches/` | converter testbenches and the drawn core's benches, judged by `signoff` |
| `model/` | the real-number model around the controller, its run bench, and the SNDR, DNL and INL script |
| `flow/` | the OpenROAD script and design configuration of the controller |
| `signoff/` | configuration, locked limits, pending list |
| `tests/` | structural tests, the metrics script's tests and cases, the controller's reset test and self-checking bench, planted faults |
| `layout/` | the Magic script of the drawn core and the script of its picture |
| `doc/` | datasheet and its plot script, design review table, and notes on each design failure met |
