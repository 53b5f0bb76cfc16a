# Loop: the slow corner walks off and slips a cycle

Symptom: in both clean-clone CI runs of 2026-12-19 (commits 728e721 and 2513648; schematic,
bench `loop` at slow: 1.14 V, 105 C) the loop started from the trimmed preset (band 8, DAC
code 119, trimmed from the tuning sweep's 147) and did not lock. The output's phase at the
reference edges jumped over the first 9 to 11 edges, then walked by 1.5 to 2.5 ps a period for
about 12 periods, faster and faster, moved by about 50 ps over two periods, and one reference
period held 31 output cycles: 147 and 151 ps peak to peak over the last 20 periods. tt and fast
locked in the same runs. An earlier run from the work tree, with 5 ps steps and 27 edges, had
locked at slow.

What is known: near its zero the trim deck's P - F changes by 0.45 ps a DAC code at slow,
against 0.8 ps at tt, and the trim moved the code by 28 from the free-running 3.2 GHz code
(12 at tt). So at the trimmed code the tank runs further off 3.2 GHz between pulses than at tt,
and the TDC's windows see less of a code change.

Cause: not found yet. Candidates: the injection is too weak at slow (inj_pulse's width and the
switch's on-resistance at the slow corner), so a walk of a few picoseconds a period is not
pulled back; or the trim's equilibrium (P - F = 0) is not the loop's at slow, so the logic
pushes the code away while the phase walks.

Fix: open; corner work comes after the first landing. lock_all, det_jitter (set at slow) and
ref_spur at slow are on signoff/pending.
