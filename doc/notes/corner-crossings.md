# Corner crossings of the block benches and the hold deck

The configuration's corners move the supply, the temperature and the passives together with the transistors.
We ran each block's shortest bench and the converter's hold deck once at four further combinations that the
specification's ranges allow, outside CI:

| crossing | devices | res and cap | temperature | supply |
|---|---|---|---|---|
| 1, slow and cold (the slow corner) | mos_ss | wcs | -40 C | 1.08 V |
| 2, fast and hot at low supply | mos_ff | bcs | 85 C | 1.08 V |
| 3, fast devices with slow passives | mos_ff | wcs | 85 C | 1.32 V |
| 4, slow devices with fast passives | mos_ss | bcs | -40 C | 1.08 V |

Every figure comes from the schematic (xschem netlists of the committed schematics, the typed cdac netlist,
kit models), simulated in ngspice on one thread. The layout views of cdac and bp_driver were not used.

## How the runs were made

The block benches carry their corner as literal lines. Each was copied to `build/crossings/blocks/CASE/` and
only these lines were changed: `.lib cornerMOSlv.lib`, `.lib cornerCAP.lib`, `.temp` and the `vdd` value of
the first `.param` line. A `.lib cornerRES.lib` line was added, which has no effect because no block
contains a kit resistor. The include of `../../build/xschem/CELL.spice` was given an absolute path. For
crossing 3 the sampler hold copy, for example, was made from the project's root by

```
sed -e 's/^\.lib cornerMOSlv\.lib mos_tt$/.lib cornerMOSlv.lib mos_ff/' \
    -e 's/^\.lib cornerCAP\.lib cap_typ$/.lib cornerCAP.lib cap_wcs\n.lib cornerRES.lib res_wcs/' \
    -e 's/^\.temp 27$/.temp 85/' -e 's/^\.param vdd=1\.2\b/.param vdd=1.32/' \
    -e "s#^\.include \.\./\.\./build/xschem/#.include $PWD/build/xschem/#" \
    blocks/sampler/tb_sampler_hold.sp > build/crossings/blocks/c3/tb_sampler_hold.sp
```

and run with `ngspice -b tb_sampler_hold.sp` from its folder, with SPICE_USERINIT_DIR set to the project's
`build/spice`. The copies at tt gave the same figures as the committed benches run in place (sampler drift
0.0588 mV, driver settling 11.76 ns, PH1 29.3 ns and 590 ns, worst comparator decision 10.18 ns). The
tracking copy gave the recorded 1.7 ns and 72 dB at tt, and 4.0 ns and 66 dB at crossing 1, which is the
slow corner. The phase_gen and bp_driver benches take their edges at a fixed 0.6 V, which is no longer half
the supply at 1.08 and 1.32 V.

The hold deck ran through signoff, on the core as it was before its buffered nets were renamed (see the
note on the controller output buffers):

```
signoff sim signoff/kosar.toml hold --corner slow --samples 0 --out build/crossings/hold-slow -j 1
signoff sim signoff/kosar.toml hold --corner fast --at vdd=1.08 --samples 0 --out build/crossings/hold-fast-lowv -j 1
```

Crossings 3 and 4 are no corner of the configuration. For them we copied the deck that signoff wrote in
those run folders (`run.sp` and `cells.spice`), changed its `cornerRES.lib` and `cornerCAP.lib` lines (and,
for crossing 3, the two `.param vdd=1.08` lines to 1.32, since the only fast deck on the committed core was the
low-supply one), and ran `ngspice -b run.sp` under `build/crossings/hold-c3` and `hold-c4` with signoff's
start-up file. An unchanged copy of the slow deck run this way gave 0.96148 LSB, as signoff did.

## Results

Each judged figure is given against the block's budget or against its bench's own criterion. LSB is
1.758 mV differential. The sampler hold bench drives one plate, so half the differential LSB is allowed on it.

