# Loop: the spur figure had not converged in the time step

Symptom: the clean-clone CI run of 2026-12-19 at commit 728e721 printed spur_dbc = -55.2 dBc
at tt (schematic), where the deterministic jitter of the same run (1.91 ps peak to peak) would
give a sideband near -44 dBc if it were a sawtooth over the period. When the loop bench was made to keep trtol 7
(loop-runtime.md), the spur moved to -47.2 dBc while lock, jitter and power hardly moved.

Check: the whole tt loop from the same trimmed preset (band 14, DAC code 156), four ways, runs
from the work tree (schematic, noiseless; jitter is deterministic, an estimate):

| steps | trtol | mean step | phase pp (ps) | dj_pp_ps | spur_dbc | loop run (min) |
|---|---|---|---|---|---|---|
| at most 3 ps | 1 (ngspice's cut) | 2.25 ps | 2.92 | 1.91 | -55.2 | 32 |
| at most 3 ps | 7 | 2.98 ps | 3.11 | 1.99 | -47.2 | 23 |
| at most 1.5 ps | 1 | 1.49 ps | 2.94 | 2.10 | -45.8 | 43 |
| at most 1.5 ps | 7 | 1.5 ps | 2.94 | 2.10 | -45.8 | 42 |

(mean step: the run's time over its number of time points; loop run: wall time of the
transistor run alone, on one core each with up to three runs side by side; the 3 ps, trtol 7
row is the whole loop bench's run at tt, its loop part.)

Cause: not found in full. With trtol 1 the truncation check sets the step, which varies
through the period; at trtol 7 the step sits at its limit almost everywhere. The sideband came
out 9 dB below the 1.5 ps runs with the varying steps, and 1.4 dB above them with even 3 ps
steps; between 1.5 ps runs at trtol 1 and 7 it did not move. Lock and power agree within 0.2 ps
and 0.001 mW in all four.

Fix: the loop bench runs with trtol 7 and at most 3 ps steps; its spur is within about 1.5 dB,
and its jitter within about 0.1 ps, of the 1.5 ps runs at tt. The -55.2 dBc of the earlier run
is not a figure of the design.

Note (later the same day): the dj_pp_ps column above is the bench's figure as it was then, the
output's rising crossings only. The specification's block page now takes rising and falling
crossings apart and the worse of the two, so that the figure does not depend on which of the
two lock points the loop reached: at tt a run by hand from the same codes (before this change,
with the bench as in the 3 ps, trtol 7 row) whose first reference edge came 150 ps later
locked half an output period away (phase 312 against 156 ps at the
reference edges) and read 0.85 against 1.99 ps on rising crossings, with the spur at -46.9
against -47.2 dBc. The injection disturbs one crossing a period (periods of 310.6 and
314.4 ps around it), and at one lock point that crossing is a rising one, at the other a
falling one. The bench now prints dj_rise_pp_ps and dj_fall_pp_ps beside dj_pp_ps, and
lock_point_ps and lock_point_half (0: the output's rising crossing near the reference edge,
1: half an output period after it). In the runs since (docs/failures/loop-slow-drift.md, runs 3 to 5) the
loop reached the T0/2 lock point at tt and fast, and the rising crossings were the worse:
1.84 against 0.62 ps at tt, 0.69 against 0.41 ps at fast.

Later (2026-12-21): with osc_core's varactors on the kit's plain card (rfmode=0) the tank
decks no longer need 3 ps, and the step was checked against 1.5 ps in the oscillator deck at
every corner and in the trim deck at tt (schematic, hand runs of the work tree; the failure
note "osc_core: the varactors' RF card and the tank decks' time step"). At one code the step
acts on the trim deck as a shift of the tank's frequency, the trapezoidal rule's: 5 ps
lengthens the tank's period between injections by 0.32 ps against 1.5 ps (3 ps by 0.10 ps),
and P - F follows it at about 28 ps per ps. At the trim's zero, in the loop's lock state at
tt, 5 ps and 1.5 ps read the same tank period (312.47 and 312.46 ps), lock point (91.6 and
91.5 ps) and clk1.6 phase (198.4 and 198.3 ps), the zero 12.8 DAC codes apart. The trim deck
took 367 to 376 CPU s at 5 ps against 502 s at 3 ps and 1046 to 1120 s at 1.5 ps. The closed
loop's jitter and spur were not run at 5 ps: this note's table holds for 3 ps only.
