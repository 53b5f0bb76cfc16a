# osc_core: the extracted core misses core_fmax at every corner

Seen: signoff run signoff/osc_core.toml on the drawing with the schematic's fixed MIM
(benches/core.sp: band code 0, vtune at the DAC's top, the tank's real loads): fmax_ghz
3.147 (tt), 3.066 (slow), 3.230 (fast) against at least 3.28; the same deck with the
schematic core 3.486 (tt), 3.383 (slow). The drawn core ran 9.4 to 10 % slower. The clean-clone
CI run at commit 751567e read 3.1339, 3.0511, 3.2201 GHz on the drawing with the single-ended
fixed MIM (26.61u x 26.61u a side).

Cause: the layout's wiring capacitance on the tank (about 105 fF on each tank node, about
207 fF on each coupling node pi, ni, in series with the coupling caps and so on the tank).
Removing one group at a time from the extraction (its capacitors added to the schematic's own
devices, tt; with all of them 3.131 GHz at the first drawing) gave back:
- pi, ni to the substrate (131 fF a side, about 105 of it the Metal5 bottom plates of the
  4 x 55 x 55 um coupling caps): +98 MHz
- the band switches' nodes ap(k), an(k) (ap4-an4 22 fF: the switches' own alternating finger
  strips, in parallel with the open switch at code 0): +70 MHz
- pi-ni (29 fF, across the injection switch's 121 finger strips): +42 MHz
- outp-outn (24 fF at the first drawing, 20 of it in the pair): +36 MHz
- outp, outn to the substrate (41, 44 fF): +32 MHz; the injection gate's wiring: +20 MHz
Signoff also simulates the pair with rfmode=1 (its gate nets were the varactors' gate nets, on
the RF card then): 0.4 % faster than without it, so not the cause.

A second cause, in the bench: benches/core.sp fed osc_core's ibias from an ideal 100 uA, a
3.6 mA tail, the design point before the tail went to 1.5 mA (bias_beta's ib_osc, 42 uA at
tt). It now has the real bias_beta with the level above's 7.5 fF routes, as the block deck
has. On the same drawing (fixed MIM 26.61 um, coupling caps 18.2 pF, 36 tail units) core_fmax
read 3.1504 (tt), 3.0594 (slow), 3.2481 (fast) GHz at the design current (`signoff sim
signoff/osc_core.toml core`, 2026-12-21), against 3.1339, 3.0511, 3.2201 with 100 uA.

Attempts in the layout (fmax of schematic devices plus the wiring, tt, first drawing):
- the pair's gate bars moved to the source side, away from the drains: outp-outn 20 -> 6 fF
  in the pair (3.131 -> 3.153 GHz);
- the injection switch's gate contacts at every other finger, and every collector's Metal2
  kept 0.8 um (injection switch) or 0.4 um (band switches) from the gate strap: inj-pi
  24 -> 18 fF, ap4-g4 16 -> 14 fF (3.153 -> 3.159 GHz).
What is left is the devices' own finger strips and the coupling caps' plates: no placement
removes them.

Earlier attempt (2026-12-20): the fixed MIM across the tank at 15.2 um on that drawing gave
core_fmax 3.467 (tt), 3.396 (slow), 3.539 (fast) GHz; not kept then, because the loop's benches
still simulated the schematic core and a smaller fixed MIM would have moved the schematic's
bands past tune_low.

Fix (2026-12-21): both configurations now simulate the drawing's extraction merged by finger,
so the core is re-centred on it:
- the fixed MIM 22.5u x 22.5u a side (0.763 pF, was 26.61u, 1.066 pF), single-ended to vss as
  before (the common mode after an injection pulse);
- the coupling caps 4 x 41.25u x 55u a side (13.64 pF, was 4 x 55u x 55u, 18.19 pF): 108 / 111
  fF from pi / ni to the substrate instead of 131 / 134, and the injection's memory on them
  70 ns instead of 93 ns at slow (osc_core's header gives the trade);
- the tail 32 units instead of 36 (the failure note "osc_core: the tank's device voltages over
  the thin-oxide rating", third part): a smaller swing, about 2 MHz on fmax.
Hand runs of benches/blocks/osc_core.sp on the extraction with the fixed MIM edited in the
merged netlist (sweep settings: 4 ns, 5 ps steps, no injection; fmax band 0 at the DAC's top,
fmin band 31 at 0 V; GHz; coupling caps 18.2 pF unless said; 36 tail units, the design current):
| fixed MIM | slow fmax | slow fmin | tt fmax | tt fmin | fast fmax | fast fmin |
|---|---|---|---|---|---|---|
| 26.61 um | 3.0571 | 2.6494 | 3.1480 | 2.7442 | 3.2454 | 2.8483 |
| 22 um | 3.3681 | 2.8461 | 3.4541 | 2.9422 | 3.5436 | 3.0467 |
| 18 um | 3.6543 | 3.0165 | 3.7319 | 3.1127 | 3.8086 | 3.2160 |
| 22 um, 13.6 pF (plates scaled) | 3.3947 | 2.8623 | | | 3.5745 | 3.0667 |
| 22.6 um, 13.6 pF (plates scaled) | 3.3518 | 2.8361 | | | 3.5339 | 3.0404 |
| 23.2 um, 13.6 pF (plates scaled) | 3.3093 | 2.8099 | | | 3.4935 | 3.0140 |
| 22.5 um, 13.6 pF, drawn and extracted (36 tail units) | 3.3570 | 2.8393 | 3.4457 | 2.9369 | 3.5385 | 3.0433 |
("plates scaled": the extraction's pi/ni capacitance to vss lowered by the bottom plates' share,
105 fF x (1 - 41.25/55).) 22.5 um puts both ends about 77 MHz inside their rows at the corners
that set them (fmax at slow, fmin at fast).

After the fix: `signoff run signoff/osc_core.toml` (2026-12-21, the drawing with 32 tail units):
drc, lvs and pex pass; core_fmax 3.4481 (tt), 3.3594 (slow), 3.5418 (fast) GHz.
