# osc_core: the extracted core misses core_fmax at every corner

Seen: signoff run signoff/osc_core.toml (layout/osc_core.py as committed with this note,
benches/core.sp: band code 0, vtune at the DAC's top, the tank's real loads): fmax_ghz
3.147 (tt), 3.066 (slow), 3.230 (fast) against at least 3.28. The same deck with the
schematic core: 3.486 (tt), 3.383 (slow). The drawn core runs 9.4 to 10 % slower.

Cause: the layout's wiring capacitance on the tank, 1086 fF in all. Removing one group at a
time from the extraction (its capacitors added to the schematic's own devices, tt; with all
of them 3.131 GHz at the first drawing) gave back:
- pi, ni to the substrate (131 fF a side, about 105 of it the Metal5 bottom plates of the
  4 x 55 x 55 um coupling caps; in series with 18 pF, so on the tank): +98 MHz
- the band switches' nodes ap(k), an(k) (ap4-an4 22 fF: the 12u ng=4 switches' own
  alternating finger strips, 1.2 fF each, in parallel with the open switch at code 0): +70 MHz
- pi-ni (29 fF, across the injection switch's 121 finger strips): +42 MHz
- outp-outn (24 fF at the first drawing, 20 of it in the pair): +36 MHz
- outp, outn to the substrate (41, 44 fF): +32 MHz; the injection gate's wiring: +20 MHz
The schematic's fixed MIM (its header: "reserve for extraction") was not yet made smaller.
Signoff also simulates the pair with rfmode=1 (its gate nets are the varactors' gate nets):
on the extracted core that measured 0.4 % faster than without it, so it is not the cause.

Attempts in the layout (fmax of schematic devices plus the wiring, tt):
- the pair's gate bars moved to the source side, away from the drains: outp-outn 20 -> 6 fF
  in the pair (3.131 -> 3.153 GHz);
- the injection switch's gate contacts at every other finger, and every collector's Metal2
  kept 0.8 um (injection switch) or 0.4 um (band switches) from the gate strap: inj-pi
  24 -> 18 fF, ap4-g4 16 -> 14 fF (3.153 -> 3.159 GHz).
What is left is the devices' own finger strips and the coupling caps' plates: no placement
removes them.

Fix (open): the fixed MIM xcfix made smaller in circuits/osc_core.spice, and the layout
with it. In the extracted netlist with only xcfix's size changed: 14.7 um gives fmax
3.440 (slow), 3.510 (tt) GHz and fmin 3.083 GHz (fast, band 31, DAC code 0); 15.2 um gives
fmax 3.393 (slow), 3.536 (fast) GHz and fmin 3.055 GHz (fast), margins of 113 and 65 MHz
like the schematic's 98 and 85. It raises the schematic core's band by as much, so it goes
with signoff/nepilo.toml simulating the extracted core (the layout key of its osc_core).

Tried (2026-12-20, work tree): xcfix 15.2 um on this drawing gave core_fmax 3.467 (tt), 3.396
(slow), 3.539 (fast) GHz; with the devices redrawn with fewer, longer fingers (1009 fF of
wiring) and xcfix 16.1 um, 3.447, 3.367 and 3.530 GHz, SIGNOFF PASS of signoff/osc_core.toml,
and on that extraction the tuning rows held at every corner (fmin at fast 3.052 GHz). Not kept:
the loop's benches on that extraction take about 3 hours a corner
(docs/failures/osc_core-extraction-runtime.md), and the smaller fixed MIM needs them; the
drawing and the schematic stay at 18.8 um until the loop bench fits CI's time.
