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
 ref 100 MHz ─┬─────────────► inj_pulse ──pulse──► osc_core ◄──► coil_pi (pi model, Q 10, centre tap at vdd)
              │  (RC delay      ▲ en                │ outp / outn  3.2 GHz
              │   ~1.9 ns)      │                   ├──► cml_buf ──► 100 fF differential load (ADC clock)
              │                 │                   └──► div_cml2 ─► cml2cmos ─► div_tspc2 x4 ─► div 100 MHz ──► logic (band search, lock detector)
              │                 │                                     │ clk1.6
              ├────────────────────────────────────────────► edge_gen ◄┘ sel
              │                 │                                │ win: post-injection or free window
              │                 │                             gro_tdc ─── count, ring phase ──┐
              ▼                 │                                                              ▼
   logic (SystemVerilog, 100 MHz): TDC decode · pair correlator (+1 after injection, -1 free) · accumulator
                                   · 2nd-order sigma-delta (MASH 1-1) · sequencer · band search (div
                                   against ref) · lock and loss-of-lock detector · registers
              band b4..b0 ──► osc_core          dac d7..d0 ──► dac_r2r8 ── vtune (RC-filtered) ──► osc_core
 bias_beta ── ib_osc, ib_div, ib_buf ──► osc_core, div_cml2, cml_buf
