# edge_gen_div: the divider's four-bit state is never whole at slow

Symptom: the first plan decoded m = (c8 c4 c2 div == code) in one gate and retimed it on the
next clk1.6 edge. The divider chain alone (circuits/top/div_chain.spice driven as in
benches/detector.sp, 2 fF on c8, c4, c2 and 7 fF on div for the decode and the bridge; hand
runs, build/ripple/ of the work tree) gave these delays from the rising clk1.6 edge:

| corner | c8 (d1) | to div rising, all four stages | to div falling, all four stages |
|---|---|---|---|
| tt | 130 ps | 591 ps | 643 ps |
| slow | 186 ps | 845 ps | 923 ps |
| fast | 94 ps | 424 ps | 460 ps |

Cause: the chain is a ripple counter (each stage toggles on the rising edge of the one before),
so the four bits of the state that starts at one clk1.6 edge are all valid only from the full
ripple (up to 923 ps at slow, entering the state where every bit toggles) until c8 toggles
again, d1 after the next edge (625 + 186 = 811 ps at slow). At slow that interval is empty:
no clk1.6 edge, and no delayed copy of one, can sample a whole state, and a half period
(312 ps) is not enough at any corner.

Fix: a pipelined decode. The upper three bits change only on c8's rising edge and then
hold for two clk1.6 cycles (one pair), so their match is taken into a register clocked by c8
itself (through two inverters) on the edge that starts the next pair, before that edge's
ripple reaches c4 (d2 later): the register holds the match of the pair just left during the
whole current pair. Bit 0 (c8, through inverters matched to the register's clock-to-output
time) then picks one cycle of that pair. The one-cycle match is valid for about a whole clk1.6
cycle and is retimed on a rising clk1.6 edge delayed by six inverters. The price: the code
opens the window two cycles after the state it names (the header's decode map).

Second failure on the way (same work tree, iteration deck): with bit 0 delayed by six
inverters after c8's clock buffer the bit-0 path was 350 ps (tt) and 490 ps (slow) after c8,
150 to 220 ps later than the register, and at slow the free window's one-cycle match fell
between two sampling edges (no window); with three inverters it was still the late input at
slow (m 63 ps before the sampling edge, the two windows 6 ps apart). Fix: bit 0's complement
from the first inverter after c8 and its true level from a second one, so that its mismatch
bit changes 126 to 205 ps after c8 at tt (183 to 275 at slow), ahead of the register's
output (225 to 272, 319 to 381), and the clock of r1..r4 delayed by six inverters (240 ps at
tt, 343 at slow): m then rises at least 236 ps before the sampling edge and falls at least
151 ps after it at every corner (block deck).
