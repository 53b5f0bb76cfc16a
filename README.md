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
the figure comes from (extracted: osc_core's drawing, extracted and merged by finger, with the
other blocks' transistor netlists of circuits/; schematic: transistor netlists alone; model;
RTL; routed logic: the logic through the stock OpenROAD flow), the status that signoff gave it
and the run that made it. The Source column reads the netlist of each bench's own run;
signoff's status says 'on the schematic' for every row of a bench whose netlist is mostly
schematics, the extracted core's too (signoff/pending, tool_status_view). The flow's rows take
no analog corner: their figure, in the tt column, is the worse of the stock flow's slow and fast
corners. Jitter figures are estimates; the loop's jitter is deterministic jitter of a noiseless
run, never random jitter. The run: the first table is the clean-clone CI run at commit cf25d06 (2026-12-22, started
12:01 UTC, with a read-only copy of shared/ beside it and an empty HOME, on 8 cores; for its
first 7 minutes the last point of the PVT sweep still ran). Its spec check of
signoff/nepilo.toml ended OPEN: 20 of 21 items passed, model_settling, missed at tt and slow,
on signoff/pending. When this was written its faults check and signoff/osc_core.toml had not
ended, so its verdict, time and core-minutes are not given here. The second table (the drawn
core) and the datasheet are still those of the clean-clone CI run at 0c4b3e9 (2026-12-22, 38.9
minutes, 191.2 core-minutes, exit 0: nepilo SIGNOFF OPEN, osc_core SIGNOFF PASS, each with its
two planted faults caught), which predates bias_beta's temperature-compensating share and
cml2cmos's larger first stage (docs/failures/pvt-bias-swing.md, cml2cmos-cold-cycle-drop.md).
A clean-clone CI run at 605027c, with both changes, met every row that the run at cf25d06 met,
the flow's excepted: its flow bench timed out after 45 minutes while the PVT sweep shared the
machine's cores.

<!-- results: begin -->
<!-- generated by docs/results.py from signoff's spec/table.md and values.csv; do not edit by hand -->
| Row | Figure | Limit | Unit | tt | slow | fast | Source | Status | Run |
|---|---|---|---|---|---|---|---|---|---|
| tune_low | blocks.fmin_ghz | <= 3.12 | GHz | 2.936 | 2.838 | 3.044 | extracted | met on the schematic | clean-clone CI run, 2026-12-22, commit cf25d06 |
| tune_high | blocks.fmax_ghz | >= 3.28 | GHz | 3.445 | 3.354 | 3.539 | extracted | met on the schematic | clean-clone CI run, 2026-12-22, commit cf25d06 |
| band_overlap | blocks.band_overlap_pct | >= 20 | % | 65.17 | 39.6 | 97.66 | extracted | met on the schematic | clean-clone CI run, 2026-12-22, commit cf25d06 |
| detector_offset | detector.offset_ps | <= 0.5 | ps | 0.051 | not measured | not measured | schematic | met on the schematic | clean-clone CI run, 2026-12-22, commit cf25d06 |
| cold_start | blocks.coldstart_us | <= 500 | us | 64.58 | 64.58 | 85.06 | model | met on the schematic | clean-clone CI run, 2026-12-22, commit cf25d06 |
| lock_loss | blocks.lockloss_cycles | <= 8 | cycles | 5.301 | 5.195 | 5.121 | model | met on the schematic | clean-clone CI run, 2026-12-22, commit cf25d06 |
| random_jitter | blocks.rj_ps | <= 1.5 | ps | 0.281 | (not a corner of this row) | (not a corner of this row) | model | met on the schematic | clean-clone CI run, 2026-12-22, commit cf25d06 |
| random_jitter_stretch | blocks.rj_ps | <= 1.2 | ps | 0.281 | (not a corner of this row) | (not a corner of this row) | model | met on the schematic (stretch) | clean-clone CI run, 2026-12-22, commit cf25d06 |
| lock_tt | loop.locked | >= 1 |  | 1 | (not a corner of this row) | (not a corner of this row) | extracted | met on the schematic | clean-clone CI run, 2026-12-22, commit cf25d06 |
| lock_all | loop.locked | >= 1 |  | 1 | 1 | 1 | extracted | met on the schematic | clean-clone CI run, 2026-12-22, commit cf25d06 |
| det_jitter | loop.dj_pp_ps | <= 3 | ps | (not a corner of this row) | 1.073 | (not a corner of this row) | extracted | met on the schematic | clean-clone CI run, 2026-12-22, commit cf25d06 |
| det_jitter_every_corner | loop.dj_pp_ps | <= 3 | ps | 1.229 | 1.073 | 1.706 | extracted | met on the schematic (stretch) | clean-clone CI run, 2026-12-22, commit cf25d06 |
| ref_spur | loop.spur_dbc | <= -40 | dBc | -51.24 | -52.1 | -46.16 | extracted | met on the schematic | clean-clone CI run, 2026-12-22, commit cf25d06 |
| ref_spur_stretch | loop.spur_dbc | <= -45 | dBc | -51.24 | -52.1 | -46.16 | extracted | met on the schematic (stretch) | clean-clone CI run, 2026-12-22, commit cf25d06 |
| power | loop.power_mw | <= 36 | mW | 10.21 | (not a corner of this row) | (not a corner of this row) | extracted | met on the schematic | clean-clone CI run, 2026-12-22, commit cf25d06 |
| model_settling | loop.settle_err_pct | <= 20 | % | 31.02 | 48.25 | 19.25 | model against extracted | missed on the schematic | clean-clone CI run, 2026-12-22, commit cf25d06 |
| model_phase | loop.phase_err_pct | <= 20 | % | 0.2866 | 2.454 | 5.49 | model against extracted | met on the schematic | clean-clone CI run, 2026-12-22, commit cf25d06 |
| device_voltage | loop.worst_vmargin_v | >= 0 | V | 0.2685 | 0.3588 | 0.1836 | extracted | met on the schematic | clean-clone CI run, 2026-12-22, commit cf25d06 |
| logic_bench | logic.failures | <= 0 |  | 0 | (not a corner of this row) | (not a corner of this row) | RTL around the model | met | clean-clone CI run, 2026-12-22, commit cf25d06 |
| logic_cases | logic.cases | >= 4 |  | 33 | (not a corner of this row) | (not a corner of this row) | RTL around the model | met | clean-clone CI run, 2026-12-22, commit cf25d06 |
| reset_known | reset.unknown_bits | <= 0 |  | 0 | (not a corner of this row) | (not a corner of this row) | RTL | met | clean-clone CI run, 2026-12-22, commit cf25d06 |
| flow_setup | flow.setup_slack_ns | >= 0 | ns | 0.2499 | (not a corner of this row) | (not a corner of this row) | routed logic | met | clean-clone CI run, 2026-12-22, commit cf25d06 |
| flow_hold | flow.hold_slack_ns | >= 0 | ns | 0.0488 | (not a corner of this row) | (not a corner of this row) | routed logic | met | clean-clone CI run, 2026-12-22, commit cf25d06 |
| flow_route | flow.route_violations | <= 0 |  | 0 | (not a corner of this row) | (not a corner of this row) | routed logic | met | clean-clone CI run, 2026-12-22, commit cf25d06 |
<!-- results: end -->

