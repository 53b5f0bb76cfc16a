# Nepilo datasheet

3.2 GHz pulse injection-locked LC clock multiplier, 100 MHz reference x 32, IHP SG13G2 1.2 V
CMOS (sg13_lv devices), the sampling clock of a receiver's ADC.

**The run.** Every figure on this page is from one run, {{run}}: the command logs, reports and
tables that `signoff run signoff/nepilo.toml` and `signoff run signoff/osc_core.toml` left.
docs/datasheet.py wrote this page from that run and from its typed description of the design
(docs/datasheet.in.md); no figure here is typed in by hand. Each figure says where it comes from:

- **extracted**: osc_core's drawing (layout/osc_core.py), extracted by signoff (capacitance
  only) and merged by finger (layout/merge_fingers.py), with the other blocks' transistor
  netlists of circuits/ (schematic) around it, in ngspice;
- **schematic**: transistor netlists of circuits/ alone, in ngspice;
- **model**: the real-number model (model/) around the logic, run with the parameters that the
  same run measured on those netlists at the same corner (param_*);
- **model estimate**: the noise budget (budget/), from simulated sensitivities and the devices'
  noise; random jitter and phase noise are estimates;
- **RTL**: the logic in Icarus or Verilator; **routed logic**: the logic through the kit's
  stock OpenROAD flow (bench flow).

The loop's jitter (dj) is deterministic jitter of a noiseless transistor run, an estimate; it is
never random jitter. Corners: tt (1.2 V, 27 C), slow (ss, 1.14 V, 105 C, resistors and
capacitors worst-case slow), fast (ff, 1.26 V, -40 C, best case), as the specification sets
them.

## Results of the specification's rows

Every row of the specification, its figure at each corner, its source, and signoff's status.

{{table:rows}}

The drawn core's configuration (signoff/osc_core.toml):

{{table:rows_osc_core}}

### Misses and open items
Every row that this run did not meet, with its figure and its reason, and every item on
signoff/pending:

{{table:misses}}

### Planted faults
Each a patch that signoff applies to a copy of the project (tests/faults/, tests/faults/README.md),
with the check that caught it:

{{table:faults}}

### Checks that did not run
Every check that judged nothing, and what each check left out, as signoff's reports say:

{{table:not_run}}

## How it works
- The LC tank (2.5 nH, Q 10; a 5-bit MIM bank; MOS varactors on vtune) runs near 3.2 GHz. At
  each rising reference edge inj_pulse_edge drives a pulse of {{blocks.inj_pulse_edge_width_ps}}
  width, {{blocks.inj_pulse_edge_delay_ns}} after the edge (no delay line), onto a 240 um NMOS
  switch that shorts the tank through two MIM coupling capacitors (13.64 pF a side): the tank's
  phase is realigned to the reference every period.
- edge_gen_div frames two windows of four clk1.6 cycles from the divider chain's own state, at
  the frame codes fp and ff = fp + 12 mod 16 that the logic sets, through one comparator and the
  same flip-flops: one that holds the injection (sel = 1), opening at
  {{blocks.edge_gen_div_open1_ref_ps}} from the rising reference edge, and one free-running
  (sel = 0), opening at {{blocks.edge_gen_div_open0_ref_ps}}; each open for
  {{blocks.edge_gen_div_width1_ps}} (post-injection) and {{blocks.edge_gen_div_width0_ps}}
  (free), in alternate periods. The framing (FRAME) finds fp from fs, the window sampled at the
  pulse.
- The GRO TDC ({{blocks.gro_tdc_lsb_ps}} a step, its step dithered by
  {{blocks.gro_tdc_dith_pct}} from pair to pair) measures both windows, read at the falling
  reference edges; the logic correlates P - F, integrates it and drives the DAC through a MASH
  1-1 modulator and an RC filter ({{blocks.dac_r2r8_fpole_khz}}), so that the injected cycle is
  as long as a free one: the tank is centred on 32 x fref.
