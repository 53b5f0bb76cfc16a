# Nepilo datasheet (schematic, extracted core and model)

3.2 GHz pulse injection-locked LC clock multiplier, 100 MHz reference x 32, IHP SG13G2 1.2 V
CMOS (sg13_lv devices), the sampling clock of a receiver's ADC. The circuits' figures are from
transistor netlists in ngspice: the oscillator core is drawn (layout/osc_core.py), and every
bench that holds it simulates its extraction (capacitance only, its fingers merged into one
instance a device: make extract, layout/merge_fingers.py), labelled 'extracted'; the other
blocks are schematics. The logic's figures are from its RTL (Icarus, Verilator); the model's
from the real-number model (model/) run with the parameters that the same run measured on
those netlists at the same corner; random jitter from the noise budget (budget/), an estimate. The
tables below are the clean-clone CI run named at the head of the figures. In the text, the
figures come from that run or from the notes they name (each note names its runs); a few block
figures (swings, node voltages) were read off the block decks' waveforms while the blocks were
built and are not in the tables; the trapezoidal rule's frequency offsets are worked out from
its formula, not simulated. The loop's jitter is deterministic jitter of noiseless runs, an
estimate. The rows of the specification, with their status at every corner, are in the
README's tables of results; the open ones are on signoff/pending.

## Top level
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
reach. The logic reads the TDC at each falling reference edge and changes sel and inj_en about
40 ps after it.

