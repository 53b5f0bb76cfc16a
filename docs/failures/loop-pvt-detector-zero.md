# Loop: over process, supply and temperature the detector's zero is not found everywhere

(This note is about the sweep as it stood on 2026-12-19, on the earlier framing. `make pvt` now
runs the whole loop bench at fourteen points; its results and misses are in docs/pvt.md and
docs/failures/pvt-bias-swing.md.)

Symptom: earlier runs of the loop bench at points between and beyond the corners (with the
earlier trim deck: third period, windows from rising clk1.6 crossings) found P - F negative at
every code tried at one point, not monotonic at another, a slope of about 7 ps a code at a
third, and the loop's operating point failing at a fourth. The sweep `make pvt`
(benches/pvt.py; results in docs/pvt.md, generated) now runs the new trim deck at twelve points
(five process corners at 1.14 V, 105 C and at 1.26 V, -40 C; tt also at 1.14 V, -40 C and
1.26 V, 105 C; passives with the process corner), three or four codes a point, and the whole
loop deck's start.

What it found (schematic, work tree, runs of 2026-12-19 12:47 to 13:55 UTC; the figures are in
docs/pvt.md): 6 of 12 points met.

1. Met (one zero, monotonic over the codes that held their lock): ss, ff, sf and fs at 1.14 V,
   105 C (zeros at codes 164, 188, 230, 169; slopes 1.1, 0.55, 0.43, 0.55 ps a code) and ff and
   sf at 1.26 V, -40 C (150 and 82; 0.70 and 0.51 ps a code). The ss point is the slow corner's
   P, V, T: its zero, 164 from periods 5 and 6, agrees with the loop bench's trim (162 from
   periods 9 and 10). Lock states differ between codes of one point (the brackets in the
   table); see loop-detector-lock-state.md.
2. The zero can lie far from the tuning sweep's 3.2 GHz code, the trim's starting point: 38
   codes below it at ff, 1.26 V, -40 C (zero 150, sweep 188), 56 codes above at sf, 1.14 V,
   105 C, and at or beyond code 255 at tt, 1.14 V and 1.26 V, 105 C (P - F -0.58 and -4.9 ps
   at 255: no zero in the band, a failure). At tt, 1.14 V, 105 C this is not the injection's
   pull: at code 205 the trim deck's circuit with injection disabled (inj_en held low; run
   build/exp/noinj_tt105) ran at 313.18 ps (3.1930 GHz), the same as between injections with
   it on (313.185 ps), where the oscillator deck, from which the sweep's code comes (a parabola
   through three points of the band, the bias an ideal 100 uA, a 4 ns run from a kick), had
   3.2 GHz. So there the tuning sweep's frequency is 7 MHz off the loop's circuit, and the band
   chosen from it leaves the loop's zero beyond the end of the fine-tune range.
3. At -40 C with tt the tank does not hold its lock at the sweep's 3.2 GHz code: it runs 17 to
   20 MHz fast there (310.5 to 310.8 ps between injections) and slips; at 1.14 V only code 108
   held (P - F +7.3 ps), so the zero lies below it, outside the codes tried. At fs, 1.26 V,
   -40 C P - F was +0.08 ps at 126, the lowest code tried, so the zero lies just below it.
   Nor is this the injection's pull: at tt, 1.14 V, -40 C, code 168, the trim deck's circuit
   with injection disabled (run build/exp/noinj_ttm40) ran at 310.57 ps (3.2199 GHz), as with it
   on (310.54 ps).
4. The operating point fails at 1.26 V, -40 C (every trim start at fs, ss at code 110, tt at
   141) and at tt, 1.26 V, 105 C, code 232: "timestep too small" at the transient's start, with
   NaN node voltages from the first iteration (a singular matrix at a band-bank rhigh resistor
   at ss). With .nodeset hints for bias_beta's core and the divider's CML stages
   (benches/pvt.py, OP_HINTS) fs started; ss (trim and the whole loop deck) and tt still did not.
   The whole loop deck's start failed at ss, 1.26 V, -40 C with and without the hints, and at
   fs, 1.26 V, -40 C it needed them.

Cause: (2) and (3) come from the preset path, not the detector: the tuning sweep's oscillator
deck does not reproduce the loop's tank frequency at the temperature ends (7 MHz slow at tt,
1.14 V, 105 C; 20 MHz fast at tt, 1.14 V, -40 C), and the band and the trim's first code come
from it. The tank's amplitude differs with it: in the loop's circuit without injection 1.18 V
(105 C) and 0.82 V (-40 C) differential peak, in the oscillator deck at the same band and vtune
1.00 and 1.06 V. The oscillator deck fed the core an ideal 100 uA where the loop has
bias_beta, whose current moves with temperature, and the tank's frequency moves with its
amplitude (here about 27 MHz for 0.36 V): the candidate, not yet checked by a run of the
oscillator deck with bias_beta.
(4) is ngspice's operating point under the start's .ic at 1.26 V, -40 C: not found.

