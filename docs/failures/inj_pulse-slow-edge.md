# inj_pulse: one slow RC edge set the injection instant and most of the random jitter

**Status: not kept in this state, for the model's settling at tt; its loop failure in CI was the
bench's, not the circuit's.** In a clean-clone CI run with the four-stage delay below (commit
2609bd5, 2026-12-20) the blocks bench ran it at every corner, and at tt its noise budget printed
budget_inj_ps 0.259 and rj_ps 0.429 ps (estimates, schematic), but the loop bench's start run
(the whole loop, 4 reference periods) stopped at every corner: at tt and slow with "timestep
too small" at the fourth reference edge (31.975 ns, at the reference source's branch), at fast
in its operating point. Reruns of that start run at tt (band 14, code 158) reproduced the stop,
and the same run passed with the deck's reference made by one source instead of two pulse
sources in series (the second carrying the phase step), and also with Sparse 1.3 instead of
KLU: two ideal sources in series stop a long transient at a source breakpoint under KLU. The
loop deck now makes its reference with one PWL source that carries the step (benches/loop.sp,
written by ref_pwl in benches/nepilo_bench.py, behind the same 50 ohm).

With that deck, the four-stage block was run again (work-tree runs of bench `loop` through
`signoff sim`, 2026-12-20, schematic, inj_pulse's rest-state nodes added to the operating
point's guesses): the start and loop runs passed at tt and at fast, fast with no
operating-point retry, and the loop locked at both:

| bench loop | tt, four-stage | fast, four-stage | tt, single RC (this state) |
|---|---|---|---|
| locked, phase pp at the reference edges | 1, 2.21 ps | 1, 1.97 ps | 1, 2.00 ps |
| dj_pp_ps (rising, falling) | 1.80 (1.80, 1.49) | 1.06 (1.01, 1.06) | 1.91 (1.91, 1.40) |
| period_err_ps | -0.025 | -0.017 | -0.017 |
| spur_dbc | -47.9 | -51.1 | -50.0 |
| power_mw | 11.33 | 12.16 | 11.23 |
| settling, transistors / model (ns) | 21.0 / 14.7 | 18.9 / 15.5 | 14.0 / 14.7 |
| settle_err_pct, phase_err_pct | 29.97, 2.97 | 18.1, 4.70 | 4.89, 3.68 |

Both locked at the same lock point against the pulse (lock_point_half 1 at tt; the output's
crossing 169.7 ps after the reference edge with the four-stage block, 152.8 ps with the single
RC: 17 ps apart, near the 19 ps between the two blocks' delays). The model's settling row misses at tt
with the four-stage block: its first pulse after the 31.25 ps step brought the phase 25.8 ps
back (to 4.5 ps short of where it settled), where the single RC's brought it 30.3 ps back and
the model's 29.1 ps; the slow tail after it was about the same (-2.43 ps over 78 ns against
-2.22 ps over 80 ns). Why the first correction is weaker with the four-stage block is not found
(the two blocks' pulses are alike on the block deck: 43.4 and 44.0 ps wide, 1.12 V peak; the
four-stage block loads the reference with up to 1 mA at each edge through its 50 ohm, which the
single RC does not). Slow was not run. So this state keeps the single RC (rj_ps 1.170 ps, within
both random-jitter rows), and the block that replaces it is the one with no long delay, once the
windows are framed by the divider. The four-stage block and its budget part are in the
project's history (commit 2657f24).

**Seen.** The noise budget (budget/, the blocks bench at tt) put the injection instant's timing
noise at 1.119 ps rms of rj_ps 1.170 ps (estimates, schematic): 1.30 ps rms of white timing
noise per pulse, 0.32 ps of flicker, which the realignment passes one to one. Its part 4 alone
on the block as it was (run folder build/injx_old/tt): budget_inj_edge_white_ps 1.296,
budget_inj_edge_flicker_ps 0.320, budget_inj_ps 1.119 with the injection strength 0.9301 of
that bench run (0.327 with 0.0606). Of the white part, the 21.4 kohm rppd gave 0.83 ps, the
first inverter's NMOS 0.72 ps and its PMOS 0.68 ps.

**Cause.** The delay was one RC of 2.6 ns (rppd into 122 fF of MIM) read by a long-channel
inverter. The RC node crossed vdd/2 at 0.21 V/ns and the inverter's output at 1.7 V/ns, so a
fraction of a mV of noise on either moved the instant by ps: the node's kT/C-like noise over
its slope (sqrt(kT/C) = 0.18 mV over 0.21 V/ns) and the inverter's channel noise over the
0.9 ns that its output trailed its input. The sensitivity of the instant to charge on the RC
node was -30.5 ps/fC at its largest, on the first inverter's output 28.5 ps/fC. The RC also
did not settle in the 5 ns half period, so the loop bench had to preset it.

**Fix.** Four equal stages, each a small RC driven from a rail-to-rail edge and read by a wide
sense inverter and a driver inverter: rhigh 1.09 kohm into a 345 fF PMOS gate capacitor
(tau about 0.5 ns). Every RC node crosses at 1.2 to 1.4 V/ns, every sense output at 7 to
9 V/ns, every driver output at 16 V/ns; the largest sensitivity on an RC node is -1.8 ps/fC.
Each stage adds its RC's noise (about 0.09 ps) and its sense inverter's (about 0.085 ps for the
NMOS, 0.065 ps for the PMOS) in rms. The rhigh and the MOS capacitor move against each
other's corners (rhigh +3.4 % at slow, -11.7 % at fast; the gate capacitor -4 to -9 % at slow,
+4 to +8 % at fast), so the delay spreads less than before (2.165 and 1.684 ns at slow and fast
for 1.952 ns at tt, against 2.296 and 1.637 for 1.933). Every node settles to a rail within the
half period: no preset. The pulse former stays, with the NOR2's PMOS (4u to 12u) and enable
NMOS (0.5u to 2u) and the pulse's hold NMOS (1u to 4u) widened so that x1 settles within the
half period and en's edge does not lift the pulse, and its NMOS 96u to 104u for the width.

