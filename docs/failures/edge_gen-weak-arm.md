# edge_gen: the sel=1 window came out narrower at slow

Symptom: in the block deck (ideal 1.6 GHz clock through 200 ohm), the sel = 1 window was
1.43 ps narrower than the sel = 0 window at slow (1877.52 against 1878.95 ps), against
0.08 ps at tt and 0.12 ps at fast. Its opening edge (r1 rising) came 1.6 ps later after its
clock edge; the closing edges agreed within 0.2 ps.

Cause: the two windows differ only in where m, the input of the first retiming flip-flop r1,
comes from: a (sel = 1) or e (sel = 0). For sel = 1, m reached r1 late and soft:
1. The synchroniser's slave output a drove the next flip-flop, the sel latch's clock, the mux
   gate to m and its route. At slow, a rose to only 0.9 V before the slave went opaque and
   drooped to 0.87 V by charge sharing when the mux switched to it; m stood at 0.85 to 0.92 V
   at r1's sampling edge.
2. m for sel = 1 also waited for the sel latch (sq switches 0 to 1 after a rises, in every
   sel = 1 period that follows a sel = 0 one), so it rose after r1's clock had fallen. The
   falling first-stage node x of r1 then coupled into its precharging node y (0.3 um
   precharge device): y stood at 1.04 V instead of 1.09 V at the sampling edge, and r1n fell
   later. The sel = 0 input, e, had settled before r1's clock fell.

Tried: the synchroniser's second clock phase from a buffer of cka instead of clk: a came
40 ps later still and the sel = 1 window lost 61 ps at slow. Reverted.

Fix: (1) a and e each go through the same two-inverter buffer (ab, eb) into the mux;
(2) r1's precharge device is 1 um (y is at its rail 50 ps before the sampling edge in both
windows at slow);
(3) the sel latch is clocked by a itself, not ab, so that sq has settled before ab rises and
m follows ab as it follows eb (at slow m now crosses half swing 320 ps and 346 ps before
the sampling edge for sel = 1 and sel = 0; before, 245 ps for sel = 1). Block deck at slow:
1928.32 and 1928.33 ps. With (3) the short glitch on m when sel falls (150 ps, right after
a rose) is gone as well.