Fix: partly. The trim deck is the loop's own circuit, so the trim's zero is the loop's wherever
its search reaches it. The band choice and the start of the trim's search come from the
oscillator deck, which now takes bias_beta's outputs as the loop does; its settled tank
follows the loop's circuit within 0.032 ps at the two points where it was furthest off (the
last section). Open: the loop deck needs the operating-point hints the sweep uses (and more,
at ss, 1.26 V, -40 C); the detector's lock-state dependence (loop-detector-lock-state.md); the
sweep's search of three or four codes, which does not reach a zero 40 or more codes from its
start; the sweep itself with the deck as it is now (not run again). The injection circuit was
not changed: at the point where the sweep's code was furthest off (tt, 1.14 V, 105 C) the
injection did not pull the tank's frequency.

Checked (schematic, 2026-12-19, hand runs of the oscillator deck, build/exp/bias of the work
tree): the oscillator deck at tt, band 14, with bias_beta's three outputs in place of the
ideal 100 uA sources, injection off:

| point | code | ideal 100 uA: GHz, amplitude (V) | bias_beta: GHz, amplitude (V) | the loop's circuit between injections |
|---|---|---|---|---|
| tt, 1.14 V, 105 C | 205 | 3.20325, 1.014 | 3.19185, 1.177 | 313.185 ps (3.1930 GHz), 1.18 V |
| tt, 1.14 V, -40 C | 168 | 3.20199, 1.066 | 3.21715, 0.870 | 310.54 ps (3.2202 GHz), 0.82 V |
| tt, 1.2 V, 27 C | 168 | 3.20006, 1.058 | 3.20035, 1.055 | |

With bias_beta the deck follows the loop's circuit to within about 1 to 3 MHz (the rest being
the deck's 4 ns run from a kick against the loop's settled tank, and the DAC and divider
chain's loads): the cause of (2) and (3) is bias_beta's current, which rises with temperature
(the tank's amplitude with it), against the ideal 100 uA of the oscillator deck. At the ends
of the tuning range the change is small: band 31 at the DAC's bottom 2.81604 GHz at slow
(2.81797 ideal), band 0 at its top 3.59761 GHz at fast (3.59392 ideal), against the limits
3.12 and 3.28 GHz.

With the deck so biased (its first try, at 5 ps steps; work tree, schematic, 2026-12-19 18:55
to 20:25 UTC, `make pvt` with two jobs, run folders build/pvt/POINT/): the sweep was stopped
before its end, with 205 of its runs made, so docs/pvt.md (generated only at the end) still
holds the sweep before the fix. The
trim deck's P - F at the codes it reached (ps; the drift over the last period in brackets):

| point | P - F at code (drift) | a zero between the codes tried |
|---|---|---|
| tt, 1.14 V, 105 C | 131: -8.00 (-0.35); 145: -0.21 (-0.29); 161: +8.84 (-0.34) | yes, near 145 |
| ss, 1.14 V, 105 C | 155: -6.91 (-1.41); 165: +2.45 (-0.77); 185: +14.52 (-1.37) | yes, near 162 |
| ff, 1.14 V, 105 C | 104: -0.42; 105: +0.13; 134: +17.39 | yes, near 105 |
| sf, 1.14 V, 105 C | 102: -11.51; 123: -0.17; 132: +4.89 | yes, near 123 |
| fs, 1.14 V, 105 C | 159: -5.63; 169: -0.05; 189: +10.95 | yes, near 169 |
| tt, 1.14 V, -40 C | 160: -1.40 (-0.11); 190: +16.27 (-2.37) | yes, between 160 and 190 |
| ff, 1.26 V, -40 C | 143: -5.51 (+0.91); 173: +13.54 (-2.05) | yes, between 143 and 173 |
| sf, 1.26 V, -40 C | 149: -3.45; 154: -0.05; 179: +16.17 (-2.16) | yes, near 154 |
| fs, 1.26 V, -40 C | 113: operating point failed; 143: +12.07 (with the hints) | no |
| ss, 1.26 V, -40 C | 139: operating point failed, with the hints too | no |
| tt, 1.26 V, 105 C | 176: operating point failed, with the hints too | no |
| tt, 1.26 V, -40 C | 205: operating point failed, with the hints too | no |

So with the oscillator deck biased as the loop is, the band and the trim's first code come out
where the loop's detector has its zero, and the sweep found a zero between the codes it tried
at 8 of the 12 points (the monotonic slope and the loop's start were not all reached before
it was stopped). What is left is the trim deck's operating point at 1.26 V (four points, three
of them failing with the hints as well): the trim deck has no earlier run of its own circuit
to take a solution from, as the loop run takes the start run's (loop-fast-operating-point.md).