- The tuning loop's bandwidth where the loop settles is {{blocks.budget_loop_bw_khz@tt}} from
  the model's band curve there, and {{loop.loop_bw_khz@tt}} from the transistors' own P - F
  against the DAC code there (the pull deck 4 codes either side), with the GAIN register's
  reset value 0x74 (a pair's error times 7, shifted by 4). A transistor
  run covers 30 reference periods, far too short for the loop to settle by itself, so the loop
  bench starts it from the codes that the model settles on at the same corner, with its
  parameters from the same run's block decks (benches/model_params.py): band frequencies,
  oscillator gain, TDC step and offset, the detector's windows, injection strength, the DAC's
  range and filter, and the injection's pull (benches/pull.sp). The loop's own detector reading
  gives the detector's zero as the check of the model's code (the lock table below).
- bias_beta, a beta multiplier (its current rising with temperature) summed with a Vgs/R
  branch (falling with it), with a start-up branch, sets the currents: ib_osc
  {{blocks.bias_beta_iosc_ua}}, into 32 tail units of osc_core; ib_div and ib_buf for the
  divider and the output buffer. Over the PVT sweep's fourteen points (docs/pvt.md) ib_osc stays
  within -8 % and +13 % of its typical value, so the tank's swing does too.

## Lock at each corner
The state that the transistor loop reached at each corner (bench loop, extracted), from the
preset that the model settled on:

{{table:lock}}

The model's cold start (band search, DAC search, framing and tuning to the lock flag) takes
{{blocks.coldstart_us}}; the lock flag falls {{blocks.lockloss_cycles}} after the reference
stops. FRAME holds the loop off, so the tank must injection-lock at the DAC search's code: on
transistors at tt (the pull deck, the tank side of the loop's circuit with injection on, band
13) it locks over about -3.2 to +7.8 MHz of free-running offset, and at both codes that bound
the DAC search's result (row frame_lock: {{loop.frame_locked@tt}}).

## Jitter, spur and phase noise
- Deterministic jitter of the locked loop, peak to peak over its last 20 periods (an estimate,
  noiseless run): {{loop.dj_pp_ps}}; rising crossings {{loop.dj_rise_pp_ps}}, falling
  {{loop.dj_fall_pp_ps}}. Period error {{loop.period_err_ps}}.
- Reference spur at the output buffer: {{loop.spur_dbc}}.
- Random jitter, 10 kHz to 50 MHz (an estimate at tt, the noise budget: budget/,
  docs/noise_budget.md): {{blocks.rj_ps@tt}}; of it the TDC's quantisation through the loop
  {{blocks.budget_tdc_ps@tt}}, the injection instant {{blocks.budget_inj_ps@tt}}, the realigned
  oscillator {{blocks.budget_osc_ps@tt}}, the DAC {{blocks.budget_dac_ps@tt}}. The free-running
  oscillator's phase noise at 1 MHz: {{blocks.budget_osc_free_1mhz_dbc@tt}}, its 1/f^3 corner
  {{blocks.budget_osc_1f3_corner_mhz@tt}}.
- The model against the transistors after a reference step of a tenth of an output period:
  settling {{loop.loop_settle_ns}} (transistors) against {{loop.model_settle_ns}} (model), an
  error of {{loop.settle_err_pct}}; settled phase error {{loop.phase_err_pct}}. The
  transistors' slow tail after the step: {{loop.loop_tail_ps}} with a time constant of
  {{loop.loop_tail_ns}} (the injection switch's coupling capacitors; docs/failures/
  loop-slow-drift.md, model-coupling-memory.md).

## Tuning
- Lowest frequency (lowest band, fine tune at its low end): {{blocks.fmin_ghz}}; highest:
  {{blocks.fmax_ghz}}; least overlap of adjacent bands {{blocks.band_overlap_pct}}.
- The drawn core alone at band 0 and the DAC's top code (bench core): {{core.fmax_ghz}}.
- The oscillator's gain at the model's settled point: {{blocks.param_kvco_mhz_per_v}}.

## Power
Each block's supply current from its own deck (at the loop's swing and the design's bias)
times the corner's supply, the whole transistor loop (the row power), the logic from the flow,
and their sum:

{{table:power}}

## Area

{{table:area}}

## Device voltages
The thin-oxide devices are rated at 1.65 V on |Vgs|, |Vgd| and |Vds| (SG13G2 Process
Specification, sections 2.1 and 2.2). The loop bench measures every MOSFET of the blocks that
the tank or the injection switch's coupling nodes reach (benches/stress.py) over its 20 locked
periods; the least margin of each block:

{{table:vmargin}}

The other blocks (cml2cmos, div_tspc2, edge_gen_div, gro_tdc, dac_r2r8, bias_beta) are CMOS or
CML logic and bias between vdd and vss with no path from the tank but through the blocks above,
so their devices see at most the supply; they are not measured.

## The drawn oscillator core
layout/osc_core.py draws osc_core with the kit's PCells (`make layout`; picture
docs/osc_core_layout.png). Area {{report:osc_core.osc_core.area_um2}}; DRC
{{check:osc_core.drc}}; LVS {{check:osc_core.lvs}}; extraction {{check:osc_core.pex}}. The fixed
MIM is two single-ended caps of 22.5 um a side, and the injection's coupling caps 4 x 41.25 x
55 um a side. Every bench of signoff/nepilo.toml that holds osc_core simulates this extraction.

