# div_tspc2: floating y pulled down by the falling d

Cause: in the first draft the third stage's NMOS stack had the y-gated device on top, its
drain on d. When clk rises with x low, y stays high and floats while d falls through that
stack; the falling d couples into y through the gate-drain capacitance of xm8 (and xm7).

Seen: in benches/blocks/div_tspc2.sp at tt, y dropped from 1.2 V to about 0.91 V and stayed
there for the whole clk-high phase (290 mV; 273 mV at slow, 310 mV at fast). The pull-up xm7
then had its gate 0.29 V below its source, part way to turning on against the stack holding
d low.

Fix: swap the stack: the clocked xm9 on top (drain on d), the y-gated xm8 below it. The
falling d now couples into the clk line, which is driven. y drops by 33 mV at tt (44 mV slow,
22 mV fast); the first stage's fmax at slow went from 3.6 to 3.3 GHz, still 1.7 times 1.9 GHz.
