# div_cml2: first cut did not divide (latch loop gain below 1)

Cause: the first cut used 2u/0.13u track and latch pairs, 1.1 kohm rppd loads and a 4x
tail of 8u/0.5u. The pair devices ran at about 45 to 75 uA/um (gm/Id 6 to 7) and the tail was
pushed into triode by the stack (tail drain near 0.21 V with the clock gates at vdd), so
gm*R of the pairs was about 0.85. Neither the latch (bistable only for gm*R > 1) nor the ring of
two track stages had gain.

Seen: with a 3.2 GHz, 0.5 V peak drive at tt, slow and fast, v(outp) - v(outn) stayed at 0 from a
symmetric start, and from a 0.11 V offset it decayed to 1e-7 V within 0.3 ns
(development sweeps of the block deck in build/dev/div_cml2). A symmetric start also never leaves
balance: benches need a small start offset.

Fix: 8u/0.13u pairs (about 22 uA/um, gm/Id about 9.5), 1.3 kohm loads (rppd 1u x 4.8u), tail
24u/0.3u (lower Vdsat, more headroom), which gives gm*R about 2.2; the benches set
.ic v(outp) = vdd - 0.05 V. That cut divided from 0.7 to 8 GHz with 0.4 V peak per side and
10 fF loads at every corner; its sensitivity was then poor (div_cml2-self-oscillation.md), and
the final sizes are in the header of circuits/div_cml2.spice.
