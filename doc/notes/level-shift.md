# Level shifter from VDDD to VDD

The shifter is a latch of two NMOS pull-downs and two PMOS stacks (a cross-coupled device in series with
one gated by the VDDD input), an always-on transmission gate that delays the true input by about one
inverter, and NMOS-heavy output inverters. Two first attempts failed on delay matching and on device voltage.

## Falling output edge 300 ps late

### What was seen

With the true input on its pull-down directly, the complement from one VDDD inverter and outputs sized as
sg13g2_inv_1, a transient with the bench's input buffer and loads at the low crossing (mos_ss, -40 C, VDDD
0.81 V, VDD 1.32 V) gave OUT 301 ps on the rise and 596 ps on the fall. At typical the fall was 218 ps later
than the rise, so a 4 MHz CLK came out about 0.2 ns longer high, and OUT and OUTB crossed up to 170 ps apart.

### Cause

An input rise pulls level_n down at once, while an input fall first passes the VDDD inverter (130 to 160 ps
at the low crossing) before level falls. Each latch node also rises about 130 ps after the other falls,
since the stack charges it only once the opposite node is low. The output taken from the node that rises
therefore switches late on one edge.

### Fix

The true input reaches its pull-down and its stack through an always-on transmission gate (NMOS 0.4 um,
PMOS 0.6 um) whose delay tracks the inverter, so both pull-downs fire together. The output inverters have
a strong NMOS (0.74 um) and a weak PMOS (0.5 um): their low threshold catches the slow rise of the latch
node early. Over the five cases the spread between rise and fall is at most 52 ps on OUT and 29 ps on
OUTB (slow), and the two outputs cross within 15 ps of each other.

## Stack order raised the device voltage to 1.54 V

### What was seen

With the VDDD-gated PMOS placed at VDD and the cross-coupled one next to the latch node, tb_level_shift
gave 1.541 V across one device at the low crossing and 1.512 V at fast, with both latch nodes 217 to 223 mV
below VSS.

### Cause

In that order the drain of each cross-coupled PMOS is a latch node. When the input moves, one latch node
falls fast while its pull-down has just released the other, which then floats at VSS. The fall couples
through the gate-drain capacitance of the cross-coupled device into the floating node and pulls it below
VSS. The worst pair was a latch node and the output of its inverter.

### Fix

The VDDD-gated PMOS sits next to the latch node and the cross-coupled one at VDD, so that coupling lands
on the node between them. The latch nodes still fall about 135 mV below VSS for a moment when their
pull-down's gate falls and the node floats, so the largest device voltage is 1.456 V at the low crossing
and 1.453 V at fast, against 1.5 V.
