# inj_pulse: a pulse width made of gate delays alone spreads too far over the corners

**Seen.** With the width set by the NOR2 and inverter delays only, 44 ps at tt became 61.6 ps
at the slow corner and 33.0 ps at the fast corner (x1.40, x0.75): no tt width inside 40 to
47 ps keeps the slow corner a few percent under 60 ps.

**Cause.** Every part of the width (a to b delay, the fall after b, less the rise after a)
is a MOS delay, and ss at 105 C and 1.14 V slows all of them by about 40 %.

**Fix.** A 49 ohm rppd (3u x 0.3u) between s4 and the gate of the NOR2's 96u NMOS: its RC
with that gate (about 100 fF) carries part of the width and moves with the resistor and the
gate oxide only. 44.0 ps at tt, 56.1 ps slow, 35.5 ps fast (x1.28, x0.81). Tried and
dropped: a b edge sensed from the pulse itself (x1 too heavy, 84 to 130 ps), b from a
delayed copy of a through a NAND, and a branch at s2 (edges there are still 200 to 300 ps
slow from the RC input, so everything after them is slow).

**Later.** 3u x 0.3u is shorter than the kit can draw (its least salicide-block length is
0.5 um, layout rule Rppd.e); inj_pulse_edge, which took this resistor over, met the same
failure and its fix: docs/failures/inj_pulse_edge-rppd-length.md. inj_pulse's own resistor
was not resized here.
