# Model: the step's slow tail from the injection's coupling capacitors

## Seen
In `make loop CORNER=slow` (schematic, hand run of this work tree, 2026-12-21, run folder
build/run/bench.slow/, 31.6 CPU minutes) the transistor loop settled 26.94 ns after the
31.25 ps reference step, its phase creeping on with a tail of -3.85 ps at the second edge after
the step that decayed with 116 ns (loop_tail_ps, loop_tail_ns), 0.69 ps of it still left at the
run's end; the model (no part for it) settled in 15.78 ns: model_settling 41.4 % (over its 20),
model_phase 4.46 %. The same figures as the clean-clone CI run at 751567e.

## Cause
Each pulse leaves on the injection switch's coupling capacitors (osc_core's xcip, xcin,
18.2 pF each, biased through xrip, xrin) a charge that grows with the correction it makes; it
leaks through the bias resistors, and the pulses meanwhile realign the tank to the phase where
its voltage meets that charge. The model had only the static pull (its equation (1)), the
memory's steady state, and none of its dynamics.

## What the block deck shows
The pull-step deck (benches/pull_step.sp: the pull deck's circuit to the character, the
reference one PWL source with every edge from edge 3 on 31.25 ps later) at the band, code and
vtune of the loop bench's pull run pull_op, and as long, read against that run: the tank's last
rising crossing at least 0.1 ns before each pulse and its first 0.5 ns after it, the step run's
less the pull run's. Before the step the two runs differ by under 0.002 ps (the start's own
transient and the coupling nodes' common mode, about 0.6 us, are taken out). What the output
still lacks of the step before each pulse from the step's on (slow, band 9, code 152, vtune
0.6769 V, hand run, build/run/mem.slow/, 1.7 minutes wall):

    31.25  4.47  2.36  2.08  1.90  1.73  1.58 ps
    (0.5 ns after the pulses: 6.57 2.53 2.18 1.99 1.82 1.66 1.52 ps)

The error just after a pulse is nearly the error before the next: from the second pulse on the
pulses remove 4 to 8 % of what is left, and the rest leaks away at 0.91 a period (111 ns). The
mean of pi - ni over each period (+44.5, +58.0, +84.6, +89.6, ... +104.2 mV from edge 1) moves
with the start's charge and the step's together; the deck has no pull run without the step to
take the start's part out of it, so it is printed, not fitted.

