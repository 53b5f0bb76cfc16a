# edge_gen_div: an odd frame distance M puts 0.7 to 1 ps between the two windows

Symptom: with ff = fp + 9 (the free window nine clk1.6 cycles after the post window) the
block deck's widths differed by 1.06 ps (tt), 0.56 ps (slow) and 0.73 ps (fast) in an
iteration deck (two windows, hand runs, build/eg/ of the work tree), and by 0.78 ps at tt in
the block deck (edge_gen_div_diff_m9_ps), against 0.5 ps allowed.

Cause: the divider chain's clk1.6 rising edges alternate by +-0.17 ps (fast) about their
mean: the first div_tspc2 loads cml2cmos differently in its two states, so every other
edge comes early. A three-cycle window opened on an edge of one parity closes on an edge of
the other, so its width carries +2d or -2d by the parity of its opening edge, and two codes
an odd number of cycles apart get opposite signs. The old edge_gen did not see it: its two
windows were four cycles apart.

Fix: none in the block (the alternation comes from the chain). The frame distance M should
be even; with M = 10 (tt, block deck) the difference is -0.062 ps, with codes 3 and 13
-0.048 ps. M = 10 meets the timing of the free window with t_i = 1.95 ns (it opens 7.2 to
7.8 ns after the reference edge, at least 5 ns after the pulse, and closes by 9.7 ns); with
t_i about 0.15 ns M = 12 is even already.

With the pulse from inj_pulse_edge (0.115 to 0.21 ns after the reference edge) the design uses
M = 12 (the block's header, timing). Block deck with one comparator, four-cycle windows
(schematic, hand runs, work tree, 2026-12-21, build/run/egde.tt, .slow, .fast): diff_ps
(codes 15/11, M = 12) -0.104, -0.167, -0.076 ps and diff_next_ps (codes 0/12) -0.050,
-0.016, -0.024 at tt, slow, fast; diff_m11_ps (codes 0/11, M = 11) -0.109, -1.038, -0.030,
where at slow an even and an odd code's windows also differ by their match's arrival (the
failure note edge_gen_div-one-comparator).
