# dac_r2r8: transient stopped with "timestep too small" at a pulse edge

**Seen.** benches/blocks/dac_r2r8.sp with `tran 2p 150n 0 20p` aborted at t = 130 ns
(timestep 2.5e-23 s, "trouble with node vdd2#branch", sometimes vdd1 or vdd3), every time,
at tt. The same run with a 17 ps or 25 ps maximum step, or with 5 ps, ran to the end.

**Cause (as far as isolated).** Not the cap_cmim's series resistance (ideal capacitors failed
the same way) and not the rppd model (ideal resistors failed the same way). The failing time
is a rising edge of the pulse sources, after a stretch of exact 20 ps steps; the step that
collapses to 2.5e-23 s looks like a step onto a breakpoint a rounding error away. Beside it the
supply currents alternate from one 20 ps step to the next (trapezoidal ringing, e.g. -68 and
-1.4 uA around a true 34.6 uA); node voltages are smooth and averages over time are right.

**Fix.** Maximum step 25 ps (the edges are 30 ps, the filter's time constant 0.8 us). It runs
at tt, slow and fast. Supply current is measured by .op, never from single transient points.
