# Nepilo

Nepilo is a 3.2 GHz pulse injection-locked LC clock multiplier in IHP SG13G2 1.2 V CMOS, the
sampling clock of a receiver's high-speed ADC. It multiplies a 100 MHz reference by 32: at each
reference edge a narrow pulse shorts the LC tank and realigns the output to the clean reference.
The tank is kept centred by correlated double sampling: a gated-ring-oscillator TDC measures the
output cycles just after injection and free-running ones through one path, and a digital
correlator, accumulator and second-order sigma-delta modulator drive the fine tune through an
8-bit R-2R DAC and an RC filter. The analog blocks are hand-written transistor netlists on the
kit's devices; the logic is synthesisable SystemVerilog, co-simulated with the transistors in
ngspice.

## Block diagram

```
 ref 100 MHz ──► inj_pulse_edge ──pulse, 0.15 ns after the rising edge──► osc_core ◄──► coil_pi (pi model, Q 10, centre tap at vdd)
                   ▲ en       │                                            │ outp / outn  3.2 GHz
                   │          │                                            ├──► cml_buf ──► 100 fF differential load (ADC clock)
                   │          │                                            └──► div_cml2 ─► cml2cmos ─► div_tspc2 x4 ─► div 100 MHz ──► logic
                   │          │                                                               │ clk1.6 and the chain's state c8 c4 c2 div
                   │          └── pls (the framing sample's clock) ──► edge_gen_div ◄──────────┘
                   │                                                    ▲ fp, ff (frame codes), sel   │ fs (framing sample) ──► logic
                   │                                                    │                             │ win: four clk1.6 cycles, post-injection (sel 1) or free (sel 0)
                   │                                                    │                          gro_tdc ◄── dith (step dither, once a pair)
                   │                                                    │                             │ count, ring phase (read at the falling reference edge)
                   │                                                    │                             ▼
   logic (SystemVerilog, 100 MHz): TDC decode · pair correlator (+1 after injection, -1 free) · accumulator · 2nd-order sigma-delta (MASH 1-1)
                                   · sequencer (reset, band search, framing, tune, locked, hold) · band search (div against ref)
                                   · lock and loss-of-lock detector · registers
              band b4..b0 ──► osc_core          dac d7..d0 ──► dac_r2r8 ── vtune (RC-filtered) ──► osc_core
 bias_beta ── ib_osc, ib_div, ib_buf ──► osc_core, div_cml2, cml_buf
```

The windows are framed by the divider chain's own state, not by the reference: nothing in the
window path samples the reference, and both windows pass through one comparator, one register
chain and one output gate. The timing of one reference period and every block's ports are in
[docs/architecture.md](docs/architecture.md).

## Results

Every row of the specification's limits (signoff/nepilo.limits.toml), with its figure at each
corner as the last whole `signoff run signoff/nepilo.toml` measured it (misses included), where
the figure comes from (schematic: transistor netlists of circuits/; model; RTL), the status
that signoff gave it and the run that made it. Rows not yet built read 'not measured' and are
on signoff/pending with their reasons. Jitter figures are estimates; the loop's jitter is
deterministic jitter of a noiseless run, never random jitter.

