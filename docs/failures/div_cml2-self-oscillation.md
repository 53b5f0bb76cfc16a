# div_cml2: self-oscillation too fast, little amplitude margin at 2.9 GHz

Cause: with 8u/0.13u pairs, 1.3 kohm loads and about 0.355 mA per latch, the divider
self-oscillated (inputs held at vdd) at 3.08 GHz (tt), 2.91 GHz (slow), 3.22 GHz (fast): twice
the output frequency that the tank asks for. A CML divider needs least input where the input is
twice its self-oscillation frequency, so 2.9 to 3.5 GHz sat at the bottom of its sensitivity
curve.

Seen: it divided from 0.7 to 8 GHz with 0.4 V peak per side, but needed at least 225 to 245 mV
peak per side at 2.9 GHz (188 to 194 mV at 3.5 GHz) over the three corners, against the tank's
0.4 V: about 4 dB of margin. Below 0.7 GHz the slow input crossings let it self-oscillate and
miscount (development sweeps in build/dev/div_cml2).

Fix: 16u/0.13u pairs at the same current and loads (more node capacitance, and gm/Id near 15 at
balance) bring the self-oscillation to 1.76 to 1.94 GHz over corners with 10 fF loads (1.85 to
2.05 GHz with the cml2cmos draft as load), so 3.2 GHz sits near the best point: the least input
at 2.9 to 3.5 GHz became 75 mV or less (88 mV or less with cml2cmos), and the divider works
down to 0.3 to 0.4 GHz. A variant with half the current and twice the load (2.55 kohm) did as well with
10 fF loads but lost a third of its swing at 3.5 GHz with 30 fF on each output; the chosen one
keeps 1.3 kohm so that it tolerates the next stage's load.
