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