Fix (the oscillator deck's bias, 2026-12-20): the oscillator deck (benches/blocks/osc_core.sp)
feeds osc_core, div_cml2 and cml_buf from bias_beta, with the level above's 7.5 fF bias routes,
as the loop does, so that the tuning sweep, the band choice, the model's band frequencies and
the sweep over process, supply and temperature see the loop's tank. A first try of it was
reverted: in the clean-clone CI run at commit 521448c the blocks bench at fast stopped in its
tuning sweep, band 7 at the DAC's top ("Timestep too small; time = 3.99007e-09, timestep =
6.25e-24: trouble with node vtn#branch", 10 ps before the run's end). That was the numerics,
not the circuit: trapezoidal ringing of the MOS varactors' internal nodes at the sweep's 5 ps
steps, met at the short step onto the corner of the pulse's edge; bias_beta sat at its
operating point throughout (docs/failures/osc_core-deck-fast-band7.md). The deck now runs at
3 ps steps, as the trim and loop decks do.

Checked (schematic, work tree, 2026-12-20; `signoff sim signoff/nepilo.toml blocks --corner C`
with `--jobs 2`, one corner at a time): every run of the deck ran at the three corners (the
tuning sweep's 96 a corner, the preset's refining runs, the model's correction, operating-point
and injection runs, and at tt the noise budget's oscillator runs); the figures, with the
clean-clone CI run's at commit 1e330a9 (ideal bias, 5 ps steps) in brackets:

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| fmin_ghz | 2.925 (2.924) | 2.817 (2.818) | 3.041 (3.037) | <= 3.12 |
| fmax_ghz | 3.4865 (3.485) | 3.377 (3.381) | 3.599 (3.594) | >= 3.28 |
| band_overlap_pct | 102.4 (104.1) | 71.77 (74.76) | 136.9 (137.6) | >= 20 |
| preset band, code | 14, 161 (14, 168) | 8, 164 (8, 147) | 21, 155 (21, 173) | |
| coldstart_us (model) | 78.22 (78.21) | 62.85 (67.98) | 78.22 (88.46) | <= 500 |
| lockloss_cycles (model) | 5.699 (5.042) | 5.395 (5.892) | 5.574 (5.759) | <= 8 |
| rj_ps (budget, an estimate) | 1.170 (1.170 in the CI run at 65da74b) | | | <= 1.5 |

The bench's time (from its start to its command log's last line, with two jobs, beside other work on
the machine): 37.5 minutes at tt (with the noise budget), 31.1 at slow, 32.6 at fast. Every tuning
run started bias_beta at its working point (pg 0.6281, 0.5240, 0.7373 V at tt, slow, fast, as in its
header), and no log of the sweep or of the model's runs held "timestep too small".

Against the loop's circuit (hand runs of the deck as it is now, build/exp/cmp/ of the work
tree: band 14 at the codes of the earlier table, DAC voltage code x vdd / 256, injection off; the sweep's run is 4 ns from the kick,
measured from 1.2 ns; the settled run 3 ps steps measured from 30 ns over 20 cycles, as the
blocks bench's correction runs):

| point | code | the sweep's run: period, amplitude | settled run: period, amplitude | ideal 100 uA, the sweep's run at 5 ps (the CI run's deck) | the loop's circuit |
|---|---|---|---|---|---|
| tt, 1.14 V, 105 C | 205 | 313.181 ps (3.19304 GHz), 1.177 V | 313.174 ps (3.19311 GHz), 1.176 V | 312.183 ps (3.20325 GHz), 1.014 V | 313.185 ps between injections, 313.18 without; 1.18 V |
| tt, 1.14 V, -40 C | 168 | 310.700 ps (3.21854 GHz), 0.870 V | 310.572 ps (3.21987 GHz), 0.818 V | 312.306 ps (3.20199 GHz), 1.066 V | 310.54 ps between injections, 310.57 without; 0.82 V |

The deck's settled run is within 0.032 ps (0.33 MHz) and 0.004 V of the loop's circuit at both
points; the sweep's short run within 0.01 ps at 105 C and 0.13 to 0.16 ps (1.3 to 1.7 MHz)
at -40 C, where the tank is still settling from its kick at 1.2 ns (0.870 V
against the settled 0.818 V); the blocks bench's correction rule takes the sweep's runs to the
settled ones. With the ideal 100 uA the sweep's run was 1.0 ps (10 MHz) from the loop's
circuit at 105 C and 1.8 ps (18 MHz) at -40 C. The sweep over process, supply and temperature
(`make pvt`) was not run again with this deck, so docs/pvt.md still holds the sweep before the
change; the runs of the first try (above) had the deck's bias as now, at 5 ps steps.
