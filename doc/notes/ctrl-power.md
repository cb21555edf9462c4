# Controller power, clock gating and the reduced supply

The controller now takes the falling edge of CLK from one kit inverter. Two registers run on it directly
(bit 0 of the cycle counter and the first SPEED stage), and the other 39 sit behind six sg13g2_lgcp_1 clock
gates, each enabled on exactly the edges where one of its registers can change. No clock net drives more than
eight pins, so the routed design has no clock tree. The figures below are from `flow/run_flow.tcl` on the
routed netlist (report_power at the typical Liberty with the bench's activity), run by hand on 2026-12-25.

| gate | registers | enabled at |
|---|---|---|
| none | cycle[0], first SPEED stage | every edge |
| count | cycle[3:1] | a carry out of bit 0, a restart |
| sync | both EN stages, second and third SPEED stages, D[3:0] | EN not yet synchronised, a SPEED stage differing from the next, f_14 |
| frame | SMP, CONV, D[9:4] | f_4, f_14, a restart |
| high | LVL[8:6], MID[8:6] | f_5 to f_7, f_14, a restart, any of these MID bits high |
| middle | LVL[5:3], MID[5:3] | f_7 to f_10, f_14, a restart, any of these MID bits high |
| low | LVL[2:0], MID[2:0], MID[9], DONE | f_10 to f_14, a restart, any of these MID bits or DONE high |

Every gate is also open while the synchronised enable is low, so that the reset reaches each register in
simulation (last section).

LVL[9] is tied high, since it never leaves 1 after reset.

## The flow cloned the shared inverter

The first routed run with one instantiated inverter still had an inverter in front of each of the ten clock
sinks. The flow's CTS step calls `repair_clock_inverters` before the tree is built, and that command clones a
clock inverter beside every load. A PRE_CTS hook (`flow/kosar_ctrl/pre_cts.tcl`) replaces it by an empty
command for this design.

## CTS buffered nets that needed no buffers

With the inverter kept, CTS still built a root and two leaf buffers on every gated net (six sinks each), and
delay buffers to balance the gated subtrees against the ungated sinks. At the typical Liberty with the bench's
activity, these buffers drew 1.6 uW to 3.0 uW of a 7.5 uW to 9.4 uW total. The registers were regrouped so
that every clock net drives at most eight pins, and CTS is given only the port net, which drives the inverter
alone, so no tree is built. Hold is repaired by the flow as before (three delay cells).

## The power budget is missed

The estimate at 250 kS/s is 3.92 uW against 2 uW, and at 16 kS/s 0.314 uW against 0.15 uW. The kit flip-flop
draws about 48 fJ of internal energy at 1.2 V on every clock cycle even when its output holds, and a clock gate
about 20 fJ. The part that runs on every edge (two flip-flops, the inverter and its net, six gate clock pins)
costs about 1.5 uW at 1.2 V, 0.85 uW at 0.9 V. The rest comes from about 170 register clock edges a frame in
the gated groups and from the decode logic of the cycle counter, whose activity report_power propagates from
the registers. The same estimate on the routed design before gating, with one inverter a register, reads
16.5 uW at 1.2 V and 9.3 uW scaled to 0.9 V.

## Windows of the bench

The self-checking bench runs at 250 kS/s for most of its time and at 16 kS/s for ten codes. The flow dumps
three windows of it: 1024 frames of the code sweep at 250 kS/s, the ten codes at 16 kS/s and 1 us with EN low
in the first power cycle. An Icarus `case` on a string read from a plusarg took the first branch for every
value, so the window is chosen with `if`.

## The RTL VCD annotated only the ports

read_vcd matches VCD names to pins. The bench's VCD names RTL signals, so only the 34 ports were annotated and
every register's activity was propagated from them, which made the gate enables look busy. The power script
rewrites the VCD onto the netlist: each register bit goes to the Q pin of the flip-flop that synthesis named
after it, and each clock gate's ENABLE and GCLK to its instance. The script checks that read_vcd annotated as
many pins as were mapped (92).

## Activity on every pin

The figures above annotate only the register and clock-gate pins, and report_power propagates the other 740
from them. The flow now also simulates the routed netlist (`6_final.v` on the kit's Verilog cell models) inside
the same self-checking bench and over the same windows, and reads that VCD directly, so every pin carries the
toggles of the bench. The netlist runs without delays, so glitches are not counted. The script fails unless
the VCD annotates at least 99% of the pins. It names every cell pin, so a pin left over is a name that read_vcd
did not match, and its activity would silently fall back to propagation. Every pin has been annotated so far
(832 of 832 before the change below, 824 of 824 after it). The bench passes on the netlist with no failures.

`power_250k_uw` and `power_16k_uw` now come from the fully annotated netlist. The propagated figures are
printed beside them as `power_250k_propagated_uw` and `power_16k_propagated_uw`. The whole script ran in
2 min 1 s, one of its two CPU threads shared with other jobs.

| figure (0.9 V, estimate) | budget | propagated | every pin |
|---|---|---|---|
| 250 kS/s, before the change | 2 uW | 3.923 | 4.048 |
| 16 kS/s, before the change | 0.15 uW | 0.3141 | 0.2764 |
| 250 kS/s, after the change | 2 uW | 3.878 | 4.003 |
| 16 kS/s, after the change | 0.15 uW | 0.3119 | 0.2742 |

Both columns come from `tclsh flow/run_flow.tcl` with `SIGNOFF_DIR` on a scratch folder, run on 2026-12-25.
Propagation was close at 250 kS/s and high by 14% at 16 kS/s. The budget miss is real. The step of 0.045 uW
between the two runs at 250 kS/s is placement and synthesis noise, since the change only acts while EN is low.

## Where the energy goes

At 1.2 V the fully annotated netlist draws 7.20 uW at 250 kS/s, 28.8 pJ a frame. By instance:

| part | uW at 1.2 V |
|---|---|
| 41 flip-flops | 3.75 |
| combinational logic | 1.36 |
| six clock gates | 0.95 |
| placement buffers and one hold delay cell, mostly on the counter bits | 0.56 |
| shared clock inverter | 0.33 |
| output and input buffers | 0.26 |

The VCD counts 198 register clock edges a frame, and each costs 60 fJ to 75 fJ at 1.2 V with its data
toggles. The every-edge part (inverter, cycle[0], the first SPEED stage, six gate clock pins) is 1.9 uW.

The groups are already close to the edges each register needs. A level bit needs three edges a frame (set,
decision, f_14) and its MID bit five. The groups clock them 5.4 to 6.4 times. Splitting a group saves at most
a few register edges but adds a gate whose clock pin toggles on every edge (about 20 fJ a cycle, 320 fJ a
frame), which costs as much as five register edges. Regrouping the frame and synchroniser registers (D[9:0],
SMP, CONV, the two EN stages, the last two SPEED stages) in any of the ways that keep each clock net within
eight pins gives the same 24 register edges a frame as today.

The budget of 2 uW at 0.9 V is 14 pJ a frame at 1.2 V. The every-edge part alone takes 7.6 pJ. With every
other register gated on exactly the edges where it changes, those registers would still take about 104 edges
a frame (6.8 pJ to 7.8 pJ), which reaches the budget before any logic. The budget therefore cannot be met with the kit flip-flop at this register count.
It needs fewer registers clocked in a frame, for example a counter that stops during the conversion while the
position of the bit under test is read from LVL, or a lower VDDD.

## The counter's gate while EN is low

Bit 0 of the counter is held at 1 in reset, so the counter's gate passed every edge to the three upper bits
while EN was low. Its enable was made to take enable_sync, and with the clock running and EN low the off window
at the typical Liberty read 3.49 uW at 1.2 V against 4.14 uW (power.tcl on the netlist VCD of each run's off
window, an estimate). That change was withdrawn with the next section's fix, which opens every gate while
enable_sync is low.

A first form of that enable, `enable_sync && (cycle_low || restart)`, had made synthesis put a sg13g2_nor4_1 on
the worst setup path, and the flow stopped because the derate bench did not measure that cell. The bench now
measures every two- to four-input gate of the kit that synthesis is likely to use.

## Registers behind shut gates kept their power-up value in d_cosim

The wake bench at the slow corner (16 kS/s, EN low for 20 us, schematic, hand run of 2026-12-25) read 1023 for
the first code against 683 for the second. The controller's d_cosim deck, run at 256 kHz with EN rising at
20 us, showed that in the first frame after EN SMP never fell, and with the counter's gate closed in reset the
first DONE came two cycles early.

The registers have an asynchronous reset from enable_sync, which a simulator applies only on its falling edge.
Verilator is two-state and starts every register at 0, so enable_sync starts low with no edge, and a register
behind a gate that stays shut in reset keeps its power-up value (SMP and CONV at 0, the upper counter bits at 0)
until its gate first opens. Icarus starts at X, takes the change from X to 0 as a falling edge and resets
everything, so the self-checking bench and the random comparison against the ungated RTL, both in Icarus, did
not see it. With SPEED high from the start the SPEED synchroniser's first restart opened the gates, which is why
the 250 kS/s decks read their codes.

Every gate now also opens while enable_sync is low, so the clocked reset branch loads each register in
simulation as the reset level holds it in silicon. The d_cosim deck at 256 kHz then gives the ungated RTL's
timing exactly (first SMP fall 48.83 us, first DONE 87.89 us, codes 341), and at 4 MHz its codes 682 and
timing as before. The gates pass the clock to every register while EN is low, which only costs power while the
clock runs in power-down.
