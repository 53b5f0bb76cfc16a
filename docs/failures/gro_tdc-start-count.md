# gro_tdc: first read showed count 1 instead of 0

Symptom: with .ic s0..s4 = 1 1 0 1 0 and q0..q3 = 0, the read before the first window gave
fine 10 (count 1, index 0) at every corner, not the logic's preset 0.

Cause: with p0 high and q0 held low, bit 0's TSPC nodes c0x and c0y float; the operating
point put c0x high and c0y low, so stage 3 pulled q0 high as soon as the .ic was released.
A .nodeset on those nodes did not help (the solution moved off it).

Fix: .ic on the counter's floating nodes as well: c0x = 0, c0y = vdd, xb1.y = xb2.y = xb3.y
= vdd (inside the instance). The deck sets them; the first read is then fine 0. A level
above needs the same five initial conditions.
