Design review
=============

The plan was read by reviewers who had no part in it, with the specification, the plan and the locked limits
in hand. Each finding below has a failing case worked through by hand, its severity, the fix that is now in the
design (or the reason for none), and the test or run that covers it. A second reading of the plan added cases
R1 to R4, and the drawn core added findings 12 to 14. Cases R5 and R6 were found in our own runs, on the
extracted array and while splitting the switching charge, and R7 while building the model. A third reading
covered the gain trim of R5, the off-level below VSS, the second supply and power-down, and added findings 16
to 20; R8 to R10 were found in our own runs while building the off-level, and R11 to R14 while building the
second supply. Where a covering run does not exist
yet, the row says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 512-unit array switched in complement moves the differential by 2 LSB a unit, so the tenth decision
       repeated the ninth and every odd code was missing (+0.8 V gave 966, not 967).
     - High
     - The one-unit CD rests at VCM and moves by one LSB for the tenth comparison. The controller sets it
       from VCM to VREF on the p side and to ground on the n side after the ninth decision.
     - ``sweep`` (odd and even code centres); ``dnl`` row (model, 10 seeds a corner, 0.36 LSB worst, no missing
       code); the controller's self-checking bench converts every code centre at 250 kS/s, 513 and 967 among
       them, and a set at 16 kS/s, with 0 failures (CI run of 2026-12-25)
   * - 2
     - A plain stacked transmission gate at the slow corner sits near threshold around 0.5 V input. Its
       on-resistance spread gives HD3 near -33 dBc and an SNDR near 33 dB.
     - High
     - The NMOS gates of both stacked transmission gates are bootstrapped from a kit capacitor (case R2).
     - ``sndr`` row (model carrying the sampler's on-resistance measured over the input range at each corner):
       59.58, 60.09 and 58.95 dB at tt, slow and fast, CI run of 2026-12-25. The sampler's tracking bench gives
       an on-resistance spread times CT of 1.7, 4.0 and 2.0 ns and 72, 66 and 75 dB for a full-scale 124 kHz
       sine (schematic, block bench)
   * - 3
     - A sampler wide enough for the distortion budget puts over 20 fF on the top plate and 45 to 56 fC of
       signal-dependent charge on it.
     - High
     - Top-plate parasitic budget of 5 fF a side; the bootstrap keeps the switches small. The extracted
       half array alone puts 24.6 fF on TOP in place of the 1.5 fF estimated for it, and the trim units of
       case R5 take its gain out.
     - ``sweep`` at every corner, on the extracted array; ``cdac_top_parasitic`` row (extracted)
   * - 4
     - With a middle node held at VCM, the top-side NMOS leaks 260 pA or more at 85 C. A PMOS well on the
       middle node forward-biases by 0.45 V at +FS.
     - High
     - No middle-node tie; wells at the rails.
     - ``hold`` at the fast corner, both ends, input held and swung: 0.30 LSB held, 3.81 LSB swung on the
       first sampler; with its gates held on VNEG the row reads 0.74 LSB at fast (CI run of commit 77f8422); see R1 and R9
   * - 5
     - The n-side drivers received the p-side levels, so both arrays moved together and +0.8 V read 1023.
     - High
     - Kit inverters in the controller's output buffers make LVLB and SMPB.
     - ``sweep`` at every corner; planted fault ``n_driver_on_p_level`` (the C7 driver of the n side on LVL7),
       aimed at the driver map ``driver_map``, puts that plate 0.9 V from its rail at every corner and is caught
   * - 6
     - PH1 fell before LVL changed, so small caps returned to their old rail and the two-step saving was
       lost.
     - Medium
     - LVL and MID are registered on the same falling edge; PH1 is a pulse that starts at that edge. LVL
       reaches the drivers through a kit delay gate, so that MID has selected VCM before the level moves
       (case R6), and LVL[9] stays high so that CD moves on MID[9] alone.
     - ``power`` prints the VREF charge per conversion and VCM's net charge. The split by driver and phase
       at code 683 and typical is in the note on switching charge: 484 Cu*VREF from VREF and a net 6 from
       VCM, against 476 and 0 from a charge model of the same sequence (schematic cells, one frame)
   * - 7
     - The comparator reset with CLKC falling, 0.1 to 0.3 ns after the edge that samples its decision.
     - High
     - An output latch holds the decision from the decision until the next CLKC rise.
     - ``sweep`` at the fast corner
   * - 8
     - D held its last code through reset, so its ten bits were unknown until the first conversion.
     - Medium
     - EN low clears D and DONE.
     - ``ctrl_reset`` row (Icarus reset test, 0 unknown outputs); the self-checking bench also checks that D
       is 0 and DONE low 0.1 ns after EN falls, in mid-frame at both rates and while DONE is high (0 failures,
       CI run of 2026-12-25)
   * - 9
     - CLKC low turned the preamplifier tail off and its common source floated.
     - Low
     - The tail node is pulled to VSS while CLKC is low. Pulling it to VDD, as first planned, leaves the input
       pair conducting into the preamplifier outputs, which are reset to VSS.
     - ``powerdown`` (current from a transient). The planted fault ``comparator_tail_to_vdd`` puts the VDD
       pull back and is aimed at ``power_16k``: the faulty copy reads 20.5 uW against 0.5 uW and is caught
       (CI run of 2026-12-25). Before the controller buffers worked (case R6) its power run stopped with a
       time-step error and the fault was a listed miss
   * - 10
     - The DC error sum left out code rounding: integer codes at code centres after a fractional mean offset
       add up to 0.5 LSB.
     - Medium
     - 0.5 LSB of rounding is in the budget (1.95 of 2 LSB); the offset removed is the mean error of the six
       points.
     - ``sweep``
   * - 11
     - The model's planted fault would not be caught: the preamplifier's integration capacitors at a tenth
       leave about 2 fF of device capacitance on the node, so the noise rises only about 2.3 times and the
       SNDR may stay above 55 dB.
     - Medium
     - The model's circuit fault is a sampler slip with a larger effect, the bootstrap capacitor's bottom
       plate on VSS, and its crossing was shown from measured figures before the entry was made.
     - Planted fault ``sampler_boost_cap_to_vss`` aimed at ``sndr``: on-resistance 117 kohm at tt and 146
       kohm at slow against 3.5 and 4.7 kohm, SNDR 42.5 and 46.9 dB against 59.6 and 60.1 dB (hand runs of
       the dynamic bench in a patched copy, 2026-12-25)
   * - 15
     - Ten mismatch seeds ran only at typical, so a seed that misses only at 85 C would pass.
     - Medium
     - The locked ``dnl`` and ``inl`` rows list tt, slow and fast, so ten seeds run at each.
     - ``dnl`` and ``inl`` rows: 30 runs, worst 0.31, 0.31 and 0.36 LSB of DNL and 0.25, 0.25 and 0.28 LSB
       of INL at tt, slow and fast (model, CI run of 2026-12-25)
   * - R1
     - The hold bench put no voltage across the open switch. In a 16 kS/s conversion at the fast corner, the
       n side has VGS = 0 and VDS = 0.45 V for up to 39 us, and 1 nA moves 3.2 pF by 7 LSB.
     - High
     - ``hold.drift_lsb`` is the worst of four cases: each end of full scale, with the input held at the
       sampled end and swung to the other end (0.9 V across the switch, more than a conversion puts there).
     - ``hold`` at the fast corner: 3.41 LSB in the swung case before the off-level (extracted array, CI
       run of 2026-12-25). The top-side NMOS, with its gate and the plate both at 0 V, passed about 0.18 nA.
       With the gates held on VNEG from the pump (attempt 5 of the note on sampler hold leakage) the row
       reads 0.74 LSB at fast (CI run of commit 77f8422), and ``hold_drift_plates`` 0.29 LSB (case R9)
   * - R2
     - Finding 2 was accepted as a miss of the binding SNDR row at the slow corner.
     - High
     - Bootstrapped NMOS gates in both stacked transmission gates, sized at the slow corner before the
       sampler's ports were fixed (IN TOP SMP SMPB VDD VSS, unchanged).
     - Sampler tracking bench at each corner (66 dB sine tracking at slow, schematic); ``sndr`` row (model,
       60.09 dB at slow); the planted fault ``sampler_boost_cap_to_vss`` puts the bootstrap capacitor on VSS,
       which the model reads as 117 kohm of on-resistance, and the row catches it (42.5 dB at tt and 46.9 dB
       at slow in hand runs before the entry was made)
   * - R3
     - DNL and INL judged on schematic capacitors would pass an extracted array whose C7 is off by half a
       unit of routing capacitance.
     - High
     - The model will read C8..C0, CD and the top-plate parasitic from the extracted half array of the same
       CI run.
     - ``dnl`` and ``inl`` rows: each run extracts the half array, instantiates it twice and reads both sides'
       weights, trim units and top-plate parasitic from an AC run at its corner and mismatch seed (0.36 and
       0.28 LSB worst over 30 runs, CI run of 2026-12-25)
   * - R4
     - SPEED and the clock raised together in cycle 5 left PH1 long at the fast clock, so C7 sat at VCM at the
       comparison and DONE marked a code 128 LSB off.
     - High
     - A synchronised SPEED change abandons the frame without DONE, loads SPD at once and restarts the full
       sampling phase. DONE at f_14 also needs the first synchroniser stage to agree. A change inside the
       last clock cycle of a frame is still seen only at the next frame, which it abandons.
     - ``power`` (rate raised with the clock in cycle 5 of a frame, ``switch_error_lsb``, 0 at typical,
       schematic); the controller's self-checking bench changes SPEED with the clock in cycles 2, 8, 13 and
       14 and checks that no DONE comes, SPD follows after the synchroniser and the next frame tracks for six
       cycles with the right code (0 failures); the planted logic fault ``late_abandon_at_cycle_13`` (the late
       abandon one edge early) is caught by it
   * - 12
     - The dummy ring's VSS top plates face TOP 1.8 to 3.4 um away and would add 6 to 11 fF of top-plate
       parasitic.
     - High
     - The ring is four MIM strips whose TopMetal1 sits only at their corners, diagonal to every TOP edge.
       The extracted TOP to VSS is still 24.6 fF, almost all of it Magic's fringe from TopMetal1 edges to
       the substrate (case R5).
     - ``cdac_top_parasitic`` row in ``signoff/dac.toml`` (extracted, missed, pending); ``sweep_error`` on
       the extracted array at every corner
   * - 13
     - An absolute weight limit fails the cap corners, which move every unit by 10%.
     - Medium
     - Each bit is judged as its share of the total times 512 against its unit count.
     - ``cdac_weight`` row at tt, slow and fast (extracted: 0.019, 0.017 and 0.021 units against 0.1); the
       planted fault ``cdac_c8_unit_on_c7`` (one C8 unit on the C7 bus) reads 1.0 unit and is caught
   * - 14
     - The CPU count left out the faults, which rerun their row at every corner: aimed at the sweep and
       power decks they cost about 290 CPU-minutes.
     - Medium
     - Faults are aimed at short rows: ``n_driver_on_p_level`` at the DC driver map at every corner, the
       comparator fault at the one conversion's energy at tt.
     - The CI time of the clean-clone run, printed in the README. The model's 33 runs take about a minute
       each, and its circuit fault is aimed at ``sndr`` (three dynamic runs), never at a sweep
   * - R5
     - The extracted half array has 24.6 fF from TOP to the substrate, against 1.5 fF in the budget. With
       2.5 fF of sampler and comparator and 1 fF of wiring, the gain error put the sweep's end points 3 LSB
       out (100 for 103, 923 for 920; sweep 3.17 LSB at typical). Magic gives every TopMetal1 edge about
       20 aF/um to the substrate even over wide Metal5, so no TOP routing over a 126 by 55 um array comes
       near 1.5 fF.
     - High
     - Two units of C8 and two of C7 a side have their own bottom plates. A trim switch holds them at the
       input while SMP is high and joins them to their bit 0.7 ns after SMP falls. They carry no sampled
       charge, so the input's weight drops by 26 fF while every bit keeps its weight. Taking one unit from
       each of C8 and C7 keeps the offset unchanged, since C8 and C7 rest on opposite rails.
     - ``sweep_error`` and ``convert_error`` at every corner (extracted array); ``cdac_weight`` prints the
       trim units' capacitance
   * - R6
     - ngspice folds case, so the controller's output buffers in ``kosar_core`` (``smp`` from ``SMP``,
       ``lvl8`` from ``LVL8``) had their outputs on their inputs, and the blocks ran from ideal bridge edges.
     - High
     - The buffered nets carry a ``_buf`` suffix.
     - ``tests/run.tcl`` fails on two names in ``kosar_core`` or ``kosar_adc`` that differ only in case
   * - R7
     - The model first charged the return to the sampling state twice: at SMP's rise it moved the plates due
       for VCM straight to their new rail, then through VCM again with PH1. It drew 890 Cu*VREF at code 683
       against 476 from the charge model of the same sequence.
     - Medium
     - SMP edges move only the trim plates; other plates move at PH1 edges alone, and every plate is checked
       at the end of each PH1 while sampling, which also sets the sampling state after power-up.
     - The agreement bench prints the model's charge at code 683 beside the power bench's: 483 Cu*VREF and no
       net VCM charge from the model, 668 and 9.0 from the transistors on the extracted array (CI run of
       2026-12-25); note on the model benches
   * - 16
     - Pulling the sampler's gate node to VSS first lets VSS feed VNEG: once the node is below VSS, the VSS
       device has it as its source and, with its gate back at VSS, passes about 0.5 uA at ff and 85 C against
       a pump of a few nA.
     - High
     - The gate node has one pull-down, the cascode M12 and four stacked NMOS to VNEG. Their gates come from a
       level shifter between VDD and VNEG inside the sampler, so every NMOS on VNEG sits at VGS = 0 when off.
       One sampler draws 0.55 nA from VNEG while tracking and 0.75 nA in hold at fast with VNEG at -0.147 V
       (block bench), against the pump's 25 nA at 16 kS/s.
     - ``vneg_depth`` (hold deck, 16 kS/s, every corner) and ``vneg_start`` (wake deck, every corner):
       213, 194 and 135 mV over the hold and 213, 201 and 145 mV at the first sampling instant at tt, slow and fast (CI runs of commits 77f8422 and 3a2f9d5); the pump's block bench gives -0.128 V just after a 60 fC dump at fast, and -0.126 V under 14 nA of static load
   * - 17
     - The stress budget missed the bootstrapped node: it reaches VDD + VIN, 2.22 V at fast, and an off
       pull-down to VNEG would hold 2.40 V.
     - High
     - Every pull-down of the gate node sits behind the cascode M12 with its gate at VDD.
     - ``device_stress`` (hold deck, every device of the p-side sampler and the pump, every corner):
       1.68, 1.61 and 1.72 V at tt, slow and fast (CI run of commit 77f8422), missed. The node itself is held, but the bootstrap PMOS and the shifter span VDD and
       VNEG in hold (1.467 V at fast) and their edges pass 1.5 V; three attempts are in the note on device
       stress, and the row stays pending
   * - 18
     - With EN low a gated block's outputs pulled to VSS could close the trim's join while its input switch
       is on, tying VREF to an input through a trim plate.
     - High
     - No header is built yet. With EN low the controller holds SMP high, so JOIN is low and the input
       switches of the trim plates open only after the join has opened (case R10).
     - ``powerdown`` prints the input currents with EN low: 6.0 nA into each input at the fast corner, with SMP high and the join open (CI run of commit 3a2f9d5)
   * - 19
     - EN on the reduced second supply would reach VDD gates without a shifter, leaving their PMOS at
       0.3 to 0.51 V of gate drive.
     - High
     - Every VDDD net that reaches a VDD gate (SMP, CONV, SPD, LVL[9:0], MID[9:0], EN and CLK) goes through a
       level_shift leaf in kosar_core; the decisions reach the controller through buffers on VDDD.
     - ``tests/run.tcl`` lists every VDD gate input of kosar_core driven from a VDDD net and fails on any; a
       patched copy with phase_gen on the unshifted CLK is caught. ``power_16k`` with VDDD at tt: 0.320 uW against 0.5 (CI run of commit 7e05b1f)
   * - 20
     - The long runs did not fit one wave: 13 whole-converter runs on 8 cores, each 14.5 to 20.5 minutes,
       plus faults aimed at the power deck.
     - Medium
     - The lock lists its rows longest run first. The comparator fault moved from the power deck to the one
       conversion's energy row, the comparator's offset search and the model's Icarus loop take half the
       time. A looser step and tolerance for the sweep saved 7% and stopped one mismatch seed, so it was
       withdrawn.
     - CI time of the clean-clone run in the README: 40.0 minutes and 247 CPU-minutes on commit 3a2f9d5, 52.8 minutes and 292 CPU-minutes on commit 77f8422; the CI run of commit 08c6cb3 failed after 57.8 minutes, and a second clean clone lost the slow sweep to
       signoff's 30-minute time-out (case R13)
   * - R8
     - The one-conversion deck ran at ngspice's default reltol of 1e-3. At the fast corner the latch sat on
       its metastable point through most high halves, drew 45.5 pJ a frame and read 680 for 682.
     - Medium
     - The deck runs at reltol 3e-4 like the sweep: 682 and 15.2 pJ at fast (note on the one-conversion
       deck's tolerance).
     - ``convert_error`` at every corner; at fast devices, 85 C and 1.08 V the deck reads 682 (hand run)
   * - R9
     - The hold deck on the extracted array cannot resolve a millivolt: with the clock running, the plate held
       at 0.9 V drifts up to 9.5 mV numerically through the kit's 55 mohm in series with each of the 512
       units, and the figure changes sign with the solver's tolerance.
     - High
     - The hold deck keeps the array and is printed; ``hold_plates`` runs both samplers, the comparator, the
       phase generator and the pump on two cap_cmim plates a side, which ngspice resolves.
     - ``hold_drift_plates`` at fast: 0.29 LSB (CI run of commit 77f8422); the same copy of the array deck with the units behind
       55 ohm reads -0.18 and +0.16 mV on the two plates (note on the hold deck's numerical drift)
   * - R10
     - The trim plates' input switches closed within tens of picoseconds of the join opening as SMP rose, and
       with the slower pull-down to VNEG the join closed only 50 ps after the samplers' gates fell.
     - Medium
     - The input switches take SMP and SMP delayed (AND and NAND), and the delay is three kit delay gates.
     - ``trim_margin`` on the one conversion at every corner: 0.408, 0.554 and 0.316 ns at tt, slow and fast (CI run of commit 3a2f9d5); 0.441 and 1.125 ns at fast
       devices, 85 C and 1.08 V (hand run)
   * - R11
     - Behind the shifters, PH1 rose after LVL had moved (0.87 against 0.86 ns after the clock edge at
       typical), so the plate passed straight to its new rail before the VCM phase: 110 Cu of net VCM charge
       a conversion against -0.9 before.
     - Medium
     - PH1 takes CLK through a short kit delay gate after its shifter and LVL passes lvl_delay, a
       long-channel inverter at 1.2 to 1.4 times three kit delay gates, so PH1 rises after MID has fallen
       from the last move and before LVL moves (note on the two-step order).
     - ``two_step_order`` on the one conversion: 0.391, 0.699 and 0.110 ns at tt, slow and fast, 0.262 and
       0.344 ns at fast with 1.08 V and at slow with 1.32 V (hand runs of 2026-12-27 with lvl_delay)
   * - R12
     - With every register behind a clock gate, Verilator's two-state start left the registers of shut gates
       at their power-up value: the first frame after EN at 16 kS/s kept SMP low and read 1023 for 683.
     - High
     - Every gate also opens while the synchronised enable is low, so the clocked reset branch loads each
       register (note on the controller's power).
     - ``first_conversion`` on the wake bench: 0 LSB at every corner (CI run of commit 7e05b1f); the
       controller's d_cosim deck at 256 kHz gives the ungated timing exactly
   * - R13
     - The sweep at the slow corner took 25 of the 30 minutes that signoff allows a run, and the CI run
       of commit 08c6cb3 failed; the shifters and delay gates take the core from 788 to 1260 MOS.
     - High
     - ``patience = 3`` gives every run 90 minutes, since the slow sweep then took 59.5 of 60; the wake,
       power and hold decks step at most 30 ns, and the wake deck's 1 Tohm shunts keep the slow corner as fast as
       tt (note on bench run time).
     - CI time per bench in the README, from the clean-clone run of commit 0777579 (124.4 minutes, 764
       CPU-minutes), and the cuts since in the note on bench run time
   * - R14
     - The model bench wrote D at the instant DONE rose; with D and DONE behind different clock gates it read
       a half-loaded code in 270 of 4096 frames, and the dynamic bench fell to 4.7 dB in CI.
     - Medium
     - The bench reads D 1 ps after DONE rises (note on the model benches).
     - ``sndr`` at every corner: 59.57, 60.10 and 58.99 dB (hand runs on the final tree); the sampler fault
       reads 43.64 and 43.04 dB at tt and slow in a patched copy
   * - R15
     - SMP high from power-up: the bootstrap tracked uncharged (574 for 626, slow); plates below 0.3 V floated in power-down.
     - High
     - SMP taken with EN; parking switches on in power-down alone.
     - ``first_conversion``, ``powerdown_plates``
   * - R16
     - DAC held at a full-scale end, comparator firing: its input PMOS passes gate current while CLKC is high.
     - Low
     - None: conversions leave the ends after one decision; the row states the comparator idle.
     - ``hold_drift``, ``hold_drift_plates``