## The detector's offset
|post-injection window - free-running window| that the edge generator hands the TDC for equal
input periods, over 10 fixed-seed mismatch samples (bench detector, schematic):
{{row:nepilo.detector_offset}}.

## The logic
The logic's benches take no analog corner; the flow's slack is the worse of the stock flow's
slow and fast corners (sg13g2_stdcell, 5 % derate), which the results table shows in its tt
column.

{{table:logic}}

## Plots
Each plot names the run that made it in its title.

- Tuning curves (blocks, extracted): ![tuning](tuning_tt.png)
- Lock transient (loop, extracted): ![lock](lock_tt.png)
- Cold start (model): ![cold start](cold_start_tt.png)
- Phase noise by source (noise budget, model estimate): ![phase noise](phase_noise_tt.png)
- Layout of osc_core: ![layout](osc_core_layout.png)

## How the figures are made, and their limits
- The transistor runs use 3 ps steps with the trapezoidal rule, which runs a simulated tank
  slow by (w h)^2 / 12 (about 1 MHz at 3.2 GHz and 3 ps, worked out from the formula, not
  simulated). The model's band frequencies are corrected from the tuning sweep's short runs to
  3 ps runs measured from 15 ns (benches/model_params.py); at 1.5 ps the loop's spur and jitter
  moved by about 1.5 dB and 0.1 ps in the runs of docs/failures/loop-step-convergence.md.
- The block decks run each block where the loop runs it: at the tank's swing, through the
  tank's resistance, with bias_beta's currents, the real switch gate, the DAC's output network
  and the bridges' 1 kohm / 3 fF (benches/blocks/).
