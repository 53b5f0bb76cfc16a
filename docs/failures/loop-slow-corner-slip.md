# Loop: the slow corner walks off and slips a cycle

Symptom: in both clean-clone CI runs of 2026-12-19 (commits 728e721 and 2513648; schematic,
bench `loop` at slow: ss, 1.14 V, 105 C, res/cap wcs) the loop started from the trimmed preset
(band 8, DAC code 119, trimmed from the tuning sweep's 147) and did not lock: the phase at the
reference edges walked by 1.5 to 2.5 ps a period, then jumped, and one reference period held
31 output cycles (147 and 151 ps peak to peak over the last 20 periods). tt and fast locked in
the same runs. A rerun of the same bench from commit 0128997 (schematic, slow) did the same:
locked = 0, 151.5 ps peak to peak, 31 to 32 cycles.

## What the loop did (waveform of the rerun at commit 0128997, code 119)

- vtune stayed at 0.5289 to 0.5297 V against its start of 0.52992 V (the DAC's voltage at code
  119); d7 and d6 stayed at 0 and 1 and d0 dithered: the logic did not move the code. The
  windows' difference at the GRO input was P - F = -6.7 ps (periods 7 and 8), a tenth of one
  fine count (73 ps at slow); the accumulator moves by e / 16 codes a pair (gain 8), so over
  the run the code could move by about one code at most.
- The tank between injections ran at 313.24 ps periods (3.1925 GHz), and the injected cycle
  was 281 to 296 ps: every pulse removed about 21 ps of phase. Pulse 55.8 to 56.6 ps wide,
  2.293 ns after the reference edge; differential amplitude 1.08 V.
- From edge 9 on the phase walked by 2 to 5 ps a period while the tank's period between
  pulses fell from 313.24 to 313.06 ps; at edges 22 to 27 the phase moved by 133 ps, to the
  tank's other lock point half an output period away (the injection acts alike on both half
  cycles), and the bench counted 31 cycles in one period.
- After the jump the same code read P - F = -22 ps at the GRO (periods 27 to 31), against
  -6.7 ps before it.

## Cause

1. The trim deck's zero was not the loop's equilibrium. The deck measured its third
   reference period after a start from the tank kick, with the first pulse at its first
   reference edge, and framed the windows from rising clk1.6 crossings. Runs of that deck
   made 16 periods long at slow (band 8; codes 119, 147 and 175; build/exp/s_c*, work tree)
   show that the third period is a start transient: the coupling capacitors' differential
   charge, which the pulses leave and the 64 ns bias time constant forgets, went from
   -129 mV (period 2) to +190 mV (period 15) at code 119 and was still moving; P - F framed
   from rising crossings read -0.15 ps in period 3 at code 119 (the trim's -0.2), then -1 to
   -4.6 ps, and at 147 and 175 it read +1.8 ps alike: that framing does not follow the code.
   Framed from falling clk1.6 edges, as edge_gen's flip-flops sample, the same runs read
   -29 ps (119), -12.3 ps (147) and +3.5 ps (175) once settled.
2. The trim deck now is the loop's own circuit (below). At code 119 it gives what the loop
   gave: P - F = -6.2 ps (periods 7 and 8), the tank between injections 313.23 ps, the phase
   walking 2.6 ps a period. Its P - F is -1.6 ps at code 147 and +4.6 ps at 168 (periods 7 and
   8): the loop's equilibrium at slow is near code 152, 33 codes above the old trim's 119.
3. The slip itself: 33 codes off (about 4.5 MHz), each pulse had to remove 21 ps. Each pulse
   leaves on the coupling capacitors the tank's voltage at the end of the pulse; as that charge
   builds up over about six periods the lock point moves, and the phase walked about 40 ps
   before the tank jumped to its other lock point.
4. The detector's reading depends on the lock state (open, below): in the loop's first state
   the P window closes on the first falling clk1.6 edge after the pulse (571 ps after it, at
   the GRO 880 ps), whose divider delay is 9 ps longer than in steady state (the tank's
   amplitude and phase are still recovering: its crossings sit 2.3, 1.6, 1.1 ps off the final
   grid one, two and three cycles after the pulse, and the CML divider's delay recovers over
   two to three cycles). So the GRO saw -6 ps of a 21 ps correction. After the jump the P
   window closed one clk1.6 cycle later and the GRO saw all of it (-22 ps).

## Fix

benches/trim.sp is the loop bench's circuit (circuits/top/nepilo.spice, with the real DAC,
edge_gen and gro_tdc, the same start, the reference's first edge at 2 ns and no injection in
period 0, as the logic starts), with the logic replaced by sources: the band and DAC codes
static, inj_en and sel as the logic launches them. It measures the windows at the GRO input
in periods 9 (P) and 10 (F), after the coupling nodes have settled within about 0.3 ps, and
prints beside trim_e_ps the tank's period between injections (trim_tfree_ps), the injected
cycle (trim_tinj_ps), the drift of the tank's phase over a period (trim_drift_ps) and the lock
state (trim_tank_ph_ps, trim_clk_ph_ps). The bench's trim() takes secant steps from the 3.2 GHz
code and 8 codes above it, and fails when the deck's tank does not hold its lock at the chosen
code. Since the deck is the loop with its logic held, the loop started at that code starts in
the same lock state and stays.

