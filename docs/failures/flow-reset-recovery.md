# Flow: rst_n's recovery at the falling-edge registers

What was seen: rst_n's release reaches the falling-edge registers (rd_*, sel_n, inj_n,
dith_sr, fs_n, lock_detect's alive_n) through the reset's buffer tree; their recovery check is
against the falling edge, 5 ns after the rising edge from which the release is timed (input
delay 2.0 ns: a synchroniser flip-flop of the level above). At slow the routed logic read
+0.62 ns (rtl/, flow/flow.py's run of 2026-12-22, at dith_sr[9]) and -0.30 ns in the run on the
copy of rtl/ of flow-setup-rd2-rising.md (at alive_n): the margin moves with the placement by
about 1 ns, and the flow's repair works on the asynchronous path group last.

Cause: about 530 registers on one reset net with the Liberty's fanout limit of 8 make a tree
of three to four buffer levels, 2.5 to 3.5 ns at slow behind the 2 ns budget, against 5 ns
less the recovery time; the rtl/ header requires the release between a rising edge and the
next falling edge, which leaves that half period to the tree.

Not a miss on rtl/ as it stands (+0.62 ns). If it comes back: reset the falling-edge registers from a
copy of rst_n retimed on the falling edge (a register reset by rst_n, set at the falling edge),
so that their recovery has a whole period, or budget the level above's release tighter than
2 ns.
