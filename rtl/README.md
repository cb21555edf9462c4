# kosar_ctrl

kosar_ctrl sequences the converter. It counts a 16-cycle frame, drives the bottom-plate levels of both arrays,
reads one comparator decision per cycle and publishes the code. Every output is a register clocked on the
falling edge of CLK, because the comparator fires on the rising edge. Cycle k of a frame (k = 0 to 15) has a
rising edge, a high half and a falling edge f_k.

## Ports

| port | dir | width | function |
|---|---|---|---|
| CLK | in | 1 | bench clock, 16 times the sample rate |
| EN | in | 1 | enable, low resets asynchronously |
| SPEED | in | 1 | rate select, 1 for 250 kS/s, 0 for 16 kS/s |
| OUTP, OUTN | in | 1 | held comparator decision; both low means undecided |
| SMP | out | 1 | sampler on (tracking) |
| CONV | out | 1 | comparator clock gate, CLKC = CLK and CONV |
| SPD | out | 1 | PH1 width select, synchronised SPEED |
| LVL[9:0] | out | 10 | p-side rail of C8..C0 (bits 8..0) and of CD (bit 9, always 1 while enabled), 1 is VREF |
| MID[9:0] | out | 10 | bits 8..0 send their cap through VCM during the next PH1 pulse, bit 9 holds CD at VCM |
| D[9:0] | out | 10 | offset-binary code, 512 is mid-scale |
| DONE | out | 1 | high for one cycle when D is new |

## Frame

| edge | SMP | CONV | LVL | other |
|---|---|---|---|---|
| f_4 | falls (sampling instant) | rises | sampling state | |
| f_5 | | | LVL[8] = not b9, LVL[7] = 1 | b9 read (sign) |
| f_6 to f_12 | | | LVL[9-n] = not b(10-n), LVL[8-n] = 1 | comparison n read |
| f_13 | | | LVL[0] = not b1 | MID[9] = 0, b1 read |
| f_14 | rises | falls | sampling state | b0 read, D loaded, DONE high, MID[9] = 1 |
| f_15 | | | | DONE low |

The sampling state has LVL[9] and LVL[8] high, every other LVL bit low and MID[9] high, so C8 sits at VREF on
the p side and CD rests at VCM. LVL[9] never changes, and CD leaves VCM for its rail when MID[9] falls at f_13.
The analog core delays LVL behind MID, so a level that changed on the edge where MID[9] falls would put CD on
its old rail for that delay. The decision of comparison n (n = 1 to 10) is read at f_(4+n) as OUTP and not OUTN, so an
undecided comparison gives 0. At every falling edge MID[k] for k = 0 to 8 is loaded with the exclusive or of the
old and new LVL[k], so exactly the caps that change rail at that edge pass through VCM. The p-side levels hold
the complement of b9..b1 at f_14, and D is taken from them.

## Reset, release and SPEED changes

EN low clears the reset synchroniser at once and puts the sequencer in its reset state: SMP high, CONV low, LVL
and MID in the sampling state, D zero and DONE low. The release passes two falling-edge flops. The sequencer
leaves reset at the second falling edge after EN rises, and that edge counts as the start of a sampling phase.

| event after EN rises | falling edge |
|---|---|
| synchronised enable high | 2nd |
| SMP falls | 8th (6th after the synchronised enable goes high) |
| first DONE, first valid code | 18th |

EN falling mid-frame abandons the frame without a DONE and clears D.

SPEED passes a two-flop falling-edge synchroniser that EN does not reset, and SPD is loaded from its second
stage at every falling edge, so SPD follows SPEED in power-down. While enabled, a falling edge at which the
second stage differs from SPD abandons the frame: no DONE is given, D keeps its last code, SPD takes the new
value, SMP rises, CONV falls, LVL returns to the sampling state, MID[9] goes high and a full sampling phase of
six cycles follows. At f_14 the same abandon is taken when the first stage differs from SPD. A SPEED change that
reaches the first stage by f_13 therefore withholds the DONE of that frame. A change inside cycle 14 itself
(after f_13) is seen only at the next frame, which it abandons.

## Clocking

Every register takes the falling edge of CLK from one shared inverter. Two registers see every edge: bit 0 of
the cycle counter and the first SPEED stage. The other 39 sit behind six kit clock gates (sg13g2_lgcp_1), each
enabled on the edges where one of its registers can change, and no clock net drives more than eight pins, so
the routed design needs no clock tree. LVL[9] is tied high. In simulation the gate is a latch and an AND, and
in synthesis (`SYNTHESIS` defined) the kit cell.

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
simulation (note on the controller's power).

The controller runs on VDDD (0.9 V typical). Its power and its setup slack at 0.81 V come from
`flow/run_flow.tcl` (notes on the controller's power).

## Cosimulation vectors

kosar_ctrl_cosim wraps the controller with one input and one output vector, because vlnggen takes the port
order from the Verilator header, which does not keep the declaration order. d_cosim connects the first node of its list to the most significant bit, so the node
lists read in the order below.

| ctrl_in bit | signal |
|---|---|
| 4 | CLK |
| 3 | EN |
| 2 | SPEED |
| 1 | OUTP |
| 0 | OUTN |

| ctrl_out bits | signal |
|---|---|
| 33 | SMP |
| 32 | CONV |
| 31 | SPD |
| 30:21 | LVL[9:0] |
| 20:11 | MID[9:0] |
| 10:1 | D[9:0] |
| 0 | DONE |

The d_cosim instance therefore reads

```
actrl [clk en speed outp outn] [smp conv spd lvl9 .. lvl0 mid9 .. mid0 d9 .. d0 done] ctrl
```

The wrapper file ends in .v because vlnggen names the shared object after the first .v source it is given.

## Build and test

| command | result |
|---|---|
| `rtl/build_cosim.tcl build/ctrl` | build/ctrl/kosar_ctrl_cosim.so for d_cosim |
| `tests/ctrl/ctrl_test.tcl` | `unknown_outputs = N` from the reset test and `failures = N` from the self-checking bench |
| `ngspice -b tb_kosar_ctrl_cosim.sp`, with $ROOT replaced by the project root | code_1, code_2, smp_low, done_high, en_to_done, frame |

The build script runs `ngspice vlnggen` inside the output folder. The ngspice shim reads output bits with a
32-bit shift, which loses bits 32 and 33 of ctrl_out, so the script copies the shim into the output folder,
widens the shift and puts the copy first on the ngspice source path.

The self-checking bench runs the controller inside kosar_model at design values, where a code-centre input
gives its ideal code exactly, and allows 1 LSB. It covers every code at 250 kS/s and a set at 16 kS/s, the
frame and DONE timing, EN falling mid-frame and during DONE, and SPEED changes in cycles 2, 8, 13 and 14.
Every failed check up to the 30th is printed on stderr, and the run takes about 3 s.

The smoke deck releases EN at 1 us with a 4 MHz clock and SPEED high, and its comparator pattern alternates the
decision every cycle.

| figure | value |
|---|---|
| code_1, code_2 | 682 |
| smp_low | 2.5 us |
| done_high | 250 ns |
| en_to_done | 4.378 us |
| frame | 4 us |