## Where it stands

The loop bench at slow from the work tree (schematic; run folder build/run/loop2.slow, bench
output build/run/loop2.slow.out; 2026-12-19): tuning sweep and refine as before (band 8, 3.2 GHz
code 147), then the trim:

| code | P - F (ps), periods 9, 10 | periods 7, 8 | tank phase (ps) | clk1.6 phase (ps) | drift (ps) |
|---|---|---|---|---|---|
| 147 | -1.84 | -1.58 | 148.5 | 352.8 | +1.00 |
| 155 | -11.08 | -9.60 | 308.0 | 199.7 | -0.42 |
| 163 | +1.46 | +1.45 | 301.8 | 193.6 | -0.39 |
| 162 | +0.93 | +4.25 | 302.5 | 194.3 | -0.33 |
| 160 | +6.62 | | 304.0 | 195.8 | -0.41 |
| 159 | -84.29 | | 304.8 | 196.5 | -0.36 |

trim_dac = 162 (P - F +0.93 ps; the tank between injections 312.488 ps, the injected cycle
313.58 ps). From there the loop locked: locked = 1, 0.77 ps peak to peak at the reference edges
over the last 20 periods, 32 cycles in every period, dj_pp_ps = 1.98 (deterministic jitter of
a noiseless run, an estimate), spur_dbc = -51.6, power_mw = 10.7, settling 14.3 ns after the
31.25 ps step, output shift 31.0 ps. In the loop the tank ran at 312.49 ps between pulses,
vtune stayed at 0.7201 to 0.7203 V, and the windows at the GRO were 1926.6 to 1927.2 ps (P)
and 1925.1 ps (F).

The trim ended in the lock state in which the reference edge meets clk1.6's falling edge
190 to 196 ps after it, inside edge_gen's synchroniser aperture at slow; there P - F is not
monotonic in the code (the rows 159 to 163) and jumps by 85 ps at 159. The loop locked there
because its code hardly moves in 320 ns and the tank needs almost no correction at that code;
the detector's state dependence is open (loop-detector-lock-state.md).