In the run below (the clean-clone CI run at commit 7976058, started 2026-12-21 08:57 UTC:
55.8 minutes on 8 cores, 243.8 core-minutes of CPU, user and system, by /usr/bin/time around
`.ci/run`, with no other simulation on the machine, SIGNOFF OPEN on both configurations) the
transistor loop runs on the divider-framed windows (edge_gen_div, the frame code taken by the
framing rule from the loop's own start run) and the pulse at the reference edge
(inj_pulse_edge), and starts from the codes that the real-number model settles on at its
corner (its mean code over 250 us of lock). On the schematic, it locked at every corner (the
jitter below is deterministic jitter of noiseless runs, an estimate), each at frame code 14
(the rule's set 12 to 15 in each start run, and the same rule on the loop's own last pulse took
14 again):
- tt: band 14, code 136.54; the post window from 549 ps before the pulse to 1993 ps after it;
  1.50 ps peak to peak at the reference edges over the last 20 periods, 32 cycles every
  period, dj 1.47 ps (rising 1.17, falling 1.47), spur -50.6 dBc, 12.13 mW, period error
  -0.010 ps; its detector's zero at code 136.2 (0.34 codes under the preset); the model
  followed the 31.25 ps step within 1.3 % in settling time and 4.0 % in settled phase; lock
  state 136.8 ps (first falling clk1.6 edge after the reference edge), the output's crossing
  nearer half an output period after the edge (lock_point_half 1).
- fast: band 21, code 130.92; the window from 734 ps before the pulse to 1794 ps after;
  1.55 ps, dj 0.93 ps (rising 0.92, falling 0.93), spur -52.2 dBc, period error -0.010 ps,
  settling 2.9 %, phase 4.2 %, its detector's zero at code 129.3 (1.6 codes under the preset),
  lock state 23.5 ps, lock_point_half 0.
- slow: band 8, code 134.39; the window from 910 ps before the pulse to 1660 ps after;
  2.15 ps, dj 3.64 ps (rising 1.49, falling 3.64: over det_jitter's 3 ps), spur -41.0 dBc,
  period error +0.066 ps, settling 40.2 % (over model_settling's 20: the transistors' slow
  tail of 3.2 ps over 55 ns from the coupling capacitors, which the model lacks), phase 2.3 %,
  its detector's zero at code 133.7 (0.67 codes under the preset), lock state 295.8 ps,
  lock_point_half 1. There the detector's zero is not the tank's centre (What is not covered;
  docs/failures/loop-slow-divider-framed.md).

The model's rows (cold start, lock loss) come from the model run with the block decks' figures
of the same corner (the blocks bench's model takes no run with injection; the loop bench's
model adds the injection pull from two runs of the pull deck, the tank side of the loop's
circuit, for its preset). The loop's figures carry the time step's error (3 ps steps;
docs/failures/loop-step-convergence.md). The detector is judged on 10 mismatch samples at tt
only. No bench takes another's runs. Each bench printed its CPU minutes: blocks 26.2 (tt, with the noise budget), 19.4 (slow), 20.5 (fast); loop 49.2, 49.3, 51.3; the detector's 10 samples 132 to 148 s each (ngspice's analysis time), 23.5 in all; logic 2.0, reset 0.05. The aims
(blocks 12 and loop 35 a corner, the detector 12, the whole run 150 core-minutes and 40 minutes
on 8 cores) are not met: the blocks bench's tuning sweep, model parameters and edge_gen_div
deck, and the loop bench's own transistor run (about 31 of its minutes) with its start run,
are what the figures take (docs/failures/loop-runtime.md, try 14). The run's 243.8 core-minutes (425.5 at commit 4e6ad6f) are
3.8 over the 240 within which CI lands on a 2-core machine.

<!-- results: begin -->
<!-- generated by docs/results.py from signoff's spec/table.md and values.csv; do not edit by hand -->
| Row | Figure | Limit | Unit | tt | slow | fast | Source | Status | Run |
|---|---|---|---|---|---|---|---|---|---|
| tune_low | blocks.fmin_ghz | <= 3.12 | GHz | 2.929 | 2.821 | 3.045 | schematic | met on the schematic | clean-clone CI run, 2026-12-21, commit 7976058 |
| tune_high | blocks.fmax_ghz | >= 3.28 | GHz | 3.487 | 3.378 | 3.6 | schematic | met on the schematic | clean-clone CI run, 2026-12-21, commit 7976058 |
| band_overlap | blocks.band_overlap_pct | >= 20 | % | 81.96 | 53.64 | 115 | schematic | met on the schematic | clean-clone CI run, 2026-12-21, commit 7976058 |
| detector_offset | detector.offset_ps | <= 0.5 | ps | 0.055 | not measured | not measured | schematic | met on the schematic | clean-clone CI run, 2026-12-21, commit 7976058 |
| cold_start | blocks.coldstart_us | <= 500 | us | 64.62 | 64.63 | 64.62 | model | met on the schematic | clean-clone CI run, 2026-12-21, commit 7976058 |
| lock_loss | blocks.lockloss_cycles | <= 8 | cycles | 5.13 | 5.653 | 5.047 | model | met on the schematic | clean-clone CI run, 2026-12-21, commit 7976058 |
| random_jitter | blocks.rj_ps | <= 1.5 | ps | 0.2716 | (not a corner of this row) | (not a corner of this row) | model | met on the schematic | clean-clone CI run, 2026-12-21, commit 7976058 |
| random_jitter_stretch | blocks.rj_ps | <= 1.2 | ps | 0.2716 | (not a corner of this row) | (not a corner of this row) | model | met on the schematic (stretch) | clean-clone CI run, 2026-12-21, commit 7976058 |
| lock_tt | loop.locked | >= 1 |  | 1 | (not a corner of this row) | (not a corner of this row) | schematic | met on the schematic | clean-clone CI run, 2026-12-21, commit 7976058 |
| lock_all | loop.locked | >= 1 |  | 1 | 1 | 1 | schematic | met on the schematic | clean-clone CI run, 2026-12-21, commit 7976058 |
| det_jitter | loop.dj_pp_ps | <= 3 | ps | (not a corner of this row) | 3.638 | (not a corner of this row) | schematic | missed on the schematic | clean-clone CI run, 2026-12-21, commit 7976058 |
| det_jitter_every_corner | loop.dj_pp_ps | <= 3 | ps | 1.472 | 3.638 | 0.9343 | schematic | missed on the schematic (stretch) | clean-clone CI run, 2026-12-21, commit 7976058 |
| ref_spur | loop.spur_dbc | <= -40 | dBc | -50.64 | -40.96 | -52.22 | schematic | met on the schematic | clean-clone CI run, 2026-12-21, commit 7976058 |
| ref_spur_stretch | loop.spur_dbc | <= -45 | dBc | -50.64 | -40.96 | -52.22 | schematic | missed on the schematic (stretch) | clean-clone CI run, 2026-12-21, commit 7976058 |
| power | loop.power_mw | <= 36 | mW | 12.13 | (not a corner of this row) | (not a corner of this row) | schematic | met on the schematic | clean-clone CI run, 2026-12-21, commit 7976058 |
| model_settling | loop.settle_err_pct | <= 20 | % | 1.307 | 40.23 | 2.9 | model against schematic | missed on the schematic | clean-clone CI run, 2026-12-21, commit 7976058 |
| model_phase | loop.phase_err_pct | <= 20 | % | 3.962 | 2.273 | 4.221 | model against schematic | met on the schematic | clean-clone CI run, 2026-12-21, commit 7976058 |
| device_voltage | loop.worst_vmargin_v | >= 0 | V | not measured | not measured | not measured | - | not measured | clean-clone CI run, 2026-12-21, commit 7976058 |
| logic_bench | logic.failures | <= 0 |  | 0 | (not a corner of this row) | (not a corner of this row) | RTL around the model | met | clean-clone CI run, 2026-12-21, commit 7976058 |
| logic_cases | logic.cases | >= 4 |  | 32 | (not a corner of this row) | (not a corner of this row) | RTL around the model | met | clean-clone CI run, 2026-12-21, commit 7976058 |
| reset_known | reset.unknown_bits | <= 0 |  | 0 | (not a corner of this row) | (not a corner of this row) | RTL | met | clean-clone CI run, 2026-12-21, commit 7976058 |
| flow_setup | flow.setup_slack_ns | >= 0 | ns | not measured | (not a corner of this row) | (not a corner of this row) | routed logic | not measured | clean-clone CI run, 2026-12-21, commit 7976058 |
| flow_hold | flow.hold_slack_ns | >= 0 | ns | not measured | (not a corner of this row) | (not a corner of this row) | routed logic | not measured | clean-clone CI run, 2026-12-21, commit 7976058 |
| flow_route | flow.route_violations | <= 0 |  | not measured | (not a corner of this row) | (not a corner of this row) | routed logic | not measured | clean-clone CI run, 2026-12-21, commit 7976058 |
<!-- results: end -->

The drawn oscillator core (signoff/osc_core.toml, kind analog: the kit's DRC deck, LVS by
netgen, extraction of capacitance only, and its one row from bench `core`, the extracted core
with coil_pi outside it and its real tank loads at band code 0 and the DAC's top code). The
layout is layout/osc_core.py, a klayout.db script with the kit's PCells (`make layout`);
its picture, docs/osc_core_layout.png, is drawn by the script.

<!-- results osc_core: begin -->
<!-- generated by docs/results.py from signoff's spec/table.md and values.csv; do not edit by hand -->
| Row | Figure | Limit | Unit | tt | slow | fast | Source | Status | Run |
|---|---|---|---|---|---|---|---|---|---|
| core_fmax | core.fmax_ghz | >= 3.28 | GHz | 3.132 | 3.05 | 3.219 | extracted | missed | clean-clone CI run, 2026-12-21, commit 7976058 |
<!-- results osc_core: end -->

Plots (docs/, generated from the run above by docs/plots.py and budget/plot.py): the tuning
curves of the 32 bands (docs/tuning_tt.png, bench `loop` at tt, schematic), the lock transient,
the output's crossing against each reference edge with the 31.25 ps step (docs/lock_tt.png,
bench `loop` at tt, schematic), the model's cold start at tt, band-search steps, DAC code and
lock flag against time (docs/cold_start_tt.png, bench `blocks` at tt, model) and the phase
noise by source (docs/phase_noise_tt.png, bench `blocks` at tt, the noise budget: an
estimate). The datasheet is docs/datasheet.md.

The noise budget (budget/, in bench `blocks` at tt; docs/noise_budget.md) printed rj_ps =
0.272 ps from 10 kHz to 50 MHz in the run above, an estimate on the schematic (the benches do
not yet simulate the drawn core): TDC quantisation 0.268 ps, the injection instant 0.034 ps
(inj_pulse_edge's devices), the realigned oscillator 0.025 ps, the DAC 0.001 ps, with the loop
bandwidth the run's figures give (3.81 kHz, against the specification's 5 kHz).

![Lock transient at tt](docs/lock_tt.png)

## Use

Needs the tools of this machine's image (ngspice 45, Icarus Verilog, Verilator, Yosys with
read_slang, the IHP SG13G2 kit under $PDK_ROOT) and `signoff`, the project's sign-off command,
which is installed on the image. Only a run whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means every failure is on the pending list, signoff/pending.

- The main job, the closed transistor loop at the typical corner (prints locked, dj_pp_ps,
  spur_dbc, power_mw, period_err_ps, the frame code and lock state, and the model against the
  transistors): the block decks the model needs, the tuning sweep of 32 bands, the model's
  parameters (with two runs of the pull deck, the tank side of the loop's circuit, for the
  injection pull), the
  model's cold start for the preset codes, a start run of the loop's circuit that gives the lock
  point and the frame code, then 30 reference periods of the whole loop, whose own detector
  reading at the model's code, with the pull point in the same lock state, gives the detector's
  zero as the check of the model's code (63 CPU minutes at tt in a `signoff sim` run of
  2026-12-21 with the three corners side by side; docs/failures/loop-runtime.md):

      make loop

- The tests (builds everything from source, runs pytest, draws the core, then `signoff run`
  whole on signoff/nepilo.toml and signoff/osc_core.toml, whose benches logic and reset run the
  logic's unit bench and reset test; CI runs this):

      make test

- The logic's self-checking bench (bench `logic`): the logic of rtl/ closes its loops around the
  real-number model of model/ (built by Verilator) at the typical parameters of
  tests/cases/model_tt.params: cold start from far bands, a reference phase step, a lost and
  returning reference, a stopped oscillator, loss of lock and relock, register writes and
  read-back, calibration failure with every band too slow or too fast and with the end band two
  counts past and two counts inside 3.2 GHz at the DAC's end code (flag, end band and
  direction), a band whose tuning runs the DAC to a rail (tests/cases/model_dac_rail.params),
  the framing mode in each of the four lock states, with no code that qualifies, with the tank
  outside the injection's lock range at mid code (the retries at other DAC codes) and after a
  lost reference; it also runs the unit bench (tb/tb_ctrl.sv) and adds its failed checks; prints failures and
  cases (about a minute and a half in a work-tree run, the model's build included):

      make logic

`make help` lists the other targets (blocks, detector, model, pvt, plots, noise_plot, results).

## What is not covered

signoff/pending is the one list of what is unmet or not built, printed by CI with each reason;
docs/failures/ holds each design failure with its cause and fix. In short:
- The benches simulate the schematic oscillator core, not its extraction (extracted_loop); the
  drawn core misses core_fmax on its extraction, and the loop's device voltages
  (device_voltage) are not measured yet.
- The logic has not been through the OpenROAD flow (flow, flow_setup, flow_hold, flow_route),
  and the four planted faults are not built.
- The detector is judged on 10 mismatch samples at tt only; the sweep over process, supply and
  temperature (`make pvt`, docs/pvt.md) was made on the earlier framing and has not been rerun.
- The co-simulated logic runs in start mode (straight to tuning from the preset codes and the
  frame code) in the transistor loop; its band search, framing, sequencer and lock detector act
  in the logic's unit bench (RTL) and in the logic and blocks benches (model). The lock flag
  needs 256 pairs, more than a transistor run holds.
- The GRO's step dither removes the TDC's dead zone's bias in the model but leaves a slow
  wander of the locked code: its 10 us means spread 3.6 codes at tt and 9.4 at slow
  (model_dac_wander_codes, about 2 and 5 ps of P - F), not explained (docs/failures/
  model-tdc-deadzone.md, loop-slow-divider-framed.md). The transistor loop runs from the
  model's mean code over 250 us.
- At slow the detector's zero is not the tank's centre: at P - F near zero the tank's period
  over the free half of the reference period is 0.066 ps long, so each pulse corrects about
  2 ps (det_jitter missed there; docs/failures/loop-slow-divider-framed.md).

## Layout of the project
- circuits/: one block a file; circuits/top/ the levels above (divider chain, whole loop).
- benches/: the bench script (benches/nepilo_bench.py, commands `blocks` and `loop`; each makes
  its own runs and prints its CPU minutes), block decks (benches/blocks/), the whole loop's deck
  (benches/loop.sp), the detector deck (benches/detector.sp), the pull deck (benches/pull.sp:
  the tank side of the loop's circuit with injection on, for the model's injection pull), the
  trim deck (benches/trim.sp: the loop's circuit with the logic held at one code and one frame
  code, for the PVT sweep), the sweep over
  process, supply and temperature (benches/pvt.py, `make pvt`, writes docs/pvt.md),
  measurement code (benches/measure.py), the model's parameters from the block decks and the
  model against the transistors (benches/model_params.py), the clock-domain crossing check on
  the synthesised logic (benches/crossings.py).
- layout/: layout/osc_core.py, the drawn oscillator core (a klayout.db script with the kit's
  PCells; `make layout` writes build/layout/osc_core.gds, never committed); benches/core.sp, the
  bench `core` of the drawn core's configuration signoff/osc_core.toml.
- budget/: the noise budget (random jitter, an estimate): its equations, one function a part
  (budget/model.py), its short simulations (budget/sims.py), the budget of a blocks run at tt
  (budget/run.py) and the phase noise plot's generator (budget/plot.py); docs/noise_budget.md.
- rtl/: the logic; tb/: its unit bench and reset test (benches/reset_bench.py);
  benches/cosim/: its co-simulation wrapper.
- model/: the real-number model of the analog loop around the logic (nepilo_model.sv, its
  equations in its header), its parameter file reader, its assertions and its cases
  (model_top.sv); benches/model_run.py builds and runs it, benches/logic_bench.py is bench
  `logic`.
- signoff/: the two configurations (nepilo.toml, the whole IP; osc_core.toml, the drawn core),
  their locked limits and the pending list.
- docs/: architecture, datasheet, plots, design failures (docs/failures/), and the generators
  of the README's table (docs/results.py), the datasheet's figures (docs/datasheet.py) and the
  plots (docs/plots.py).
- tests/: pytest tests of the measurement code, the bench's tuning figures and framing rule,
  the README table's generator, the model, the parameter hand-over, the noise budget's
  equations, the crossing check and the bench's CPU count; tests/cases/: the model's typical
  parameters and test inputs, each with the run it was read from.
