# Loop: "timestep too small" at the varactor's gate node

Symptom: the trim deck (the tank with the real inj_pulse) stopped 250 ps after the first
injection pulse: "Timestep too small ... trouble with node n.xosc.xv1.nsg13_lv_nmos#GP", with a
largest step of 6.25 ps. The same deck ran with 5 ps; more Newton iterations (itl4 = 40 or
100) and a larger gmin did not help.

Cause: not found in full. The pulse drives the AC-coupled switch nodes about 0.3 V below
ground and the tank through a fast swing; the internal gate node of the MOS varactor (the
model's rfmode gate network) fails to converge at the larger steps after it.

Fix: every deck with the tank and injection (trim, the closed loop) runs with a largest step of
5 ps (62 steps an output cycle), as the oscillator deck already did. The closed loop's steps
are about 2.2 ps on average anyway, so this costs it nothing.

Second occurrence: at the fast corner the trim deck stopped the same way 130 ps after its
second pulse ("trouble with node vtn#branch") with 5 ps steps. A damped trapezoid (xmu 0.49
and 0.45) and rshunt did not help; 3 ps steps or reltol 5e-4 did. The trim deck and the closed
loop now run with at most 3 ps steps (96 an output cycle). The loop's steps were 1.7 to 2.5 ps
(5th to 95th percentile) with 5 ps allowed, so 3 ps costs it almost nothing.
Those steps came from ngspice cutting trtol to 1 for the XSPICE devices; the loop now keeps
trtol 7 and runs at the 3 ps limit (loop-runtime.md).
