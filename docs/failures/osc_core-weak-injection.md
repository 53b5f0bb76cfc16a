# osc_core: the injection switch did not short the tank

Seen: with the first cut (switch 80u/0.13u, coupling caps 6 pF a side, 2.4 kohm rppd bias
resistors), one 50 ps pulse on inj left 60 to 80 % of the tank's differential voltage at the
end of the pulse's flat top, and the phase step against the pulse position over one period was
not monotonic (tt, band 16, vtune 0.6 V, 8 positions): the pulse only nudged the phase.

Cause: two limits. (1) Charge sharing: a closed switch puts the series pair of coupling caps
(3 pF) across a tank of about 1 pF differential, so even an ideal switch leaves
Ct/(Ct+Cs) = 25 % of the voltage. (2) Current: the inductor keeps its current (up to about
23 mA peak at the top band) through the short; the 80u switch saturates near 20 mA at
Vgs 1.1 V, so the tank voltage stays at whatever carries that current.
The 2.4 kohm bias resistors also loaded the tank with 4.8 kohm differential (7 % amplitude).

Fix: coupling caps 4 x 55u x 55u a side (18.2 pF, Cs 9.1 pF, 10 % residual from charge
sharing), switch 240u/0.13u (3.7 ohm, saturates near 60 mA), bias resistors rhigh 20 kohm.
The residual at the end of the flat top is now 1 to 16 % over pulse positions and the phase
step grows monotonically with the pulse position over each half period (slope about 0.7).
A 160u switch was tried: weaker near the voltage peak (shift not monotonic). Cost: 290 fF on
the inj gate for inj_pulse to drive.