## Tries
1. A frequency offset m (Hz) charged by each correction (m <- m + g c) and decaying with tau
   between pulses, the static pull taken so that the steady state is unchanged. Fitted to the
   slow deck's errors before the pulses with the model's own law (inj_strength 0.839,
   inj_curv 0.562 about the pull's steady correction, 15.4 ps a period at code 152): tau
   35 ns, 0.26 ps rms; the pulses, at a strength near 0.9, take such an offset out at each
   pulse and leave no 111 ns tail. Dropped.
2. A move u of the lock point (cycles), u <- u + g c at each pulse, decaying with tau: tau
   88.6 ns, gain 0.091, the tail from the second pulse on within 0.03 ps; but the first pulse
   leaves the law's 1.32 ps where the deck leaves 4.47.
3. As 2, and the pulse realigns to a share (self) of the lock point's move its own charge
   makes (e = x - u - self g c): tau 123.2 ns, gain 0.0793, self 1.47, 0.030 ps rms over the
   six errors after the step (the fit: 31.25 4.47 2.41 2.04 1.87 1.73 1.61 ps). Taken.

## Fix
The model's equation (3a) (model/nepilo_model.sv), keys inj_mem_gain, inj_mem_tau_s,
inj_mem_self (model/model_params.sv; optional, none by default, so the logic bench's cases
and the blocks bench's model are unchanged): at each injection the error is taken against the
lock point moved by u, the correction c solves c = inj_strength e + inj_curv e^2 with
e = x - u - inj_mem_self inj_mem_gain c, and u <- u + inj_mem_gain c; between injections u
decays with inj_mem_tau_s. The frequency is untouched: the static pull of (1) holds as it
was, so the settled code does not move; the locked phase moves by the memory's steady state
(at the loop's code, where the pull's correction is near 0, by a few ps). u starts at 0, as
the decks start the capacitors. The loop bench measures the keys at its corner: the
pull-step run beside pull_op (the same pool, one run of about 2 CPU minutes), fitted by
benches/model_params.py (memory_figures, memory_fit, memory_params; param_mem_* printed).
The step case starts with its first pulse where it corrects what the tank needs a period
(+align, as the transistor loop's start run places it), so that the model's start leaves no
charge that the transistors' start does not.

The model's step case against the transistor loop of build/run/bench.slow (its model.params
with the memory's keys from the slow deck above; the model's preset band 9, code 137.73):
settled in 22.78 ns against 26.94 (15.5 %, from 41.4 %), settled shift 30.87 ps against
31.97 (3.4 %, from 4.5 %). After the step the model leaves 5.73, 2.44, 1.74, 1.49 ps before
the next pulses, the transistors 4.33, 3.31, 2.95, 2.66 (against each one's last 5 edges):
the model's first residue is larger and its tail smaller, since the deck is fitted at pull_op's
code (its steady correction 15.4 ps a period) and the loop runs at its detector's zero (near
0). The model's cold start at slow with these keys: 64.6 us, one rise of the lock flag (three
without), code 137.87 (137.35 over the final hold without), lock loss 5.71 cycles.

Fast (hand run of the loop bench's parameter part, build/run/mem.fast/, band 22, code at
pull_op's, its steady correction 0.09 ps): errors 31.25 3.72 3.18 2.79 2.46 2.17 1.92 ps,
tau 70.1 ns, gain 0.127, self 0.061, 0.0002 ps rms; the model's step case with them settled in
21.54 ns (16.16 without).

## Against the transistor loop at every corner
`make loop CORNER=tt` and `make loop CORNER=fast` (schematic, hand runs of this work tree,
2026-12-21, NEPILO_JOBS=1 each, side by side; 31.5 CPU minutes each, the pull-step run beside
pull_op included) measured the memory at their corners and handed it to their models:

| corner | pull-step deck: band, code, steady correction | tau ns | gain | self | errors before the pulses after the step, ps | transistor loop settle ns, tail ps / ns | model settle ns, with / without | model_settling % with / without | model_phase % with / without |
|---|---|---|---|---|---|---|---|---|---|
| tt | 15, 150, 13.1 ps | 87.5 | 0.0875 | 0.659 | 31.25 2.21 2.26 2.05 1.85 1.67 1.50 | 14.98, -3.03 / 94.4 | 20.43 / 14.92 | 36.3 / 0.41 | 0.70 / 0.01 |
| slow | 9, 152, 15.4 ps | 123.2 | 0.0793 | 1.47 | 31.25 4.47 2.36 2.08 1.90 1.73 1.58 | 26.94, -3.85 / 116.1 | 22.78 / 15.22 | 15.5 / 43.5 | 3.4 / 2.8 |
| fast | 22, 130, 0.09 ps | 70.1 | 0.127 | 0.061 | 31.25 3.72 3.18 2.79 2.46 2.17 1.92 | 14.86, -2.96 / 92.5 | 25.98 / 16.16 | 74.8 / 8.7 | 1.8 / 0.9 |

(slow: its loop bench ran before the memory was built, so its model took the keys of the hand
run of the deck above, offline, against that bench's loop.json; "without" is the step case with
the keys at none and the first pulse aligned, offline, against each corner's loop.json. The
fast bench's own step case read 25.98 ns with the keys, the offline one 21.54.)

So the memory's tail is in every corner's deck (2.3 to 3.2 ps two pulses after the step,
decaying with 80 to 130 ns in the closed recursion), but the deck at pull_op's code does not
predict the loop: at tt and fast the transistor loop settles within a period of the step (its
error after the first pulse under the 3.1 ps band) where the deck leaves 2.2 and 3.7 ps and
the fitted model 4.3 ps and more; at slow the loop's tail (3.3 ps two pulses after the step) is
larger than the deck's (2.4 ps). The self share, fitted at a code whose steady correction is
13 to 15 ps a period (tt, slow), weakens the model's pulse at the loop's code, where that
correction is near 0. With the self share held at 0 (the tail from the second pulse on: tt
85.9 ns, 0.0894; slow 88.7 ns, 0.0913; fast 69.0 ns, 0.129) the model read 1.0 % at tt, 44.3 %
at slow and 34.6 % at fast.

Decision for this state: the loop bench measures the memory and prints it (param_mem_*) at
every corner, and hands the model no memory (benches/model_params.py, MEM_HAND_OVER): rows met
today stay met; model_settling at slow stays missed.

## At the loop's own code (a fourth try, hand runs)
The pull deck and the pull-step deck at each loop's preset vtune (slow band 9, 0.613326 V,
code 137.73; tt band 15, 0.647354 V, code 138.10; the pull's steady correction there 0.0005
and 0.0001 cycles a period), hand runs of the bench's own functions (build/run/pair.slow,
pair.tt, 1.6 CPU minutes a pair), fitted as the bench fits:

| corner | errors before the pulses after the step, ps | tau ns | gain | self | the law's own first residue, ps | model settle ns (loop) | model_settling % | model_phase % |
|---|---|---|---|---|---|---|---|---|
| slow | 31.25 3.66 2.67 2.41 2.21 2.02 1.85 | 105.9 | 0.0988 | 0.158 | 3.24 | 17.17 (26.94) | 36.3 | 3.3 |
| tt | 31.25 3.07 2.81 2.54 2.30 2.08 1.88 | 89.5 | 0.109 | 0.086 | 2.81 | 14.88 (14.98) | 0.66 | 1.1 |

(fast's pull_op, code 130, already sat at a steady correction of 0.09 ps: its keys above, model
settling 44.9 %). At the loop's code the self share is small at every corner (0.06 to 0.16),
and tt is met; but the transistor loops at slow and fast do not follow their own tank side:
slow's loop leaves 4.33 and 3.31 ps after the first two pulses where its deck leaves 3.66 and
2.67, and fast's loop settles within a period (14.86 ns) where its deck leaves 3.72 and 3.18
ps. What the loop adds to the tank side there (the divider chain's and the GRO's loads, the
DAC's filter, the buffered output the loop's phase is read on, against the deck's tank) is not
found.

## Open
The deck's operating point: the loop runs at its detector's zero, where the pull's steady
correction is near 0 (slow 0.0005, tt 0.0001, fast 0.00005 cycles a period at the models'
presets), pull_op at the free-running 3.2 GHz code (tt and slow 13 to 15 ps a period). The
pull deck and the pull-step deck at the loop's own preset (a run pair more a corner) are the
next try; and why the fast loop's first residue (under 3.1 ps) is below its deck's (3.72 ps at
nearly the same steady correction) is not explained.
