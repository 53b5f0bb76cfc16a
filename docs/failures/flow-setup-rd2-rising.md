# Flow attempt 3 for flow_setup: the held TDC read on the rising edge (a copy of rtl/ only)

What was changed: in a copy of rtl/ under build/flow/ (not committed: rtl/ is not this flow's to
change), nepilo_ctrl.sv's rd2_q, rd2_p, rd2_sel and rd2_inj moved from the falling-edge block
to a rising-edge block of their own (same reset values); rd_* and fs_n stay on the falling edge.
rd2_* then take the falling edge's read at the next rising edge and hold it for the correlator
one rising edge later, the same read at the same edge as before. The unit bench tb/tb_ctrl.sv
(Icarus) on that copy printed the same output as on rtl/, byte for byte (631 checks passed, 0
failed; both runs 2026-12-22). The whole flow ran on that copy with flow/config.mk unchanged
(VERILOG_FILES given on the make line).

Figure before and after (routed, the flow's final report, slow corner):
- worst setup slack -3.09 ns before (rd2_p to acc_r), -1.20 ns after;
- the paths from rd2_*: -3.09 ns before, +0.63 ns after (their worst, into acc_r[1]);
- the new worst is fs_n (the framing sample's falling-edge register) to the framing's state
  (u_fr.timer, try_r, fp_r): -1.20 ns (flow-fs-half-period.md); sel stays at -0.81 ns
  (flow-sel-launch.md); rst_n's recovery at lock_detect's falling-edge alive_n read -0.30 ns
  in that placement (+0.62 in the run on rtl/, flow-reset-recovery.md);
- hold +0.052 ns (fast) both; no route violation both; 81,436 um2 and 5,809 cells against
  83,901 um2 and 6,073 (less repair); 19.3 CPU minutes against 23.7.

Cause: confirms flow-half-period-read.md: with a whole period the decode, correlator, lock
detector and accumulator meet setup at slow. The row still misses on the other two causes, so
the change alone does not close flow_setup.
