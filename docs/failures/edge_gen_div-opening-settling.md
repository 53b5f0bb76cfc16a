# edge_gen_div: the opening edge depended on when m came (r1's first stage still settling at slow)

Symptom (block deck with four-cycle windows, r1's first-stage PMOS stack with the clocked
device next to x; hand runs, work tree, 2026-12-20, run folders build/run/egd4.tt, egd4.slow,
egd4.fast): diff -0.179, -0.135, -0.104 ps, diff_c3 (codes 3/13) -0.126, -0.567 (past the 0.5
ps limit), -0.114, diff_m9 -0.191, -0.638, -0.105 (tt, slow, fast); widths 2537.76, 2552.21,
2527.72 ps.

Cause: a waveform run at slow (build/run/egd4_wave.slow, the deck with the nodes written out;
crossings at vdd/2) put the difference in the opening edge. The closing edges of every window
took the same time after their clk1.6 edge within 0.3 ps (600.0 to 600.4), no stage differing
by more than 0.01 ps between a post and a free window; at the opening code 3's took 0.57 ps
longer than code 13's (548.33 against 547.76), 0.26 ps of it in ckr's last inverter, 0.15 ps in
r1 and 0.21 ps in the output NOR, while the five inverters before them agreed within 0.05 ps. m
reached r1 later for code 3 (240.2 ps before the sampling edge against 248.0 for code 13; 253.9
and 249.9 for codes 2 and 12), and r1's first-stage node x was still falling: 438 mV 100 ps
before the edge for code 3 against 329 mV for code 13 (250 and 304 mV for codes 2 and 12). So
the opening edge depended on how far r1's first stage had settled at its sampling edge (through
r1's clock load on ckr and its own delay), and m's slow rise through the select gate left it
settling in the last 100 ps at slow; with three-cycle windows the same pair differed by
-0.448 ps at slow.

Tried first: two inverters (0.6u/0.3u, 1u/0.5u) between m and r1, for a sharp input edge
(build/run/egdm_wave.slow): they delayed r1's input by about 140 ps at slow (setup 103 ps) and
made diff_c3 -1.154 ps; not kept.

Fix: r1's stack reordered, the clocked PMOS at vdd, then u (m) and v (wi) towards x, so that the
clocked PMOS's drain stays at vdd while ck is low whatever the inputs do (block deck at f5e8e74,
build/run/egd4m.*: diff -0.133, -0.239, -0.103, diff_c3 -0.204, -0.340, -0.115, diff_m9 -0.122,
-0.378, -0.107 at tt, slow, fast). What is left of the effect shows at slow when m comes late:
with the state register and one comparator (2026-12-21) even codes' m comes about 155 ps before
the sampling edge at slow and their windows are about 1.6 ps narrower than odd codes' (the
block's header), common to both windows of a pair.

Earlier figures of the block kept for reference (schematic, hand runs, 2026-12-20):
- Three-cycle windows (the commit before four-cycle windows, c6d6967's deck): width1 1911.34,
  1925.46, 1901.71 ps; diff -0.062, 0.014, -0.044; diff_c3 -0.048, -0.448, -0.042; diff_m9
  0.783, 0.643, 0.649 (tt, slow, fast); a pair at slow with codes 0 and 10: -0.28 ps.
- Three-cycle windows with the kit's mismatch (block deck at tt, the kit's mos_tt_mismatch
  section in place of mos_tt, ngspice rndseed 1 to 4, one sample a run):

                                 seed 1    seed 2    seed 3    seed 4    (no mismatch)
  diff_ps (codes 2/12, M = 10)   -0.098    -0.053    -0.091    -0.091    -0.062
  diff_c3_ps (codes 3/13)        -0.060    -0.060    -0.038    -0.049    -0.048
  diff_m9_ps (M = 9)             0.758     0.838     0.797     0.676     0.783
  width1_ps                      1911.59   1912.49   1903.68   1910.79   1911.34
  open1_clk_ps                   385.07    370.47    389.82    382.26    381.67
  setup_ps / hold_ps             347.7/206.7 347.8/211.1 358.9/205.4 365.7/207.3 352.9/211.5
  fs_delay_ps                    126.97    124.97    127.09    123.81    124.1

- Four-cycle windows, the block deck at f5e8e74 (build/run/egd4m.tt, .slow, .fast; codes 2/12,
  M = 10, pulse 1.95 ns after the reference edge): width1 2537.95, 2553.44, 2528.01 ps; open1_clk
  388.20, 548.58, 280.12 ps; setup 359.2, 245.2, 433.3 ps; hold 206.3, 287.7, 146.9 ps; fs_delay
  124.1, 228.3, 90.7 ps (an ideal 45 ps pulse); idd 242.5, 223.8, 262.9 uA.
