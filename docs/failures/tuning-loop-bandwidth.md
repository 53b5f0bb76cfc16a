# tuning loop: about twice the specification's 5 kHz at tt, its gain set from a parabola's slope

Cause: the loop's gain was one power-of-two shift (GAIN = 8, a pair's e times 256), chosen
with the oscillator's gain read from the three-point parabola of the band (about 0.13 MHz a
code at tt), which put the bandwidth near 4 kHz. The loop's gain follows the band's local
slope where it settles, and the varactors' S-shaped curve is about three times as steep there
(the band's middle): the loop ran at about twice the bandwidth, and the noise budget's TDC
part, taken at the parabola's bandwidth, was low by the square root of that.

Seen (tt, extracted core, band 13; benches of the work tree, 2026-12-23):
- the transistors' own gain at the settled code (the pull deck, the tank side of the loop's
  circuit with injection on, at codes 147 and 155 either side of the model's settled code
  150.5): P - F rose 1.127 ps a code, 361 kHz a code of the tank's frequency with injection on;
  with the TDC step of the same run (50.95 ps) and the shift 8 that is L = 1.38e-3 a pair and
  11.0 kHz (budget/model.py, loop_bandwidth);
- the model with the band's dense points (every 16 codes): 365 kHz a code at its settled code,
  10.7 kHz (the blocks bench's budget_loop_bw_khz, a signoff sim at tt).

Fix: GAIN takes a mantissa beside the shift (rtl/nepilo_ctrl.sv, rtl/regs.sv: the accumulator
steps by (e x m) << s, GAIN[7:4] = m, 0 read as 1, GAIN[3:0] = s), reset value m = 7, s = 4
(e x 112, 0.4375 of e x 256); the product is registered at the pair's edge (the flow's first
run of the multiplier in the accumulator's path missed setup by 3.08 ns at global route), so
the accumulator's first step comes one edge later (edge 5). The budget takes the oscillator's
gain where the model settles (its band's line through the dense points, times 1 +
inj_pull_slope), not at the preset point, and the GAIN register's factor; the loop bench at tt
measures the transistors' own gain there (row loop_bandwidth, signoff/nepilo.toml). With it, at
tt: 4.82 kHz from the transistors, 4.88 kHz from the model (budget_loop_bw_khz, the row
tuning_bandwidth), against 4 to 6 kHz.
