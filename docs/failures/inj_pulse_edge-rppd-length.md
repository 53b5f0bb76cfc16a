# inj_pulse_edge: the width resistor was shorter than the kit can draw

**Seen.** The resistor into the NOR2's NMOS gate (xrg) was an rppd 3u x 0.2u. The kit's layout
rules ask for a salicide-block length of at least 0.5 um (Rppd.e) and a width of at least
0.5 um (Rppd.a), so the device could never be drawn. ngspice takes any length: the kit's model
has no range check, and the block's figures were measured with it.

**Cause.** The size was tuned for 40.6 ohm by an operating-point check of the model only. The
model gives R = rsh l / (w + 0.006u) + 2 x 35 ohm um / w; at 3u x 0.2u 23 of the 40.6 ohm are
the two ends, and the short body made it look like a small device.

**Fix.** 4.9u x 0.5u: 40.8 ohm at tt (42.8 slow, 38.8 fast; operating-point check of the kit's
model, hand runs of 2026-12-21), the same RC into the 200u gate. The body is now 65 % of R
(43 % before), so R moves about +-5 % over the corners instead of +-1 %, and the width with
it: the block deck (schematic, hand runs of 2026-12-21) reads 45.10 / 55.67 / 37.64 ps at
tt / slow / fast (45.0 / 54.9 / 38.2 ps with 3u x 0.2u), delay 0.1525 / 0.2077 / 0.1146 ns.
The block's header now gives the kit's least sizes, and every device in the file was checked
against them by hand (not by a layout run).
