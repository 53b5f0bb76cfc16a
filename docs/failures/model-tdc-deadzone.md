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

## Fix: the GRO's step dithered from pair to pair (schematic and model, this work tree, 2026-12-21)

Built: gro_tdc has an input dith (last before the supplies) that, through its own inverter and a
0.15 um PMOS switch, puts a small load (the drain junction of a 0.15 um NMOS held off) on ring
node s2; the logic's output dith is bit 14 of a 15-bit maximal-length LFSR, stepped at each
falling reference edge that launches sel = 1, so both windows of a pair count with one step and
the step changes only between pairs, with no window open. gro_tdc's block deck (hand runs,
schematic, 2026-12-21) gives gro_tdc_dith_pct 0.437 at tt, 0.416 at slow, 0.470 at fast; the
model's step is tdc_lsb_s x (1 + tdc_dith_frac x dith), tdc_dith_frac by default 0.0043743 (the
tt figure, typed in), the ring's held phase carried in steps. The unit bench (make unit: 631
passed, 0 failed) watches dith at every falling edge against a model of the LFSR, within each
pair and in reset; on scratch copies of the logic, the LFSR stepped at every falling edge gave
2 failures (sequence, pairs split) and dith taken from bit 13 without the reset gate gave 2
(sequence, reset). The co-simulation smoke deck (cosim_errors = 0) checks the pairs' word, that
no pair is split, and the first change 58.5 ps after a falling reference edge that launched
sel = 1.

Model results (tests/cases/model_tt.params, the work tree's model):
- The logic bench (python3 benches/logic_bench.py, failures = 0, cases = 32): coldstart_band31
  settled at band 13, code 61.52, P - F 0.30 ps (6.05 ps and code 77.3 before), the flag held
  from 115.8 us (267.7 us before); coldstart_band0 57.90, P - F -0.94 ps.
- pytest's test_pull_line_moves_the_settled_code passes as it stands; test_model.py's
  test_step_dither_removes_the_dead_zone runs tt's step (98.95 steps a pair) and 49.75 ps (99.48)
  with and without the dither over 400 us of the settled loop (hold_us 800, avg_us 400):
  +6.05 and +2.07 ps without, +0.05 and -0.21 ps with.
- A sweep of the GRO step from 45 to 57 ps in 0.25 ps steps (hand runs of the coldstart case,
  hold_us 300, avg_us 50, build/sweep/): without the dither P - F lay between -0.13 and +6.77 ps
  (15 of 49 steps above 1 ps, all of them positive: a bias); with it between -1.09 and +1.48 ps
  (4 of 48 beyond 1 ps, 8 beyond 0.6 ps, both signs), the settled code 57.5 to 64.9 against 60.3
  to 79.2. At 55.5 ps the dithered loop's flag rose 4 times in 600 us and did not hold for 300 us
  (the case's limit); with 1500 us allowed it held from 489.6 us.
- Longer means shrink: over 400 us (hold_us 800) at 51.0, 49.75, 50.02 and 48.0 ps, P - F with
  the dither was -0.75, -0.21, +0.05, -0.11 ps (without: +0.05, +2.07, +6.05, +0.13).

What is left: the dither turns the bias into noise. With random residues, e's error is twice
the difference of the mean residue at the pairs' ends and at their middle, white at low
frequency, about 0.8 count rms a pair; over 2500 pairs (50 us) that is about 1 ps in time (a
Python estimate of the residues alone, open loop, P = F, steps of 50.02, 51 and 49.75 ps, 40
seeds each: 0.95 to 1.16 ps at a 0.44 % dither). Another share does not lower it much: the same
estimate at six steps from 46 to 57 ps (24 seeds) gave 0.40 to 1.95 ps at 0.2 %, 0.58 to 1.09
at 0.44 %, 0.64 to 1.29 at 0.7 %, 0.27 to 0.79 at 1 % and 0.13 to 1.23 at 1.5 % (the scripts
build/sweep/resid.py and resid2.py, not kept in the tree). A ring whose own jitter randomised
the residues would show the same. So the figure "P - F within 0.6 ps at every step from 45 to 57 ps" is not met on 50 us
means (8 of 48 steps beyond it); the DAC code wanders by a few codes over tens of us, and the
lock flag can fall and rise again (the 55.5 ps run). Open: whether that wander fits the
specification's deterministic jitter (about 1 ps of P - F is about 0.3 MHz, a ramp of about
1 ps a period), and a dither that spreads the residues with less low-frequency noise (a
sequence with less weight at low frequency than the LFSR's; not tried). The transistor loop
has not been run with the dither (the loop and trim decks and the top cell need the new port).

The block deck's own check: at slow the deck's decode check counts one error, window 5's count
(43) against its prediction round(3062 ps / 74.12 ps) = 41; the counter agrees with its clock's
edges in every window at every corner (gro_tdc_count_errors = 0, a check added to the deck), and
the ring's period over the windows (70.58 ps) gives 43.4 steps: the switch's junction, there at
either dith, lengthens the step by 0.26 to 0.28 % and moves the carried residues, and the
prediction, whose lsb includes the ring's dead time, is two low for the longest window. The check
is kept as it was; gro_tdc's header has the figures.

## The flag at slow with the loop bench's parameters (2026-12-21)
Seen: with osc_core's tail at 1.5 mA, the loop bench's model at slow (the injection's pull 4.77
MHz, its curvature 0.56 a cycle) raised the lock flag at 64.6 us, lost it at 74.9 and 269.4 us
as the code wandered (6.4 codes over 10 us means), and held it only from 274.5 us: no 400 us
hold within the 600 us that the model then allowed, and the loop bench stopped (a `signoff sim`
run of the work tree). Its mean over the final hold's last 250 us was 139.26, 1.1 codes over the
transistors' detector zero, and the transistor loop from code 139 read -38.7 dBc of spur.
Cause: the wander of the locked code under the GRO's carried quantisation (above), not
explained. Fix, at the bench: the hold may be found within 1200 us (SETTLE_MAX_US), and when
the flag rose more than once the settled code is the trace's mean from 150 us after the first
lock (137.73; the transistor loop from 137 read -42.0 dBc in the clean-clone CI run at
751567e). Open: the false loss of lock itself.
