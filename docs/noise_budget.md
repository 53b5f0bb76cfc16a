# Noise budget: random jitter from 10 kHz to 50 MHz (estimate, tt)

The specification's row random_jitter (blocks.rj_ps, at tt, at most 1.5 ps rms; stretch 1.2 ps)
is an estimate: ngspice has no periodic noise analysis and its devices are silent in a
transient, so the budget combines simulated sensitivities with the devices' noise from .noise.
The budget simulates the netlist that its run gets (under signoff osc_core's extraction,
merged by finger, and the other blocks' schematics; the figures it prints say which). The budget runs in the
blocks bench at tt only (budget/run.py, called by benches/nepilo_bench.py), from the figures
that the same run measured (the preset band and DAC code, the injection strength, the TDC
step, the oscillator's gain, the DAC deck's noise) and its own short simulations
(budget/sims.py); the equations are in budget/model.py, one function a part, and its tests in
tests/test_budget.py.

## Figures of the run

Bench `blocks` at tt on the drawn core (osc_core extracted, the other blocks schematic), a
`signoff sim signoff/nepilo.toml blocks --corner tt` run of the work tree (2026-12-23) with the
logic's GAIN register at its reset value 0x74 (a pair's e times 112); the README's table gives
the clean-clone CI run's figures. This run's figures: the oscillator's gain where the model's
loop settles (band 13, code 150.5: 77.93 MHz/V, its band's line through the dense points, with
injection on), the DAC's step 365.3 kHz a code there, the injection strength in lock 0.5455
(the pull deck's two runs), the TDC step 50.95 ps; the oscillator and DAC noise decks at the
preset band 13, code 155. All figures are estimates.

| part | rms jitter, 10 kHz to 50 MHz | what sets it |
|---|---|---|
| tuning loop's bandwidth | 4.88 kHz | budget_loop_bw_khz, from the TDC step, the DAC's step in frequency where the loop settles and the GAIN register's factor (the specification's 5 kHz) |
| oscillator (ISF and .noise), after the realignment | 0.047 ps | free running -114.7 dBc/Hz at 1 MHz, its 1/f^3 corner 0.22 MHz |
| TDC quantisation through the loop | 0.339 ps | T_raw^2 a sample at the loop's 4.88 kHz (part 2 says why); T_eff = 0.503 ps over all offsets |
| DAC noise at vtune | 0.004 ps | 26.0 nV/rtHz at 10 kHz |
| injection instant (inj_pulse_edge's edge) | 0.024 ps | 0.0384 ps rms of white timing noise per pulse, 0.0115 ps of flicker |
| **rj_ps** (root sum of squares) | **0.343 ps** | under the row's 1.5 ps and the stretch's 1.2 ps |

The TDC is almost all of the budget. Its part takes the bandwidth that the loop has where it
settles: with the band's S-shaped curve steep there, the plain shift by 8 ran the loop at about
10.7 kHz, and the TDC's part would have been about 0.50 ps (docs/failures/
tuning-loop-bandwidth.md). The oscillator's and the injection's parts take the strength in lock,
0.55 (the realignment's high-pass passes more of the oscillator's noise than at a single
pulse's 0.81). The plot docs/phase_noise_tt.png is drawn from a run's budget/budget.json
(`make noise_plot RUN=folder`).

## The tuning loop's bandwidth

The specification aims at 5 kHz; budget/model.py keeps it as BW_LOOP, the aim, printed beside
the run's own figure and never used in its place (no function of the budget has a default
bandwidth). The budget takes the bandwidth that this run's own figures give
(model.loop_bandwidth) and prints it, budget_loop_bw_khz, with its difference from the aim.
It is the period-based model of Techniques for Low Jitter Clock Multiplication, section 3.6.5
(eq. 3.26). A frequency error df leaves a time error of df / (f0 fref) per reference period. Once
the realignment has settled (the error left after a pulse is (1 - beta) times the error before
it, so it settles in a few periods, against the loop's thousands) each pulse corrects exactly
that drift: the error before a pulse is df / (f0 fref beta) and the pulse removes beta of it.
The correlator's P - F is that correction, in TDC counts of T_raw, whatever the injection
strength beta; the accumulator takes it times the GAIN register's factor m 2^s (the mantissa
GAIN[7:4], 0 read as 1, and the shift GAIN[3:0]; the bench's GAIN, 0x74, the logic's reset
value: 112) and the DAC its code 12 bits above; each code moves the tank by the DAC's step in
frequency where the loop settles, Kdac = Kv x the DAC's LSB (vtune_hi_v - vtune_lo_v) / 255,
Kv the slope of the model's band line there times 1 + inj_pull_slope (with injection on the
tank moves that share of it). So each pair of periods removes

    L = m 2^s / 2^12 x Kdac / (f0 fref T_raw)

