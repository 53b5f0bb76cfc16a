# Loop: the transistor run takes about 40 minutes, not 20

Symptom: the closed loop at tt, 26 to 27 reference periods, took 31 to 40 minutes of one core
(about 129 000 time points at 2.2 ps each, 3 Newton iterations a point, about 380 MOSFETs and
the kit's resistor models), where the aim was 20 minutes for the whole loop bench.

Cause: the steps are about 2.2 ps everywhere in the period, not only at logic edges; with 5 ps
as the largest step (see loop-timestep-varactor.md) and the default tolerances, the step is
set by the truncation error of the whole circuit. Removing the co-simulated logic or the DAC
(a 15 ns run each) did not change the number of steps; the DAC's 58 model instances cost 18 %
of the time.

Tried:
1. reltol 2e-3 instead of 1e-3: 20 to 30 % faster, but the output's crossings moved by up to
   2 ps within a period against the 1e-3 run, which is most of the 3 ps jitter limit: kept 1e-3.
2. Fewer reference periods: 26 and 27 were tried, but the phase was still drifting after the
   start (docs/failures/loop-slow-drift.md); the run is back at 33 edges.
3. The loop bench runs only the DAC deck and the tuning sweep before the loop, not every
   block's deck (the blocks bench does those).

Not met: the loop bench takes about 60 minutes at one corner on one core (tuning sweep about 7,
trim about 2, loop about 40). signoff's time-out for it is set to 90 minutes.
