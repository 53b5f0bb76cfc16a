# inj_pulse: the pulse sized for a 140 fF gate stays low into the 290 fF injection switch

**Seen.** Into the real osc_core (injection switch 240u/0.13u, about 290 fF of gate), the
block sized for an 80u switch gave 0.82 V peak (0.68 vdd) and 30 ps width at tt; the same
topology with every driver from s4 on doubled still gave only 0.83 vdd at 39 ps.

**Cause.** The pulse's rise follows the fall of node a through the series PMOS pair: with the
load doubled, both the output pair and the drivers of a and b must grow more than in
proportion, since each driver also carries the larger gates behind it.

**Fix.** Output pair 512u each (4 x the first sizes from s3 on), b driver 320u PMOS, a driver
192u NMOS: 0.94 vdd at 44 ps (tt), 0.90 vdd at the slow corner.
