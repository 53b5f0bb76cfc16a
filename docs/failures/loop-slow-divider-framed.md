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

Attempts (2026-12-21, bench `loop` at slow through `signoff sim ... --corner slow`, work-tree
runs on the schematic, each from its own blocks, sweep, parameters and model; jitter is the
deterministic jitter of noiseless runs, an estimate):

1. The model's settled code over a longer mean. The model's locked code wanders: its 50 us
   means ran from 130.7 to 134.3 codes between 135 and 385 us of the CI run's cold start (their
   250 us mean 132.5), so a 50 us mean can sit two codes off. The cold start now holds 400 us
   after the lock flag and takes the mean over the last 250 us, and prints the spread of the
   10 us means over that window (model_dac_wander_codes: 9.34 codes at slow, 3.62 at tt, 2.5
   at fast on the CI run's parameters). With the trim points as before the model gave code
   132.80; the loop locked (3.35 ps peak to peak, its detector at P - F -0.52 ps at code
   132.2), but period error +0.092 ps, dj 4.22 ps (falling crossings; rising 2.13), spur
   -38.6 dBc, and the step settled between edges 7 and 8, after the 20 judged periods began
   at edge 7: no value again (77.3 CPU minutes).
2. The pull from the pull deck (benches/pull.sp, the tank side of the loop's circuit, its
   windows' spans on clk1.6; the model adds edge_gen_div's det_offset_s itself, where the trim
   deck's P - F already held the block's offset once): the model gave code 134.39 (pull points
   at 144, +5.95 ps, and 132, -1.00 ps, in one lock state). The loop locked and its step
   settled 24.0 ns after the step, 1 ns before the judged periods began: dj 3.67 ps (falling;
   rising 1.49), spur -40.9 dBc, period error +0.066 ps, power 11.47 mW, its detector at
   P - F +0.42 ps at code 134.3 (its zero 133.63 by the secant through the pull point at 132:
   the preset 0.76 codes above it), the model's settling 14.7 ns against the transistors'
   24.0 ns (38.9 %), its phase within 2.2 %; 56.9 CPU minutes.
3. 30 reference edges instead of 28 (five periods after the step before the 20 judged, for
   the 1 ns margin of attempt 2), at commit b2c2a93: the same preset (band 8, code 134.39,
   frame code 14), locked (2.15 ps peak to peak over the last 20 periods, 32 cycles in every
   period), the step settled 24.6 ns after it, 20 ns before the judged periods; dj 3.64 ps
   (falling; rising 1.49), spur -40.96 dBc, period error +0.066 ps, 11.47 mW, its detector at
   P - F +0.34 ps (the preset 0.67 codes above its zero at 133.72), the model's settling
   14.7 ns against 24.6 ns (40.2 %), its phase within 2.3 %, the slow tail 3.2 ps over 55 ns;
   61.8 CPU minutes. The waveform: the pulse 210 ps after every reference edge, the DAC code
   133 to 135, the tank's differential peak 1.106 V, the phase at the reference edges 164.2 ps
   before the step, 133.1 at it, 161.3 one period later and 164.9 at the end. tt and fast in
   the same state: locked, dj 1.47 and 0.93 ps, spur -50.6 and -52.2 dBc, period error -0.010
   ps at both. The clean-clone CI run at commit 7976058 gave the same figures at all three
   corners.

What is left at slow, from attempts 1 and 2: the detector's zero is not the tank's centre
there. With P - F near zero (-0.52 and +0.42 ps) the tank's period over the free half of the
reference period read +0.092 and +0.066 ps long, so each pulse still corrects about 2 to 3 ps,
which the falling crossings' dj shows; at tt and fast the same rule puts the period within
0.02 ps. Centring the tank would take about code 139 (the period error falls about 0.013 ps a
code), where the detector reads about +3 ps. The transistors' slow tail (the coupling
capacitors, docs/failures/loop-slow-drift.md: 3.2 ps over 55 ns in attempt 2) makes their
settling longer than the model's, which has no such memory. Both come from the core's
coupling capacitors and the switch's bias, which the core's next sizing takes up with its
device voltages (the pending rows device_voltage and extracted_loop). Fix: open for the
jitter, the period error and the model's settling at slow; the lock held in attempt 2. The model's code wander at slow (about 9 codes of 10 us means) is not
explained: the GRO's advance over a pair of windows is 71.23 counts at slow (98.75 at tt, 136.45
at fast), no nearer a simple fraction than at tt (docs/failures/model-tdc-deadzone.md).
