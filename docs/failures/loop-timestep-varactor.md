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
