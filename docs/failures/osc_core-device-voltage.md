# osc_core: the tank's device voltages over the thin-oxide rating

## What was wrong
The thin-oxide MOS (sg13_lv) are rated at 1.65 V on |Vgs|, |Vgd| and |Vds| (SG13G2 Process
Specification, sections 2.1 and 2.2). osc_core's tank is centred at vdd (the coil's centre tap)
and swung about 0.6 V a side: with 36 x 100 uA of tail current (3.5 mA) the single-ended peak
reached 1.89 V at fast (ff, 1.26 V, -40 C), 1.80 V at tt and 1.70 V at slow (schematic, band 0,
vtune 0, injection off). Every gate on the tank saw it: the varactors' gate to channel 1.89 V
at fast (vtune 0), an off band switch's drain to gate 1.74 V.

## Cause
The tank is current-limited: its swing scales with the tail current. The current had been set
for start-up margin and amplitude, and nothing bounded the peak against the rating.

## Fix
bias_beta's ib_osc output (xmo1) goes from two 24u/1u units to one 20u/1u device: 42.3 uA
(tt), 46.8 (slow), 40.0 (fast) instead of 99.6, 109.4, 94.4 (benches/blocks/bias_beta.sp, hand
runs 2026-12-21). The tail at balance is 1.52 mA (tt), 1.69 (slow), 1.44 (fast). The drawn
mirror is unchanged. At the same time the tail gate got an RC filter from the diode
(xrf rhigh, about 1 Mohm; xcib 1.2 pF on the tail gate; pole about 0.14 MHz).

## Figures after the fix (schematic, benches/blocks/osc_core.sp, copies that write every MOSFET terminal, run to 10 ns, steady window 8.5 to 10 ns; hand runs 2026-12-21)
| corner | worst, band 0, vtune 0 | band 0, DAC top | loop band, vtune 0 / top | differential peak |
|---|---|---|---|---|
| tt | 1.497 V (xv2, gate to channel) | 1.471 V (xs4 off, gate to source) | band 14: 1.434 / 1.421 V | 0.35 to 0.60 V |
| slow | 1.432 V (xv2) | 1.409 V (xs4) | band 8: 1.387 / 1.375 V | 0.33 to 0.59 V |
| fast | 1.576 V (xv2) | 1.541 V (xs4) | band 21: 1.494 / 1.467 V | 0.41 to 0.65 V |

