# Loop: locked at every edge, but the phase still drifting 8 ps over the last 20 periods

Symptom: at tt the loop held 32 cycles every period and followed the reference step within a
period, but the output's phase at the reference edges crept by 15 ps (injection bias 20 kohm)
and then 8 ps (3.5 kohm) over the last 20 of 27 periods, a drift that decayed over about 6 to 8
periods; the lock criterion allows 6.25 ps. At slow, where the first injections came with a
smaller phase error, the same bench locked (1.97 ps peak to peak).

Cause (in part): the first injections come with a large phase error (the tank starts from a kick
at an arbitrary phase), and each pulse leaves on the AC-coupling capacitors of the injection
switch a charge that depends on the tank's phase at the pulse; the charge leaks through the bias
resistors. Lowering them from 20 to 3.5 kohm (costing 3 % of the amplitude) halved the drift but
did not remove it: runs with 0.95u, 1.3u and 1.9u resistors drifted alike, so a second slow
node is still unidentified (the common mode of the coupled nodes, through the bias divider, is a
candidate).

Fix, for now: the run is 33 reference edges, so that the 20 periods held start 8 periods after
the step. Open: find the slow node and shorten it, so that the run can be short again.

Where it stands: in the clean-clone CI runs of 2026-12-19 (33 edges) tt locked, 2.92 ps (commit
728e721) and 3.11 ps (commit 2513648) peak to peak over the last 20 periods; the drift is still
there, 6.3 ps from the first edge after the step to the last in the second run.

## The slow nodes, read from the waveforms (2026-12-19, later)

Runs (schematic, tt, trimmed preset band 14, DAC code 156, from the work tree; the loop runs
with the bench's `loop()` from that preset): a long run of the trim deck's circuit (band 14,
vtune 0.731 V from an ideal source through 40 kohm with 20 pF, pulses from 1 ns, 300 ns), and
loop runs 1 and 2 below, which write the coupling nodes, vbi, ib_osc, vtune and the logic's
bits beside the outputs. Per reference period: the tank's differential peak, the mean of
pi - ni and of (pi + ni) / 2, vbi, vtune, the DAC code.

What was slow, and what it did:
1. The operating point saw the logic's outputs at 0: the co-simulated logic's values reach
   the bridges only 40 ps into the run, so the band bank started at band 0 and the DAC at code
   0, then switched to band 14 (bits 1 to 3 in: their switch nodes from vdd to 0 V through
   46 kohm) and code 156. The tank's amplitude fell from 1.17 to 0.78 V differential peak in
   the first 10 ns and recovered over tens of periods: 0.82 V over the last 4 ns of period 0,
   then 1.015, 1.036, 1.041, 1.043 V, 1.045 V from edge 12 on (loop run 1). This is the
   creep of the amplitude seen before. With the bank's inverters, switch gates and switch
   nodes and the DAC's inverters and drivers started at the preset's levels (.ic in the loop
   deck), the amplitude is 1.045 V from the first period and stays within 1.0447 to 1.0454 V
   (loop run 2). vtune now comes from the operating point (0.7321 V, 0.9 mV above the DAC's
   code voltage by the varactors' gate current through 40 kohm) and moves by less than 0.1 mV
   in the run (under 0.02 DAC codes).
2. The injection switch's coupling capacitors, differentially: a pulse that meets the tank
   away from the lock point leaves a difference between pi and ni (a period's mean of
   pi - ni: -37 to -110 mV after the first pulses of the runs that started at an arbitrary
   phase, about -6 mV in lock in the trim deck's circuit, -15 mV in the loop), and it decays
   by about 0.88 a period (tau 75 to 90 ns, against 64 ns for 9.1 pF and 7 kohm alone). The
   phase at the reference edges follows it: 0.05 ps per mV in the trim deck's circuit (1.3 ps
   over 25 periods for 27 mV). This is the slow node of the drift: it is the start's when the
   first pulses are off the lock point, and the step's own after the step (item 4).
3. The coupling nodes' common mode and vbi: 36.4 pF through the bias divider's 13.6 kohm
   Thevenin and the 1.75 kohm of the two bias resistors in parallel, about 0.56 us. They rise
   by about 0.1 mV a period through every run (0.2958 to 0.2981 V over the loop run, vbi 0.2967
   to 0.2987 V), far from settled, but the phase does not follow: in the trim deck's circuit
   the phase moved by under 0.01 ps over the last 5 periods while the common mode rose 0.5 mV.
   Left in the start as it is; it is not what drifted.
4. The step's own tail. The step makes the pulses of the next periods meet the tank off the
   lock point, which charges the coupling capacitors again (pi - ni from -12.6 to -58 mV at the
   31.25 ps step in loop run 2), and the phase follows their decay: after the fast part (within
   10 % of the step in 14 ns) the phase undershoots by 2.7 ps two edges after the step and
   comes back with tau = 75 ns, one exponential within 0.005 ps rms over the last 20 edges.
   At the end of the run (2.6 time constants after the step) it still lacks 0.25 ps (0.8 % of
   the step) of where it tends to. This is the design's response, not the bench's: the
   settled phase is measured as before, from the last 5 edges, and the bench now also fits
   the tail and prints it (loop_tail_ps at the second edge after the step, loop_tail_ns, and
   loop_tail_left_ps, what the last edges still lack) for the model to carry.

Fix (the bench's start): the band bank and the DAC start from the preset codes (item 1); a
short run of the loop deck (4 reference edges, pulses at edges 1 to 3, no step) gives the
tank's lead on the pulse in lock (last pulse) and at the first pulse, and the loop run's
reference is moved by their difference (at most a quarter of an output period), so that its
first pulse meets the free-running tank at the lock point (item 2). The lead is taken
against the pulse, not the reference edge: the first pulse comes 20 ps later after its edge
than the others (inj_pulse's RC node starts from rest), and loop run 2, which aligned on the
edge, took a 22 ps jump at its first pulse. The common mode (item 3) is left; the step's tail
(item 4) is measured.

| run | start | shift ps | phase pp ps | dj_pp_ps | spur dBc | settle ns | out shift ps | folder |
|---|---|---|---|---|---|---|---|---|
| loop run 1 | bank and DAC at 0 in the operating point; reference moved -53.7 ps | - | 3.81 | 1.92 | -47.10 | (step not settled when the 20 periods began) | - | build/run/tt1 |
| loop run 2 | bank and DAC at the preset; reference moved -54.2 ps (aligned on the edge) | - | 2.46 | 1.84 | -48.27 | 14.07 | 30.72 | build/run/tt2 |

(schematic, noiseless; jitter is deterministic, an estimate. The dj_pp_ps column is the worse
of rising and falling crossings; the falling crossings gave 0.73 and 0.58 ps.)
