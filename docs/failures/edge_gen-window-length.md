# edge_gen: four-cycle windows, and what the slow corner's state B still does to them

Symptom (three-cycle windows, docs/failures/loop-detector-lock-state.md): at slow the trim
deck's P - F lay on two curves against the DAC code, one per lock state of the tank and the
divider: in state A (the reference edge about 350 ps before a falling clk1.6 edge) it moved
0.21 to 0.23 ps a code, in state B (190 to 200 ps) it jumped about (-11.1, -84.3, +6.6,
+0.9 ps at codes 155, 159, 160, 162).

Cause taken up here: the post-injection window closed 0.39 to 1.01 ns after the pulse at slow
(falling clk1.6 edge; pulse 2.30 ns after the reference edge), in state A on the first falling
clk1.6 edge after the pulse, whose divider delay is still 9 ps long (2 ps on the next edge).

Change: windows of four clk1.6 cycles (circuits/edge_gen.spice: retiming chain r1..r5, a
static inverter on r5n, win = r1 and not r5; r1 and r5 with the strong output stage, r2..r4
the default cell). The window now closes t_s + 3125 ps - d_inj to 625 ps later than the
pulse: 1.01 to 1.64 ns at slow, the second falling clk1.6 edge after the pulse or a later one
at every corner and phase. Five cycles do not fit: a is high five cycles, so r1 would fall on
the edge on which r6 closes the window, and the free window's r6 would fall 15 cycles after
the arming edge, after the next reference edge. Along with it: the model's windows span 8
output cycles (model/nepilo_model.sv), win_extra_s is the F window less four cycles
(benches/model_params.py, model/model_params.sv), and the typical case's det_offset_s and
win_extra_s are the four-cycle block deck's (tests/cases/model_tt.params).

## Block figures (schematic, hand runs 2026-12-19, build/edge/ of the work tree)

| figure | three cycles tt / slow / fast | four cycles tt / slow / fast |
|---|---|---|
| block deck widths sel = 1 (ps) | 1911.92 / 1928.32 / 1903.13 | 2521.79 / 2536.22 / 2515.98 |
| block deck sel = 1 - sel = 0 (ps) | 0.07 / -0.01 / 0.07 | -0.09 / -0.12 / -0.09 |
| block deck opening after ref (ps) | 1462 / 1529 / 1415 | 1470 / 1540 / 1421 |
| r4 / r5 low before the next ref edge, deck phase (ps) | 1128 / 1097 / 1149 | 418 / 356 / 462 |
| same, latest arming edge (ps) | | 306 / 184 / 390 |
| retiming delay D, phase sweep (ps) | 176 / 243 / 129 | 188 / 257 / 138 |
| latest opening before the pulse (ps) | | 351 / 585 / 145 |
| earliest closing after the pulse (ps) | | 1526 / 1306 / 1726 |
| detector deck offset_ps, no mismatch | 0.068 / 0.033 / 0.050 | 0.102 / 0.103 / 0.085 |
| detector bench at tt, 10 mismatch samples (ps) | 0.048 to 0.063 | 0.082 to 0.131 (limit 0.5) |

The fifth flip-flop on ckr made the retiming delay 9 to 14 ps longer, so the fast corner's
window opens 145 ps before the pulse (architecture target 150 ps). With r5 at the default
sizes the opening came 2.5 to 3.5 ps earlier and the widths 47 to 66 ps longer: kept strong.
gro_tdc: a 2.52 ns window is 67 steps at fast (37.4 ps), within the 3.1 ns windows its deck
already counts correctly; the ring and counter now hold at most 10 ns between a P window's
end and the next F window's start (10.6 ns with three cycles; the deck checks 8 ns).

## The trim deck at slow (benches/trim.sp, band 8, pair 9 and 10; vt from the DAC deck at slow:
3.97e-7 V to 1.135537 V)

| code | P - F (ps) | pair before | tank phase (ps) | clk1.6 phase (ps) | drift (ps) | tank between pulses (ps) | P (ps) | F (ps) | state |
|---|---|---|---|---|---|---|---|---|---|
| 142 | -6.117 | -5.787 | 152.5 | 356.8 | +1.06 | 312.838 | 2528.26 | 2534.37 | A |
| 146 | -4.215 | -3.794 | 149.3 | 353.6 | +0.97 | 312.769 | 2529.78 | 2533.99 | A |
| 150 | -2.087 | -1.258 | 145.4 | 349.7 | +1.14 | 312.695 | 2531.55 | 2533.63 | A |
| 154 | -11.933 | -10.423 | 309.0 | 200.6 | -0.50 | 312.609 | 2522.18 | 2534.12 | B, early capture, opening 9 ps late |
| 158 | -15.263 | -12.278 | 305.5 | 197.2 | -0.34 | 312.550 | 2518.01 | 2533.27 | B, early capture, opening 15 ps late |
| 162 | -37.404 | -34.648 | 302.5 | 194.3 | -0.33 | 312.488 | 2496.21 | 2533.61 | B, closed by r1 (below) |
| 166 | +1.946 | +1.713 | 299.6 | 191.5 | -0.40 | 312.421 | 2535.01 | 2533.07 | B, late capture, clean |