of the error, and the loop's first-order pole (one step each 2/fref) is at
BW = -ln(1 - L) fref / (4 pi), L fref / (4 pi) for small L: eq. 3.26 with F_acc = fref/2 (one
step a pair), K_ext = m 2^s and FS/2^B Kv = Kdac/2^12. The logic's own estimate
(rtl/nepilo_ctrl.sv) is this formula, and the tests take it as their known answer, with a
period-by-period simulation of the pulses and the accumulator at beta = 0.5, 0.93 and 1 as a
second one. The loop's response in the budget stays first order, 1 / (1 + j f / BW): the DAC's
filter (195 kHz) and the modulator are far above it.

Kdac is the slope where the loop settles, not an average over the band: the varactors' curve is
S-shaped (flat near the DAC's ends, steep between), and a parabola through the band's three
points reads its middle about three times too flat. The loop bench measures the transistors'
own gain there at tt (benches/nepilo_bench.py, loop_bw_check: the pull deck 4 codes either side
of the model's settled code, P - F = 32 (T0 - T_b) in lock, so its step a code is 32 / f0^2
times Kdac): 1.127 ps a code, 361 kHz a code, 4.82 kHz with the run's TDC step (the row
loop_bandwidth; the work tree's run, 2026-12-23). The blocks bench prints the model's figure at
every corner (param_loop_bw_khz).

A detector that read the output's mean time offset, (2 - beta)/(2 beta) of the drift, would
give the loop that factor (the reference notes that its phase-based model's bandwidth differs
from the period-based one by a factor that depends on beta); the project's real-number model,
whose detector is the windows' P - F, settles at the period-based rate (a fit of the model's
DAC code against time in start mode at beta = 0.5 to 1.0 gave 1.00 to 1.05 times it with a
10 ps TDC step; at the tt TDC step the quantised GRO's reading moved it by up to about 25 %:
docs/failures/model-tdc-deadzone.md). That is left open: the budget takes the linear detector.

## The four parts

Transfer functions after Techniques for Low Jitter Clock Multiplication (B. M. Helal), section
3.6.1 (noise model, eqs. 3.2 to 3.21); jitter from L(f) as eq. 3.21,
sigma_t = sqrt(2 integral L df) / (2 pi f0).

