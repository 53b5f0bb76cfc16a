# framing: the framing's DAC codes lay outside the tank's injection lock range

Cause: FRAME holds the loop off, so the tank must injection-lock at the DAC code in use. The
framing read its codes at the band search's mid code and retried at 64, 192, 0 and 255. The
band search decides by mid-code counts alone and leaves the band's mid code up to half a band
step (7 to 10 MHz) from 3.2 GHz, and the band's tuning curve is S-shaped: flat over codes 0 to
64 and 224 to 255, about 27 MHz between 96 and 208. On transistors the tank locks over about
11 MHz of free-running offset, so at typical none of the five codes lay inside it, and the
framing ended in frame_fail. The model hid it: its injection law was the single pulse's (slope
0.81, no limit but the quarter-cycle wrap, no pull in the blocks bench), which locks over about
22 MHz either way. The lock detector's rule (|e| within the window over a block, the block's
sum within LOCK_SUM) also passed a slipping tank, whose P - F averages near zero.

Seen (tt, extracted core, band 13; the pull deck, benches/pull.sp, the tank side of the loop's
circuit with injection on and the real DAC, 35 reference periods a code, hand runs 2026-12-23,
build/lockrange):

| DAC code | free-running offset (3 ps deck) | tank over the last 10 periods |
|---|---|---|
| 0 | -14.67 MHz | slips |
| 96 | -11.59 MHz | slips |
| 128 | -7.16 MHz | slips |
| 136 | -4.94 MHz | slips |
| 140 | -3.65 MHz | slips (a half-cycle slip at edges 22 to 25) |
| 144 | -2.27 MHz | locked (corrects -7.60 ps a period) |
| 152 | +0.67 MHz | locked |
| 160 | +3.66 MHz | locked |
| 168 | +6.57 MHz | locked (corrects +19.78 ps a period) |
| 172 | +7.95 MHz | slips slowly |
| 176 | +9.25 MHz | slips |
| 184 | +11.59 MHz | slips |
| 255 | +16.34 MHz | slips |

So the lock range is about -3.2 to +7.8 MHz of free-running offset (codes 141 to 171), and the
injection's pull between pulses is small (-0.05 to -0.23 MHz at the locked codes). In lock the
pulses correct at most about -10.8 and +23.1 ps a period (the slipping edge runs' most), while
one pulse alone moves the tank by up to -27.2 and +53.2 ps (the oscillator deck's single-pulse
sweep at code 160); the strength in lock is 0.38 to 0.49 (the corrections against the tank's
phase at the pulse, codes 144 to 168), the single pulse's slope 0.81. The model of this state
with those figures handed over (the work tree's model and bench with the logic before the
repair, loop bench at tt, 2026-12-23): its band search took band 12, and its cold start stopped
at 60.46 us on its check that no window lies across a TDC read that the loop uses
(a_win_closed): the framing had taken a set on a tank slipping at mid code, and tuning read its
windows across the reads.

Fix:
- The band search (rtl/band_search.sv) goes on, injection still off, to a search of the DAC code
  in the band taken: successive approximation on the eight bits, each probe counting div_clk
  over 1024 periods against 1025 (3.2 GHz + 3.125 MHz); the code taken lies between 3.2 GHz and
  3.2 GHz + 3.125 MHz of free-running frequency to within one code, inside the lock range with
  about 3 MHz to spare either side at typical. A band whose top code is slow, or whose code 0 is
  fast, steps the band once and searches again. FRAME starts at that code.
- The framing's retries (rtl/framing.sv) lie 16 and 32 codes either side of the code FRAME was
  entered with (4 to 6.4 MHz a retry on the steep part of a band), not at fixed codes.
- The lock detector (rtl/lock_detect.sv) counts a pair in the window only when the framing
  sample of its P interval read 1 (the pulse inside the post-injection window): a slipping tank
  moves the divider-framed window against the pulse and leaves it within a few slips.
- The model's injection law is the transistors' in lock: the strength from two pull-deck runs in
  lock at the corner, the single pulse's curvature scaled to it, the largest correction a side
  limited to 0.434 and 0.397 of the single pulse's largest steps (the shares of the runs above),
  the pull from the pull deck in both the blocks and the loop bench; and the model's band curves
  pass through dense points of the sweep (every 16 codes) in the band taken and its neighbours.
- The band search's DAC search steps the band once where the code it finds lies on a flat end
  of the curve (below code 96 or above 208): at tt the model's search took band 12, whose code
  for 3.2 GHz + 3.125 MHz is 80 (the loop would settle near its code 17, on the flat part,
  and run the DAC to the rail), and now goes on to band 13 at code 154.
- The row frame_lock (signoff/nepilo.toml, not locked) checks on transistors at tt that the tank
  locks at the codes that bound the DAC search's result.

After the fix (signoff sim of the loop and blocks benches at tt, slow, 2026-12-23, the work
tree): the model's cold start locks at 248.9 us at tt (band 12 taken by the band search, band 13
and code 154 after the DAC search's step; settled at code 150.5) and 156.7 us at slow (band 7,
code 125); on transistors at tt the tank locked at both codes that bound the DAC search's result
in band 13, 150 (-0.10 MHz on the model's curve) and 159 (+3.19 MHz), over the last 10
periods of a run of 25 pulses (frame_locked = 1; the bench now runs 17: both codes held within
1 ps from their 5th pulse). The logic bench's case slipping_tank (start mode 13 codes
below the settled code, 3573 of 30000 periods slipping) keeps the flag low; with the rule's fs
condition taken out of a copy of the logic the flag rose in it.
