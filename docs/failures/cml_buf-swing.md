# cml_buf: first cut short of swing

Seen: the first cut (stage 2: 16u/0.13u pair, x30 tail of 180u/0.3u from a 6u diode, rppd
6u x 3.2u loads, about 157 ohm) gave 0.32 V differential peak into 100 fF at 3.2 GHz (tt,
0.5 V peak per side), short of the 0.4 V asked, with 3.16 mA (block deck, development runs).

Cause: too small a current-resistance product: the full-steering square was only about 0.4 V,
and its fundamental after the output pole (wRC about 0.8) about 0.4 V at best. The tail also
lost current: with the stage-2 gates at about 1.0 V and the narrow pair needing a large vgs,
the tail drain sat at 0.23 V at balance, and the stage-1 swing (0.39 V differential peak)
did not switch the 16u pair completely.

Fix: loads 6u x 5.4u (245 ohm), a 28u/0.13u output pair, the stage-1 pair 3u with a x8 tail,
the diode 12u (lower Vdsat in both tails), the output tail x30 kept: 0.55 V (tt), 0.51 V
(slow), 0.56 V (fast) at 3.2 to 3.7 mA. Sizes and their sweeps are in the header of
circuits/cml_buf.spice.
