# Model: the injection's realignment at the lower tank swing

## Seen
With osc_core's tail at 1.5 mA (the device-voltage fix, osc_core-device-voltage.md) and the
single-ended fixed MIM, `signoff sim` runs of the loop bench (work tree, 2026-12-21, one a
corner) read model_settling's figure at 33.3 % (tt) and 43.1 % (fast) against 20, where the
earlier core (3.5 mA) read 1.3 and 2.9 %; slow read 8.4 % (40.2 before). The transistor loop
settled as before (14.98 ns at tt, 14.87 at fast, 21.32 at slow after the 31.25 ps step);
the model settled later (19.97, 21.27, 19.52 ns).

## Cause
The model cut the phase error at each pulse by the injection strength alone, the slope of the
injection sweep's phase step at its zero: 0.83 at tt, 0.84 at slow, 0.80 at fast at the lower
swing (0.92, 0.93, 0.89 before). That leaves 17 % of a step after the first pulse, over the
settling figure's 10 %, so the model crossed 10 % only after the second pulse. The sweep's step
is not straight about its zero: it is convex, steeper where the pulse comes late. Its parabola
(the sweep's own fit, param_inj_point lines of those runs) gives, for a pulse 31.25 ps late, a
step of 28.4 ps at every corner (9 % left) and, 31.25 ps early, 23.5 ps at tt (25 % left). The
bench's step moves the reference later, so its first pulse comes late and leaves about 9 %:
the transistors crossed 10 % at the first pulse, the straight model at the second. With the
earlier core's slope of 0.92 both sides of the zero left under 10 %, so the curvature did not
show.

Checked on the swing: the same sweep with pi/ni biased at 0.15 vdd instead of 0.25 (more gate
drive on the switch) gave the same steps within 0.05 ps, and with the fixed MIM across the
tank instead of to vss a curve of the same slope (0.78 to 0.81 about its zero); the shift read
at 4.6 and 8.6 ns after the pulse instead of 0.6 ns moved by under 1 ps (schematic, hand runs
of a copy of the oscillator deck at tt, band 15, 0.67 V, build/run/injwin, 2026-12-21).

## Fix
The model takes the sweep's curvature too (inj_curv, the parabola's x^2 coefficient times the
period, per cycle): th <- th - (inj_strength x + inj_curv x^2). benches/model_params.py hands
it over from the same fit (inj_fit); the logic bench's cases keep 0 (they test the logic). The
model's step case with the loop runs' own parameters and inj_curv from their sweeps (0.79 tt,
0.74 slow, 1.16 fast): 14.93, 14.85 and 14.91 ns against the transistors' 14.98, 21.32 and
14.87 (0.3 %, 30 %, 0.3 %). At slow the transistors' own tail from the coupling capacitors
(loop_tail, about 3.2 ps over 106 ns) holds them longer, which the model has no part for
(loop-slow-drift.md); model_settling stays missed there.