| crossing | bench | run | figures | budget | status |
|---|---|---|---|---|---|
| 1 | `tb_sampler_hold.sp` | copy with mos_ss, cap_wcs, res_wcs, -40 C, 1.08 V | worst drift 0.048 mV (0.027 LSB) a side, held and swung | 0.5 LSB a side | met |
| 1 | `tb_sampler_track.sp` | copy, as above | Ron 3.89 to 5.04 kohm, (1 kohm + Ron_max) x CT 21.3 ns, spread x CT 4.04 ns, sine 65.9 dB | 125 ns; spread judged at tt and fast only | met |
| 1 | `tb_comparator.sp` | copy, as above | decision at 0.88 mV: 11.5, 18.9, 76.0 ns at 0.3, 0.45, 0.6 V common mode; 78.6 ns at 0.1 mV; no failed check | 100 ns | met |
| 1 | `tb_bp_driver.sp` | copy, as above | final step to 0.44 mV 15.5 ns after PH1; plate at 434.5 mV 30 ns into the VCM step | 80 ns | met |
| 1 | `tb_phase_gen.sp` | copy, as above | PH1 43.6 ns at 250 kS/s, 846 ns at 16 kS/s; CLKC delay 0.42 ns | PH1 + 80 ns within the 125 ns low half at 250 kS/s; PH1 within 1953 ns at 16 kS/s | met |
| 1 | `benches/hold.sp` | `signoff sim ... --corner slow` | 0.961 LSB held, 0.956 LSB swung | 1 LSB | met, figure not reliable (below) |
| 2 | `tb_sampler_hold.sp` | copy with mos_ff, cap_bcs, res_bcs, 85 C, 1.08 V | held 0.154 mV (0.087 LSB); swung 3.96 mV (2.26 LSB) a side | 0.5 LSB a side | missed when swung |
| 2 | `tb_sampler_track.sp` | copy, as above | Ron 3.83 to 5.04 kohm, 17.4 ns, spread x CT 3.50 ns, sine 69.0 dB | 125 ns; 2 ns | settling met, spread missed |
| 2 | `tb_comparator.sp` | copy, as above | 5.5 to 8.7 ns at 0.88 mV, 9.0 ns at 0.1 mV; no failed check | 100 ns | met |
| 2 | `tb_bp_driver.sp` | copy, as above | 7.9 ns after PH1 | 80 ns | met |
| 2 | `tb_phase_gen.sp` | copy, as above | PH1 28.5 ns and 500 ns; CLKC delay 0.23 ns | as crossing 1 | met |
| 2 | `benches/hold.sp` | `signoff sim ... --corner fast --at vdd=1.08` | 0.338 LSB held, 3.902 LSB swung | 1 LSB | missed when swung |
| 3 | `tb_sampler_hold.sp` | copy with mos_ff, cap_wcs, res_wcs, 85 C, 1.32 V | held 0.188 mV (0.107 LSB); swung 3.24 mV (1.84 LSB) a side | 0.5 LSB a side | missed when swung |
| 3 | `tb_sampler_track.sp` | copy, as above | stopped at 1.0 us, "timestep too small" at the bench buffer node `xbron.net1`; with the maximum step at 0.4 ns instead of 0.5 ns: Ron 2.97 to 3.54 kohm, 16.0 ns, spread x CT 2.00 ns, sine 73.0 dB | 125 ns; 2 ns | stopped; met with the smaller step |
| 3 | `tb_comparator.sp` | copy, as above | 4.0 to 5.2 ns at 0.88 mV, 5.4 ns at 0.1 mV; no failed check | 100 ns | met |
| 3 | `tb_bp_driver.sp` | copy, as above | 10.5 ns after PH1 | 80 ns | met |
| 3 | `tb_phase_gen.sp` | copy, as above | PH1 21.3 ns and 399 ns; CLKC delay 0.25 ns | as crossing 1 | met |
| 3 | `benches/hold.sp` | copy of the crossing 2 deck with res_wcs, cap_wcs, 1.32 V | 0.344 LSB held, 3.752 LSB swung | 1 LSB | missed when swung |
| 4 | `tb_sampler_hold.sp` | copy with mos_ss, cap_bcs, res_bcs, -40 C, 1.08 V | worst drift 0.059 mV (0.034 LSB) a side | 0.5 LSB a side | met |
| 4 | `tb_sampler_track.sp` | copy, as above | Ron 3.98 to 5.18 kohm, 17.8 ns, spread x CT 3.46 ns, sine 67.2 dB | 125 ns; spread judged at tt and fast only | met |
| 4 | `tb_comparator.sp` | copy, as above | 10.0, 16.5, 65.6 ns at 0.88 mV; 68.0 ns at 0.1 mV; no failed check | 100 ns | met |
| 4 | `tb_bp_driver.sp` | copy, as above | 12.7 ns after PH1; plate at 439.9 mV 30 ns into the VCM step | 80 ns | met |
| 4 | `tb_phase_gen.sp` | copy, as above | PH1 40.7 ns and 767 ns; CLKC delay 0.41 ns | as crossing 1 | met |
| 4 | `benches/hold.sp` | copy of the crossing 1 deck with res_bcs, cap_bcs | 1.427 LSB held, 1.420 LSB swung | 1 LSB | missed, figure not reliable (below) |