Part 4 of the budget, estimates on the schematic at tt (budget/sims.py, generalised to any
delay path: kicks on every node that moves with the edge, an exponential tail on every RC
node; on the previous block it reproduces the earlier figures within 0.5 %, build/injx_oldgen/tt):

| | budget_inj_edge_white_ps | budget_inj_edge_flicker_ps | budget_inj_ps (strength 0.9301) | (0.0606) | run folder |
|---|---|---|---|---|---|
| previous block | 1.296 | 0.320 | 1.119 | 0.327 | build/injx_old/tt |
| this block | 0.298 | 0.080 | 0.259 | 0.078 | build/injx/tt |

The supply current is 82 uA higher at tt (738 against 656 uA, 0.10 mW of the power row's
about 11 mW): three RCs charged from vdd each period and the sense inverters' crossing current.

**Attempts** (block deck at tt / slow / fast unless said; schematic; run folders under
build/proto/):
1. Four inverting stages, one 2u/4u inverter each driving the next RC (rhigh 1u x 2.4u into a
   10 x 10 um MIM): 2.957 / 3.768 / 2.212 ns (x1.27, x0.75). An inverter whose output drives
   a resistor into a capacitor at the opposite rail has a gain of about 5 there: each took
   210 ps, its output at 2.5 V/ns (p1).
2. Non-inverting stages, a 1u/2u sense inverter and a 4u/8u driver, rhigh 2u x 4u into a
   16u x 1u PMOS capacitor: 3.033 ns at tt, the sense taking 230 ps into the driver's gate
   (its output at 3 V/ns) (p2).
3. Sense 4u/8u, driver 3u/6u, rhigh 2u x 3.2u, PMOS capacitor 14u x 1u: 2.117 / 2.333 /
   1.833 ns (x1.10, x0.87: the MOS capacitor's compensation), but off peak 0.066 V at slow:
   the NOR2's x1 (0.8 pF of i6's gates) did not return high in the half period through the 4u
   + 4u PMOS, and with en low the 0.5u NMOS took it down over ns, so b was half high when a
   fell (p3).
4. The same, l = 2.8u, NOR2 PMOS 12u + 12u, enable NMOS 4u: 1.942 / 2.159 / 1.673 ns, but off
   peak 0.053 V at tt: b now rose fast after en fell, and its gate-drain overlap on the 128u
   pull-down lifted the pulse, held only by the 1u NMOS on a (p4).
5. Enable NMOS 2u, hold NMOS 4u: 1.942 / 2.159 / 1.673 ns, 44.4 / 57.6 / 35.8 ps, off peak
   0.033 / 0.031 / 0.036 V, 669 / 600 / 755 uA; part 4: white 0.374 ps, flicker 0.103 ps,
   budget_inj_ps 0.326 (p5, build/injx_p5/tt).
6. Twice the capacitor (28u x 1u) at half the resistance (rhigh 4u x 3.0u), sense 6u/12u,
   driver 5u/12u: 1.941 ns, 737 uA at tt; white 0.287 ps, budget_inj_ps 0.251 (p6b,
   build/injx_p6b/tt). Kept: 0.09 ps less white noise for 68 uA.
7. With the estimated wire loads on r1..r4 and d1..d3, the NOR2's NMOS 104u (width 43.4 /
   55.7 / 35.3 ps, 96u gave 44.2 / 57.3 / 35.7) and l = 3.02u: the block
   (circuits/inj_pulse.spice's table, build/run/inj_pulse.tt, .slow, .fast; part 4
   build/injx/tt).
