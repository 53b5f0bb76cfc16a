# gro_tdc: ring twice as slow as the target

Symptom: the first cut (ring devices at l 0.26u, PMOS 1u, NMOS 0.5u, header 1.5u, footer
0.8u) gave gro_tdc_lsb_ps = 117 at tt against a target of 40 to 60 ps.

Cause: twice the minimum length doubles each gate's capacitance and halves the drive; with
the series header and footer and the fixed route and read loads on each node, the stage
delay was about 110 ps.

Fix: minimum length (65 ps with the same widths), then PMOS 1.6u, NMOS 0.8u, header 3.2u,
footer 1.6u and a stronger gate driver: 50 ps step (deck figure 52 ps) at tt, 70 slow,
37 fast. The sweep is in the block's header.
