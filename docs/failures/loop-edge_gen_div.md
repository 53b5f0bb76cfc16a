# The loop on the divider-framed windows: built in a work tree, not in this state

What was built (a work tree, 2026-12-20; not in this state): the loop's circuit
(circuits/top/nepilo.spice) with edge_gen_div (four clk1.6 cycles, decoded from the divider
chain's own state at the frame codes fp and ff = fp + 10) in place of edge_gen; the logic reading
the TDC at the falling reference edge (each interval between two falling edges holds one
window: P in the first half of a period, F in its second half), dropping a read taken across a
lost reference by the reference watch's alive taken with the read, framing with the second
latest of the 4 or 5 codes that hold the framing sample, and dithering the GRO's step from pair
to pair (an LFSR bit switching a small load onto a ring node, 0.40 / 0.37 / 0.41 % at tt, slow,
fast, which in the model removed the dead zone of docs/failures/model-tdc-deadzone.md: P - F
within 0.6 ps in time for every GRO step from 45 to 57 ps at the typical parameters); the frame
code of every run of the loop's circuit taken by that rule from the run's own start run (the
post-injection window, the pulse and the framing sampler's clock in its third period); the trim
points started with the reference moved to the lock point that start run found; edge_gen's
aperture runs gone; the detector bench on edge_gen_div's short deck (one pair of windows after a
start-up period, benches/blocks/edge_gen_div.sp in that tree). inj_pulse kept its RC delay (the
pulse about 1.9 ns after the reference edge, M = 10). The unit bench (645 checks), the logic
bench (0 failures, 24 cases), the reset test (0 unknown bits) and pytest (234) passed there.

Why it is not in: its clean-clone CI run (commit 0a1796f of that tree, started 20:16 UTC) was
stopped after 35 minutes, because the detector bench had already lost the row detector_offset,
met before: of its 10 mismatch samples at tt, 8 gave 0.132 to 0.209 ps (limit 0.5), but sample 8
printed no figure and sample 10's operating point failed (gmin and source stepping) and ngspice
fell into a transient operating point that had not finished after 27 minutes. The old deck with
edge_gen had needed .nodeset hints on the divider's CML stages for the same reason;
edge_gen_div's dynamic flip-flops add floating nodes that those hints do not cover.

Sample 8, rerun by hand (the kit's mismatch sections and .option seed=8, as signoff's header
for that sample had them; the waveform written): its operating point converged and it again
gave no window after the start-up period. The decode worked: the post window's match m rose at
8.75 ns and 9.90 ns (sel high from 8.21 ns), and r1 took it (r1n fell at 9.16 ns), but win =
NOR(r1n, r5) stayed low while r1n was low (9.16 to 9.82 ns), so r5 was high, and r1 was not
held. That is the block's re-arm lockout, not a fault of the shift register's sizing (as this
note first said): the start-up period's window (win rose at 5.48 ns) had set r1 about 4 ns
before, so r5 was high for the four cycles in which this match came, and a match taken while r5
is high opens no window and is not held (the failure note edge_gen_div-rearm-lockout). It came
there because the chain started with another count in that sample: the deck left the chain's
floating d nodes to a .nodeset that the operating point does not keep, and fixed frame codes
put the post window wherever that start put it. Sample 10's operating point failed for the same
floating nodes. The decks now start from a defined state (.ic) and the detector bench frames
each sample as the logic does (benches/detector.sp, the block's header).

## What the work-tree runs showed (schematic, hand runs of `benches/nepilo_bench.py loop` of that
tree at tt and slow, 2026-12-20, before r1's mend in edge_gen_div)

The trims' start runs (three periods at the free-running 3.2 GHz code, frame code 2), and the
frame code the rule took:

| corner | band | code | codes holding the sample | frame code | its window against the pulse | start shift |
|---|---|---|---|---|---|---|
| tt | 14 | 170 | 15, 0, 1, 2 | 1 | opens 1054 ps before, closes 1498 after | -38.4 ps |
| slow | 8 | 173 | 0, 1, 2, 3 | 2 | opens 589 ps before, closes 1956 after | +33.5 ps |
| fast | 21 | 164 | 15, 0, 1, 2 | 1 | opens 945 ps before, closes 1604 after | -40.1 ps |

Both trim points of every corner took the start run's frame code and lock state. P - F: tt
+8.357 ps at code 170 and +0.706 at 158 (the line's zero 156.9); slow +5.452 at 173 and -0.628 at
161 (162.2). The model then settled at band 14, code 157.61 (tt, cold start 85.1 us) and band 8,
code 162.32 (slow, 100.5 us); the loop's own start runs at those codes took the same frame codes
(windows opening 1103 and 608 ps before the pulse, closing 1487 and 1952 ps after it). The loop
runs at tt and slow were stopped before they ended (the CI run above took the machine); a second
hand run at tt of the same work tree (`benches/nepilo_bench.py loop`, started 20:50 UTC at the
lowest priority, its loop run 21:38 to 22:05) locked: 2.25 ps peak to peak at the reference
edges over the last 20 periods, 32 cycles in every period, dj 1.85 ps (deterministic jitter of a
noiseless run, an estimate), spur -57.6 dBc, 11.32 mW, period_err +0.0015 ps, the model's
settling within 4.94 % and its settled phase within 2.47 %; the loop ran at frame code 1 (its
start run's) and kept it (the rule's code in its last periods: 1, the window opening 1025 ps
before the pulse and closing 1511 ps after it), the loop's own detector reading P - F = +0.49 ps
at a mean code of 156.67, lock state 194 ps (first falling clk1.6 edge after the reference edge).
Beside the CI run at 07e8795 at tt (edge_gen: 2.00 ps, dj 1.90 ps, -50.6 dBc, period_err
-0.015 ps), the spur is 7 dB lower. slow and fast were not run to the end.

The start at the lock point did not shorten the trims: P - F still rose by 0.15 to 0.2 ps a pair
at period 9 (tt +7.82, +8.02, +8.19, +8.36 ps over periods 3, 5, 7, 9; slow +4.81 to +5.45; fast
+8.62 to +8.82), the tank's phase at the reference edges falling by 0.3 to 0.5 ps a period as
from the deck's own start; the start run's lock point, taken at its third pulse, was not settled
(at tt the first pulse of the trim came 152 ps after the tank's last zero crossing, the later
ones 133 to 134 ps). So the trim points would keep their nine periods, and the start run is one
more run of the loop's circuit a corner (about 4 minutes of one core): with the lean detector
deck as long as the old one, that design's CI would read some 10 core-minutes more than this
state's.
