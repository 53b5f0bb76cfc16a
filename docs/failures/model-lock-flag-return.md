# Model: the lock flag rises for two div_clk periods in HOLD when the reference comes back

Symptom: the logic bench's lost-reference case (model at tt, tests/cases/model_tt.params, the
reference stopped 20 us after lock and back 200 periods after its last edge) sees the flag fall
5.2 reference periods after the last edge (within the specification's 8), the sequencer go to
HOLD when the reference returns, then TUNE and LOCKED again 5.8 us after the return, as it
should; but the lock flag is high from 9.6 ns to 29.6 ns after HOLD is entered (two div_clk
periods), before any in-window pair has been counted. The case's check "the lock flag stays low
in HOLD" fails (flag_in_hold = 1), and so does the bench (failures = 1). Trace of the run
(time from edge 0, mode, flag): 82.87 us LOCKED, flag falls (reference gone); 84.84 us HOLD;
84.8496 us flag 1; 84.8696 us flag 0; 85.51 us TUNE; 90.66 us LOCKED, flag 1.

Cause: in lock_detect the flag is `locked <= lk2 & alive_next` in div_clk's domain. While the
reference is stopped, clk's domain is frozen with lock_ok = 1; when it comes back, the div_clk
domain sees the reference's Gray count move again and alive_next rises at once, so the flag
rises with the old lock_ok. clk's domain sees the loss (loss_evt) a few cycles later, enters
HOLD and clears lock_ok, and that reaches div_clk's domain through lk1, lk2 two edges after.

Fix: open (the logic's). Keep the flag low after a loss until lock_ok has been cleared and set
again, e.g. a div_clk-domain latch set when alive falls and cleared when the synchronised
lock_ok is seen low, gating the flag; or clear lk1 and lk2 when alive falls.
