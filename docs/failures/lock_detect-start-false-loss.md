# lock_detect: a false loss of the reference at start-up

Cause: the reference watch (div_clk domain) counts its own edges since the synchronised
reference Gray count last changed, and calls the reference lost after 3 edges with no change.
Its synchroniser (rg1 to rg3) resets to 00, as the count ref_g does. The reset value is no sample
of the reference, but the watch counted it as one: when the first sample after the div_clk
domain leaves its reset also reads 00 (the count has wrapped once), that sample and the reset
value show no change, and with div_clk off the reference's frequency two more samples may show
none, so alive fell and lost_t toggled with the reference running. The oscillator watch beside
it had a guard for the same start (armed, OSC_START); the reference watch had none.

Seen: an Icarus probe in start mode with div_clk starting late tripped it for 4 of 16 start
times at each of 92, 100 and 108 MHz, and the logic went TUNE, HOLD, FRAME; with div_clk running
from t = 0 it tripped at 92 MHz for 5 of 20 phases. The unit bench's case "reference watch at
power-up" (tb/tb_ctrl.sv: 16 late starts of div_clk 4.1 ns apart and 20 phases of a div_clk
running through the reset, at 92, 100 and 108 MHz) on the logic before the change: a false loss
at 16 of 48 late starts (92 MHz 7, 100 MHz 5, 108 MHz 4) and 2 of 60 phases (both at 92 MHz);
18 failed checks.

Fix: the reference watch is armed (rarmed) once the sampled count has been seen to change after
the domain's reset; until then its limit is REF_START (16) samples, as the oscillator watch's is
OSC_START (rtl/lock_detect.sv). With the change the same case reads 0 of 48 and 0 of 60, and a
reference stopped before the watch saw it change (div_clk started after the reference's fourth
edge, its count back at 00) is still caught: alive falls 18 div_clk edges after div_clk starts
(2 for the domain's reset, 16 samples) and lost_t toggles.

In the model the cold start showed it too: its first band probe ended 50 ns late. With the
change the model's cold starts run on another timing (coldstart_band31 first locks at 100.4 us,
was 115.8 us), and two statistical tests of tests/test_model.py, run on the commit of the change
and on the commit before it (82d572b), read outside their bounds only after it:
test_step_dither_removes_the_dead_zone, the dithered mean P - F at tt's step 1.068 ps against
its bound of 1 ps (the other three figures as before: 6.050, 2.066, -0.298 ps), and
test_pull_line_moves_the_settled_code, the settled code's move with a -1 MHz pull 6.61 codes
(before: 7.59) against 8.86 +- 25 % (6.65 to 11.08). Both are left as they are, failing: open.
