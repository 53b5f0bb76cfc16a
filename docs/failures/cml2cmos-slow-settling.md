# cml2cmos: slow settling of the coupling bias

Seen: with the first cut (xcc1 7u x 7u, xrf1 rhigh 0.5u x 17u; xcc2 4u x 4u, xrf2 0.5u x 34u)
driven by a real div_cml2 from its start condition, the output duty was 67 to 70 % over the
first three output cycles at slow (ss, 1.14 V, 105 C, rhigh wcs) and stayed outside 45 to 55 %
until 5.3 ns (3.9 ns at tt); development runs in build/dev/cml2cmos.

Cause: the start condition holds the divider's outp at vdd - 50 mV during the operating point,
so xcc1 charges to that level; the running mean of outp is about 0.25 V lower, and the bias loops
(Rf*Cc of 3.4 ns and 2.3 ns at the typical sheet, 25 % more at wcs) took several ns to recharge.

Fix: xcc1 5u x 5u and both rhigh 0.5u x 8.5u (Rf*Cc 1.0 ns and 0.6 ns): every cycle within
40 to 60 % duty, rail to rail and at 625 ps from 2.0 ns (tt), 2.7 ns (slow), 1.9 ns (fast),
the divider's own start included.
