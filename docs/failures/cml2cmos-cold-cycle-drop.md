# cml2cmos: a clk1.6 cycle lost after every pulse at ss, 1.14 V, -40 C

Seen: in the PVT sweep (benches/pvt.py, schematic blocks with the drawn core's extraction) the
point ss, 1.14 V, -40 C stopped in the model's cold start. The sweep's run of 2026-12-22 at
commit c67051b (build/pvt/ss_1.14V_m40C) showed how it got there:
- The pull deck (benches/pull.sp: the real tank, its pulse, div_cml2, cml2cmos and the first
  div_tspc2) read P - F of 650 ps at band 8, code 116, and 605 ps at code 104. In lock these
  are a few ps. The model took from them a pull of 223 MHz.
- In its waveform, clk1.6 had one period of 1254 ps after every pulse, while div_cml2's
  output kept every 627 ps cycle.
- The run with cml2cmos's inner nodes saved showed why. Its first stage's output x swung only
  0.38 to 0.79 V, and the second stage's y 0.40 to 0.76 V, where the block's header gave 0.08 to
  1.13 V at tt. The pulse shortens the divider's half cycle after it. That half cycle left y
  at 0.47 to 0.70 V, and clk1.6 fell only to 0.715 V, above vdd/2: one cycle was gone.
- With that pull the model's framing found no set of codes at DAC 128, 64 and 192. It took one
  at DAC 0 and went to TUNE. Its check then found a window open at the TDC read (a_win_closed,
  79.72 us).

Cause: at ss, cold, and 1.14 V, the threshold voltages are highest, so the self-biased
inverters at their trip point (about vdd/2) have the least overdrive. Stage 1 (1u/2u) into
xcc2 and stage 2's gate then has little gain at 1.6 GHz. The other 13 points had enough of it:
they locked, and their figures are in the PVT page.

Fix: cml2cmos's first stage at 2u/4u (xmn1, xmp1). The same pull run (hand runs, 2026-12-22,
the point's header and cells with the block's variants) then keeps every clk1.6 cycle: periods
517 to 732 ps, y 0.27 to 0.87 V, P - F 21 ps. Two other variants were tried:
- stage 2 at 2u/4u with xcc2 6u x 6u also kept every cycle (y 0.35 to 0.78 V);
- stage 2 coupled directly to x (no xcc2, xrf2) still lost them.
Stage 1 was taken, for the larger swing at y. At the three corners the block's deck now reads
195 / 155 / 246 uA (23 to 39 uA more), a delay of 162 / 259 / 95 ps (12 to 13 % less), and
duty 50.1 to 50.3 %. div_cml2's swing into it is 1.4 to 3.0 % lower (both decks' headers).
