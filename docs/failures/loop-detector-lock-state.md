# Loop: the detector's reading depends on the lock state

Symptom: at slow (ss, 1.14 V, 105 C; band 8) the trim deck (benches/trim.sp, the loop's circuit
with its logic held at one code; schematic, work tree) read P - F on two curves against the DAC
code, and which one a run lands on depends on the code:

| code | P - F (ps) | pair | tank phase (ps) | clk1.6 phase (ps) | state |
|---|---|---|---|---|---|
| 119 | -6.2 | 7, 8 | 164 | 368 | A |
| 120 | -5.3 | 9, 10 | 170 | 374 | A |
| 144 | -2.5 | 9, 10 | 151 | 355 | A |
| 147 | -1.8 | 9, 10 | 149 | 353 | A |
| 155 | -11.1 | 9, 10 | 308 | 200 | B |
| 159 | -84.3 | 9, 10 | 305 | 197 | B |
| 160 | +6.6 | 9, 10 | 304 | 196 | B |
| 162 | +0.9 | 9, 10 | 303 | 194 | B |
| 163 | +1.5 | 9, 10 | 302 | 194 | B |
| 168 | +4.6 | 7, 8 | 298 | 190 | B |

(tank phase: the tank's first rising crossing after the reference edge; clk1.6 phase: the
first falling clk1.6 crossing after it; runs build/exp/t_s119, t_s168, build/run/loop2.slow
and build/pvt/ss_1.14V_105C of the work tree.) In state A P - F moves by 0.1 to 0.2 ps a code,
in state B by about 1.2 ps a code; the loop run at code 119 went from A to B when it slipped,
and its P - F went from -6.7 to -22 ps at the same code.

Cause: the injection acts alike on both half cycles of the tank, so the tank has two lock
points half an output period apart, and the divider by 2 has two states an output period apart:
four lock states, whose clk1.6 edges lie 156 ps apart against the reference. Which one the
loop takes depends on the tank's phase at the first pulses, hence on the code and the start.
edge_gen frames the post-injection window from falling clk1.6 edges, so in each state its
closing edge falls at another time after the pulse. At slow the pulse comes 2.29 ns after the
reference edge, and the window closes 0.4 to 1.0 ns after it (at clk1.6, before edge_gen's
retiming delay). In state A the closing edge is the first falling clk1.6 edge after the pulse
(571 ps after it), made from the tank's first crossings after the pulse while the tank's
amplitude and phase are still recovering (its crossings 2.3, 1.6, 1.1 ps off the final grid
one to three cycles after the pulse) and the CML divider's delay with them (9 ps longer on that
edge, 2 ps on the next): the window sees about a quarter of the injected correction. In state B
it closes one clk1.6 cycle later and sees all of it. In state B at slow, besides, the falling
clk1.6 edge comes 190 to 200 ps after the reference edge, inside edge_gen's synchroniser
aperture at slow (184 to 203 ps, edge_gen's header), where the synchroniser resolves late.

Consequences: the loop's equilibrium code at slow is about 155 in state A (extrapolated from
144 and 147; a start at 155 already lands in state B) and 162 in state B (the loop bench's
trim: +0.93 ps at 162, and the loop locked there), the loop gain differs about sixfold between
the states, and a loop that changes state (a slip, a disturbance) finds its code off by several
codes. In state B the trim deck's P - F is not even monotonic: -11.1, -84.3, +6.6, +0.9, +1.5 ps
at codes 155, 159, 160, 162, 163 (the synchroniser's aperture).

Fix: open. What would remove it: the post-injection window must close at least about 0.7 ns
after the pulse (two clk1.6 edges) in every state, which at slow needs the pulse about 0.3 ns
earlier (inj_pulse's delay is 2.30 ns at slow against edge_gen's latest opening of 1.70 ns,
the spread of its RC delay over the corners being larger than edge_gen's), or windows one
clk1.6 cycle longer; and with four states 156 ps apart no placement keeps every state 80 ps
from the synchroniser's aperture, so one state at least is within about 78 ps of it. The sweep
over process, supply and temperature (docs/pvt.md) gives the states the trim deck found at
each point.

Tried: windows of four clk1.6 cycles (docs/failures/edge_gen-window-length.md): state A's
curve then sees 88 % of the correction, but state B, inside the synchroniser's aperture at
slow, is still not monotonic (-37.4 ps at code 162, where r1 fell on the closing edge). Not
kept.