```

The timing of one reference period and every block's ports are in
[docs/architecture.md](docs/architecture.md).

## Results

Every row of the specification's limits (signoff/nepilo.limits.toml), with its figure at each
corner as the last whole `signoff run signoff/nepilo.toml` measured it (misses included), where
the figure comes from (schematic: transistor netlists of circuits/; model; RTL), the status
that signoff gave it and the run that made it. Rows not yet built read 'not measured' and are
on signoff/pending with their reasons. Jitter figures are estimates; the loop's jitter is
deterministic jitter of a noiseless run, never random jitter.

In the run below (the clean-clone CI run at commit 07e8795, started 2026-12-20 20:50 UTC:
52 minutes on 8 cores, 190.2 core-minutes of CPU, user and system, by /usr/bin/time around
`.ci/run`) the transistor loop starts from the codes that the real-number model settles on at
its corner, the reference made by one PWL source. At tt it locked (2.00 ps peak to peak at the
reference edges over the last 20 periods, 32 cycles every period; dj 1.90 ps, spur -50.6 dBc,
11.23 mW, period error -0.015 ps) from band 14, code 158.3, its detector's zero 159.0; the
model followed its 31.25 ps step within 4.9 % in settling time and 3.6 % in settled phase. At
fast it locked too (3.06 ps peak to peak; dj 0.96 ps, spur -48.4 dBc, period error +0.029 ps;
settling 2.7 %, phase 0.6 %), from band 21, code 150.1, its detector's zero 150.9. At slow it
held 32 cycles every period but its phase moved 7.02 ps peak to peak, over the criterion's
6.25 ps: the model put it at code 130.3, where the loop's own detector read P - F = -4.13 ps,
in a lock state (the first falling clk1.6 edge 369 ps after the reference edge) that neither
of the model's two trim points (codes 161 and 173, at 195 and 187 ps) was in, and the phase
still rose 7 ps over the 20 periods after the step (docs/failures/loop-slow-corner-slip.md).
Lock states: at tt and fast the output's rising crossing came nearer half an output period
than a whole one after the reference edge (lock_point_half 1), and the first falling clk1.6
edge 198 ps (tt) and 141 ps (fast) after it. signoff keeps no value for a row when one of its
corners printed none, so the tt and fast figures of those rows are shown as the bench printed
them, marked '(bench log)'; those rows stay open as a whole. The model's rows (cold start, lock
loss) come from the model run with the parameters that the same run measured on the schematic
at each corner; its cold start now passes through the framing mode (FRAME, about 1.8 us). The
loop's figures carry the time step's error: at 3 ps steps the spur and jitter are within about
1.5 dB and 0.1 ps of runs at 1.5 ps (docs/failures/loop-step-convergence.md). The detector is
judged on 10 mismatch samples at tt only. The run's CPU time, 190.2 core-minutes, is within
the 240 in which CI lands in its 120 minutes on a 2-core machine, but the same benches read
243.0 core-minutes in the run at d22fea1 (nothing else on the machine then; two hand runs at
the lowest priority beside this one): every kind of run took less CPU
this time (the loop runs 58 against 66 core-minutes, the trim runs 41 against 59, the
detector's samples 23 against 29, by the run folders' times), with no deck or circuit of the
benches changed, so the figure moves by a fifth between runs on this machine's virtual CPUs
and 240 is not yet met with margin (docs/failures/loop-runtime.md).

Changes since the run before (commit d22fea1), each in the run above: edge_gen_div's windows
made four clk1.6 cycles long (a fifth flip-flop; r1's clocked PMOS moved to the supply end) and
its characterisation and hand trim runs in four lock states a corner
(docs/failures/trim-edge_gen_div.md), and the injection pulse generator at the reference edge,
inj_pulse_edge, with its deck; both block level, in no signoff bench, so the run's benches and
circuits are those of d22fea1. After the run only texts and the generated tables and plots
changed.

Three changes were tried and are not in this state: (1) every bench on the extracted oscillator
core (osc_core's layout key, with the drawing's fixed MIM at 16.1 um and fewer, longer fingers,
where core_fmax was met at every corner: 3.447, 3.367 and 3.530 GHz): the extraction's one
transistor a finger, the tank-gated ones on the kit's NQS model, makes the loop bench about
3 hours a corner, beyond CI's time (docs/failures/osc_core-extraction-runtime.md); (2)
inj_pulse's delay as four small RC stages with steep edges: in a clean-clone CI run (commit
2609bd5) the noise budget at tt read rj_ps = 0.429 ps with it (the injection part 0.259 ps;
estimates, schematic), but the loop bench's start run stopped at every corner. That stop was
the loop deck's, not the block's: two pulse sources in series made the reference, and KLU
stops a long transient at such a source's breakpoint. With the reference as one source the
four-stage block locked at tt and fast in work-tree runs (2026-12-20), but the model's settling
against it read 29.97 % at tt, against 4.89 % with the single RC, so the single RC stays
(docs/failures/inj_pulse-slow-edge.md); (3) the loop on edge_gen_div (its windows in the loop's
circuit, the TDC read at the falling reference edge, the framing's second latest code taken
from each run's own start run, the GRO's step dithered from pair to pair): its clean-clone CI
run was stopped after 35 minutes because the detector bench lost one of its ten mismatch
samples to the four-cycle window's shift register (r5 stayed high: no window) and another to an
operating point that did not converge (docs/failures/loop-edge_gen_div.md).

<!-- results: begin -->
<!-- generated by docs/results.py from signoff's spec/table.md and values.csv; do not edit by hand -->
| Row | Figure | Limit | Unit | tt | slow | fast | Source | Status | Run |
|---|---|---|---|---|---|---|---|---|---|
| tune_low | blocks.fmin_ghz | <= 3.12 | GHz | 2.925 | 2.817 | 3.041 | schematic | met on the schematic | clean-clone CI run, 2026-12-20, commit 07e8795 |
| tune_high | blocks.fmax_ghz | >= 3.28 | GHz | 3.486 | 3.377 | 3.599 | schematic | met on the schematic | clean-clone CI run, 2026-12-20, commit 07e8795 |
| band_overlap | blocks.band_overlap_pct | >= 20 | % | 102.4 | 71.77 | 136.9 | schematic | met on the schematic | clean-clone CI run, 2026-12-20, commit 07e8795 |
| detector_offset | detector.offset_ps | <= 0.5 | ps | 0.063 | not measured | not measured | schematic | met on the schematic | clean-clone CI run, 2026-12-20, commit 07e8795 |
| cold_start | blocks.coldstart_us | <= 500 | us | 79.98 | 64.61 | 74.86 | model | met on the schematic | clean-clone CI run, 2026-12-20, commit 07e8795 |
| lock_loss | blocks.lockloss_cycles | <= 8 | cycles | 5.699 | 5.395 | 5.574 | model | met on the schematic | clean-clone CI run, 2026-12-20, commit 07e8795 |
| random_jitter | blocks.rj_ps | <= 1.5 | ps | 1.17 | (not a corner of this row) | (not a corner of this row) | model | met on the schematic | clean-clone CI run, 2026-12-20, commit 07e8795 |
| random_jitter_stretch | blocks.rj_ps | <= 1.2 | ps | 1.17 | (not a corner of this row) | (not a corner of this row) | model | met on the schematic (stretch) | clean-clone CI run, 2026-12-20, commit 07e8795 |
| lock_tt | loop.locked | >= 1 |  | 1 | (not a corner of this row) | (not a corner of this row) | schematic | met on the schematic | clean-clone CI run, 2026-12-20, commit 07e8795 |
| lock_all | loop.locked | >= 1 |  | 1 | 0 | 1 | schematic | missed on the schematic | clean-clone CI run, 2026-12-20, commit 07e8795 |
| det_jitter | loop.dj_pp_ps | <= 3 | ps | (not a corner of this row) | not measured | (not a corner of this row) | - | not measured | clean-clone CI run, 2026-12-20, commit 07e8795 |
| det_jitter_every_corner | loop.dj_pp_ps | <= 3 | ps | 1.902 (bench log) | not measured | 0.9604 (bench log) | schematic | not measured (stretch) | clean-clone CI run, 2026-12-20, commit 07e8795 |
| ref_spur | loop.spur_dbc | <= -40 | dBc | -50.56 (bench log) | not measured | -48.44 (bench log) | schematic | not measured | clean-clone CI run, 2026-12-20, commit 07e8795 |
| ref_spur_stretch | loop.spur_dbc | <= -45 | dBc | -50.56 (bench log) | not measured | -48.44 (bench log) | schematic | not measured (stretch) | clean-clone CI run, 2026-12-20, commit 07e8795 |
| power | loop.power_mw | <= 36 | mW | 11.23 | (not a corner of this row) | (not a corner of this row) | schematic | met on the schematic | clean-clone CI run, 2026-12-20, commit 07e8795 |
| model_settling | loop.settle_err_pct | <= 20 | % | 4.89 (bench log) | not measured | 2.67 (bench log) | model against schematic | not measured | clean-clone CI run, 2026-12-20, commit 07e8795 |
| model_phase | loop.phase_err_pct | <= 20 | % | 3.624 (bench log) | not measured | 0.5993 (bench log) | model against schematic | not measured | clean-clone CI run, 2026-12-20, commit 07e8795 |
| device_voltage | loop.worst_vmargin_v | >= 0 | V | not measured | not measured | not measured | - | not measured | clean-clone CI run, 2026-12-20, commit 07e8795 |
| logic_bench | logic.failures | <= 0 |  | 0 | (not a corner of this row) | (not a corner of this row) | RTL around the model | met | clean-clone CI run, 2026-12-20, commit 07e8795 |
| logic_cases | logic.cases | >= 4 |  | 24 | (not a corner of this row) | (not a corner of this row) | RTL around the model | met | clean-clone CI run, 2026-12-20, commit 07e8795 |
| reset_known | reset.unknown_bits | <= 0 |  | 0 | (not a corner of this row) | (not a corner of this row) | RTL | met | clean-clone CI run, 2026-12-20, commit 07e8795 |
| flow_setup | flow.setup_slack_ns | >= 0 | ns | not measured | (not a corner of this row) | (not a corner of this row) | routed logic | not measured | clean-clone CI run, 2026-12-20, commit 07e8795 |
| flow_hold | flow.hold_slack_ns | >= 0 | ns | not measured | (not a corner of this row) | (not a corner of this row) | routed logic | not measured | clean-clone CI run, 2026-12-20, commit 07e8795 |
| flow_route | flow.route_violations | <= 0 |  | not measured | (not a corner of this row) | (not a corner of this row) | routed logic | not measured | clean-clone CI run, 2026-12-20, commit 07e8795 |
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
| core_fmax | core.fmax_ghz | >= 3.28 | GHz | 3.147 | 3.066 | 3.23 | extracted | missed | clean-clone CI run, 2026-12-20, commit 07e8795 |
<!-- results osc_core: end -->

Plots (docs/, generated from the run above by docs/plots.py and budget/plot.py): the tuning
curves of the 32 bands (docs/tuning_tt.png, bench `loop` at tt, schematic), the lock transient,
the output's crossing against each reference edge with the 31.25 ps step (docs/lock_tt.png,
bench `loop` at tt, schematic), the model's cold start at tt, band-search steps, DAC code and
lock flag against time (docs/cold_start_tt.png, bench `blocks` at tt, model) and the phase
noise by source (docs/phase_noise_tt.png, bench `blocks` at tt, the noise budget: an
estimate). The datasheet is docs/datasheet.md.

The noise budget (budget/, in bench `blocks` at tt; docs/noise_budget.md) printed rj_ps =
1.170 ps from 10 kHz to 50 MHz in the run above, an estimate on the schematic (the benches do
not yet simulate the drawn core): the injection instant 1.119 ps (the RC delay's rppd and the
first inverter of inj_pulse), TDC quantisation 0.341 ps, the realigned oscillator 0.025 ps,
the DAC 0.001 ps.

![Lock transient at tt](docs/lock_tt.png)

## Use

Needs the tools of this machine's image (ngspice 45, Icarus Verilog, Verilator, Yosys with
read_slang, the IHP SG13G2 kit under $PDK_ROOT) and `signoff`, the project's sign-off command,
which is installed on the image. Only a run whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means every failure is on the pending list, signoff/pending.

- The main job, the closed transistor loop at the typical corner (prints locked, dj_pp_ps,
  spur_dbc, power_mw and the model against the transistors): the DAC and block decks the model
  needs, the tuning sweep of 32 bands, the model's parameters (with two trim-deck runs of the
  loop's circuit), the model's cold start for the preset codes, then 28 reference periods of
  the whole loop, whose own detector reading at the model's code, with the model's trim point
  in the same lock state, gives the detector's zero as the check of the model's code (about
  65 minutes on one core at tt in a work-tree run; docs/failures/loop-runtime.md):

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
  wander of the settled code (about 1 ps of P - F on 50 us means; docs/failures/
  model-tdc-deadzone.md).

## Layout of the project
- circuits/: one block a file; circuits/top/ the levels above (divider chain, whole loop).
- benches/: the bench script (benches/nepilo_bench.py, commands `blocks` and `loop`; each makes
  its own runs and prints its CPU minutes), block decks (benches/blocks/), the whole loop's deck
  (benches/loop.sp), the detector deck (benches/detector.sp), the trim deck (benches/trim.sp:
  the loop's circuit with the logic held at one code and one frame code), the sweep over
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
