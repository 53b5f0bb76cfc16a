# flow: the reset's removal check at the accumulator's product register missed hold by 0.17 ns

Cause: the accumulator's step takes the pair's error times the gain's mantissa from a register
(em_r, reset asynchronously by rst_n), added with the mantissa. rst_n's release reaches its reset
pin through the input buffer tree in 0.44 ns at slow, while its clock leaf lies 0.74 ns down the
clock tree: the removal check (hold on an asynchronous reset, against rst_n's minimum input delay
of 0 ns) read -0.175 ns at slow and -0.134 ns at fast after routing. The flow's hold repair, with
a margin of 0.05 ns at the clock tree, had put one buffer on that path, too little once the
routes' parasitics came in (bench flow of the work tree, 2026-12-23, 37.0 CPU minutes).

Fix: the flow's hold margin 0.25 ns (flow/config.mk, HOLD_SLACK_MARGIN): hold +0.22 ns (fast),
+0.62 ns (slow), setup +0.145 ns (slow), +2.05 ns (fast), no route violation, 97,774 um2 and
6,691 cells (the repair's buffers), 40.6 CPU minutes (bench flow of the work tree, 2026-12-23).
