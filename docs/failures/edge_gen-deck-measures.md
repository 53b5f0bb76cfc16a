# edge_gen: block and detector decks that printed nothing or the wrong figure

1. `let ok = (wr1 > 0) & ...` in the control section: `>` is output redirection there, so
   ngspice stopped with "ambiguous output redirect" and no width was printed (both decks).
   Fix: `gt` and `lt` in every let and if line.
2. The block deck's glitch search ran its first interval from 21.1 ns to the end of the first
   window plus 150 ps, so it included a window and printed 1233 mV as a glitch. Fix: the first
   interval ends 150 ps before the first window opens.
