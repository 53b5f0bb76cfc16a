# Flow: the framing sample's half-period path into the framing

What was seen: with the TDC read's half-period path removed (flow-setup-rd2-rising.md, a copy
of rtl/ only), the worst setup path of the routed logic at slow is fs_n to the framing's state
registers (u_fr.timer, try_r, fp_r): -1.20 ns. On rtl/ as it stands the same path is there,
hidden behind the -3.09 ns of the TDC read.

Cause: nepilo_ctrl.sv takes fs at the falling edge (fs_n) and the framing (rtl/framing.sv)
reads that copy at the next rising edge, 5 ns later; in between sit ones_next (the count of
reads that saw the pulse), hit (its majority against MAJ), fin (the sweep's map with this code's
hit), its population count and run count over 16 codes, qual, and the next fp_r, try_r and
timer: about 6 ns at slow.

Fix (not made here: rtl/ is its owners'): give the path a whole period, either with a
rising-edge copy of fs_n that the framing reads one period later (the framing then discards
one read more after each code change: FRAME_SETTLE's reads must cover it), or by registering
hit, so that the map's count starts from a register.