Bands 0, 1, 2, 4, 7, 8, 14, 15, 16, 21, 24 and 31 were run; the worst is at band 0, vtune 0,
fast: 74 mV of margin. pi/ni go no lower than -0.03 V free running (the switch's junctions are
not forward biased). Tuning rows (the sweep's points that set them): fmin 2.938 / 2.827 /
3.062 GHz, fmax 3.535 / 3.418 / 3.657 GHz, least overlap 79.5 / 52.2 / 114.1 % (tt / slow /
fast). Layout: DRC 0 errors, LVS matched; 152.4 x 258.0 um.

## Still open
- Start-up margin (the pair's gm/2 over the tank's loss, AC at the operating point) at band 31
  is 1.52 (tt), 1.36 (slow), 1.74 (fast); 1.87 and 2.28 at band 0 (slow, fast). It was about
  2.2 at slow with 3.5 mA. The margin falls as about I^0.6 and the swing as I, so the pair as it
  is can't keep 2 at slow with a current that holds the rating; a wider pair (higher gm/Id)
  with the fixed MIM re-centred, or a tail current that rises at slow and falls at fast, would.
- Around an injection pulse (the deck's 50 ps pulse, 30 ps edges, 8 positions over a period)
  the switch's channel charge reached the tank's common mode through the coupling caps. The
  common mode, held only by the coil's centre tap, dipped about 0.3 V and rang back up to about
  0.3 V over vdd: 1.849 V at fast (band 0, vtune 0, varactor), 1.664 V (fast, band 0, DAC top,
  off band switch), 1.743 V (fast, band 21, vtune 0), 1.729 V at tt (band 0, vtune 0); pi/ni
  dipped to -0.21 V. The tail current does not set this excursion.

## Second fix: the fixed MIM single-ended
The fixed MIM across the tank (then two anti-parallel halves) gave the common mode nothing. As
two single-ended caps to vss, each twice the value (26.61u x 26.61u, xcfixa on outp, xcfixb on
outn; the same 0.53 pF differential), it holds 1.07 pF more a side in the common mode. The same
8 positions (schematic, build/run/oscv, SE_batch, 2026-12-21): fast 1.648 V (band 0, vtune 0),
1.554 (band 0, top), 1.581 (band 22, vtune 0); tt 1.546 (band 0), 1.499 (band 15); slow 1.463
(band 0): every device within 1.65 V, the least margin 2 mV at fast's top band at the DAC's
bottom with a pulse far from the lock point. pi/ni no lower than -0.02 V. The drawing follows
(layout/osc_core.py; DRC clean, LVS matched; 152.4 x 279.7 um). The locked loop's own figure
is worst_vmargin_v of the loop bench.

## In the loop
The loop bench's worst_vmargin_v over the lock criterion's 20 periods, every MOSFET of
osc_core, cml_buf, div_cml2 and inj_pulse_edge (clean-clone CI run at 751567e, schematic):
+0.235 V at tt (xs4, an off band switch, |Vgs| 1.415 V), +0.303 V at slow (xs4, 1.347 V),
+0.168 V at fast (xs3, 1.482 V): the row device_voltage met at every corner.

## Third: the re-centred top bands over the rating after one pulse
Seen (2026-12-21): with the core re-centred on its extraction (fixed MIM 22.5u a side, coupling
caps 13.6 pF a side; the failure note "osc_core: the extracted core misses core_fmax at every
corner") one pulse of the block deck on the free-running tank at fast, band 0, vtune 0 took a
varactor's gate to channel to 1.672 V (8 positions 37 ps apart from 8.0 ns, window 0.1 ns
before to 2 ns after the pulse; extracted core, 36 tail units, bias_beta's 42 uA; hand runs of
a copy of benches/blocks/osc_core.sp that measures |Vgs|, |Vgd|, |Vds| of every MOSFET of the
extracted osc_core). Band 8 read 1.649 V, band 16 1.626 V, tt band 0 1.582 V, slow band 0
1.494 V; free running the worst was 1.562 V (fast, band 0, vtune 0).

Cause: the smaller fixed MIM raises the top bands' frequency and tank impedance, and with them
the swing that follows a pulse far from the lock point (a start, not the locked state). Not the
coupling caps: the same case with 18.2 pF (the extraction's plate share scaled) read 1.668 V;
with the fixed MIM back at 26.61u it read 1.593 V (but then the top band misses core_fmax).

Attempts (same case, the tail's unit count edited in the merged extraction): 34 units 1.655 V,
32 units 1.637 V.

Fix: the tail 32 units (xmt m=32; the drawing's outer mirror rows lose their end units, the
centroid stays). The same checks on the extraction of that drawing (hand runs 2026-12-21),
free running / worst of the 8 pulse positions (V; the device):
| corner | band, vtune | free running | one pulse |
|---|---|---|---|
| fast | 0, 0 V | 1.524 (xv2) | 1.636 (xv1, gate to channel) |
| fast | 8, 0 V | 1.498 | 1.615 |
| fast | 16, 0 V | 1.475 | 1.595 |
| fast | 31, 0 V | 1.442 | 1.564 |
| fast | 0, DAC top 1.255 V | 1.449 (xs4, off, gate to drain) | 1.496 |
| tt | 0, 0 V | 1.451 | 1.549 |
| tt | 16, 0 V | 1.397 | 1.495 |
| tt | 0, DAC top 1.195 V | 1.384 (xs4) | 1.412 |
| slow | 0, 0 V | 1.390 | 1.457 |
| slow | 31, 0 V | 1.288 | 1.381 |
Least margin 14 mV (fast, band 0, vtune 0, a pulse far from the lock point). pi/ni no lower
than 0.012 V around these pulses. Cost: about 11 % less swing and start-up margin; at slow,
band 31, vtune 0 the steady differential peak is 0.298 V (0.356 V with 36 units) and the
envelope from a 1 mV kick grew by 1.99 from 2 to 4 ns (2.53 with 36): the margin's excess over
1 about three quarters of what it was (about 1.27 against 1.36). The loop bench's
worst_vmargin_v on this core has not been run.