The drawn oscillator core's row (signoff/osc_core.toml):

<!-- results osc_core: begin -->
<!-- generated by docs/results.py from signoff's spec/table.md and values.csv; do not edit by hand -->
| Row | Figure | Limit | Unit | tt | slow | fast | Source | Status | Run |
|---|---|---|---|---|---|---|---|---|---|
| core_fmax | core.fmax_ghz | >= 3.28 | GHz | 3.448 | 3.359 | 3.542 | extracted | met | clean-clone CI run, 2026-12-22, commit 0c4b3e9 |
<!-- results osc_core: end -->

## Use

Needs the tools of this machine's image (ngspice 45, Icarus Verilog, Verilator, Yosys with
read_slang, KLayout, Magic and netgen, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, the
IHP SG13G2 kit under $PDK_ROOT) and `signoff`, the
project's sign-off command, which is installed on the image. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on the pending list,
signoff/pending. The Python packages (numpy, scipy, matplotlib, pytest) go into a virtual
environment under build/, whose bin/ comes first on PATH, as .ci/run does:

      python3 -m venv build/venv && build/venv/bin/pip install numpy scipy matplotlib pytest
      export PATH=$PWD/build/venv/bin:$PATH

Every bench that holds osc_core simulates its drawing: `make extract` draws it
(layout/osc_core.py), extracts it with signoff (capacitance only) and merges the extraction's
fingers into one instance a device (layout/merge_fingers.py) into
build/layout/osc_core_merged.spice, which both configurations name as osc_core's extraction;
`make test` makes it anew each time. Hand runs through benches/ngrun.py outside signoff use
the schematics, whose bands now lie higher than the drawing's (osc_core's header).

