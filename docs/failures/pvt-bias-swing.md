# PVT: the beta multiplier's current set the tank's swing over a 2.6:1 range, and the edge generator's deck stopped where the divider's start dropped cycles

Symptom: the specification's three corners pair slow process with hot and low supply and fast
process with cold and high supply. For a beta multiplier, whose current rises with temperature,
those pairings sit near the middle of its range (ib_osc 46.8 uA at slow, 40.0 at fast, 42.3 at
tt), so the extremes of the tail current, and of the tank's swing with it, were never simulated.
The first run of the PVT sweep (`make pvt`, the loop bench at fourteen points; this note's tables
come from its command logs) showed them.

## What was run
- Sweep 1, the beta multiplier alone (bias_beta's outputs mirrored from its core), at commit
  b60c1ae: the loop bench (benches/nepilo_bench.py loop) at every point, the drawn core's
  extraction, one point a core (benches/pvt.py, run folders build/pvt/POINT/ of that run, not
  kept). Eleven points ran; sf and fs at 1.2 V, 27 C and fs at both 1.26 V ends were left
  unrun when the sweep was stopped to start the second.
- bias_beta's block deck at every point, with each bias (the tables in bias_beta's header).
- osc_core's start-up margin (gm/2 times the tank's resistance at band 31, vtune 0) and its
  device voltages at the loop's bands, free running and after one pulse far from the lock point,
  with each bias (osc_core's header).
- Sweep 2, with the temperature-compensated bias: the same fourteen points (below), and sweep 3
  with cml2cmos's fix (docs/pvt.md).

## What sweep 1 found (beta multiplier alone)

| point | locked | ib_osc uA | tail uA | tank peak mV | div16 peak mV | device margin V | spur dBc | power mW | band / code |
|---|---|---|---|---|---|---|---|---|---|
| tt 1.14 V -40 C | stopped: the block decks | - | - | - | - | - | - | - | - / - |
| tt 1.14 V 105 C | yes | 55.3 | 1796 | 524 | 390 | 0.309 | -44.4 | 11.32 | 12 / 40 |
| tt 1.26 V -40 C | yes | 33.5 | 1137 | 339 | 265 | 0.222 | -48.8 | 9.33 | 12 / 87 |
| tt 1.26 V 105 C | yes | 58.3 | 1935 | 569 | 444 | 0.165 | -58.6 | 14.11 | 13 / 156 |
| ss 1.14 V -40 C | stopped: the block decks | - | - | - | - | - | - | - | - / - |
| ss 1.14 V 105 C | yes | 46.8 | 1494 | 442 | 345 | 0.332 | -54.0 | 9.51 | 7 / 90 |
| ff 1.26 V -40 C | yes | 40.0 | 1392 | 415 | 305 | 0.203 | -50.6 | 11.19 | 19 / 105 |
| ff 1.26 V 105 C | yes | 69.5 | 2330 | 667 | 490 | 0.140 | -54.2 | 16.73 | 19 / 134 |
| sf 1.14 V -40 C | stopped: the block decks | - | - | - | - | - | - | - | - / - |
| sf 1.14 V 105 C | yes | 55.9 | 1796 | 526 | 382 | 0.307 | -55.6 | 11.17 | 13 / 146 |

(Device margin: the locked loop's least margin to 1.65 V over its last 20 periods.) After the
deck's fix below, the cold points were run again with the beta multiplier alone (the work tree
at b60c1ae with that fix, not committed). tt and sf at 1.14 V, -40 C locked, with the deck framed one
cycle later. Their figures: ib_osc 31.5 and 31.9 uA, tank peak 301 mV, div16 peak 231 and 229
mV, device margin 0.361 and 0.369 V, power 7.39 and 7.33 mW. The run at ss, 1.14 V, -40 C was stopped during its deck's
shift search to free the cores for CI, so that point has no figure with this bias.

1. The tail current spans 1.14 to 2.33 mA over the points that ran, and bias_beta's block deck
   reads ib_osc from 26.5 uA (ss, 1.14 V, -40 C) to 69.5 uA (ff, 1.26 V, 105 C). The tank's
   differential peak follows it: 339 to 667 mV. Power at ff, 1.26 V, 105 C was 16.7 mW against
   10.2 at tt.
2. At ff, 1.26 V, 105 C the locked loop kept 0.140 V of device margin. But the free-running tank
   at the loop's band (19) at vtune 0, the DAC's bottom, came within 59 mV of the 1.65 V rating.
   One pulse far from the lock point, as the framing gives before lock, took varactor x38's gate
   to channel 25 mV over it (osc_core's header).
3. The start-up margin was least at ss, 1.14 V, -40 C: 1.17, with 0.83 mA of tail.
4. The three cold points at 1.14 V stopped in edge_gen_div's block deck. That was the bench, not
   the circuit (below).

## Cause
- The beta multiplier's current is I = 2 / (mu Cox (W/L) R^2) (1 - 1/sqrt(K))^2. It rises as
  the mobility falls with temperature, by 1.75 times from -40 to 105 C at each process corner
  (.dc temp of its block deck: 32.5 / 41.9 / 56.8 uA at tt). It also moves with the resistor's
  corner (ss with wcs -18 %, ff with bcs +23 % at 25 C).
- The tank is current-limited, so its swing follows the tail. Every device on the tank sees
  vdd plus part of the swing.
- edge_gen_div's deck sets its frame codes for a divider chain that counts every clk1.6 cycle
  from the deck's defined start. Where the chain's start dropped cycles, the windows came that
  many cycles late against the reference, and the deck's windows were not one an interval.
  - The drops come from cml2cmos's AC-coupled first stage, which starts off its trip point.
  - At the cold, low-supply points the first window also closed after the deck's end at tr0 +
    60.5 ns (at tt, 1.14 V, -40 C, at tr0 + 60.72 ns).
  - With the compensated bias the slow corner drops one cycle, and ss at 1.14 V, -40 C six.
  - In the loop this is harmless: the framing rule takes whichever code holds the pulse.

## Fix
1. bias_beta gained a CTAT share. xc1, in weak inversion and biased from the core, gives a
   Vgs that falls 0.67 mV/K. The follower xc2 holds that Vgs across xrc, and its current
   (28 uA at tt) is summed in one PMOS diode with xc5's copy of the core's current (21 uA). The
   three outputs mirror that diode.
   - ib_osc now stays within 38.3 to 47.0 uA over the fourteen points (41.7 at tt):
     -8 % / +13 %, against 26.5 to 69.5 uA before.
   - The choice of this answer over an amplitude loop or a bandgap, with the noise in view, is
     in bias_beta's header.
2. Start-up margin: at least 1.25 (ss, 1.14 V, 105 C), against 1.17 before. Device voltages:
   - free running at the loop's band and vtune 0: at least 0.152 V of margin at every 1.26 V
     point;
   - after one pulse far from the lock point: at least 0.050 V.
3. edge_gen_div's deck runs to tr0 + 62 ns. The bench frames it as the logic frames: where its
   windows are not one an interval, it runs again with the reference k clk1.6 cycles later (k =
   1 to 15, .param tshift) until they are, and prints edge_gen_div_ref_shift_ps. At tt and fast
   k = 0, and the figures are unchanged to the digits printed (tt: diff -0.099 ps, P1 opening
   740.47 ps before the reference edge, as before).
4. The tank stand-ins of the div_cml2, cml2cmos, edge_gen_div and detector decks were re-measured
   at the three corners with the new bias: 207.7, 176.6 and 243.1 mV a side, against 210.6,
   223.6 and 209.1 before.

## After
Sweep 2 with the compensated bias (1ab97de, with the slow-process points run again at 0720689
after the deck's fix; docs/pvt.md held it until sweep 3, below):

| point | locked | ib_osc uA | tail uA | tank peak mV | div16 peak mV | device margin V | spur dBc | power mW | band / code |
|---|---|---|---|---|---|---|---|---|---|
| tt 1.14 V -40 C | yes | 41.9 | 1362 | 414 | 314 | 0.326 | -51.9 | 9.00 | 13 / 139 |
| tt 1.14 V 105 C | yes | 40.7 | 1340 | 372 | 291 | 0.352 | -51.6 | 9.49 | 12 / 114 |
| tt 1.26 V -40 C | yes | 43.7 | 1470 | 451 | 348 | 0.187 | -53.0 | 11.12 | 13 / 140 |
| tt 1.26 V 105 C | yes | 43.0 | 1449 | 411 | 332 | 0.214 | -52.0 | 11.79 | 12 / 88 |
| ss 1.14 V -40 C | stopped: the model's cold start | - | - | - | - | - | - | - | - / - |
| ss 1.14 V 105 C | yes | 38.3 | 1230 | 350 | 284 | 0.359 | -53.2 | 8.45 | 7 / 122 |
| ff 1.26 V -40 C | yes | 46.2 | 1598 | 482 | 352 | 0.184 | -46.6 | 12.33 | 19 / 48 |
| ff 1.26 V 105 C | yes | 47.0 | 1612 | 450 | 344 | 0.204 | -51.4 | 13.34 | 19 / 133 |
| sf 1.14 V -40 C | yes | 44.4 | 1421 | 436 | 326 | 0.321 | -57.1 | 9.19 | 13 / 127 |
| sf 1.14 V 105 C | yes | 43.3 | 1402 | 396 | 304 | 0.347 | -51.0 | 9.68 | 12 / 85 |
| sf 1.20 V 27 C | yes | 44.3 | 1450 | 434 | 335 | 0.263 | -50.5 | 10.40 | 13 / 139 |
| fs 1.26 V -40 C | yes | 41.3 | 1413 | 432 | 336 | 0.192 | -52.4 | 10.91 | 13 / 150 |
| fs 1.26 V 105 C | yes | 40.6 | 1389 | 389 | 318 | 0.220 | -52.4 | 11.57 | 12 / 118 |
| fs 1.20 V 27 C | yes | 39.3 | 1330 | 391 | 309 | 0.275 | -47.6 | 9.96 | 12 / 76 |

- 13 of the 14 points locked.
  - The tail spans 1.23 to 1.61 mA and the tank's peak 350 to 482 mV, against 1.14 to 2.33 mA
    and 339 to 667 mV.
  - Device margin is 0.184 to 0.359 V.
  - div_cml2's output into cml2cmos is at least 274 mV at its least half-cycle, and clk1.6 runs
    rail to rail at every point.
  - Power is 8.5 to 13.3 mW.
- At the three corners (bench blocks at tt, slow and fast, `signoff sim` of the work tree, and
  loop at tt; slow and fast from the sweep's points):
  - tuning rows: fmin 2.9355 / 2.8375 / 3.0436 GHz, fmax 3.4450 / 3.3538 / 3.5394 GHz,
    overlap 65.2 / 39.6 / 97.7 %, against 2.9357 / 2.8385 / 3.0420, 3.4452 / 3.3564 / 3.5388
    and 65.2 / 39.5 / 97.4;
  - injection strength 0.806 (tt) and 0.813 (fast), against 0.806 and 0.811;
  - spur -58.0 / -53.2 / -46.6 dBc, against -50.1 / -54.0 / -50.6;
  - power 10.18 / 8.45 / 12.33 mW;
  - device margin 0.268 / 0.359 / 0.184 V, against 0.267 / 0.332 / 0.203.
  - model_settling, already a listed miss, read 47.5 / 52.4 / 19.2 % against 24.9 / 56.2 / 18.2.
- Still missed with this sweep: ss, 1.14 V, -40 C (attempt 1: the deck's framing above). The deck
  framed with the reference six cycles later. The bench then stopped in the model's cold start:
  the model's framing found no set at DAC codes 128, 64 and 192, took one at code 0 and went to
  TUNE at 79.62 us, and at 79.72 us the model's check a_win_closed found a window open at the
  TDC read. The transistor loop, which starts from the model's settled codes, was not run.

## Attempt 2 at ss, 1.14 V, -40 C, and sweep 3
The next run at that point (2026-12-22, at c67051b) showed the cause of the model's stop: the
pull deck's clk1.6 lost a cycle after every pulse, so the model took a pull of 223 MHz. The
fault was cml2cmos's first stage, now 2u/4u (docs/failures/cml2cmos-cold-cycle-drop.md).
Sweep 3 ran every point again with that fix (`make pvt` on a clean clone at 605027c; docs/pvt.md
holds its figures; the table above is sweep 2's). At ss, 1.14 V, -40 C the model now locks
(74.8 us, band 8, code 108) and the transistor loop runs, but it does not lock: the model's
curve for band 8 is 12 MHz off at that point
(docs/failures/pvt-ss-cold-tuning-curve.md).

Sweep 3 against sweep 2, at the 13 points that locked in both:
- tank peak 350 to 482 mV (unchanged: the divider chain does not load the tank differently);
- div_cml2's output into cml2cmos 276 to 347 mV mean, 266 mV at its least half-cycle (against
  284 to 352 and 274: cml2cmos's larger first stage loads it more);
- clk1.6 rail to rail at every point; device margin 0.184 to 0.359 V; power 8.48 to 13.42 mW
  (about 0.03 mW more); spur -46.2 to -57.6 dBc;
- the corners' figures in the sweep equal those of the clean-clone CI run at the same commit.
- Time: for its first 106 minutes the sweep shared the 8 cores with that CI run. Its 824 CPU
  minutes are twice sweep 2's 411, and its 165 minutes of wall time compare with 80 and 32
  minutes for sweep 2's two runs.