1. Oscillator. One transient of the oscillator deck (coil_pi, cml_buf into 100 fF, div_cml2
   with cml2cmos, the 35 fF wire loads; injection off; 3 ps steps) holds 24 triangular charge
   kicks of 10 fC across the tank, 16 cycles apart and a 24th of a cycle later each, from
   12 ns. A least-squares fit of the rising and falling zero crossings (a common period, a
   slow drift, a step per kick; crossings less than 12 cycles after a kick left out, as the
   amplitude's relaxation and its AM-PM conversion settle over about 10 cycles) gives each
   kick's phase step: the ISF, Gamma = q_max dphi/dq, with q_max the tank's capacitance (from
   coil_pi's 2.50 nH at the oscillation frequency) times the differential amplitude
   (1.04 pC). Gamma_rms = 0.732, Gamma_dc = 0.018; its extremes come about 15 degrees before
   the zero crossings, an in-phase part that is the tank's AM-PM. The fit's residual is 8 fs
   rms against steps of up to 530 fs. Then .noise at the kicks' own positions on a clean cycle:
   outp and outn held by voltage sources (the port, short at AC), the coupling nodes pi and
   ni held at DC through 1 kH, the rest at its quasi-static operating point; the output is
   the differential short-circuit current. White noise current at the oscillation frequency
   (where the ISF's first harmonic converts it): 0.86 to 1.43e-22 A^2/Hz over the cycle, the
   pair near the crossings, the coil's loss and the tail the rest. Hajimiri-Lee with
   cyclostationary sources, L = [<Gamma^2 S_w> + sum_d <Gamma a_d>^2] / (8 pi^2 q_max^2 df^2):
   -122.1 dBc/Hz at 1 MHz for the white part (Leeson's formula with the tank's 503 ohm, 1.1 mW
   and a noise factor of 2.9 gives -122.5 by hand). Flicker is upconverted by the mean of
   Gamma times each device's signed flicker current a_d (for a stationary source that is
   Gamma_dc, and the 1/f^3 corner is the device's corner times (Gamma_dc/Gamma_rms)^2); the
   sign of each followed device's transfer to the port comes from an AC run at 10 kHz with a
   current across it (the pair, the tail, the mirror's diode); every other device's flicker is
   taken against |Gamma| (an upper bound; its amplitude is under 1e-4 of theirs). The tail mirror's diode
   (its flicker times 36^2 into the tail) dominates through the ISF's in-phase part: the
   free-running 1/f^3 corner is at 17 MHz, -109.6 dBc/Hz at 1 MHz. The realignment
   H_rl = 1 - G_ref (a high-pass, j omega T (2 - beta)/(2 beta) at low offsets) and the tuning
   loop's 1 - G (at the run's bandwidth) leave the part's figure (0.026 ps in the earlier run).
2. TDC quantisation. T_eff = T_raw sqrt(2 BW / F) (section 3.4.1, eq. 3.1; 50 ps at 100 MHz in
   10 kHz gives 0.71 ps), at the run's bandwidth. As a spectrum the budget takes the TDC's
   error as white with a per-sample variance of T_raw^2 at the TDC's rate F = 100 MHz, the
   variance that T_eff assumes (a single-sided density of 2 T_raw^2 / F), and passes it to the
   output's time error through the loop's first-order low-pass G alone (eq. 3.11, the
   phase-based transfer: the loop nulls the detector's reading, error and all).
   Which variance, and why. The reference (section 3.6.1, eqs. 3.14 and 3.15) takes a white
   quantiser's T^2/12 and, for the GRO's first-order noise shaping after the correlator (which
   moves the shaped peak to DC), four times that, T^2/3: a third of the budget's power, so
   1/sqrt(3) of its TDC jitter (0.194 ps at 4.92 kHz and 50.02 ps instead of 0.336 ps).
   Worked out for this detector (not in the reference; checked by a Monte Carlo of 4 million
   pairs, 2.650 against 8/3): with r_n the GRO's carried residue after window n, in steps,
   e = P - F = Delta / T_raw + r_2k + r_2k+2 - 2 r_2k+1 for the pair k, so white uniform residues
   give e a density of 8/3 T_raw^2 / F at low offsets; the loop makes the drift Delta follow
   that error, and the output's mean time offset is (2 - beta)/(2 beta) of the drift: 1.33 at
   the strength that the transistors show in lock (0.55 at tt, the two pull-deck runs), so the
   output would get 2.4 times the budget's power (1.5 times its jitter); at a single pulse's
   strength (0.93) it would have been 0.44 of it. The budget keeps T_raw^2 with the unit
   transfer, and it is not a bound either way: the residues are not white: the GRO keeps its
   phase from window to window and the dither changes its step by only 0.44 % from pair to pair
   (about 0.2 step over a window of some 50 steps), so the residues wander over many pairs and,
   where a pair advances the ring by about a whole number of steps, repeat
   (docs/failures/model-tdc-deadzone.md); and the reference's own prototype found the GRO's
   mismatch noise (about 20 ps against its 6 ps step), not its step, to set the effective
   quantisation (section 6.4). A test holds the figure to T_raw^2 (tests/test_budget.py,
   test_tdc_part_is_t_eff_shaped_by_the_loop): T^2/3 or the white-residue figure would be a
   change of the budget with its test.
3. DAC noise. .noise of dac_r2r8 at vtune as its deck loads it (200 fF, inputs through
   1 kohm) at the preset code: 25.9 nV/rtHz at 10 kHz, the 195 kHz filter beyond. A second
   .noise at code 255 must agree with the DAC deck's own figure of the same run
   (dac_r2r8_noise_nv) within 3 % or the bench fails. Through Kv (eq. 3.12,
   L = Kv^2 S_v / (2 f^2) |1 - G_ref|^2 |1 - G|^2): 0.001 ps.
4. Injection instant, on inj_pulse_edge (the pulse at the reference edge, with no RC delay:
   circuits/inj_pulse_edge.spice) in its block deck (benches/blocks/inj_pulse_edge.sp: the real
   osc_core as the load, the reference from 50 ohm with 40 ps edges). The pulse's time (the
   mean of its rising and falling half-swing crossings, the centre that the oscillator deck
   places and that the injection strength was measured against) is sensitive to charge on
   each node of the block at each time along the edge. A reference run of the deck (its first
   period: the block's operating point with ref low is its rest state) gives every node's
   waveform; each node that moves with the edge gets kick times from it (budget/sims.py
   inj_grids: from just before it departs until the nodes that its gate drives have arrived
   at their rail, at most until just after the pulse's fall, about every 40 ps, 3 to 10
   points); one run per kick, each a triangular charge that moves its node by about 10 mV (10
   mV times the node's capacitance as estimated from the netlist, inj_topology), 0.5 ps
   largest step; a zero-kick run; and the two nodes with the largest steps again with the
   opposite charge (linear within 5 % or the bench fails;
   docs/failures/inj_pulse_edge-budget-kick-step.md gives why 0.5 ps). Each device of the block
   on a kicked node then gets .noise with its terminals held at the reference run's voltages
   at each of its nodes' kick times (white at 1 GHz less its flicker, flicker at 10 kHz to
   10 MHz). Timing variance per pulse sigma^2 = sum_d integral h_d(tau)^2 S_d(tau)/2 dtau, h_d
   the sensitivity (s/C) of the node the device drives less that of the node its current
   returns to; flicker (slow against the edge) S_t(f) = sum_d (integral h_d a_d dtau)^2. An RC
   node (a resistor's end that holds a capacitor) would have its sensitivity before its first
   point extended as an exponential; inj_pulse_edge has none (its rppd drives a MOS gate whose
   drain is not its source). The realignment passes the instant's noise with G_ref (eq. 3.4,
   L = (2 pi f0)^2 |G_ref|^2 (2 sigma^2 / F + S_fl) / 2).
   At tt (hand run of the budget's own code, budget/run.py injection, work tree, 2026-12-21,
   injection strength 0.9295; build/run/budget_inj.tt): 44 runs on 10 nodes, checks 1.011 on
   s1 and 1.009 on s2; 0.0385 ps rms of white timing noise per pulse (xn1 0.026 ps, xp2 0.024,
   xp1 0.012, every other device under 0.007, the rppd 0.0035), 0.0116 ps of flicker, 0.0338 ps
   through the realignment. The largest sensitivity is on s1, the first inverter's output:
   0.78 ps/fC just after the reference crosses, against about -30 ps/fC on inj_pulse's RC node,
   whose slow ramp (0.18 V/ns) made that block's part 1.12 ps.
The realignment G_ref = beta / (1 - (1 - beta) z^-1) z^-1/2 sin(omega T/2)/(omega T/2): the
discrete first-order filter of the pulses at 100 MHz (after each pulse the error left is
(1 - beta) times the error before it) with the hold of the phase between pulses. The hold
matters to the verdict of the stretch row: it moves part of the pulses' white noise into
images above 50 MHz, outside the band. Without it (the pulses' filter alone, the whole
variance of the edges' time error; the oscillator and DAC taken just after the pulses) the
same run's curves give 1.249 ps for the injection instant and 1.295 ps in all, still under the
row's 1.5 ps but over the stretch's 1.2 ps. The figures above keep the hold, as the band of
the row (phase noise from 10 kHz to 50 MHz) asks.

## Not in the budget
- The reference's own jitter: the benches' reference is an ideal source through 50 ohm.
- bias_beta's noise: the oscillator deck takes bias_beta's outputs as the loop does, but the
  budget's oscillator runs put ideal sources at the run's own bias_beta output currents in their
  place (budget/sims.py, osc_deck; 42 uA into osc_core at tt), so the tail mirror is fed
  without noise (osc_core's filter, 1 Mohm and 1.2 pF into the tail's gate, would take
  bias_beta's noise above about 0.14 MHz down with the diode's): with bias_beta in them
  (a hand run at tt, 2026-12-19) the free-running flicker and white parts did not cross within
  the budget's offsets and the budget stopped there. bias_beta's output flicker would add to the tail's, which already
  dominates the free-running flicker but is realigned to a few tens of fs; not estimated.
- Supply noise; the noise of the divider chain, edge_gen and the GRO in the detector's
  windows (filtered by the tuning loop; section 3.6.4 argues it small); the sigma-delta's
  quantisation noise through the DAC's filter (by its shaping and the 195 kHz pole about
  -200 dBc/Hz at 10 MHz by hand, far under the other parts).
- The injection switch's own noise (osc_core's xmi, 240u/0.13u between the coupling nodes pi
  and ni): the oscillator's .noise takes the core with the switch off, and the injection part
  kicks the pulse block's nodes only, so the switch's channel noise while it conducts is in
  neither. Left out because neither method applies there: while the switch is on it sets
  the tank's state itself (the realignment), so the free tank's ISF does not hold, and its
  noise is not a timing error of the pulse. A hand estimate, not simulated: with about 0.9 V
  of gate drive the square law gives the switch about 0.28 S; its thermal noise over the
  45 ps pulse leaves sqrt(2 kT g t) = 0.32 fC on the coupling nodes, which the 18.2 pF
  coupling capacitors pass to the tank; against q_max = 1.04 pC and a sensitivity of at most
  1 that is at most 3.1e-4 rad, 15 fs rms per pulse (taking the channel's noise as 4kTg), and
  less in fact as the realignment removes most of what comes before the pulse's end. Added to
  the edge's 0.0385 ps per pulse it would raise the injection part by at most about 8 % (0.034
  to 0.036 ps at tt), and rj_ps by under 0.1 %. budget/model.py's docstring says the same.
- Devices of inj_pulse_edge on no kicked node: en's inverter (xne, xpe) and the NOR2's PMOS on
  enb (xpg1, node g1), whose nodes sit at a rail through the edge; and the deck's 50 ohm
  reference source (the reference's own noise, above).
- The kick grids are about 40 ps apart against edges of 15 to 60 ps at the later nodes, so the
  trapezoid over them is coarse there: the output stage's devices (xpo1, xpo2, xnob) read under
  1 fs each. A hand estimate of xnob's share at the pulse's fall (its channel noise on the
  pulse's 300 fF at 63 V/ns over about 20 ps) gives about 6 fs; added to 38.5 fs it would
  change the white part by about 1 %. Not simulated.
- The quasi-static .noise at a bias point (the tank's internal nodes follow the held port) and
  the white level at one frequency are the method's approximations; the kicks' steps carry
  the fit's few fs.
