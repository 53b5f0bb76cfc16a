# Loop: locked, but with 28 ps of deterministic jitter and a -20 dBc spur

Symptom: the first closed-loop run at tt (every block as transistors except inj_pulse, which was
still a behavioural stand-in: an ideal 1.9 ns delay and a 45 ps pulse) locked, 32 cycles a
period and the phase at the reference edges steady, but the output's time error against the
ideal grid was a 28 ps sawtooth each period, and the 100 MHz spur was -20 dBc.

Cause: the preset DAC code came from the tuning sweep's three points a band and a parabola
through them. At that code the oscillator without injection ran at 3.2030 GHz in its deck,
and in the loop, between injections, at 3.2082 GHz (periods of 311.7 ps): each pulse has to
absorb about 28 ps of phase. Two errors add up: the parabola misses the curve by about 3 MHz,
and the injection itself moves the free-running frequency (the tank's amplitude dips after
each pulse and recovers through the period). The loop would trim this by itself, but at its
5 kHz bandwidth that takes tens of microseconds, and the transistor run covers 260 ns.

Fix: the bench refines the preset code with secant steps on the oscillator deck (the code for
3.2 GHz without injection, within 0.01 MHz at tt), then trims it as the loop would: benches/trim.sp
runs the tank with its real loads, bias and inj_pulse and measures P - F, the difference of the
two windows that the TDC compares, and the bench takes the code where P - F is 0, the loop's own
equilibrium. At tt that moved the code from 196 to about 174.