### Modes
RESET, BAND (band search: injection off, DAC at mid code, successive approximation over the
five band bits, 1024 reference periods a probe, 57.6 us; an end band probed again at the DAC's
end code), FRAME (mode 5, after BAND: injection on, loop off, sel 1; the frame code fp stepped
over 0..15 in steps of 5, 10 periods each, and the second latest of the 4 or 5 consecutive
codes whose window holds the pulse taken, 1.76 us; where no set qualifies, retries with the DAC at codes 64, 192, 0 and
255, then frame_fail, STATUS[6]), TUNE (injection on, the correlated double-sampling loop runs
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
| 5 | GAIN | rw | [3:0] loop-gain shift (8: about 5 kHz) |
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

Operating corners (the specification's): tt (1.2 V, 27 C), slow (ss, 1.14 V, 105 C, R and C
worst-case slow), fast (ff, 1.26 V, -40 C, R and C best case).

## How it works
- The LC tank (2.5 nH, Q 10; 5-bit MIM bank; MOS varactors on vtune) runs near 3.2 GHz. At each
  rising reference edge inj_pulse_edge drives a 38 to 56 ps pulse, about 0.15 ns after the edge
  (0.115 to 0.21 ns over the corners; no delay line), onto a 240 um NMOS switch that shorts the
  tank through two 18 pF MIM capacitors: the tank's phase is realigned to the reference every
  period.
- edge_gen_div frames two windows of four clk1.6 cycles from the divider chain's own state, at
  the frame codes fp and ff = fp + 12 mod 16 that the logic sets, through one comparator and the
  same flip-flops: one that holds the injection (sel = 1; it opens 0.25 to 1.05 ns before the
  rising reference edge and closes by about 2.3 ns after it) and one free-running (sel = 0; 6.45
  to 7.25 ns after the edge until about 9.8 ns), in alternate periods. The framing (FRAME) finds
  fp from fs, the window sampled at the pulse. The GRO TDC (about 50 ps a step at tt, its step
  dithered by about 0.4 % from pair to pair) measures both, read at the falling reference edges;
  the logic correlates P - F, integrates it and drives the DAC through a MASH 1-1 modulator and
  an RC filter (194 kHz), so that the injected cycle is as long as a free one: the tank is
  centred on 32 x fref.
- The tables below come from the clean-clone CI run at commit 751567e (2026-12-21), made on the
  blocks above.
- The loop's bandwidth is about 5 kHz (gain shift 8). A transistor run covers 30 reference
  periods, far too short for the loop to settle by itself, so the loop bench starts it from
  the codes that the real-number model settles on at the same corner (its mean over 250 us of
  lock), with its parameters from the same run's block decks (benches/model_params.py): band
  frequencies, oscillator gain, TDC step and offset, the detector's windows, injection
  strength, the DAC's range and filter, and the injection's pull, from the pull deck
  (benches/pull.sp: the tank side of the loop's circuit, the windows' spans read on clk1.6)
  at two codes. The loop's own detector reading, with the pull point of its lock state, gives
  the detector's zero as the check of the model's code.

## Open design questions found while building the blocks
- Device voltages: the thin-oxide devices are rated at 1.65 V on |Vgs|, |Vgd| and |Vds| (SG13G2
  Process Specification, sections 2.1 and 2.2). The tank is centred at vdd and current-limited:
  with 3.5 mA of tail current it swung to 1.89 V at fast (the varactors' gate to channel at
  vtune 0), and the injection switch's channel charge rang the tank's common mode up to 0.3 V
  over vdd after each pulse. The tail now runs at 1.35 mA at tt (32 units of bias_beta's ib_osc,
  42 uA) and the fixed MIM is two single-ended caps that hold the common mode. On the drawing
  re-centred on its extraction (fixed MIM 22.5 um a side, coupling caps 13.64 pF a side; hand
  runs on the extracted core, osc_core's header): free running 1.549 V at most (tt), one pulse
  far from the lock point at the worst of eight positions 1.636 V (fast, band 0, vtune 0; 36
  tail units read 1.672 V there, 34 units 1.655 V). The loop bench measures every MOSFET that
  the tank reaches over its locked periods (worst_vmargin_v, in the tables). The start-up
  margin (the pair's gm/2 over the tank's loss) is about 1.27 at slow, band 31 (from the
  envelope's growth after a 1 mV kick), against about 2.2 at the earlier 3.5 mA.
- The injection switch's coupled nodes pi, ni stay above 0.012 V free running and around a
  pulse on the drawn core: its junctions are not forward biased.
- osc_core's bias diode sits at 0.49 to 0.61 V over corners at 42 uA, leaving bias_beta's PMOS
  output more headroom than at 100 uA; its gate reaches the tail through a 1.07 Mohm, 1.19 pF
  filter (the kit's models: pole 125 kHz) that keeps the diode's flicker out of the tail
  current.
- inj_pulse_edge's width is 45.1 ps at tt, 4.0 % under the architecture page's 47 ps, and
  55.7 ps at slow, 7.2 % under its 60 ps bound (the block's header, hand runs of its deck,
  schematic, 2026-12-21); the earlier inj_pulse's margins were a few percent at the slow
  corner too (delay, width, peak).
- After a reference step the coupling capacitors of the injection switch take the step's
  charge and give it back with a time constant of 66 to 76 ns: a slow tail of about -1.5 to
  -2.8 ps in the output's phase (the loop bench fits and prints it: loop_tail_ps, loop_tail_ns;
  docs/failures/loop-slow-drift.md). The start no longer carries such a drift: the first pulse
  is placed at the lock point by a short start run.
- The GRO TDC's dead zone, the detector's dependence on the lock state, and the points of the
  sweep over process, supply and temperature where the detector has no zero in range: the
  README's open items, and docs/failures/model-tdc-deadzone.md, loop-detector-lock-state.md,
  loop-pvt-detector-zero.md.
- The trapezoidal rule runs the simulated tank slow by (w h)^2 / 12: 0.97 MHz at the 3 ps steps
  of the pull deck, the loop and the oscillator deck (at 5 ps before; the figures below are
  from a run at 5 ps), about 7 DAC codes at tt (0.14 MHz a code). The model's band frequencies
  are corrected from the tuning sweep's runs (measured from 1.2 ns, inside the start transient)
  to 3 ps runs measured from 15 ns (the blocks bench's correction rule; within 0.02 MHz of
  runs measured from 30 ns); the converged figure
  at 1.5 ps is printed beside it at tt only (param_op_f_1p5ps_ghz against param_op_f_3ps_ghz; a
  check that no row or parameter takes, made at one corner to keep CI's time: 3.20305
  against 3.20232 GHz at band 14, code 171, tt, in an earlier run of the blocks bench). At 3 ps steps the loop's spur and
  jitter are within about 1.5 dB and 0.1 ps of runs at 1.5 ps
  (docs/failures/loop-step-convergence.md).
- The loop bench's time: 69 to 73 CPU minutes a corner in the clean-clone CI run at 751567e,
  with every bench side by side on the 8 cores (50.6 to 56.4 in `signoff sim` runs with fewer
  beside it); the aim of 35 is not met (docs/failures/loop-runtime.md, try 15).
- Random jitter, from the noise budget (an estimate at tt on the schematic; budget/,
  docs/noise_budget.md): in the clean-clone CI run at 07e8795, with the earlier inj_pulse, the
  injection instant's timing noise was most of it (1.12 of 1.17 ps: the RC delay's rppd and
  inj_pulse's first inverter on the slow edge); a four-stage delay of steep edges brought that
  part to about 0.26 ps in a CI run's blocks bench, but the model's settling against it missed
  at tt (29.97 %), so it was not kept (docs/failures/inj_pulse-slow-edge.md). With
  inj_pulse_edge, whose pulse has no delay line, the part is 0.034 ps and rj_ps 0.316 ps in a
  work-tree run of the blocks bench at tt (the noise budget page, "Figures of the run"), not
  yet in a CI run; bias_beta's noise is not in it.

## The drawn oscillator core
layout/osc_core.py draws osc_core with the kit's PCells (`make layout`; picture
docs/osc_core_layout.png, drawn by the script). From the clean-clone CI run of this state
(`signoff run signoff/osc_core.toml`, 2026-12-21): 134.65 x 275.60 um = 37 110 um2; zero DRC
errors in the kit's KLayout deck (antenna and density rules not run); LVS matched by netgen
(62 devices after parallel merging, 12 ports); wiring capacitance from signoff's extraction
(capacitance only): 1074 fF in all, 100.4 fF on outp and 99.9 fF on outn, about 181 and 183 fF
on the coupling nodes pi and ni (osc_core's header). The fixed MIM is two single-ended caps of
22.5 um a side (0.763 pF each), re-centred on the extraction, and the injection's coupling caps
4 x 41.25 x 55 um a side (13.64 pF). The extracted core's top frequency (bench `core`, band 0,
the DAC's top code, the design's bias from bias_beta) meets the row: 3.448 GHz at tt, 3.359 at
slow, 3.542 at fast against at least 3.28 GHz (core_fmax). Every bench of signoff/nepilo.toml
that holds osc_core simulates the same extraction, its fingers merged into one instance a
device (layout/merge_fingers.py: the raw extraction's figures to every printed digit in the
core bench, at about the schematic's cost).

## Figures by block and corner
The tables below are from the clean-clone CI run of 2026-12-20 at commit 07e8795, made with the
earlier inj_pulse and edge_gen (their sections below carry those names and decks, no longer in
this state); inj_pulse_edge's and edge_gen_div's figures are in their headers (hand runs of
their block decks) until the next CI run. At slow the
loop did not lock (its phase moved 7.02 ps peak to peak over the last 20 periods), so it
printed no jitter, spur, power or settling there; tt and fast locked. The loop's jitter is
deterministic jitter of a noiseless run, an estimate; loop_settle_ns and loop_out_shift_ps are
the response to the 31.25 ps reference step, model_* the model's to the same step from the same
codes.

<!-- figures: begin -->
Generated by docs/datasheet.py from the command logs of `signoff run signoff/nepilo.toml` (2026-12-21), every figure from that run's simulation at its corner: the block decks and the tuning sweep on schematic, the loop on schematic (transistor netlists); the model's figures come from the real-number model (model/) run with the parameters that the same run measured on those netlists at that corner (param_*).

### osc_core (schematic; its deck, benches/blocks/osc_core.sp)

| figure | tt | slow | fast |
|---|---|---|---|
| osc_core_amp_v | 0.4543 | 0.434 | 0.4954 |
| osc_core_freq_ghz | 3.175 | 3.064 | 3.296 |
| osc_core_idd_ma | 1.6 | 1.69 | 1.6 |
| osc_core_inj_at_ps | 57.44 | 241.3 | 201.4 |
| osc_core_inj_cgate_ff | 250.9 | 233.2 | 270.3 |
| osc_core_inj_resid_pct | 16.15 | 19.05 | 14.85 |
| osc_core_inj_shift_ps | 60.86 | 32.48 | 57.49 |

### inj_pulse_edge (schematic; its deck, benches/blocks/inj_pulse_edge.sp)

| figure | tt | slow | fast |
|---|---|---|---|
| inj_pulse_edge_delay_ns | 0.1528 | 0.2079 | 0.115 |
| inj_pulse_edge_fall_peak_v | 0.004258 | 0.003872 | 0.005546 |
| inj_pulse_edge_idd_ua | 1329 | 1183 | 1506 |
| inj_pulse_edge_off_peak_v | 0.04171 | 0.03508 | 0.04294 |
| inj_pulse_edge_peak_rel | 1.013 | 0.9974 | 1.027 |
| inj_pulse_edge_peak_v | 1.216 | 1.137 | 1.295 |
| inj_pulse_edge_ref_cin_ff | 17.04 | 16.23 | 17.94 |
| inj_pulse_edge_resid_pct | 31.84 | 33.56 | 16.19 |
| inj_pulse_edge_slope_a_vns | 51.26 | 36.03 | 70.79 |
| inj_pulse_edge_slope_b_vns | 38.39 | 28.63 | 51.01 |
| inj_pulse_edge_slope_pulse_fall_vns | 66.04 | 46.86 | 88.06 |
| inj_pulse_edge_slope_pulse_rise_vns | 61.88 | 44.06 | 86.08 |
| inj_pulse_edge_slope_ref_vns | 29.83 | 28.4 | 31.23 |
| inj_pulse_edge_slope_s1_vns | 35.04 | 24.23 | 46.77 |
| inj_pulse_edge_slope_s2_vns | 22.96 | 16.57 | 31.65 |
| inj_pulse_edge_slope_s3_vns | 31.43 | 22.4 | 43.05 |
| inj_pulse_edge_slope_s4_vns | 27.82 | 19.92 | 38.9 |
| inj_pulse_edge_slope_s4r_vns | 18.22 | 14.64 | 22.27 |
| inj_pulse_edge_slope_x1_vns | 26.53 | 19.25 | 35.12 |
| inj_pulse_edge_width_ps | 45.05 | 55.33 | 37.59 |

### div_cml2 (schematic; its deck, benches/blocks/div_cml2.sp)

| figure | tt | slow | fast |
|---|---|---|---|
| div_cml2_cin_ff | 9.141 | 8.866 | 9.484 |
| div_cml2_fout_ghz | 1.6 | 1.6 | 1.6 |
| div_cml2_idd_ma | 0.7229 | 0.6664 | 0.7687 |
| div_cml2_swing_mv | 389.6 | 385.6 | 379.4 |
| div_cml2_vcm_mv | 962.8 | 898.3 | 1033 |

### cml2cmos (schematic; its deck, benches/blocks/cml2cmos.sp)

| figure | tt | slow | fast |
|---|---|---|---|
| cml2cmos_delay_fall_ps | 183.1 | 281.8 | 114 |
| cml2cmos_delay_ps | 182 | 283.9 | 111.1 |
| cml2cmos_delay_rise_ps | 180.9 | 286.1 | 108.2 |
| cml2cmos_duty_max_pct | 50.15 | 49.22 | 50.65 |
| cml2cmos_duty_min_pct | 50.12 | 49.12 | 50.63 |
| cml2cmos_duty_pct | 50.14 | 49.15 | 50.64 |
| cml2cmos_edges | 16 | 16 | 16 |
| cml2cmos_fout_ghz | 1.6 | 1.6 | 1.6 |
| cml2cmos_high_v | 1.246 | 1.175 | 1.31 |
| cml2cmos_idd_ua | 172.5 | 140.6 | 206.8 |
| cml2cmos_in_edges | 16 | 16 | 16 |
| cml2cmos_low_v | -0.02876 | -0.02152 | -0.03149 |
| cml2cmos_settle_ns | 1.973 | 2.713 | 1.9 |
| cml2cmos_tfall_ps | 21.24 | 34.03 | 15.26 |
| cml2cmos_trise_ps | 24.41 | 39.12 | 17.15 |
| cml2cmos_vin_mv | 390.3 | 387.8 | 378 |

### div_tspc2 (schematic; its deck, benches/blocks/div_tspc2.sp)

| figure | tt | slow | fast |
|---|---|---|---|
| div_tspc2_band_1p3_1p9_ok | 1 | 1 | 1 |
| div_tspc2_cin_ff | 3.234 | 3.131 | 3.353 |
| div_tspc2_edges_c2 | 12 | 12 | 12 |
| div_tspc2_edges_c4 | 24 | 24 | 24 |
| div_tspc2_edges_c8 | 48 | 48 | 48 |
| div_tspc2_edges_div | 6 | 6 | 6 |
| div_tspc2_f20m_ok | 1 | 1 | 1 |
| div_tspc2_fmax_ghz | 4.8 | 3.3 | 6.8 |
| div_tspc2_fout_mhz | 100 | 100 | 100 |
| div_tspc2_hold20m_d_mv | -11.7 | -5.389 | -13.66 |
| div_tspc2_hold20m_x_mv | -0.04981 | 0.01145 | 0.0105 |
| div_tspc2_hold20m_y_mv | -12.7 | -15.18 | -5.846 |
| div_tspc2_hold_d_mv | 10.17 | 16 | 1.405 |
| div_tspc2_hold_x_mv | -7.059 | -8.202 | -4.055 |
| div_tspc2_hold_y_mv | 33.47 | 44.07 | 22.41 |
| div_tspc2_idd1_ua | 15.67 | 14.64 | 16.75 |
| div_tspc2_idd_ua | 29.41 | 27.51 | 31.47 |
| div_tspc2_q_fall_ps | 45.23 | 64.72 | 33.1 |
| div_tspc2_q_rise_ps | 51.98 | 70.35 | 38.59 |
| div_tspc2_swing_c8_mv | 1270 | 1210 | 1327 |
| div_tspc2_swing_div_mv | 1254 | 1193 | 1313 |
| div_tspc2_tcq_fall_ps | 158.7 | 223.1 | 115.7 |
| div_tspc2_tcq_ps | 136.1 | 190.4 | 100.5 |
| div_tspc2_tcq_rise_ps | 113.5 | 157.7 | 85.27 |

### edge_gen_div (schematic; its deck, benches/blocks/edge_gen_div.sp)

| figure | tt | slow | fast |
|---|---|---|---|
| edge_gen_div_close0_before_fall_ps | 5695 | 5406 | 5892 |
| edge_gen_div_close0_before_pulse_ps | 849.7 | 615.3 | 1008 |
| edge_gen_div_close0_clk_ps | 434.9 | 614.6 | 314.5 |
| edge_gen_div_close1_before_fall_ps | 3195 | 2906 | 3392 |
| edge_gen_div_close1_clk_ps | 434.9 | 614.6 | 314.6 |
| edge_gen_div_diff_m11_ps | -0.109 | -1.017 | -0.009 |
| edge_gen_div_diff_next_ps | -0.055 | -0.004 | -0.031 |
| edge_gen_div_diff_ps | -0.1123 | -0.1693 | -0.02467 |
| edge_gen_div_dip_mv | 36.2 | 67.23 | 18.61 |
| edge_gen_div_frame_code | 15 | 15 | 15 |
| edge_gen_div_frame_codes_held | 4 | 4 | 4 |
| edge_gen_div_fs_delay_ps | 119.1 | 168.3 | 85.83 |
| edge_gen_div_fs_in | 1 | 1 | 1 |
| edge_gen_div_fs_in_v | 1.2 | 1.14 | 1.26 |
| edge_gen_div_fs_out | 0 | 0 | 0 |
| edge_gen_div_fs_out_v | -3.526e-08 | 6.617e-07 | 5.129e-07 |
| edge_gen_div_glitch_mv | 46.45 | 46.42 | 49.9 |
| edge_gen_div_hold_ps | 261.2 | 367.8 | 190.5 |
| edge_gen_div_idd_ua | 253.4 | 234.4 | 274.9 |
| edge_gen_div_m0_ref_ps | 6255 | 6586 | 6031 |
| edge_gen_div_m1_ref_ps | -1245 | -914.4 | -1470 |
| edge_gen_div_open0_after_fall_ps | 1760 | 2031 | 1575 |
| edge_gen_div_open0_clk_ps | 389.9 | 550.8 | 281.6 |
| edge_gen_div_open0_ref_next_ps | 7385 | 7657 | 7200 |
| edge_gen_div_open0_ref_ps | 6760 | 7031 | 6575 |
| edge_gen_div_open1_clk_ps | 390.1 | 551.1 | 281.7 |
| edge_gen_div_open1_ref_next_ps | -114.8 | 157.2 | -299.5 |
| edge_gen_div_open1_ref_ps | -740.1 | -469.1 | -924.7 |
| edge_gen_div_sel_m_ps | 1214 | 1545 | 989.2 |
| edge_gen_div_setup_ps | 284.6 | 152.4 | 378.3 |
| edge_gen_div_step0_ps | 625.5 | 626.6 | 625.3 |
| edge_gen_div_step1_ps | 625.3 | 626.3 | 625.2 |
| edge_gen_div_ti_after_open_ps | 894.5 | 678.8 | 1041 |
| edge_gen_div_ti_before_close_ps | 1650 | 1885 | 1492 |
| edge_gen_div_ti_ps | 153.7 | 209.1 | 115.7 |
| edge_gen_div_ts_after_open_ps | 1014 | 847.2 | 1127 |
| edge_gen_div_ts_before_close_ps | 1531 | 1716 | 1406 |
| edge_gen_div_width0_next_ps | 2545 | 2563 | 2533 |
| edge_gen_div_width0_ps | 2545 | 2564 | 2533 |
| edge_gen_div_width1_next_ps | 2545 | 2563 | 2533 |
| edge_gen_div_width1_ps | 2545 | 2564 | 2533 |

### gro_tdc (schematic; its deck, benches/blocks/gro_tdc.sp)

| figure | tt | slow | fast |
|---|---|---|---|
| gro_tdc_count_errors | 0 | 0 | 0 |
| gro_tdc_decode_errors | 0 | 1 | 0 |
| gro_tdc_dith_pct | 0.4374 | 0.4165 | 0.4702 |
| gro_tdc_fit_lsb_ps | 50.95 | 68.87 | 36.43 |
| gro_tdc_fit_offset_ps | 29.48 | 111.2 | 47.42 |
| gro_tdc_idd_ua | 59.06 | 40.47 | 85.1 |
| gro_tdc_lsb_ps | 51.98 | 74.12 | 37.57 |
| gro_tdc_margin_mv | 597.9 | 570 | 630 |
| gro_tdc_step_dith0_ps | 50.58 | 70.58 | 36.8 |
| gro_tdc_step_dith1_ps | 50.8 | 70.88 | 36.97 |
| gro_tdc_toggle_count_errors | 0 | 0 | 0 |
| gro_tdc_toggle_invalid | 0 | 0 | 0 |
| gro_tdc_toggle_margin_mv | 599.8 | 570 | 630 |
| gro_tdc_toggle_s2_mv | 55.82 | 16.62 | 49.88 |

### dac_r2r8 (schematic; its deck, benches/blocks/dac_r2r8.sp)

| figure | tt | slow | fast |
|---|---|---|---|
| dac_r2r8_cin_ff | 11.22 | 10.9 | 11.56 |
| dac_r2r8_dnl_carry_lsb | 0.00726 | -0.05783 | 0.05327 |
| dac_r2r8_dnl_lsb | 0.00726 | 0.05783 | 0.05327 |
| dac_r2r8_fpole_khz | 194.4 | 158.4 | 241.9 |
| dac_r2r8_idd_ua | 119.6 | 101.7 | 140.8 |
| dac_r2r8_inl_lsb | 0.004481 | 0.03182 | 0.05311 |
| dac_r2r8_lsb_mv | 4.688 | 4.453 | 4.922 |
| dac_r2r8_noise_nv | 25.74 | 30.51 | 21.43 |
| dac_r2r8_ripple2_uv | 87.43 | 48.62 | 140.9 |
| dac_r2r8_ripple_uv | 29.09 | 24.04 | 59.66 |
| dac_r2r8_t63_ns | 820.2 | 1007 | 659.1 |
| dac_r2r8_tau_ns | 818.7 | 1005 | 657.8 |
| dac_r2r8_toggle_err_lsb | -5.258e-05 | -0.02717 | -0.02097 |
| dac_r2r8_vmax_v | 1.195 | 1.136 | 1.255 |
| dac_r2r8_vmin_v | 8.727e-08 | 3.973e-07 | 5.677e-08 |

### bias_beta (schematic; its deck, benches/blocks/bias_beta.sp)

| figure | tt | slow | fast |
|---|---|---|---|
| bias_beta_ibuf_ua | 101.2 | 112.6 | 95.56 |
| bias_beta_idd_ua | 102.1 | 113.1 | 96.8 |
| bias_beta_idiv_ua | 100.9 | 112.1 | 95.29 |
| bias_beta_iosc_ua | 42.26 | 46.83 | 40.02 |
| bias_beta_start_ns | 120.4 | 132.7 | 107.7 |
| bias_beta_uic_ibuf_ua | 101.2 | 112.6 | 95.56 |
| bias_beta_uic_idiv_ua | 100.9 | 112.1 | 95.29 |
| bias_beta_uic_iosc_ua | 42.26 | 46.83 | 40.02 |
| bias_beta_uic_start_ns | 42.84 | 52.86 | 34.14 |

### cml_buf (schematic; its deck, benches/blocks/cml_buf.sp)

| figure | tt | slow | fast |
|---|---|---|---|
| cml_buf_cin_ff | 7.223 | 7.036 | 7.461 |
| cml_buf_delay_ps | 61.73 | 66.29 | 58.31 |
| cml_buf_duty_pct | 50 | 50 | 50 |
| cml_buf_edge_ps | 63.08 | 64.71 | 61.14 |
| cml_buf_gain | 0.5461 | 0.5062 | 0.5646 |
| cml_buf_idd_ma | 3.44 | 3.16 | 3.702 |
| cml_buf_rin_kohm | 135.7 | 139.2 | 130.3 |
| cml_buf_swing_v | 0.5502 | 0.5127 | 0.5638 |
| cml_buf_vcm_v | 0.8723 | 0.8065 | 0.9426 |

### Tuning and preset codes (schematic; bench blocks)

| figure | tt | slow | fast |
|---|---|---|---|
| band_overlap_pct | 79.37 | 52.29 | 113.4 |
| cpu_minutes | 31.64 | 22.9 | 24.26 |
| fmax_ghz | 3.533 | 3.415 | 3.658 |
| fmin_ghz | 2.934 | 2.822 | 3.058 |
| preset_band | 15 | 9 | 23 |
| preset_dac | 144 | 145 | 173 |
| preset_ferr_mhz | -0.1 | -0.11 | -0.29 |
| preset_vtune_v | 0.675 | 0.6457 | 0.8515 |

### Noise budget (bench blocks at tt; every figure an estimate from simulated sensitivities and device noise on schematic; docs/noise_budget.md)

| figure | tt | slow | fast |
|---|---|---|---|
| budget_dac_noise_10khz_nv | 25.99 | - | - |
| budget_dac_ps | 0.001059 | - | - |
| budget_inj_edge_flicker_ps | 0.01154 | - | - |
| budget_inj_edge_white_ps | 0.03838 | - | - |
| budget_inj_ps | 0.03123 | - | - |
| budget_loop_bw_khz | 4.953 | - | - |
| budget_osc_1f3_corner_mhz | 0.2116 | - | - |
| budget_osc_free_1mhz_dbc | -115.6 | - | - |
| budget_osc_free_white_1mhz_dbc | -115.9 | - | - |
| budget_osc_gamma_dc | 0.05402 | - | - |
| budget_osc_gamma_rms | 0.7453 | - | - |
| budget_osc_ps | 0.02894 | - | - |
| budget_tdc_ps | 0.3439 | - | - |
| budget_tdc_teff_ps | 0.5071 | - | - |
| rj_ps | 0.3465 | - | - |

### The model's parameters, measured on schematic (param_*), and the model's figures (model; bench blocks)

| figure | tt | slow | fast |
|---|---|---|---|
| coldstart_us | 64.63 | 64.63 | 64.63 |
| lockloss_cycles | 5.725 | 5.716 | 5.781 |
| model_band | 15 | 9 | 22 |
| model_dac | 150 | 156 | 129 |
| model_dac_frac | 0.3056 | 0.8138 | 0.6603 |
| model_dac_wander_codes | 3.81 | 11.96 | 3.77 |
| model_lock_half | 1 | 0 | 1 |
| model_lock_point_ps | 30.83 | 240.8 | 304.1 |
| param_dac_lsb_v | 0.004687 | 0.004453 | 0.004922 |
| param_dac_tau_s | 8.187e-07 | 1.005e-06 | 6.578e-07 |
| param_det_offset_s | -1.123e-13 | -1.693e-13 | -2.467e-14 |
| param_fcorr_offset_mhz | 2.272 | 2.112 | 2.443 |
| param_fcorr_ratio | 1.001 | 1.001 | 1.001 |
| param_fcorr_resid_max_mhz | 0.8048 | 1.051 | 0.4781 |
| param_fcorr_resid_mhz | 0.4727 | 0.6118 | 0.2892 |
| param_fcorr_resid_other_mhz | 0.6038 | 0.7417 | 0.3925 |
| param_fcorr_rule_ratio | 1 | 1 | 1 |
| param_frame_open_s | 3.901e-10 | 5.511e-10 | 2.817e-10 |
| param_fs_delay_s | 1.191e-10 | 1.683e-10 | 8.583e-11 |
| param_inj_curv | 0.7918 | 0.5623 | 0.8685 |
| param_inj_curv_per_cycle | 0.7918 | 0.5623 | 0.8685 |
| param_inj_lead_s | 3.394e-11 | 3.638e-11 | 3.288e-11 |
| param_inj_lock_at_ps | 144.6 | 147.3 | 142.2 |
| param_inj_lock_before_zero_ps | 11.41 | 8.718 | 14.08 |
| param_inj_pull_f_hz | 3.2e+09 | 3.2e+09 | 3.2e+09 |
| param_inj_pull_hz | 0 | 0 | 0 |
| param_inj_pull_slope | 0 | 0 | 0 |
| param_inj_strength | 0.8306 | 0.8393 | 0.8003 |
| param_kvco_khz_per_code | 162.3 | 149.7 | 150.6 |
| param_kvco_mhz_per_v | 34.63 | 33.61 | 30.59 |
| param_op_band | 15 | 9 | 22 |
| param_op_dac | 150 | 152 | 130 |
| param_op_f_1p5ps_ghz | 3.205 | - | - |
| param_op_f_3ps_ghz | 3.205 | 3.205 | 3.2 |
| param_op_model_ferr_mhz | -4.585 | -4.69 | -0.2053 |
| param_op_vtune_v | 0.7031 | 0.6769 | 0.6399 |
| param_search_band | 15 | 9 | 22 |
| param_t_inj_s | 1.528e-10 | 2.079e-10 | 1.15e-10 |
| param_tdc_dith_frac | 0.004374 | 0.004165 | 0.004702 |
| param_tdc_lsb_s | 5.095e-11 | 6.887e-11 | 3.643e-11 |
| param_tdc_offset_s | 2.948e-11 | 1.112e-10 | 4.742e-11 |
| param_vtune_hi_v | 1.195 | 1.136 | 1.255 |
| param_vtune_lo_v | 8.727e-08 | 3.973e-07 | 5.677e-08 |
| param_win_extra_s | 4.501e-11 | 6.388e-11 | 3.292e-11 |

### Closed loop (schematic, bench loop; jitter is deterministic jitter of a noiseless run, an estimate), the model's step from the same preset (model) and their agreement

| figure | tt | slow | fast |
|---|---|---|---|
| band_overlap_pct | 79.37 | 52.29 | 113.4 |
| cpu_minutes | 70.17 | 69.14 | 72.85 |
| detector_zero_code | 138.3 | 137.8 | - |
| detector_zero_from_pull_code | 150 | 140 | - |
| dj_fall_pp_ps | 0.4814 | 1.137 | 0.7511 |
| dj_pp_ps | 0.4889 | 1.137 | 0.7511 |
| dj_rise_pp_ps | 0.4889 | 0.4837 | 0.4964 |
| edge_gen_div_close0_before_fall_ps | 5695 | 5406 | 5892 |
| edge_gen_div_close0_before_pulse_ps | 849.7 | 615.3 | 1008 |
| edge_gen_div_close0_clk_ps | 434.9 | 614.6 | 314.5 |
| edge_gen_div_close1_before_fall_ps | 3195 | 2906 | 3392 |
| edge_gen_div_close1_clk_ps | 434.9 | 614.6 | 314.6 |
| edge_gen_div_diff_m11_ps | -0.109 | -1.017 | -0.009 |
| edge_gen_div_diff_next_ps | -0.055 | -0.004 | -0.031 |
| edge_gen_div_diff_ps | -0.1123 | -0.1693 | -0.02467 |
| edge_gen_div_dip_mv | 36.2 | 67.23 | 18.61 |
| edge_gen_div_frame_code | 15 | 15 | 15 |
| edge_gen_div_frame_codes_held | 4 | 4 | 4 |
| edge_gen_div_fs_delay_ps | 119.1 | 168.3 | 85.83 |
| edge_gen_div_fs_in | 1 | 1 | 1 |
| edge_gen_div_fs_in_v | 1.2 | 1.14 | 1.26 |
| edge_gen_div_fs_out | 0 | 0 | 0 |
| edge_gen_div_fs_out_v | -3.526e-08 | 6.617e-07 | 5.129e-07 |
| edge_gen_div_glitch_mv | 46.45 | 46.42 | 49.9 |
| edge_gen_div_hold_ps | 261.2 | 367.8 | 190.5 |
| edge_gen_div_idd_ua | 253.4 | 234.4 | 274.9 |
| edge_gen_div_m0_ref_ps | 6255 | 6586 | 6031 |
| edge_gen_div_m1_ref_ps | -1245 | -914.4 | -1470 |
| edge_gen_div_open0_after_fall_ps | 1760 | 2031 | 1575 |
| edge_gen_div_open0_clk_ps | 389.9 | 550.8 | 281.6 |
| edge_gen_div_open0_ref_next_ps | 7385 | 7657 | 7200 |
| edge_gen_div_open0_ref_ps | 6760 | 7031 | 6575 |
| edge_gen_div_open1_clk_ps | 390.1 | 551.1 | 281.7 |
| edge_gen_div_open1_ref_next_ps | -114.8 | 157.2 | -299.5 |
| edge_gen_div_open1_ref_ps | -740.1 | -469.1 | -924.7 |
| edge_gen_div_sel_m_ps | 1214 | 1545 | 989.2 |
| edge_gen_div_setup_ps | 284.6 | 152.4 | 378.3 |
| edge_gen_div_step0_ps | 625.5 | 626.6 | 625.3 |
| edge_gen_div_step1_ps | 625.3 | 626.3 | 625.2 |
| edge_gen_div_ti_after_open_ps | 894.5 | 678.8 | 1041 |
| edge_gen_div_ti_before_close_ps | 1650 | 1885 | 1492 |
| edge_gen_div_ti_ps | 153.7 | 209.1 | 115.7 |
| edge_gen_div_ts_after_open_ps | 1014 | 847.2 | 1127 |
| edge_gen_div_ts_before_close_ps | 1531 | 1716 | 1406 |
| edge_gen_div_width0_next_ps | 2545 | 2563 | 2533 |
| edge_gen_div_width0_ps | 2545 | 2564 | 2533 |
| edge_gen_div_width1_next_ps | 2545 | 2563 | 2533 |
| edge_gen_div_width1_ps | 2545 | 2564 | 2533 |
| fmax_ghz | 3.533 | 3.415 | 3.658 |
| fmin_ghz | 2.934 | 2.822 | 3.058 |
| gro_tdc_count_errors | 0 | 0 | 0 |
| gro_tdc_decode_errors | 0 | 1 | 0 |
| gro_tdc_dith_pct | 0.4374 | 0.4165 | 0.4702 |
| gro_tdc_fit_lsb_ps | 50.95 | 68.87 | 36.43 |
| gro_tdc_fit_offset_ps | 29.48 | 111.2 | 47.42 |
| gro_tdc_idd_ua | 59.06 | 40.47 | 85.1 |
| gro_tdc_lsb_ps | 51.98 | 74.12 | 37.57 |
| gro_tdc_margin_mv | 597.9 | 570 | 630 |
| gro_tdc_step_dith0_ps | 50.58 | 70.58 | 36.8 |
| gro_tdc_step_dith1_ps | 50.8 | 70.88 | 36.97 |
| gro_tdc_toggle_count_errors | 0 | 0 | 0 |
| gro_tdc_toggle_invalid | 0 | 0 | 0 |
| gro_tdc_toggle_margin_mv | 599.8 | 570 | 630 |
| gro_tdc_toggle_s2_mv | 55.82 | 16.62 | 49.88 |
| inj_pulse_edge_delay_ns | 0.1528 | 0.2079 | 0.115 |
| inj_pulse_edge_fall_peak_v | 0.004258 | 0.003872 | 0.005546 |
| inj_pulse_edge_idd_ua | 1329 | 1183 | 1506 |
| inj_pulse_edge_off_peak_v | 0.04171 | 0.03508 | 0.04294 |
| inj_pulse_edge_peak_rel | 1.013 | 0.9974 | 1.027 |
| inj_pulse_edge_peak_v | 1.216 | 1.137 | 1.295 |
| inj_pulse_edge_ref_cin_ff | 17.04 | 16.23 | 17.94 |
| inj_pulse_edge_resid_pct | 31.84 | 33.56 | 16.19 |
| inj_pulse_edge_slope_a_vns | 51.26 | 36.03 | 70.79 |
| inj_pulse_edge_slope_b_vns | 38.39 | 28.63 | 51.01 |
| inj_pulse_edge_slope_pulse_fall_vns | 66.04 | 46.86 | 88.06 |
| inj_pulse_edge_slope_pulse_rise_vns | 61.88 | 44.06 | 86.08 |
| inj_pulse_edge_slope_ref_vns | 29.83 | 28.4 | 31.23 |
| inj_pulse_edge_slope_s1_vns | 35.04 | 24.23 | 46.77 |
| inj_pulse_edge_slope_s2_vns | 22.96 | 16.57 | 31.65 |
| inj_pulse_edge_slope_s3_vns | 31.43 | 22.4 | 43.05 |
| inj_pulse_edge_slope_s4_vns | 27.82 | 19.92 | 38.9 |
| inj_pulse_edge_slope_s4r_vns | 18.22 | 14.64 | 22.27 |
| inj_pulse_edge_slope_x1_vns | 26.53 | 19.25 | 35.12 |
| inj_pulse_edge_width_ps | 45.05 | 55.33 | 37.59 |
| lock_point_half | 1 | 1 | 0 |
| lock_point_ps | 96.36 | 161.8 | 50.82 |
| locked | 1 | 1 | 1 |
| loop_clk_ph_ps | 132.4 | 294.2 | 16.32 |
| loop_cycles_max | 32 | 32 | 32 |
| loop_cycles_min | 32 | 32 | 32 |
| loop_dac_mean | 138.4 | 137.5 | 129 |
| loop_e_pairs | 10 | 10 | 10 |
| loop_e_pp_ps | 0.2073 | 0.2451 | 0.4013 |
| loop_e_ps | 0.1568 | -0.3301 | 0.2529 |
| loop_end_frame_close_inj_ps | 1987 | 1656 | 1783 |
| loop_end_frame_code | 14 | 14 | 14 |
| loop_end_frame_fs_delay_ps | 119 | 167.8 | 85.89 |
| loop_end_frame_open_inj_ps | -555.5 | -904.5 | -749.1 |
| loop_end_frame_set_size | 4 | 4 | 4 |
| loop_frame_code | 14 | 14 | 14 |
| loop_out_shift_ps | 31.18 | 31.97 | 30.77 |
| loop_phase_pp_ps | 2.146 | 2.659 | 2.13 |
| loop_settle_ns | 14.97 | 26.94 | 14.86 |
| loop_shift_ps | 31.18 | 31.97 | 30.77 |
| loop_start_frame_close_inj_ps | 1987 | 1651 | 1788 |
| loop_start_frame_code | 14 | 14 | 14 |
| loop_start_frame_fs_delay_ps | 119 | 167.8 | 85.9 |
| loop_start_frame_open_inj_ps | -556.1 | -910.3 | -734.5 |
| loop_start_frame_set_size | 4 | 4 | 4 |
| loop_start_shift_ps | -2.643 | -58.94 | 33.05 |
| loop_tail_left_ps | 0.3801 | 0.69 | 0.3519 |
| loop_tail_ns | 95.92 | 116.1 | 93.92 |
| loop_tail_ps | -3.017 | -3.854 | -2.972 |
| model_band | 15 | 9 | 22 |
| model_dac | 138 | 137 | 129 |
| model_dac_final_hold | - | 139.3 | - |
| model_dac_frac | 0.2025 | 0.7304 | 0.9675 |
| model_dac_wander_codes | 3.21 | 6.4 | 1.84 |
| model_lock_half | 1 | 0 | 1 |
| model_lock_point_ps | 31.52 | 241.3 | 304.1 |
| model_settle_ns | 14.93 | 15.78 | 16.81 |
| model_shift_ps | 31.33 | 30.54 | 31.17 |
| period_err_ps | -0.02161 | -0.01823 | -0.02212 |
| phase_err_pct | 0.4513 | 4.462 | 1.299 |
| power_mw | 9.622 | 8.908 | 10.51 |
| preset_band | 15 | 9 | 23 |
| preset_dac | 144 | 145 | 173 |
| preset_ferr_mhz | -0.1 | -0.11 | -0.29 |
| preset_vtune_v | 0.675 | 0.6457 | 0.8515 |
| preset_zero_diff_codes | -0.05541 | -0.08435 | - |
| settle_err_pct | 0.2561 | 41.42 | 13.11 |
| spur_dbc | -44.53 | -42.01 | -46.07 |
| worst_vmargin_v | 0.2352 | 0.3025 | 0.1676 |
<!-- figures: end -->
