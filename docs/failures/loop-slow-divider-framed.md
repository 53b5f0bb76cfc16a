# The loop at slow on the divider-framed windows: locked, but not settled in the run

Where: the clean-clone CI run at commit 4e6ad6f (2026-12-21), bench `loop` at slow, schematic
(run folder build/signoff/nepilo/spec/loop/slow of that clone; figures from its command.log).

What was seen: the model's codes band 8, DAC 130.97 (its trim points: code 144 at P - F
+6.319 ps, code 132 at -0.678 ps, in one lock state; pull 2.05 MHz, slope 0.532). The start run
framed at code 14 (the rule's set 12 to 15; the post window 896 ps before the pulse to 1665 ps
after it, within the criteria of edge_gen_div's header). The loop at frame code 14 held 32
cycles in every period and its phase at the reference edges moved 3.58 ps peak to peak over the
last 20 periods (under the 6.25 ps of the lock criterion), so it printed locked = 1; but dj read
4.82 ps on the falling crossings (2.85 on the rising), over the 3 ps of det_jitter, the spur
-36.6 dBc, over the -40 of ref_spur, the period error +0.121 ps a cycle (the aim is within
0.05), and its own detector read P - F = -1.54 ps at a mean code of 129.9, lock state 298.2 ps
(first falling clk1.6 edge after the reference edge). The step of 31.25 ps had not settled
within 10 % when the 20 judged periods began, so the bench stopped ("the step had not settled
when the 20 periods judged began") and signoff took no value for any loop row at slow.

The waveform (loop.dat of that run, read afterwards): the pulse 210 ps after each reference
edge, the tank's differential peak 1.105 V, the DAC code 129 to 131 (the modulator's dither
about 130); the output's crossing against the reference edges rose from 156.9 to 166.3 ps over
the five periods before the step (the start not yet at the lock point), fell to 135.3 ps at the
step, came back to 164.0 ps one period later and then crept up by 3.8 ps more over the last 21
periods (167.8 ps at the end): the slow tail held the phase outside 10 % of the step (3.1 ps)
until edge 8, after the 20 judged periods had begun at edge 7.

Cause (from these figures; no further run was made): the loop ran about 2.6 codes below
the detector's zero (P - F -1.54 ps at the trims' slope of 0.58 ps a code: the zero near code
132.5), and the tank ran 0.121 ps a cycle long between pulses, so each
pulse pulled the phase by about 3.9 ps: that is the falling crossings' dj and the spur. The
phase after the step then crept on with the coupling capacitors' slow tail
(docs/failures/loop-slow-drift.md). At tt (P - F +0.195 ps, period error -0.012 ps) and fast
(+0.750 ps, -0.026 ps) the same rule put the loop within 0.05 ps a cycle.

Fix: open. The model's preset at slow is off by the trim line's error between its two points
(the model's pull is a line through codes 144 and 132, and the model settled at 131 where the line's zero, by the loop's own reading, lies near 132.5); a third trim
point nearer the model's code, or the trim points placed on either side of the model's code
after a first cold start, would give the preset the detector's zero. Not tried in this state.