tt with the same bench (build/run/loop3.tt): the trim went 168 (+7.36 ps), 160 (+0.79), 159
(+0.045 ps; the tank 312.471 ps between injections, clk1.6 phase 198 ps, outside tt's aperture
of 124 to 144 ps), against 156 from the earlier deck; the loop locked: 3.01 ps peak to peak
over the last 20 periods, 32 cycles every period, dj_pp_ps 1.93, spur_dbc -47.6, power_mw 11.23,
settling 71.4 ns, output shift 37.0 ps (the clean-clone CI run at 2513648: 3.11 ps, 1.99 ps,
-47.2 dBc, 11.24 mW). fast with the same bench (build/run/loop3.fast): the trim went 173 (+14.48 ps), 165
(+11.81, another lock state), 157 (+4.43), 152 (+0.68), 151 (-0.056 ps), 22 codes below the
3.2 GHz code of the tuning sweep (the sweep over process, supply and temperature found the same
at ff, 1.26 V, -40 C: zero at 150); the loop locked: 3.40 ps peak to peak, 32 cycles every
period, dj_pp_ps 0.52, spur_dbc -50.8, power_mw 12.08, settling 79.3 ns, output shift 41.9 ps
(the clean-clone CI run at 2513648: 3.40 ps, 0.52 ps, -50.8 dBc).

## With the preset from the model (clean-clone CI run at commit 1e330a9, 2026-12-19)

The loop's preset is now the real-number model's settled code at the corner, its injection pull
measured by this trim deck at two codes of the band that the model's search takes. At slow the
two points fell in different lock states (code 142: P - F -2.92 ps, the reference meeting
clk1.6 about 350 ps before; code 154: -10.04 ps, the other state), so the pull is the first
point's alone (param_pull_same_state = 0), and the model settled at band 8, code 146.3. The
trim deck at 146 read P - F = -2.08 ps in the lock state of code 142 (tank phase 149.3 ps,
clk1.6 phase 353.6 ps, drift +0.97 ps a period). From there the loop held 32 cycles in every
period but its phase moved 7.26 ps peak to peak over the last 20 periods: locked = 0 by the
6.25 ps criterion. The work-tree run above locked from code 162 in the other lock state
(0.77 ps). Attempts recorded for the slow corner so far: the old trim's code 119 (slipped a
cycle), the new trim's code 162 (locked, work tree), the model's code 146 (32 cycles, 7.26 ps).
Open: a model of the detector in each lock state, or a detector whose reading does not depend
on it (docs/failures/loop-detector-lock-state.md).

## A fourth attempt: longer windows in edge_gen (not kept)

Attempts recorded for the slow corner before it: the old trim's code 119 (slipped a cycle),
the new trim's code 162 (locked, work tree), the model's code 146 (32 cycles, 7.26 ps). The
fourth changed the design: both of edge_gen's windows four clk1.6 cycles long instead of
three, so that the post-injection window closes on the second falling clk1.6 edge after the
pulse or a later one in every lock state (docs/failures/edge_gen-window-length.md; schematic,
hand runs in a work tree, 2026-12-19). At slow it made state A's P - F one curve that sees
88 % of the injection's correction (0.48 to 0.53 ps a code, against 0.21 to 0.23), but
state B (the falling clk1.6 edge 191 to 201 ps after the reference edge, inside the
synchroniser's aperture at slow) still read -11.9, -15.3, -37.4 and +1.9 ps at codes 154,
158, 162 and 166: not monotonic. The change was not kept. What is left is the synchroniser's
aperture against the lock states' placement, with a margin of two cycles between r1's fall
and the closing edge (that note's list).

In the clean-clone CI run at commit 39e7ad9 (2026-12-20; reference as one PWL source, tuning
sweep on bias_beta; no change aimed at this corner, so not an attempt) slow did not lock again:
7.02 ps peak to peak over the last 20 periods, 32 cycles in each. The model's settled code was
130.3 (band 8), while the two trim points read P - F +8.09 ps at code 173 and +3.07 ps at 161
(a line through them crosses zero near 154); the loop there read -4.13 ps, with its first falling
clk1.6 edge 369 ps after the reference edge, in neither trim point's lock state (195 and
187 ps), and after the step its phase rose from 225.4 to 232.4 ps over the 20 periods judged.
The model's line through two points of one lock state does not hold in another; the windows
framed by the divider (circuits/edge_gen_div.spice, block level) are the fix under way.
