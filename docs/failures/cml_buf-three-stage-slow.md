# cml_buf: three stages short of limiting at slow

Seen: a three-stage buffer (the 3u/0.13u input pair with a x2 tail of the bias diode and
1u x 10u rppd loads, a 12u/0.13u pair with a x7 to x10 tail, the 28u output stage) limited the
tank's AM by 20 dB at tt with 0.23 V peak per side, but by only 13 dB at slow with 0.2 V (AM
deck: two copies driven at amp and 1.05 amp, ideal 100 uA bias; hand runs, schematic,
2026-12-21). Its output tail's drain sat at 0.13 V at slow and the stages' AM gains were
about 0.55, 0.7 to 0.8 and 0.55.

Cause: each stage's step (I*R) was not large enough against the next stage's overdrive for it
to switch fully, and the middle stage, at 1 mA into 12u, drove the output pair's gates with a
large drop (their common mode 0.77 V at slow), which took the headroom of the output tail.
A wider output pair (40u) or a wider input pair (4u, 8.5 fF per side) gave little (AM gain
0.216 and 0.168 against 0.220 at slow).

Fix: four stages tapered by about two (tails x2, x4, x8, x30; pairs 3u, 6u, 12u, 28u), each
step about 0.54 V at the same current density: at slow with 0.2 V per side 23.8 dB, the output
tail's drain at 0.19 V (the cml_buf circuit's header).
