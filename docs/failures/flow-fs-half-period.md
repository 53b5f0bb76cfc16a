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

Fix: rtl/framing.sv judges the set one period after the last code (a state of its own,
F_EVAL), from the sixteen codes' decisions already held in hits: what is left between fs_n and
a rising-edge register is this code's count (ones_next), its majority (hit) and the write into
hits or, in the reframe check, the next code. A sweep takes 177 periods (1.77 us) in place of
176 and a retry 673 in place of 672; the unit bench's timing checks follow (741 passed), the
logic bench read 0 failures in 33 cases and the reset test 0 unknown bits (work-tree runs,
2026-12-22). A rising-edge copy of fs_n was the other way; it would have needed one more read
discarded after each code change (SETTLE 3) to keep the margin that the first whole period
with the new code gives.
