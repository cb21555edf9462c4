# Two-step order behind the level shifters

A bottom-plate driver sends its plate to VCM while MID and PH1 are both high, and to the rail that LVL names
otherwise. At each two-step move the controller raises MID and changes LVL on the same falling clock edge,
phase_gen starts PH1 from that edge, and MID falls on the next edge. So PH1 must rise after MID has fallen
from the last move, and LVL must move only after PH1 and MID are both high.

## VCM sourced 110 units a conversion

### What was seen

With the level shifters of the second supply in place, the power bench at typical read 177 Cu of net charge
from VCM a conversion at 250 kS/s and 686 Cu*VREF from VREF, against 7.6 and 668 before, and the
one-conversion deck drew 11.2 pJ a frame against 9.9 pJ. A copy of that deck with VCM's charge integrated over
the frame read 110 Cu, against -0.9 Cu for the same copy of the deck before the shifters (typical, schematic,
hand runs of 2026-12-25).

### Cause

The copies also saved MID, LVL and PH1 of bit 7. Before the shifters, MID rose 0.41 ns after the falling clock
edge, PH1 0.40 ns and LVL 0.74 ns. With the shifters, MID rose at 0.53 ns, LVL at 0.86 ns and PH1 at 0.87 ns:
CLK now passes its own shifter before phase_gen, while MID and LVL each gained only their shifter's delay over
the buffers they replaced. LVL therefore moved while PH1 was still low, the rail devices followed it for a few
tens of picoseconds, and the plate went straight to its new rail before the VCM phase pulled it back.

### Fix

The one-conversion deck now prints the order at the p-side drivers of bits 7 to 0 as the row
`two_step_order`: the smaller of LVL's lag behind the later of MID and PH1 at the trial edge, and PH1's lag
behind MID falling at the next edge, at least 0.1 ns. With a second delay gate on LVL, the row read 0.208 ns at
typical and 0.016 ns at fast, where MID fell only 16 to 71 ps before PH1 rose, and 0.090 and 0.159 ns at the
two supply crossings. The controller's bridges and d_cosim add a fixed 0.3 ns, while PH1's path scales with
the corner, so the window has to be wide and PH1 has to sit inside it. A full delay gate (sg13g2_dlygate4sd3_1)
on PH1's clock with three on LVL gave 0.300 ns at typical and 0.348 ns at fast but 0.079 ns at slow, where PH1
rose 1.94 ns after the edge and LVL 2.02 ns. PH1 now takes CLK through the kit's short delay gate
(sg13g2_dlygate4sd1_1) after its shifter, and LVL passes three full ones: 0.388, 0.336 and 0.128 ns at tt,
slow and fast, and 0.281 and 0.285 ns at the two supply crossings (one-conversion deck, schematic, hand runs of
2026-12-25). The third gate on LVL and the one on PH1 cost about 0.8 pJ a frame at typical (11.9 pJ against
11.1 pJ with two gates).
