# Model: the loop can settle with P - F off zero (the GRO's carried quantisation)

Symptom: in the model (coldstart case, 400 us after the lock flag, hand runs at tt in
build/deadzone/ with tests/cases/model_tt.params and only the GRO step changed) the loop
settles where the mean of the counted differences e = P - F (TDC counts), which the
accumulator integrates, is zero, but the windows' mean difference in time (model_pf_ps) is not:

| GRO step (ps) | settled DAC code (band 13) | P - F in time (ps) |
|---|---|---|
| 50.02 (the typical parameters) | 60.35 | 0.10 |
| 25 | 60.06 | 0.001 |
| 43 | 60.12 | 0.02 |
| 57 | 96.01 | 13.55 |

With 57 ps the oscillator settles 4.3 MHz fast (3.20432 GHz) (band 13's curve gives 3.2 GHz at code 60.26):
the injection then corrects 13.5 ps every period, a ramp of that size inside each period
against the specification's 3 ps of deterministic jitter. Before the model had the windows'
common extra width (win_extra_s, 36.85 ps: edge_gen's closing edge), the typical parameters
themselves settled at code 74.76 with P - F = 5.30 ps.

Cause: the GRO holds its ring's phase from window to window, so each count carries the last
window's quantisation error and e is the difference of two consecutive counts. When the ring's
advance over a pair of windows, (P + F + 2 win_extra - 2 offset) / lsb, is near a whole number
or a simple fraction, the residues repeat with a short period and the mean of e is no longer
(P - F) / lsb; the loop then settles where that bias cancels a true P - F. With 57 ps the pair
advances (1909.3 + 1922.9 - 2 x 63.4) ps / 57 ps = 65.008 counts, a whole number to 0.01; in
the 5.30 ps case above it was 72.51, a half. The typical parameters settle at 73.91 counts a
pair, clear of both.

Fix: open. The noiseless transistor loop has the same GRO and can show the same at a corner
where its count's fraction falls near such a value; a real ring's jitter dithers the residue.
Candidates: dither the ring's start (a small varying window-length offset), or a window whose
count fraction keeps clear of simple fractions over corners, or average more pairs per step.
model_pf_ps shows it in every cold start of the model.

The lock flag: a window on single pairs (|e| <= 2 counts, the first lock detector) was met at
62.9 us of the cold start at tt, 5 us after the band search, with the DAC code still at 107 on
its way from 128 to 60 (about 7 MHz off, P - F about 10 ps in time). The lock detector now also
asks that the sum of e over each block of LOCK_CNT pairs stay within LOCK_SUM (8 counts over 256
pairs: the DAC code moved by at most half a code over the block). With it the flag shows the
stalls above: in the logic bench's cold start from band 31 (model, tests/cases/model_tt.params)
it first rose at 114.1 us while the loop sat at code 79.4 with e summing to zero, fell at
124.3 us when the loop left the stall, and rose five times in all before it held for good at
267.7 us (252.3 us from band 0). coldstart_us is taken at that last rise; coldstart_first_us
and lock_rises are printed beside it. The stalls remain open with the dead zone itself.

With the slow corner's parameters (model.params of a loop-bench run at slow from the work tree,
2026-12-19) and LOCK_SUM 8 the flag rose 19 times in 600 us and never held for 300 us: the
cold start printed nothing, and the loop bench could take no preset from the model. LOCK_SUM's
reset value is 64 (the DAC code moved by at most 4 codes over a block of 256 pairs): with it the
cold start held at once at all three corners' parameters (model, tests/cases/model_tt.params and
the slow and fast runs' model.params: 88.5, 62.9 and 93.6 us to a flag that held, one rise each),
and the flag no longer says that the loop has settled to within half a code: the settled code
is taken 300 us after the flag. At slow the model then settled with P - F at -9.0 ps in time,
the dead zone's bias. Open with the dead zone: a dither of the GRO's ring phase from pair to
pair (for instance a small switched load on one ring node, changed between pairs by a
pseudo-random bit of the logic) would spread the residues whatever the count's fraction.

## With edge_gen_div's four-cycle windows (model, this work tree, 2026-12-21)

The windows are now 2500 ps plus win_extra_s (38.08 ps at tt, edge_gen_div's block deck) long,
and the pair advances (2 x 2538.08 - 0.13 - 2 x 63.37) ps / 50.0192 ps = 98.95 counts, a whole
number to 0.05. The cold start at tt (tests/cases/model_tt.params with the window keys of
edge_gen_div and inj_pulse_edge) settled with P - F = 6.05 ps in time (model_pf_ps, the logic
bench's coldstart_band31, band 13 at code 77.3), and pytest's test_pull_line_moves_the_settled_code
failed: with a pull of -1 MHz the loop settled at code 85.50, with the equivalent slope of 0.25
about 3.205 GHz at 82.42, 3.08 codes apart against the test's one code (hand runs of the model's
coldstart, /tmp/pull, hold_us 300, avg_us 50). With only the GRO step changed to 50.50 ps and
49.50 ps (pair advances 98.0 and 99.9 counts) the same three runs gave P - F of 0.12 to 0.28 ps
and the two codes 0.21 and 0.34 codes apart. So the four-cycle window at tt sits on the dead
zone. Fix: open, as above; dithering the ring's step from pair to pair (a small load switched
onto a ring node by a pseudo-random bit from the logic) is a change of gro_tdc and of the
logic's outputs, not made here.
