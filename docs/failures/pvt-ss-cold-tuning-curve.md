# PVT: at ss, 1.14 V, -40 C the transistor loop, started from the model's code, does not lock

Seen: the PVT sweep at commit 605027c (`make pvt` on a clean clone, 2026-12-22; the point's
command log, build/pvt/ss_1.14V_m40C of that run). This was the first run at this point that
got past the model's cold start (cml2cmos's fix: docs/failures/cml2cmos-cold-cycle-drop.md).
- The model locked in 74.8 us and settled at band 8, DAC code 108.1.
- The transistor loop started there and did not lock. Over the 20 periods judged, the output
  had 31 cycles in three reference periods and 32 in the others: it slipped one cycle about
  every seven periods. That is about 15 MHz below 3.2 GHz.
- The detector read no window pair: read interval 0 held no window opening. The frame code
  of the start run (11) was not the code that held the pulse at the loop's end (0).

Cause: the model's tuning curve for band 8 is wrong by about 12 MHz near the loop's code.
- The model draws each band as a parabola through three points: the DAC's two ends, and, for
  the tuning band, the preset point (benches/model_params.py).
- The transistors read, in band 8 (3 ps steps, 15 ns runs):
  - 3.1794 GHz at vtune 0;
  - 3.1880 GHz at 0.517 V (code 116);
  - 3.2051 GHz at 0.735 V (code 165, the preset);
  - 3.2088 GHz at the top, 1.1355 V (the tuning sweep, corrected).
- So the curve rises 8.6 MHz over the first 0.52 V, 17 MHz over the next 0.22 V, and 3.7 MHz
  over the last 0.40 V. It is an S, steep in the middle. At the other 13 points the model's
  curve missed the operating point's measured frequency by 4.1 MHz or less
  (param_op_model_ferr_mhz: -0.9 to +4.1), and the loop locked.
- The parabola through the three points puts 3.2 GHz near code 116. There the transistors run
  12 MHz low (param_op_model_ferr_mhz = 11.95). The model's pull deck and its settled code
  lie on that wrong part of the curve.
- At code 108 the tank runs about 14 MHz low. That is outside what the injection holds at this
  point (injection strength 0.80). The tank slips, and the start run's frame code is the
  framing rule on a slipping tank.
- The logic itself does not use the model's curve: with the tank unlocked at mid code, its
  framing moves the DAC (64, 192, 0, 255) until a set qualifies. The co-simulated logic starts
  from the model's codes, so this bench does not show whether the logic's own start locks
  here.

Attempts at this point:
1. edge_gen_div's deck framed with its reference shifted (nepilo_bench.py, edge_gen_div_framed).
   Then the model's cold start stopped at a window open at the TDC read
   (docs/failures/pvt-bias-swing.md).
2. cml2cmos's first stage at 2u/4u. With it the model locks and the transistor loop runs. It
   does not lock, for the cause above.

Not built: a model curve that holds an S-shaped band, for instance one drawn through the
measured operating point as well, or pieces between measured points.

Status: a listed miss of the PVT sweep (docs/pvt.md and the README's list of what is not
covered). The sweep is not a gate of CI.
