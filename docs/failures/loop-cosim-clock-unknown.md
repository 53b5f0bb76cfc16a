# Loop: sel never rose in the co-simulated loop

Symptom: in the first closed-loop run the window select stayed at 0 in every period, while
inj_en rose as expected; the co-simulation smoke deck had shown sel toggling.

Cause: the input bridge (adc_bridge) had in_low = 0.4 vdd and in_high = 0.6 vdd, and between
the two it outputs the unknown state. A reference edge that a time point catches inside that
band reaches the logic as 0 -> x -> 1, which Verilog counts as two rising edges, so the
toggle that makes sel (sel_p) toggled twice per period and never reached the falling edge as 1.
Whether it happened depended on the time steps (the smoke deck's narrow 0.59 / 0.61 band
rarely caught a point).

Fix: the loop bench's bridge has in_low = in_high = vdd / 2, so the logic sees only 0 and 1.
