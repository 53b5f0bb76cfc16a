# framing: a set found at a DAC code where the tank was not injection-locked

Cause: with edge_gen_div's four-cycle windows, the framing (rtl/framing.sv) swept the sixteen
codes in order, 10 periods a code. A tank that is not injection-locked slips against the
reference, so its framing sample moves along the clk1.6 grid from period to period. Code X + 1
opens one clk1.6 cycle (625 ps) after code X and is read 10 periods later; a slip of about one
cycle in 10 periods (74 ps a period) keeps pace with the sweep, and the codes read while the
sample crosses each window held it: a run of four or five codes, a qualifying set, at a DAC code
where nothing is locked. TUNE then started with that code, and the windows lay across the TDC
read.

Seen: the logic bench's cases dac_rail_band_step and frame_retry (model, this work tree,
2026-12-21, tests/cases/model_dac_rail.params: band 13 at mid code 23.7 MHz fast with the 15 MHz
pull, 0.237 output cycle, 74 ps, a period): FRAME ended after 1.78 us at mid code with a set
(model trace: mode 5 at 57.69 us, mode 2 at 59.47 us), and the model's check a_win_closed
stopped the run at 59.632 us (a window open at a TDC read that a pair used). With three-cycle
windows and the rule "3 or 4 codes" the same case found no set at mid code (its retry at code
64 locked, the note framing-no-lock-at-mid-code).

Fix (rtl/framing.sv): the sweep reads the codes in steps of 5 mod 16 (0, 5, 10, 15, 4, ...,
11), so a slipping sample scatters the codes that hold it; a locked tank gives the same set in
either order, and the sweep's length is the same. A hand count of the framing's rule on a
uniformly slipping sample (python, slips of 0.015 to 1 clk1.6 cycle a period, 20 start phases
each, START 16, SETTLE 2, N 8, majority 5): a run of 4 or 5 in 203 of 3940 sweeps in order, 27
in steps of 5, all of those at slips of 0.03 cycle a period or less (about 6 MHz off or less,
inside the injection's lock range of about 22 MHz). Steps of 7 gave 35, of 3 gave 78 (with
slips near 0.6 cycle a period).

Not covered: a slip that the injection pulls unevenly (faster away from the lock point, slower
near it) was not counted; the model's rail case was the one run.