- The co-simulated logic runs in start mode in the transistor loop (straight to tuning from the
  model's settled codes and frame code); its band search, framing, sequencer and lock detector
  act in the unit bench (RTL) and in the logic and blocks benches (model). The lock flag needs
  256 pairs, more than a transistor run holds: the loop's 'locked' is the bench's criterion
  (periods of 32 output cycles and the phase held over the last 20 periods).
- Random jitter and phase noise come from the noise budget: ngspice has no periodic noise
  analysis, so the budget combines simulated sensitivities with the devices' noise from .noise
  (docs/noise_budget.md). They are estimates.
- The detector's offset is judged on 10 fixed-seed mismatch samples at tt.

## Pins, modes and registers

### Top level
`circuits/top/nepilo.spice`, subcircuit `nepilo`:

| port | dir | what |
|---|---|---|
| ref | in | 100 MHz reference, rail to rail |
| outbp, outbn | out | 3.2 GHz differential CML clock into the ADC's 100 fF |
| div | out | 100 MHz from the divider chain (the logic's band search and lock detector) |
| inj_en, sel | in | from the logic: injection enable (to inj_pulse_edge), window select (to edge_gen_div: 1 post-injection, 0 free) |
| b0..b4 | in | band code (b4 the MSB, 1 = capacitor in, code 0 the highest band) |
| d0..d7 | in | DAC code (d7 the MSB) |
| q0..q3, p0..p4 | out | GRO TDC: 4-bit count, held ring nodes (read at the falling reference edges) |
| fp0..fp3 | in | post-injection frame code from the logic (fp0 the LSB), to edge_gen_div |
| ff0..ff3 | in | free frame code from the logic, ff = fp + 12 mod 16, to edge_gen_div |
| fs | out | framing sample: edge_gen_div's window at the last injection pulse, held to the next |
| dith | in | the GRO's step dither from the logic (changes once a pair, between a pair's F and the next P) |
| vdd, vss | | 1.2 V supply |

Ports in order: ref outbp outbn div inj_en sel b0..b4 d0..d7 q0..q3 p0..p4 fp0..fp3 ff0..ff3 fs
dith vdd vss.

The logic, `nepilo_ctrl` (rtl/, 100 MHz on the reference, the lock detector's reference watch on
div): ports clk, rst_n, div_clk, tdc_q, tdc_p, the register port (reg_en, reg_we, reg_addr[3:0],
reg_wdata[15:0], reg_rdata[15:0]), band, dac, sel, inj_en, locked, cal_fail, mode[2:0], and
for the divider-framed windows fs (in: the framing sample), fp[3:0], ff[3:0] (out: the frame
codes) and dith (out: the GRO's step dither). In the transistor loop's co-simulation fs, fp, ff
and dith are wired to the nepilo level's ports; it runs in start mode, so the frame code is
PRESET_FRAME throughout and fs is carried but read only in FRAME, which the decks' runs do not
reach. The logic reads the TDC at each falling reference edge and changes inj_en and dith about
40 ps after it (the co-simulation's bridges); it launches sel at the rising edge, so that its
change lies between the post window's match, taken before the edge, and the free window's,
0.87 ns or more after the falling edge (edge_gen_div's header).

### Modes
RESET, BAND (band search: injection off, DAC at mid code, successive approximation over the
five band bits, 1024 reference periods a probe, 57.6 us; an end band probed again at the DAC's
end code; then the DAC search of the band taken: successive approximation over the eight DAC
bits, 1024 periods a probe, the code taken 3.2 GHz to 3.2 GHz + 3.125 MHz free-running, 92.2 us;
a code on a flat end of the band's curve, below 96 or above 208, steps the band once and
searches again), FRAME (mode 5, after BAND: injection on, loop off, sel 1, at the DAC search's
code c0; the frame code fp stepped over 0..15 in steps of 5, 10 periods each, and the second
latest of the 4 or 5 consecutive codes whose window holds the pulse taken, 1.77 us; where no
set qualifies, retries with the DAC at c0 - 16, c0 + 16, c0 - 32 and c0 + 32, then frame_fail,
STATUS[6]), TUNE (injection on, the correlated double-sampling loop runs
from the code where FRAME found its set; a DAC code held at 0 or 255 for 1024 periods steps the
band one towards the frequency, through FRAME), LOCKED (as TUNE, lock flag high), HOLD (the
loop frozen while the reference was lost, or by CTRL.hold; back to TUNE after 64 steady
periods, through FRAME after a lost reference). Start mode (CTRL.start) goes from RESET
straight to TUNE with the preset codes, frame code included: the transistor loop starts that
way. No band bracketing 3.2 GHz over its fine-tune range: cal_fail (STATUS[5] says which way),
and the sequencer stays in BAND. The lock flag falls when the reference or the divided
output stops. The state
diagram and every transition are on the architecture page; the clock domains and their
crossings too.

### Registers (16 bits, 4-bit address, one synchronous port)
| addr | name | access | fields |
|---|---|---|---|
| 0 | CTRL | rw | [0] start mode, [1] injection off, [2] hold, [3] restart (reads 0) |
| 1 | PRESET_BAND | rw | [4:0] |
| 2 | PRESET_DAC | rw | [7:0] accumulator's integer part |
| 3 | PRESET_FRAC | rw | [11:0] accumulator's fraction |
| 4 | PRESET_FINE | rw | [7:0] the correlator's first fine count in start mode; the first window used counts from the TDC's read at falling edge 0, so it no longer needs to match the ring's start (kept as the register's reset value, 0) |
| 5 | GAIN | rw | [3:0] loop-gain shift s, [7:4] mantissa m (0 reads as 1): the accumulator steps by (e x m) << s (0x74: e x 112) |
| 6 | LOCK_WIN | rw | [7:0] per-pair window, TDC counts (2) |
| 7 | LOCK_CNT | rw | [15:0] pairs a block (256) |
| 8 | STATUS | ro | [2:0] mode (5 FRAME), [3] lock flag, [4] cal_fail, [5] cal_fast (with cal_fail: every band too fast), [6] frame_fail |
| 9 | BAND | ro | [4:0] band in use |
| 10 | DAC | ro | [7:0] DAC code in use |
| 11 | SEARCH_CNT | ro | [12:0] div edges over the search window at the band taken |
| 12 | PRESET_FRAME | rw | [3:0] frame code fp at start (2) |
| 13 | LOCK_SUM | rw | [15:0] sum of e over a block within which the flag rises (64) |
| 14 | FRAME | ro | [3:0] fp in use, [7:4] ff = fp + 12 mod 16, [8] frame_fail, [11:9] the framing's try (0 the code in use, 1..4 the retries) |
| 15 | FRAME_MAP | ro | [15:0] bit c: code c held the pulse in the last full sweep |


## Figures by block and corner
Every figure that the blocks and loop benches printed, at each corner.

{{table:blocks}}