The comparator is slowest at 0.6 V common mode with slow devices, where its PMOS input pair has the least
overdrive, and still keeps 24 ns of its 100 ns at crossing 1. PH1 at 250 kS/s reaches 43.6 ns at crossing 1,
close to the 45 ns that the drivers' 80 ns leaves, but the drivers settle in 15.5 ns there, so the low half
keeps over 60 ns. The comparator's noise budget is a .noise estimate that none of these benches makes, so it
was not judged here.

## Misses and stops

- **Hold with the input swung (crossings 2 and 3).** The block bench and the hold deck miss by the same
  mechanism as at the fast corner: with the plate at 0 V and the input at 0.9 V, the top-side NMOS has
  VGS = 0 and leaks through the stack. The held cases meet the budget at both crossings. The mend is the
  one the sampler hold-leakage note already names, a gate off-level pumped below VSS.
- **On-resistance spread at crossing 2.** 3.50 ns against 2 ns, with ff devices at 1.08 V. The bootstrapped
  NMOS carries the signal alone near mid-range once the plain PMOS gates lose overdrive at the low supply,
  as at the slow corner (4.0 ns). The sine in the same bench still gives 69.0 dB. The budget names tt and
  fast, where the supply is 1.2 and 1.32 V, so the low-supply case is either a row of its own or left to the
  model's measured Ron(V). Widening the NMOS pair or bootstrapping the PMOS gates should lower it, at the
  cost of top-plate charge; neither was tried.
- **Tracking bench stopped at crossing 3.** ngspice stopped with "timestep too small" at 1.0 us, where
  TRACK_SRC steps and the bench's own kit buffer `xbron` switches. The same deck ran to the end with its
  maximum step at 0.4 ns (`.tran 2n 22.6u 0 0.4n`), so we take the stop as numerical. The bench itself could
  use the smaller step.
- **Hold deck at crossings 1 and 4 (slow devices, -40 C).** Every case, held or swung and of either sign,
  grows the differential by the same amount (1.69 mV at crossing 1), so the figure tracks the array rather
  than a leakage path. A small deck with one sampler on the cdac netlist, at crossing 1, repeats the 1.69 mV
  and shows that it is numerical:

  | change to the small deck | plate drift over 62.5 us |
  |---|---|
  | as the hold deck: gear, reltol 1e-4, maximum step 50 ns | +1.69 mV |
  | maximum step 5 ns | -0.41 mV |
  | reltol 1e-6, or abstol 1e-15 | -8.14 mV |
  | trapezoidal integration | +0.69 mV |
  | array bottom plates all at VSS | +1.69 mV |
  | ss replaced by tt devices | +1.69 mV |
  | in the hold deck, the comparator disconnected, and then also the p-side drivers replaced by sources | +1.69 mV |
  | each cap_cmim unit replaced by a plain 6.92 fF capacitor | -0.0003 mV (reltol 1e-6: -0.016 mV) |
  | two 22.6 um cap_cmim plates in place of the array | -0.0008 mV |
  | in the hold deck, two 32.6 um cap_cmim plates in place of the p-side array | -0.0003 mV |

  The kit's cap_cmim puts a 55 mohm resistor and an inner node in series with every unit, so the array adds
  512 stiff branches to the floating top plate, and the drift then follows the step and the tolerances.
  Physical leakage at -40 C is well below a picoampere (an open sampler and an idle comparator at 0.9 V
  draw 0.02 and 0.22 pA). The same small deck at the fast corner gives +0.95 mV with the cap_cmim array
  and -0.006 mV with plain capacitors at 0.9 V input, so part of the held figure at the fast corner
  (0.30 LSB) is probably this error as well. We did not try a mend inside the design. Any hold figure taken
  on the full array needs a check against tolerance and step, or a hold bench on a few large cap_cmim
  plates, as the block bench has.

## After the off-level below VSS (2026-12-25)

The pump and the sampler that holds its gates on VNEG changed the hold and the trim's timing, so those
crossings were run again through `signoff sim` on the converter's benches (schematic blocks, extracted array
and driver).