(three cycles, same deck: state A -2.92 at 142, -2.08 at 146, -2.5 at 144, -1.8 at 147; state B
-11.1 at 155, -84.3 at 159, +6.6 at 160, +0.9 at 162, +1.5 at 163.)

State A: P - F now moves 0.48 to 0.53 ps a code (0.21 to 0.23 before). The tank's period
between pulses moves 0.0179 ps a code there, so the correction each period moves 32 x 0.0179
= 0.57 ps a code: the window sees 88 % of it (about 40 % before). Its zero, extrapolated, is
near code 154, where the tank is still 0.12 ps a cycle slow (about 3.9 ps of correction a
period). That offset is the recovery on the shared edge: P closes and F opens on the same
clk1.6 edge index (5 after the arming edge), the second falling edge after the pulse in state
A, so its recovery (2 ps, the lock-state note) lengthens P and shortens F alike and adds about
twice that to P - F (3.4 ps here).

State B: every code from 154 to 162 puts the falling clk1.6 edge 194 to 201 ps after the
reference edge, inside the synchroniser's aperture at slow (184 to 204 ps), and P - F is not
monotonic: the curve from code 150 (-2.09, A) to 154 (-11.9, B) falls, and falls on to -37.4
at 162 before +1.9 at 166. Waveforms of codes 158 and 162 (the trim deck with edge_gen's nodes
written out, build/edge/diag.slow.c158 and c162):
- Code 158: the synchroniser's master mm is at mid-swing when the clock closes (mm crosses
  half swing 173 ps after ref, the falling clk1.6 edge at 197 ps); a crosses half swing only
  262 ps after that edge and m 26 ps after the next one, which r1 still takes, 15 ps late.
  P opens 15 ps late and closes on time: P - F falls by that much.
- Code 162: a hovers about half swing from 466 to 834 ps after ref (rising, falling and rising
  again three times) before it settles. b takes it as high on the edge at 819 ps; ab and m
  cross only after it (968 and 1024 ps), so r1 takes m one edge later (1444 ps). The arm chain
  runs one cycle ahead of the retiming chain: a falls when e is seen, one cycle early for m,
  so m is high four cycles instead of five and r1 falls on the very edge on which r5 rises
  (r1n 25 ps after r5). With both of the NOR's NMOS (1 um and 0.6 um) pulling down, win falls
  265 ps after that clk1.6 edge instead of about 300 ps with r5 alone: P closes 35 ps early.
  With three cycles r1 fell two cycles after r4 rose, so a four-cycle m still left one; with
  four the margin is one cycle and this disagreement takes it.
- Code 166: captured cleanly on the later edge; P and F normal. With the slope that the tank's
  period gives in state B (0.50 ps a code), its zero is near code 162, 8 codes above state A's.

Verdict: not fixed, and not kept: circuits/edge_gen.spice, the model and the typical case stay
at three-cycle windows; the change above was made and measured in a work tree only. The longer window does what it was for in state A (one clean curve, 88 %
of the correction), but P - F at slow is still not one monotonic curve in the code: state B
lies in the synchroniser's aperture, and there the four-cycle window can be cut by r1 (-37 ps).
The tt and fast trims were not run.

Also seen (in that work tree): with the four-cycle windows the model's typical case advances the GRO by 98.30
counts a pair, close to a third, the dead zone of docs/failures/model-tdc-deadzone.md: the
logic bench's cold start settles with model_pf_ps 3.41 ps (0.10 ps before), and
tests/test_model.py::test_pull_line_moves_the_settled_code fails (settled codes 78.46 and
76.67, one code allowed). With win_extra_s 24.4 ps (98.4 counts a pair) the same test passes.

Open, for the next attempt:
- Keep a margin of two cycles between r1's fall and the closing edge whatever edge the arm
  chain and the retiming path take a on: m high six cycles, or win = (r1 or r2) and not r5.
- The synchroniser's regeneration at slow (its hold loops are 0.3u / 0.15u; a hovered 370 ps
  at mid-swing at code 162), or the lock states' placement against its aperture.
- P's closing edge and F's opening edge are the same edge index in alternate periods: a
  recovery delay on it enters P - F twice. An F window that opens one cycle later, or a P
  window that closes on the third edge after the pulse, would take it out.
