# osc_core: the varactors' RF card and the tank decks' time step

Symptom: the tank decks (the oscillator deck, the trim deck, the closed loop) ran at 3 ps
largest steps because osc_core's MOS varactors were on the kit's RF card (sg13_lv_nmos with
rfmode=1): its stiff internal nodes rang at 5 ps steps and stopped the oscillator deck and the
trim deck with "timestep too small" (the failure notes "osc_core deck: the tuning sweep's run
stopped at fast, band 7, with bias_beta in the deck" and "Loop: "timestep too small" at the
varactor's gate node"). The same card made signoff's extraction put the cross-coupled pair
on the RF card too (its gates are on the varactors' gate nets), so the extracted oscillator
deck cost 12.3 times the schematic's CPU, against 5.7 times with the plain card throughout at
5 ps (the section on the extracted core below).

Cause: the RF card (sg13g2_moslv_parm.lib, rfmode terms) adds a non-quasi-static channel
(swnqs 5, internal nodes), gate, bulk and junction resistances, and other charge-model width
and fringe terms. Only xv1 and xv2 had it in the schematic; nothing in the design needed it
(below).

Fix: the varactors on the plain card (no rfmode on the instance, the kit's default 0), as
every other MOSFET of osc_core; the oscillator deck (benches/blocks/osc_core.sp) at 5 ps
largest steps. The reasons are in osc_core's header, section Device cards, and the deck's
Numerics.

All runs below: schematic, hand runs in the work tree on 2026-12-21 (one ngspice thread each,
two at a time, on a machine with a load of 5 to 8 on 8 cores, so CPU figures carry about a
fifth of noise), through a copy of benches/ngrun.py's hand header and cells with the
varactors' rfmode set per run; CPU is user plus system time of the ngspice process.

## Tuning rows (the blocks bench's sweep)

The oscillator deck with inj=0 and tstop=4.0n (as benches/nepilo_bench.py's tuning() sets it),
every band at the DAC's bottom, middle and top (dac_r2r8's deck's vmin and vmax at the corner:
0 to 1.195313 V tt, 0 to 1.135537 V slow, 0 to 1.255092 V fast), the rows by that script's
tuning_figures(); 96 runs a corner, every one ran to its end.

| corner | card, step | fmin_ghz | fmax_ghz | band_overlap_pct (pair) | range top/bottom (band steps) | sweep CPU s |
|---|---|---|---|---|---|---|
| tt | RF, 3 ps | 2.9250 | 3.4865 | 102.4 (7/8) | 2.10 / 2.21 | 417 |
| tt | plain, 5 ps | 2.9291 | 3.4873 | 82.0 (15/16) | 1.90 / 1.96 | 295 |
| tt | plain, 6.25 ps | 2.9279 | 3.4853 | 82.3 (15/16) | 1.90 / 1.97 | 234 |
| slow | RF, 3 ps | 2.8172 | 3.3773 | 71.8 (15/16) | 1.79 / 1.87 | 461 |
| slow | plain, 5 ps | 2.8207 | 3.3780 | 53.6 (15/16) | 1.61 / 1.66 | 274 |
| slow | plain, 6.25 ps | 2.8197 | 3.3761 | 53.9 (15/16) | 1.61 / 1.65 | 262 |
| fast | RF, 3 ps | 3.0408 | 3.5993 | 137.0 (7/8) | 2.47 / 2.61 | 468 |
| fast | plain, 5 ps | 3.0452 | 3.6005 | 115.0 (15/16) | 2.24 / 2.34 | 265 |
| fast | plain, 6.25 ps | 3.0440 | 3.5984 | 115.1 (7/8) | 2.24 / 2.34 | 246 |

The RF card at 3 ps gives the figures of the clean-clone CI run at commit 07e8795 (2.925 /
2.817 / 3.041, 3.486 / 3.377 / 3.599 GHz, 102.4 / 71.77 / 136.9 %) to the digits printed.
Rows: fmin <= 3.12, fmax >= 3.28, overlap >= 20: met with either card at every corner.
What the plain card costs: the least overlap falls by about 20 points (slow 71.8 -> 53.6 %,
33.6 points over its row), because the overlap is about the range over the band step less
one; fmin rises by 3.5 to 4.4 MHz (fast 3.0452 GHz, 75 MHz under its row) and fmax by
0.7 to 1.2 MHz. The range ends, set by the bank and the fixed MIM, hardly move; nothing is
resized for it.

The card alone (both at 3 ps; bands 0, 7, 14, 31 at the three vtunes, 12 runs a corner):

| corner | frequency, plain - RF | amplitude, plain / RF | varactor range, plain against RF (bands 0 / 7 / 14 / 31) |
|---|---|---|---|
| tt | +2.2 to +7.1 MHz | +0.50 to +2.45 % | 40.2 / 36.1 / 32.7 / 26.2 against 44.2 / 39.8 / 36.3 / 29.4 MHz (9.1 to 10.9 % smaller) |
| slow | +1.9 to +6.5 MHz | +0.41 to +1.93 % | 34.5 / 30.9 / 27.8 / 22.1 against 38.2 / 34.2 / 31.0 / 24.9 MHz (9.5 to 11.1 % smaller) |
| fast | +2.5 to +7.9 MHz | +0.57 to +2.89 % | 46.2 / 41.6 / 38.0 / 31.0 against 50.5 / 45.7 / 41.8 / 34.4 MHz (8.6 to 10.0 % smaller) |

The largest frequency difference is at the DAC's bottom (the varactor at its largest
capacitance), the smallest at its top. The amplitude is the RF card's resistances' loss.
Neither card is silicon; the overlap's margin covers the difference between them.

## Time step: the oscillator deck against 1.5 ps

Plain card; bands 0, 7, 14 and 31 at the DAC's bottom, middle and top, the sweep's runs (4 ns,
6 cycles from 1.2 ns). Frequency less that at 1.5 ps, over the 12 points of each corner:

| corner | 3 ps | 5 ps | 6.25 ps | amplitude, any step | CPU a run 1.5 / 3 / 5 / 6.25 ps |
|---|---|---|---|---|---|
| tt | -0.55 to -0.95 MHz | -1.87 to -3.22 MHz | -3.02 to -5.19 MHz | within 0.08 % | 7.5 / 4.1 / 3.2 / 2.3 s |
| slow | -0.49 to -0.88 MHz | -1.67 to -2.99 MHz | -2.67 to -4.84 MHz | within 0.12 % | 7.7 / 3.8 / 2.9 / 2.7 s |
| fast | -0.62 to -1.02 MHz | -2.09 to -3.42 MHz | -3.37 to -5.47 MHz | within 0.06 % | 7.8 / 4.2 / 3.0 / 2.6 s |

(CPU: the mean of the 12 runs.) The error goes as the step squared and as the frequency
squared, the trapezoidal rule's (w h)^2/12 (at 5 ps and 3.45 GHz, 3.4 MHz): the largest at
band 0, the smallest at band 31; at 5 ps the runs averaged 4.9 ps a step (815 points in 4 ns).
On the rows: at 5 ps fmin reads about 1.9 MHz and fmax about 3.2 MHz below a 1.5 ps run; the
overlap, a difference of neighbouring bands, hardly moves with the step (between 5 and
6.25 ps by 0.4 point at most; no whole sweep was run at 1.5 ps).

The deck as it stands (band 16, vtune 0.6 V, one injection pulse at 4 ns, 5.3 ns), plain card:

| corner | step | freq GHz | amp V | idd mA | inj shift ps | pulse at ps | residual % | cgate fF | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.5 ps | 3.1644 | 1.0392 | 3.579 | +52.0 | 45.0 | 14.4 | 289.8 | 9.8 |
| tt | 3 ps | 3.1636 | 1.0392 | 3.580 | +51.3 | 44.1 | 14.4 | 290.9 | 5.8 |
| tt | 5 ps | 3.1620 | 1.0392 | 3.580 | +49.7 | 42.0 | 14.3 | 290.0 | 3.7 |
| tt | 6.25 ps | 3.1605 | 1.0392 | 3.582 | +48.3 | 40.2 | 14.2 | 305.9 | 3.1 |
| slow | 1.5 ps | 3.0571 | 1.0150 | 3.771 | +63.2 | 233.3 | 17.0 | 272.0 | 8.3 |
| slow | 5 ps | 3.0550 | 1.0150 | 3.775 | +63.6 | 230.6 | 17.7 | 271.3 | 3.1 |
| slow | 6.25 ps | 3.0536 | 1.0151 | 3.774 | +63.2 | 229.0 | 18.2 | 284.9 | 2.5 |
| fast | 1.5 ps | 3.2768 | 1.0826 | 3.508 | +40.6 | 180.9 | 12.1 | 317.9 | 8.8 |
| fast | 5 ps | 3.2742 | 1.0823 | 3.509 | +38.3 | 177.9 | 11.7 | 317.3 | 4.3 |
| fast | 6.25 ps | 3.2726 | 1.0824 | 3.514 | +37.0 | 176.0 | 11.4 | 325.9 | 2.2 |

The shift follows where the pulse falls in the cycle (the frequency moves the pulse by 2 to 3
ps at 5 ps; the shift's slope there is about 0.6 ps a ps, the header's table). The gate charge,
integrated over the pulse's 50 ps, reads 5 to 6 % high at 6.25 ps and within 0.5 % at 5 ps.
With the RF card at 3 ps: 3.1589 / 3.0525 / 3.2704 GHz and 1.025 / 1.003 / 1.063 V.

## Time step: the trim deck against 1.5 ps

A copy of benches/trim.sp at tt in the build folder (the loop's circuit with the logic held,
band 14, npair 9, 109 ns; only the tran line's largest step changed, and a print of the time
points), the plain card unless marked. First at the deck's own code 156 with its vt 0.84 V
(the .ic of vtune above the DAC's 0.731 V at that code, so vtune drifts down through the
run), then at codes near the zero with vt the DAC's voltage at the code (as the bench sets
them).

| run | code | P - F ps (pair before) | tank period between injections ps | injected cycle ps | tank phase ps | clk1.6 phase ps | drift ps | time points | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| RF card, 3 ps | 156 | +11.75 (+11.67) | 312.118 | 324.30 | 238.8 | 33.7 | -1.06 | 36719 | 562 |
| 1.5 ps | 156 | +27.37 (+25.80) | 311.575 | 340.31 | 211.1 | 6.9 | -3.30 | 72832 | 1046 |
| 3 ps | 156 | +24.71 (+23.40) | 311.671 | 337.56 | 216.6 | 12.3 | -2.72 | 36514 | 502 |
| 5 ps | 156 | +18.48 (+17.84) | 311.890 | 331.13 | 227.9 | 23.3 | -1.68 | 21975 | 367 |
| 6.25 ps | 156 | +13.43 (+13.16) | 312.062 | 325.95 | 236.4 | 31.5 | -1.15 | 17628 | 271 |
| 5 ps | 132 | -9.36 (-9.29) | 312.740 | 299.06 | 103.1 | 209.9 | +0.51 | 21975 | 372 |
| 5 ps | 149 | +1.51 (+1.56) | 312.425 | 304.23 | 89.7 | 196.6 | +0.13 | 21974 | 376 |
| 1.5 ps | 133 | -0.56 (-0.52) | 312.481 | 302.33 | 92.2 | 199.0 | +0.18 | 72832 | 1120 |
| 6.25 ps | 158 | +2.17 (+2.25) | 312.405 | 304.88 | 88.8 | 195.8 | +0.16 | 17624 | 375 |
| 3 ps | 138 | +0.20 (+0.24) | 312.460 | 303.05 | 91.3 | 198.1 | +0.21 | 36514 | 628 |

At one code the step acts as a shift of the tank's frequency: 5 ps lengthens the tank's
period between injections by 0.32 ps (3.2 MHz) against 1.5 ps, 3 ps by 0.10 ps, 6.25 ps by
0.49 ps, and P - F moves with it by about 28 ps per ps of period (+27.4 at 1.5 ps, +18.5 at
5 ps): at code 156, 5 ps reads P - F 8.9 ps lower than 1.5 ps. The code 156 runs are not
locked in the loop's lock state (P - F far from zero, the lock point still drifting 1 to 3 ps a
period). Near the zero, in the loop's lock state at tt (the first falling clk1.6 edge about
198 ps after the reference edge, as the CI run's loop at tt), the two steps agree once the code
absorbs the frequency: 5 ps at code 149 and 1.5 ps at code 133 read P - F +1.51 and -0.56 ps,
the tank's period 312.425 and 312.481 ps, its phase 89.7 and 92.2 ps, clk1.6 196.6 and
199.0 ps. Between codes 132 and 149 at 5 ps, P - F rose 0.64 ps a code, the tank's phase and
the clk1.6 phase fell 0.79 ps a code: with that slope the zero is at code 146.6 at 5 ps and
133.9 at 1.5 ps, and there the tank's period reads 312.47 and 312.46 ps, its phase 91.6 and
91.5 ps, the clk1.6 phase 198.4 and 198.3 ps, the injected cycle 303.5 and 302.6 ps. The 5 ps
trim's zero sits 12.8 codes above the 1.5 ps one (about 0.23 ps a cycle, the tank's numerical
frequency error; 2.4 MHz, as the oscillator deck reads at band 14); the loop's detector and the
tank read the same state there. 6.25 ps at code 158 (+2.17 ps) puts its zero at code 154.6,
20.7 codes above 1.5 ps, and there the tank's period 312.47 ps, its phase 91.5 ps, clk1.6
198.5 ps, the injected cycle 303.9 ps. 3 ps at code 138 (+0.20 ps) puts it at code 137.7,
3.8 codes above 1.5 ps, with the tank's period 312.46 ps, its phase 91.3 ps and clk1.6
198.1 ps. The zero's code moves as the step squared (3.8, 12.8, 20.7 codes at 3, 5, 6.25 ps,
about 0.56 codes per ps squared over 1.5 ps): 5 ps puts it 9 codes (about 1.7 MHz) above the
3 ps trim's. A loop run at one step started from a trim at another would start that far from
its zero, which its 5 kHz loop does not take up in a transistor run: the trim and loop decks
(and the model's runs of the same tank) need one step.

CPU of the trim deck: 5 ps 367 to 376 s, 6.25 ps 271 and 375 s, 3 ps 502 and 628 s (RF card
562 s), 1.5 ps 1046 to 1120 s; the machine's load moved between runs, so the time points are the
steadier measure of the cost: 5 ps takes 60 % of the 3 ps runs' points, 6.25 ps 48 %.

At slow and fast the trim deck ran through at 5 ps with the plain card (the corner where the
RF card had stopped it at 5 ps, loop-timestep-varactor's second occurrence, is fast), at the
band and code of the blocks bench's preset rule applied to this sweep (vt the DAC's voltage):

| corner, band, code | step | P - F ps (pair before) | tank period ps | tank phase ps | clk1.6 phase ps | drift ps | time points | CPU s |
|---|---|---|---|---|---|---|---|---|
| fast, 21, 148 | 5 ps | +7.43 (+7.59) | 312.293 | 94.8 | 129.8 | +0.21 | 21984 | 419 |
| slow, 8, 159 | 5 ps | +6.46 (+6.16) | 312.341 | 296.5 | 188.6 | -0.52 | 21974 | 366 |
| fast, 21, 148 | 6.25 ps | +2.47 (+2.53) | 312.447 | 102.5 | 137.5 | +0.22 | 17646 | 343 |
| fast, 21, 148 | 1.5 ps | +12.86 (+12.44) | 312.061 | 248.1 | 595.3 | -1.25 | 72832 | 1128 |

At fast, code 148, 5 ps lengthens the tank's period between injections by 0.23 ps against
1.5 ps (6.25 ps by 0.39 ps), as at tt; the 1.5 ps run there took another lock state (clk1.6
595 ps after the reference edge, the tank's lock point moving 1.25 ps a period), so its P - F
is not comparable with the 5 ps one, and no run near the zero was made at fast.

## The extracted core

signoff's extraction (`signoff extract signoff/osc_core.toml osc_core`, the drawing of
layout/osc_core.py as it stands, 18.8 um fixed MIM): with the RF-card varactors 80 of its
fingers carry rfmode=1 (the varactors' and the pair's), with the plain card none. The
oscillator deck at tt with that extraction in place of the schematic core (the other blocks
schematic), inj=0, 4 ns, hand runs:

| point | core, card, step | freq GHz | amp V | CPU s |
|---|---|---|---|---|
| band 16, vtune 0.6 V | extracted, RF, 3 ps | 2.92016 | 0.9187 | 68.6 |
| band 16, vtune 0.6 V | extracted, plain, 5 ps | 2.91135 | 0.9192 | 21.1 |
| band 16, vtune 0.6 V | schematic, RF, 3 ps | 3.15893 | 1.0245 | 5.6 |
| band 16, vtune 0.6 V | schematic, plain, 5 ps | 3.16195 | 1.0392 | 3.7 |
| band 0, DAC top (core_fmax's point) | extracted, RF, 3 ps | 3.14715 | 1.0551 | 66.9 |
| band 0, DAC top | extracted, plain, 1.5 ps | 3.13312 | 1.0523 | 55.0 |
| band 0, DAC top | extracted, plain, 3 ps | 3.13246 | 1.0522 | 29.3 |
| band 0, DAC top | extracted, plain, 5 ps | 3.13090 | 1.0518 | 20.2 |
| band 0, DAC top | schematic, RF, 3 ps | 3.48650 | 1.2183 | 6.4 |
| band 0, DAC top | schematic, plain, 5 ps | 3.48731 | 1.2288 | 3.5 |

The extracted core at RF card and 3 ps reads core_fmax's 3.147 GHz of the CI run at 07e8795.
On the extraction the plain card reads 14.7 MHz (0.47 %) lower at band 0 at the same 3 ps,
where the schematic reads 3.1 MHz higher (3 ps, the card's table above): the extraction's
fingers (pre_layout=0) on the RF card include the pair's 60, which the schematic never had
on it (the failure note on the
extracted core's core_fmax measured that pair's RF card at 0.4 % of the frequency). With the
plain card the schematic and its extraction use one card for every device. core_fmax, already
missed on this drawing, would read about 16 MHz lower at 5 ps; the drawing with the 16.1 um
fixed MIM (3.447 / 3.367 / 3.530 GHz on the RF card, the failure note on the extraction's run
time) would keep about 70 MHz over its row at slow if it moves as much; not run. The extracted
deck cost 3.3 times less (20 to 21 s against 67 to 69 s), 5.7 times the schematic's against
12.3 times.

## The pair on the RF card (schematic)

Hand runs at tt, 3 ps, the sweep's 4 ns run, the pair xm1/xm2 given rfmode=1 by hand:

| pair, varactors | band 0, DAC top: GHz, V | band 16, 0.6 V: GHz, V | CPU s (the two) |
|---|---|---|---|
| plain, plain | 3.48958, 1.2284 | 3.16364, 1.0392 | 4.9, 4.6 |
| RF, plain | 3.45057, 1.1557 | 3.12978, 0.9912 | 6.8, 7.0 |
| RF, RF | 3.44741, 1.1467 | 3.12475, 0.9778 | 6.9, 5.2 |

On the schematic (pre_layout=1, ng=30) the RF card puts about 1.1 % on the pair's frequency
and 6 % on the amplitude; on the extraction (pre_layout=0, one finger a device) the RF-card
pair read faster instead (the section above). The schematic's pair has always been plain, so
its figures do not move with this change.

## Not run

- The closed loop (benches/loop.sp) at 5 ps: its jitter and spur were compared with 1.5 ps
  only at 3 ps (the failure note "Loop: the spur figure had not converged in the time step").
  A 5 ps loop run against the 1.5 ps rows of that note is needed before the loop bench takes
  5 ps.
- The trim deck against 1.5 ps at slow (and at fast only at one code), and benches/trim_div.sp.
- The core bench (benches/core.sp, 15 ns) and signoff/osc_core.toml with the plain card; the
  extracted core at slow and fast.
- The injection sweep of the header (eight pulse positions) on the plain card; the model's
  parameter runs (benches/model_params.py) at 5 ps.
