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
