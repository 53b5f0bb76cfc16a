# Model: the loop settles with P - F about 5 ps off zero at tt (the GRO's carried quantisation)

Symptom: in the model at tt (tests/cases/model_tt.params; logic bench case coldstart_band31,
300 us after the lock flag) the loop settles at band 13 with the mean DAC code 74.76, where the
band's curve gives 3.20168 GHz, not 3.2 GHz (code 60.26): the injection then corrects 5.3 ps
every period and the windows' mean difference in time is P - F = +5.30 ps (model_pf_ps), while
the mean of the counted differences e = P - F (TDC counts), which the accumulator integrates,
is zero. 5.3 ps of correction every period is 5.3 ps of deterministic jitter's ramp inside the
period, against the specification's 3 ps.

Cause: the GRO holds its ring's phase from window to window, so each count carries the last
window's quantisation error and e = P - F is the difference of two consecutive counts. When the
ring's advance over a pair of windows, (P + F - 2 x offset) / lsb, is near a simple fraction, the
residues repeat with a short period and the mean of e is no longer (P - F) / lsb: here it is
(1879.3 + 1874.0 - 126.7) ps / 50.02 ps = 72.506 counts a pair, a half-count advance, and the
loop settles where the bias cancels a tenth of a count (5.3 ps) of true P - F. With the same
parameters and other GRO steps the settled P - F was 3.25 ps (lsb 25 ps, code 69.16), 0.12 ps
(43 ps, code 60.40) and 0.58 ps (57 ps, code 61.71): it depends on the fraction of the count,
not on the step alone (coldstart case, +hold_us=400, hand runs at tt in build/deadzone/).

Fix: open. The noiseless transistor loop has the same GRO and should show the same; a real ring's
jitter dithers the residue. Candidates: dither the ring's start (a small varying window-length
offset), or a window length whose count fraction keeps clear of simple fractions over corners,
or average more pairs per step. The model's figure model_pf_ps shows it in every cold start.