| crossing | bench | run | figures | budget | status |
|---|---|---|---|---|---|
| 2 | `benches/convert.sp` | `--corner fast --at vdd=1.08` | code 682; trim gaps 0.441 ns at the join and 1.125 ns at the return; 10.7 pJ a frame | 2 LSB; 0.2 ns | met |
| 2 | `benches/hold_plates.sp` | `--corner fast --at vdd=1.08`, reltol 3e-4 in a copy of its deck | 0.260 LSB held, 0.493 LSB swung | 1 LSB | met |
| 3 | `benches/hold_plates.sp` | copy of the fast deck with res_wcs and cap_wcs | 0.177 LSB held, 0.220 LSB swung | 1 LSB | met |
| 1 | `benches/hold_plates.sp` | `--corner slow` | 0.0001 LSB held, 0.0003 LSB swung | 1 LSB | met |
| 2 | `tb_sampler_track.sp` | copy with mos_ff, cap_bcs, res_bcs, 85 C, 1.08 V, VNEG at -0.15 V | Ron 3.69 to 4.23 kohm, spread x CT 1.56 ns, (1 kohm + Ron_max) x CT 15.1 ns, sine 69.7 dB | 2 ns; 125 ns | met |

- The sampler's on-resistance spread at crossing 2 falls from 3.50 ns to 1.56 ns with the new sampler, as it
  fell from 1.97 to 0.86 ns at the fast corner (note on sampler hold leakage, attempt 5); which of its changes
  does it was not separated.
- The one conversion read 680 at the fast corner and 679 at crossing 2 before it ran at reltol 3e-4; the
  latch had walked onto its metastable point (note on the one-conversion deck's tolerance). At crossing 2
  it now reads the ideal code, so the offset seen there was the deck's.
- At crossing 2 the plates deck at its own reltol of 1e-4 stops with "timestep too small" at the eleventh
  clock edge of the hold (42.97 us, node inp) in every case; at 3e-4 it runs through.
- The hold deck on the array is not rerun here: with the clock running it drifts by several millivolts
  numerically (note on the hold deck's numerical drift), which is also the cause of the cold drift at
  crossings 1 and 4 above. The same note shows it with runs: the deck's copy with the array's units behind
  55 ohm reads -0.18 mV where the kit's 55 mohm reads -9.42 mV.

## The second supply (2026-12-25)

The controller and its pins moved to VDDD, and its nets reach the core through level shifters. The two supply
crossings were run once, outside CI, on the one-conversion deck (copies of the slow and fast runs' decks of
`signoff sim signoff/kosar.toml convert`, with VDD changed) and on the shifter's block bench
(`blocks/level_shift/tb_level_shift.sp`, with its corner lines edited). Schematic, hand runs.

| crossing | bench | figures | budget | status |
|---|---|---|---|---|
| ss, -40 C, VDDD 0.81 V, VDD 1.32 V | `benches/convert.sp` | code 682; trim gap 0.442 ns; two-step order 0.281 ns; 13.9 pJ a frame | 2 LSB; 0.2 ns; 0.1 ns | met |
| ff, 85 C, VDDD 0.99 V, VDD 1.08 V | `benches/convert.sp` | code 683; trim gap 0.507 ns; two-step order 0.285 ns; 13.7 pJ a frame | 2 LSB; 0.2 ns; 0.1 ns | met |
| ss, -40 C, VDDD 0.81 V, VDD 1.32 V | `tb_level_shift.sp` | OUT 581 ps rising, 595 ps falling; a 4 MHz clock 14 ps longer high; largest device voltage 1.456 V | 1.5 V | met |
| ff, 85 C, VDDD 0.99 V, VDD 1.08 V | `tb_level_shift.sp` | OUT 216 ps rising, 249 ps falling; 33 ps longer high; largest device voltage 1.217 V | 1.5 V | met |

- At the low crossing ngspice found no operating point for the one-conversion deck: gmin and source stepping
  failed and the transient operating point ended in NaN, also with 100 gmin and source steps. The same deck
  before the shifters (commit 77f8422's netlists) finds it and reads 682. The run above starts from rest
  instead (`uic`, the top plates still at VCM), as the hold decks do, and converts correctly. The shifter alone
  finds its operating point at that crossing for either input, so the cause is the whole core's start, not one
  latch; the CI corners find theirs.
- At the high crossing the code is 683, one above the 682 that the deck read there before the second supply,
  with the offset included; the row allows 2 LSB.
- The two-step order was first run with LVL two delay gates behind MID and CLK straight from its shifter into
  phase_gen: 0.090 ns at the low crossing and 0.159 ns at the high one (note on the two-step order). The
  figures above are with the final order, PH1 behind a short delay gate and LVL behind three.
