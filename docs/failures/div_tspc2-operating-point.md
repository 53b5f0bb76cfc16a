# div_tspc2: operating point needs source stepping

Cause: with clk low, each stage's d node floats (xm7 off because y is precharged, xm9 off),
so its DC value is set only by leakage through off devices, a very high impedance node
between high-gain stages.

Seen: every transient of the four-stage deck printed "Dynamic gmin stepping failed" and
"True gmin stepping failed" before source stepping found the operating point (the run itself
was correct).

Fix: the deck gives a `.nodeset` of 0 V on each stage's d node; the operating point then
converges directly and the figures are unchanged (checked at tt: current and delays agree within
0.01 %). Levels above that instantiate the cell may want the same nodeset.