- The main job, the closed transistor loop at the typical corner (prints locked, dj_pp_ps,
  spur_dbc, power_mw, period_err_ps, the frame code and lock state, and the model against the
  transistors): the block decks the model needs, the tuning sweep of 32 bands, the model's
  parameters (with two runs of the pull deck, the tank side of the loop's circuit, for the
  injection pull), the
  model's cold start for the preset codes, a start run of the loop's circuit that gives the lock
  point and the frame code, then 30 reference periods of the whole loop, whose own detector
  reading at the model's code, with the pull point in the same lock state, gives the detector's
  zero as the check of the model's code (30.0 CPU minutes at tt in the clean-clone CI run
  at 0c4b3e9; docs/failures/loop-runtime.md):

      make loop

- The tests (builds everything from source, runs pytest, draws the core, then `signoff run`
  whole on signoff/nepilo.toml and signoff/osc_core.toml, whose benches logic and reset run the
  logic's unit bench and reset test; CI runs this):

      make test

`make help` lists the other targets: the logic's self-checking bench (`make logic`), blocks,
detector, model, flow, pvt, plots, noise_plot, results, layout, extract.

## The last run in detail

The datasheet, [docs/datasheet.md](docs/datasheet.md), is generated from the same run
(docs/datasheet.py, from its typed description docs/datasheet.in.md): every figure that the
benches printed at each corner with its source (extracted, schematic, model, RTL, routed logic),
the lock state and frame code that each corner reached, power by block, the device-voltage
margins by block, the drawn core's and the logic's area, the misses with their reasons, and
every check that did not run. In that run every bench that holds osc_core simulates its
drawing's extraction, merged by finger (make extract), with the other blocks' schematics; the
transistor loop runs on the divider-framed windows and the pulse at the reference edge, and
starts from the codes that the real-number model settles on at its corner. The loop's jitter
is deterministic jitter of noiseless runs, an estimate; random jitter comes from the noise
budget (budget/, docs/noise_budget.md), an estimate too.

Plots (docs/, generated from the run above by docs/plots.py and budget/plot.py, each naming
its run in its title): the tuning curves of the 32 bands (docs/tuning_tt.png, bench `loop` at
tt, extracted core), the lock transient, the output's crossing against each reference edge with
the 31.25 ps step (docs/lock_tt.png, bench `loop` at tt, extracted core), the model's cold
start at tt (docs/cold_start_tt.png, bench `blocks`, model) and the phase noise by source
(docs/phase_noise_tt.png, bench `blocks` at tt, the noise budget: an estimate).

![Lock transient at tt](docs/lock_tt.png)

The logic's self-checking bench, `make logic` (bench `logic`): the logic of rtl/ closes its
loops around the real-number model of model/ (built by Verilator) at the typical parameters of
tests/cases/model_tt.params: cold start from far bands, a reference phase step, a lost and
returning reference, a stopped oscillator, loss of lock and relock, register writes and read-
back, calibration failure with every band too slow or too fast and with the end band two counts
past and two counts inside 3.2 GHz at the DAC's end code, a band whose tuning runs the DAC to a
rail before lock and one that drifts onto a rail after it, the framing mode in each of the four
lock states, with no code that qualifies, outside the injection's lock range at mid code and
after a lost reference; it also runs the unit bench (tb/tb_ctrl.sv, with its cases over the
reference watch's start times and phases) and adds its failed checks; prints failures and
cases:

      make logic

The logic through the kit's stock OpenROAD flow, `make flow` (bench `flow`, flow/flow.py):
synthesis of rtl/ with read_slang, floorplan, placement, clock tree, routing and fill on
sg13g2_stdcell, timed at the slow and fast corners with a 5 % derate; it prints the worst setup
and hold slack, the violations left after routing, the area, the cell count and the power.

Planted faults (tests/faults/, each a patch that signoff applies to a copy; tests/faults/
README.md): fault_circuit_model, a slip in coil_pi's inductance that moves every band past
3.2 GHz, caught by the model's cold start (cold_start); fault_circuit, a slip in osc_core's
band bank, caught by LVS; fault_layout, the coupling caps' MIM units drawn too close, caught by
DRC; fault_logic, the lock detector's block one pair late, caught by the logic bench.

## What is not covered

signoff/pending is the one list of what is unmet, printed by CI with each reason; docs/failures/
holds each design failure with its cause and fix, and each missed row's recorded attempts. In
short (the figures are in the tables above and in the datasheet):
- model_settling is missed at tt and slow: the transistors' phase creeps on after the reference
  step with a tail of about 3.3 ps over 74 to 81 ns from the injection switch's coupling
  capacitors, which the model has no part for. The model's part for that memory (its equation
  (3a), measured by benches/pull_step.sp) is built and tested but not handed over: on the
  schematic it brought slow within 15.5 % and took tt and fast past 20 %
  (docs/failures/model-coupling-memory.md, four tries).
- The band search takes the band whose mid-code count is nearer 3.2 GHz, and the varactors
  give each band less range below mid code than above it, so the band taken can miss 3.2 GHz by
  a few MHz and leave the rail rule to step it (band_search_margin).
- With the GRO's step dither the model's settled mean P - F wanders by about 1.5 ps with the
  cold start's timing, so the model test of the dead zone at a half step passes or fails with
  it (model_dither_half_step, a listed miss); the locked code's slow wander
  (model_dac_wander_codes) is not explained (docs/failures/model-tdc-deadzone.md).
- signoff labels every row of the blocks and loop benches 'on the schematic' although their
  netlist holds osc_core's extraction (tool_status_view); the Source column reads each bench's
  own netlist.
- Over process, supply and temperature (`make pvt`, docs/pvt.md: the loop bench at fourteen
  points, not a gate of CI) the loop locks at 13 of the 14 points. At ss, 1.14 V, -40 C the
  model locks, but the transistor loop started from its code does not: the model's parabola
  for band 8 misses that point's S-shaped tuning curve by 12 MHz near the loop's code, and the
  tank runs about 14 MHz low, beyond what the injection holds
  (docs/failures/pvt-ss-cold-tuning-curve.md; the two attempts before it,
  docs/failures/pvt-bias-swing.md, cml2cmos-cold-cycle-drop.md). The sweep's block decks take the tank
  stand-in's swing of the corner with the same supply (1.14 V slow, 1.26 V fast), not the
  point's own. By hand (outside signoff) the benches take the schematics, whose bands lie
  higher than the drawing's.
- The detector is judged on 10 mismatch samples at tt only.
- The co-simulated logic runs in start mode (straight to tuning from the preset codes and the
  frame code) in the transistor loop; its band search, framing, sequencer and lock detector
  act in the logic's unit bench (RTL) and in the logic and blocks benches (model). The lock flag
  needs 256 pairs, more than a transistor run holds.
- The logic's flow times the stock flow's own slow and fast Liberty corners; its clock-domain
  crossings are cut by clock groups, so the skew of the Gray-coded buses' bits is not bounded
  by a max-delay constraint (the crossings check, benches/crossings.py, holds the structure:
  two flip-flops, Gray or handshake). The flow's LVS and DRC (`make lvs` fails as installed)
  are not run.

- CI's time: 191.2 core-minutes and 38.9 minutes in the last clean-clone run on this machine's
  8 cores (docs/failures/loop-runtime.md, try 17), within the aim of 200 core-minutes but over
  the 30 minutes; on a machine 1.7 times slower the same run would take about 325 core-minutes,
  more than a 2-core machine gives in 120 minutes.

## Layout of the project
- circuits/: one block a file; circuits/top/ the levels above (divider chain, whole loop).
- benches/: the bench script (benches/nepilo_bench.py, commands `blocks` and `loop`; each makes
  its own runs and prints its CPU minutes), block decks (benches/blocks/), the whole loop's deck
  (benches/loop.sp), the detector deck (benches/detector.sp), the pull deck (benches/pull.sp:
  the tank side of the loop's circuit with injection on, for the model's injection pull), the
  pull-step deck (benches/pull_step.sp: the same with a reference step, for the model's memory
  part, run only where that part is handed over), the trim deck (benches/trim.sp: the loop's circuit with the logic held at one code and one frame
  code, run by hand), the sweep over
  process, supply and temperature (benches/pvt.py, `make pvt`: the loop bench at fourteen
  points, writes docs/pvt.md),
  measurement code (benches/measure.py), the model's parameters from the block decks and the
  model against the transistors (benches/model_params.py), the clock-domain crossing check on
  the synthesised logic (benches/crossings.py).
- layout/: layout/osc_core.py, the drawn oscillator core (a klayout.db script with the kit's
  PCells; `make layout` writes build/layout/osc_core.gds, never committed), and
  layout/merge_fingers.py, which writes signoff's extraction of it with each device's fingers
  as one instance (`make extract`: build/layout/osc_core_merged.spice, never committed, the
  netlist that both configurations simulate); benches/core.sp, the bench `core` of the drawn
  core's configuration signoff/osc_core.toml.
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
- flow/: the logic through the kit's stock OpenROAD flow (flow/flow.py, bench `flow`; its
  config.mk, SDC and small Tcl hooks).
- tests/faults/: the planted faults, a patch each (tests/faults/README.md).
- tests/: pytest tests of the measurement code, the bench's tuning figures and framing rule,
  the README table's generator, the model, the parameter hand-over, the noise budget's
  equations, the crossing check, the extraction's merge and the bench's CPU count; tests/cases/: the model's typical
  parameters and test inputs, each with the run it was read from.
