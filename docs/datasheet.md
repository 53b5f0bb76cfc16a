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
- The loop bench's time: 27.4 to 28.0 CPU minutes a corner in the clean-clone CI run at ed7f114
  (the whole run 129.5 core-minutes, 29.6 minutes on 8 cores; docs/failures/loop-runtime.md,
  try 16).
- Random jitter, from the noise budget (an estimate at tt on the extracted core; budget/,
  docs/noise_budget.md): rj_ps 0.281 ps in the clean-clone CI run at ed7f114, almost all of it
  the TDC's quantisation through the 3.94 kHz loop (0.277 ps); the injection instant 0.031 ps,
  the realigned oscillator 0.033 ps.

## The drawn oscillator core
layout/osc_core.py draws osc_core with the kit's PCells (`make layout`; picture
docs/osc_core_layout.png, drawn by the script). From the clean-clone CI run at commit ed7f114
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
The tables below are generated from the command logs of the clean-clone CI run at commit
ed7f114 (2026-12-21; osc_core extracted and merged by finger, the other blocks schematic);
every corner locked there. The loop's jitter is deterministic jitter of a noiseless
run, an estimate; loop_settle_ns and loop_out_shift_ps are the response to the 31.25 ps
reference step, model_* the model's to the same step from the same codes.

<!-- figures: begin -->
Generated by docs/datasheet.py from the command logs of `signoff run signoff/nepilo.toml` (2026-12-21), every figure from that run's simulation at its corner: the block decks and the tuning sweep on osc_core extracted, the other blocks schematic, the loop on osc_core extracted, the other blocks schematic (transistor netlists); the model's figures come from the real-number model (model/) run with the parameters that the same run measured on those netlists at that corner (param_*).

### osc_core (osc_core extracted, the other blocks schematic; its deck, benches/blocks/osc_core.sp)

| figure | tt | slow | fast |
|---|---|---|---|
| osc_core_amp_v | 0.3997 | 0.3846 | 0.4316 |
| osc_core_freq_ghz | 3.144 | 3.053 | 3.242 |
| osc_core_idd_ma | 1.421 | 1.502 | 1.417 |
| osc_core_inj_at_ps | 23.69 | 292.9 | 102.1 |
| osc_core_inj_cgate_ff | 309 | 302.8 | 305.2 |
| osc_core_inj_resid_pct | 19.56 | 2.116 | 8.316 |
| osc_core_inj_shift_ps | 28.35 | -17.34 | -26.75 |

### inj_pulse_edge (osc_core extracted, the other blocks schematic; its deck, benches/blocks/inj_pulse_edge.sp)

| figure | tt | slow | fast |
|---|---|---|---|
| inj_pulse_edge_delay_ns | 0.1533 | 0.2087 | 0.1152 |
| inj_pulse_edge_fall_peak_v | 0.004354 | 0.003872 | 0.005548 |
| inj_pulse_edge_idd_ua | 1336 | 1188 | 1513 |
| inj_pulse_edge_off_peak_v | 0.04013 | 0.03404 | 0.04494 |
| inj_pulse_edge_peak_rel | 1.007 | 0.9869 | 1.023 |
| inj_pulse_edge_peak_v | 1.208 | 1.125 | 1.29 |
| inj_pulse_edge_ref_cin_ff | 17.04 | 16.23 | 17.93 |
| inj_pulse_edge_resid_pct | 21.51 | 43.04 | 3.15 |
| inj_pulse_edge_slope_a_vns | 51.25 | 36 | 70.92 |
| inj_pulse_edge_slope_b_vns | 38.42 | 28.65 | 51.06 |
| inj_pulse_edge_slope_pulse_fall_vns | 64.2 | 45.24 | 85.72 |
| inj_pulse_edge_slope_pulse_rise_vns | 59.62 | 42.62 | 84.54 |
| inj_pulse_edge_slope_ref_vns | 29.83 | 28.4 | 31.23 |
| inj_pulse_edge_slope_s1_vns | 35.04 | 24.23 | 46.77 |
| inj_pulse_edge_slope_s2_vns | 22.96 | 16.57 | 31.65 |
| inj_pulse_edge_slope_s3_vns | 31.44 | 22.4 | 43.05 |
| inj_pulse_edge_slope_s4_vns | 27.84 | 19.93 | 38.93 |
| inj_pulse_edge_slope_s4r_vns | 18.25 | 14.66 | 22.31 |
| inj_pulse_edge_slope_x1_vns | 26.44 | 19.2 | 35.07 |
| inj_pulse_edge_width_ps | 44.53 | 54.54 | 37.4 |

### div_cml2 (schematic; its deck, benches/blocks/div_cml2.sp)

| figure | tt | slow | fast |
|---|---|---|---|
| div_cml2_cin_ff | 9.199 | 8.857 | 9.599 |
| div_cml2_fout_ghz | 1.6 | 1.6 | 1.6 |
| div_cml2_idd_ma | 0.72 | 0.7124 | 0.7295 |
| div_cml2_swing_mv | 329.2 | 349.5 | 307.4 |
| div_cml2_vcm_mv | 963.9 | 881.7 | 1044 |
| div_cml2_vtank_mv | 210.3 | 223.4 | 208.7 |

### cml2cmos (schematic; its deck, benches/blocks/cml2cmos.sp)

| figure | tt | slow | fast |
|---|---|---|---|
| cml2cmos_delay_fall_ps | 185.4 | 281.8 | 114.4 |
| cml2cmos_delay_ps | 183.6 | 280.2 | 111.7 |
| cml2cmos_delay_rise_ps | 181.8 | 278.6 | 109 |
| cml2cmos_duty_max_pct | 50.33 | 50.38 | 50.58 |
| cml2cmos_duty_min_pct | 50.3 | 50.26 | 50.56 |
| cml2cmos_duty_pct | 50.31 | 50.3 | 50.57 |
| cml2cmos_edges | 16 | 16 | 16 |
| cml2cmos_fout_ghz | 1.6 | 1.6 | 1.6 |
| cml2cmos_high_v | 1.242 | 1.173 | 1.303 |
| cml2cmos_idd_ua | 170.1 | 138.3 | 206 |
| cml2cmos_in_edges | 16 | 16 | 16 |
| cml2cmos_low_v | -0.02806 | -0.02242 | -0.02871 |
| cml2cmos_settle_ns | 1.974 | 2.704 | 1.901 |
| cml2cmos_tfall_ps | 22.05 | 36.26 | 16.02 |
| cml2cmos_trise_ps | 24.4 | 39.63 | 17.65 |
| cml2cmos_vin_mv | 332.5 | 354 | 309.1 |
| cml2cmos_vtank_mv | 210.3 | 223.4 | 208.8 |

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
| edge_gen_div_close0_before_fall_ps | 5696 | 5415 | 5892 |
| edge_gen_div_close0_before_pulse_ps | 850.2 | 624.2 | 1009 |
| edge_gen_div_close0_clk_ps | 434.9 | 614.6 | 314.7 |
| edge_gen_div_close1_before_fall_ps | 3196 | 2915 | 3392 |
| edge_gen_div_close1_clk_ps | 434.9 | 614.6 | 314.7 |
| edge_gen_div_diff_m11_ps | -0.109 | -1.105 | -0.024 |
| edge_gen_div_diff_next_ps | -0.044 | 0 | -0.03 |
| edge_gen_div_diff_ps | -0.09867 | -0.17 | -0.042 |
| edge_gen_div_dip_mv | 35.72 | 68.84 | 18.47 |
| edge_gen_div_frame_code | 15 | 15 | 15 |
| edge_gen_div_frame_codes_held | 4 | 4 | 4 |
| edge_gen_div_fs_delay_ps | 119.2 | 167.9 | 86.03 |
| edge_gen_div_fs_in | 1 | 1 | 1 |
| edge_gen_div_fs_in_v | 1.2 | 1.14 | 1.26 |
| edge_gen_div_fs_out | 0 | 0 | 0 |
| edge_gen_div_fs_out_v | -1.844e-08 | 6.7e-07 | 5.182e-07 |
| edge_gen_div_glitch_mv | 46.45 | 46.35 | 50.05 |
| edge_gen_div_hold_ps | 261.2 | 368.4 | 190.6 |
| edge_gen_div_idd_ua | 253.4 | 234.4 | 274.8 |
| edge_gen_div_m0_ref_ps | 6254 | 6576 | 6030 |
| edge_gen_div_m1_ref_ps | -1246 | -923.8 | -1470 |
| edge_gen_div_open0_after_fall_ps | 1759 | 2021 | 1575 |
| edge_gen_div_open0_clk_ps | 389.9 | 550.9 | 281.8 |
| edge_gen_div_open0_ref_next_ps | 7384 | 7648 | 7200 |
| edge_gen_div_open0_ref_ps | 6759 | 7021 | 6575 |
| edge_gen_div_open1_clk_ps | 390.1 | 551.2 | 281.9 |
| edge_gen_div_open1_ref_next_ps | -115.8 | 147.7 | -300 |
| edge_gen_div_open1_ref_ps | -741.2 | -478.7 | -925.3 |
| edge_gen_div_sel_m_ps | 1213 | 1535 | 988.7 |
| edge_gen_div_setup_ps | 284.4 | 151.5 | 378.2 |
| edge_gen_div_step0_ps | 625.5 | 626.7 | 625.3 |
| edge_gen_div_step1_ps | 625.4 | 626.4 | 625.3 |
| edge_gen_div_ti_after_open_ps | 895 | 687.5 | 1041 |
| edge_gen_div_ti_before_close_ps | 1650 | 1876 | 1491 |
| edge_gen_div_ti_ps | 153.2 | 208.2 | 115.4 |
| edge_gen_div_ts_after_open_ps | 1014 | 855.6 | 1127 |
| edge_gen_div_ts_before_close_ps | 1530 | 1708 | 1405 |
| edge_gen_div_vtank_mv | 210.3 | 223.4 | 208.8 |
| edge_gen_div_width0_next_ps | 2545 | 2563 | 2533 |
| edge_gen_div_width0_ps | 2545 | 2564 | 2533 |
| edge_gen_div_width1_next_ps | 2545 | 2563 | 2533 |
| edge_gen_div_width1_ps | 2545 | 2563 | 2533 |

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

### cml_buf (osc_core extracted, the other blocks schematic; its deck, benches/blocks/cml_buf.sp)

| figure | tt | slow | fast |
|---|---|---|---|
| cml_buf_cin_ff | 7.856 | 7.68 | 8.092 |
| cml_buf_delay_ps | 118.5 | 125.7 | 113.1 |
| cml_buf_duty_pct | 50 | 50 | 50 |
| cml_buf_edge_ps | 64.96 | 66.7 | 63.36 |
| cml_buf_fin_ghz | 3.203 | 3.203 | 3.203 |
| cml_buf_gain | 1.286 | 1.237 | 1.267 |
| cml_buf_idd_ma | 4.037 | 4.003 | 4.144 |
| cml_buf_rin_kohm | 53.8 | 52.5 | 55.79 |
| cml_buf_swing_v | 0.5481 | 0.5621 | 0.5323 |
| cml_buf_vcm_v | 0.8695 | 0.7808 | 0.9542 |
| cml_buf_vin_v | 0.2105 | 0.2234 | 0.2091 |

### Tuning and preset codes (osc_core extracted, the other blocks schematic; bench blocks)

| figure | tt | slow | fast |
|---|---|---|---|
| band_overlap_pct | 65.17 | 39.53 | 97.43 |
| cpu_minutes | 14.72 | 9.878 | 10.39 |
| fmax_ghz | 3.445 | 3.356 | 3.539 |
| fmin_ghz | 2.936 | 2.839 | 3.042 |
| preset_band | 13 | 7 | 20 |
| preset_dac | 155 | 110 | 168 |
| preset_ferr_mhz | 0.17 | 0.01 | -0.2 |
| preset_vtune_v | 0.7266 | 0.4898 | 0.8269 |

### Noise budget (bench blocks at tt; every figure an estimate from simulated sensitivities and device noise on osc_core extracted, the other blocks schematic; docs/noise_budget.md)

| figure | tt | slow | fast |
|---|---|---|---|
| budget_dac_noise_10khz_nv | 25.97 | - | - |
| budget_dac_ps | 0.000888 | - | - |
| budget_inj_edge_flicker_ps | 0.01154 | - | - |
| budget_inj_edge_white_ps | 0.03836 | - | - |
| budget_inj_ps | 0.03062 | - | - |
| budget_kvco_mhz_per_v | 27.58 | - | - |
| budget_loop_bw_khz | 3.945 | - | - |
| budget_osc_1f3_corner_mhz | 0.2445 | - | - |
| budget_osc_free_1mhz_dbc | -114.7 | - | - |
| budget_osc_free_white_1mhz_dbc | -115 | - | - |
| budget_osc_gamma_dc | -0.04153 | - | - |
| budget_osc_gamma_rms | 0.751 | - | - |
| budget_osc_ps | 0.03346 | - | - |
| budget_tdc_ps | 0.2774 | - | - |
| budget_tdc_teff_ps | 0.4525 | - | - |
| rj_ps | 0.2811 | - | - |

### The model's parameters, measured on osc_core extracted, the other blocks schematic (param_*), and the model's figures (model; bench blocks)

| figure | tt | slow | fast |
|---|---|---|---|
| coldstart_us | 64.63 | 64.62 | 64.63 |
| lockloss_cycles | 5.894 | 5.192 | 5.684 |
| model_band | 13 | 7 | 19 |
| model_dac | 137 | 87 | 101 |
| model_dac_frac | 0.8822 | 0.9919 | 0.4034 |
| model_dac_wander_codes | 3.15 | 11.26 | 3.05 |
| model_lock_half | 0 | 1 | 1 |
| model_lock_point_ps | 186.3 | 90.06 | 299.2 |
| param_dac_lsb_v | 0.004687 | 0.004453 | 0.004922 |
| param_dac_tau_s | 8.187e-07 | 1.005e-06 | 6.578e-07 |
| param_det_offset_s | -9.867e-14 | -1.7e-13 | -4.2e-14 |
| param_fcorr_offset_mhz | 1.708 | 1.517 | 2.05 |
| param_fcorr_ratio | 1.001 | 1.001 | 1.001 |
| param_fcorr_resid_max_mhz | 1.088 | 1.618 | 0.8939 |
| param_fcorr_resid_mhz | 0.6835 | 0.9388 | 0.5451 |
| param_fcorr_resid_other_mhz | 0.7709 | 1.023 | 0.6447 |
| param_fcorr_rule_ratio | 1 | 1 | 1 |
| param_fit_mid_shift_mhz | 5.673 | -1.077 | - |
| param_frame_open_s | 3.901e-10 | 5.512e-10 | 2.819e-10 |
| param_fs_delay_s | 1.192e-10 | 1.679e-10 | 8.603e-11 |
| param_inj_curv | 0.6 | 0.7194 | 0.5793 |
| param_inj_curv_per_cycle | 0.6 | 0.7194 | 0.5793 |
| param_inj_lead_s | 3.21e-11 | 3.788e-11 | 2.765e-11 |
| param_inj_lock_at_ps | 146.6 | 145.7 | 147.3 |
| param_inj_lock_before_zero_ps | 9.833 | 10.61 | 8.954 |
| param_inj_mem_gain | 0 | 0 | 0 |
| param_inj_mem_self | 0 | 0 | 0 |
| param_inj_mem_tau_s | 1e-07 | 1e-07 | 1e-07 |
| param_inj_pull_f_hz | 3.2e+09 | 3.2e+09 | 3.2e+09 |
| param_inj_pull_hz | 0 | 0 | 0 |
| param_inj_pull_slope | 0 | 0 | 0 |
| param_inj_strength | 0.8061 | 0.7875 | 0.8111 |
| param_kvco_khz_per_code | 124.3 | 83.33 | 94.06 |
| param_kvco_mhz_per_v | 26.51 | 18.71 | 19.11 |
| param_op_band | 13 | 7 | 19 |
| param_op_dac | 139 | 85 | 101 |
| param_op_f_1p5ps_ghz | 3.197 | - | - |
| param_op_f_3ps_ghz | 3.196 | 3.2 | 3.2 |
| param_op_model_ferr_mhz | 3.699 | 0.4179 | -0.01335 |
| param_op_vtune_v | 0.6516 | 0.3785 | 0.4971 |
| param_search_band | 12 | 7 | 19 |
| param_t_inj_s | 1.533e-10 | 2.087e-10 | 1.152e-10 |
| param_tdc_dith_frac | 0.004374 | 0.004165 | 0.004702 |
| param_tdc_lsb_s | 5.095e-11 | 6.887e-11 | 3.643e-11 |
| param_tdc_offset_s | 2.948e-11 | 1.112e-10 | 4.742e-11 |
| param_tune_band | 13 | 7 | 19 |
| param_vtune_hi_v | 1.195 | 1.136 | 1.255 |
| param_vtune_lo_v | 8.727e-08 | 3.973e-07 | 5.677e-08 |
| param_win_extra_s | 4.501e-11 | 6.368e-11 | 3.293e-11 |

### Closed loop (osc_core extracted, the other blocks schematic, bench loop; jitter is deterministic jitter of a noiseless run, an estimate), the model's step from the same preset (model) and their agreement

| figure | tt | slow | fast |
|---|---|---|---|
| band_overlap_pct | 65.17 | 39.53 | 97.43 |
| cpu_minutes | 27.4 | 27.69 | 28.01 |
| detector_zero_code | 149.5 | 94.32 | 103.6 |
| detector_zero_from_pull_code | 151 | 97 | 101 |
| dj_fall_pp_ps | 1.19 | 1.01 | 1.863 |
| dj_pp_ps | 1.19 | 1.147 | 1.863 |
| dj_rise_pp_ps | 0.7715 | 1.147 | 0.8008 |
| edge_gen_div_close0_before_fall_ps | 5696 | 5415 | 5892 |
| edge_gen_div_close0_before_pulse_ps | 850.2 | 624.2 | 1009 |
| edge_gen_div_close0_clk_ps | 434.9 | 614.6 | 314.7 |
| edge_gen_div_close1_before_fall_ps | 3196 | 2915 | 3392 |
| edge_gen_div_close1_clk_ps | 434.9 | 614.6 | 314.7 |
| edge_gen_div_diff_m11_ps | -0.109 | -1.105 | -0.024 |
| edge_gen_div_diff_next_ps | -0.044 | 0 | -0.03 |
| edge_gen_div_diff_ps | -0.09867 | -0.17 | -0.042 |
| edge_gen_div_dip_mv | 35.72 | 68.84 | 18.47 |
| edge_gen_div_frame_code | 15 | 15 | 15 |
| edge_gen_div_frame_codes_held | 4 | 4 | 4 |
| edge_gen_div_fs_delay_ps | 119.2 | 167.9 | 86.03 |
| edge_gen_div_fs_in | 1 | 1 | 1 |
| edge_gen_div_fs_in_v | 1.2 | 1.14 | 1.26 |
| edge_gen_div_fs_out | 0 | 0 | 0 |
| edge_gen_div_fs_out_v | -1.844e-08 | 6.7e-07 | 5.182e-07 |
| edge_gen_div_glitch_mv | 46.45 | 46.35 | 50.05 |
| edge_gen_div_hold_ps | 261.2 | 368.4 | 190.6 |
| edge_gen_div_idd_ua | 253.4 | 234.4 | 274.8 |
| edge_gen_div_m0_ref_ps | 6254 | 6576 | 6030 |
| edge_gen_div_m1_ref_ps | -1246 | -923.8 | -1470 |
| edge_gen_div_open0_after_fall_ps | 1759 | 2021 | 1575 |
| edge_gen_div_open0_clk_ps | 389.9 | 550.9 | 281.8 |
| edge_gen_div_open0_ref_next_ps | 7384 | 7648 | 7200 |
| edge_gen_div_open0_ref_ps | 6759 | 7021 | 6575 |
| edge_gen_div_open1_clk_ps | 390.1 | 551.2 | 281.9 |
| edge_gen_div_open1_ref_next_ps | -115.8 | 147.7 | -300 |
| edge_gen_div_open1_ref_ps | -741.2 | -478.7 | -925.3 |
| edge_gen_div_sel_m_ps | 1213 | 1535 | 988.7 |
| edge_gen_div_setup_ps | 284.4 | 151.5 | 378.2 |
| edge_gen_div_step0_ps | 625.5 | 626.7 | 625.3 |
| edge_gen_div_step1_ps | 625.4 | 626.4 | 625.3 |
| edge_gen_div_ti_after_open_ps | 895 | 687.5 | 1041 |
| edge_gen_div_ti_before_close_ps | 1650 | 1876 | 1491 |
| edge_gen_div_ti_ps | 153.2 | 208.2 | 115.4 |
| edge_gen_div_ts_after_open_ps | 1014 | 855.6 | 1127 |
| edge_gen_div_ts_before_close_ps | 1530 | 1708 | 1405 |
| edge_gen_div_vtank_mv | 210.3 | 223.4 | 208.8 |
| edge_gen_div_width0_next_ps | 2545 | 2563 | 2533 |
| edge_gen_div_width0_ps | 2545 | 2564 | 2533 |
| edge_gen_div_width1_next_ps | 2545 | 2563 | 2533 |
| edge_gen_div_width1_ps | 2545 | 2563 | 2533 |
| fmax_ghz | 3.445 | 3.356 | 3.539 |
| fmin_ghz | 2.936 | 2.839 | 3.042 |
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
| inj_pulse_edge_delay_ns | 0.1533 | 0.2087 | 0.1152 |
| inj_pulse_edge_fall_peak_v | 0.004354 | 0.003872 | 0.005548 |
| inj_pulse_edge_idd_ua | 1336 | 1188 | 1513 |
| inj_pulse_edge_off_peak_v | 0.04013 | 0.03404 | 0.04494 |
| inj_pulse_edge_peak_rel | 1.007 | 0.9869 | 1.023 |
| inj_pulse_edge_peak_v | 1.208 | 1.125 | 1.29 |
| inj_pulse_edge_ref_cin_ff | 17.04 | 16.23 | 17.93 |
| inj_pulse_edge_resid_pct | 21.51 | 43.04 | 3.15 |
| inj_pulse_edge_slope_a_vns | 51.25 | 36 | 70.92 |
| inj_pulse_edge_slope_b_vns | 38.42 | 28.65 | 51.06 |
| inj_pulse_edge_slope_pulse_fall_vns | 64.2 | 45.24 | 85.72 |
| inj_pulse_edge_slope_pulse_rise_vns | 59.62 | 42.62 | 84.54 |
| inj_pulse_edge_slope_ref_vns | 29.83 | 28.4 | 31.23 |
| inj_pulse_edge_slope_s1_vns | 35.04 | 24.23 | 46.77 |
| inj_pulse_edge_slope_s2_vns | 22.96 | 16.57 | 31.65 |
| inj_pulse_edge_slope_s3_vns | 31.44 | 22.4 | 43.05 |
| inj_pulse_edge_slope_s4_vns | 27.84 | 19.93 | 38.93 |
| inj_pulse_edge_slope_s4r_vns | 18.25 | 14.66 | 22.31 |
| inj_pulse_edge_slope_x1_vns | 26.44 | 19.2 | 35.07 |
| inj_pulse_edge_width_ps | 44.53 | 54.54 | 37.4 |
| lock_point_half | 1 | 1 | 1 |
| lock_point_ps | 148.7 | 216.3 | 100.7 |
| locked | 1 | 1 | 1 |
| loop_clk_ph_ps | 131.2 | 292.9 | 14.37 |
| loop_cycles_max | 32 | 32 | 32 |
| loop_cycles_min | 32 | 32 | 32 |
| loop_dac_mean | 150.2 | 95.7 | 105.5 |
| loop_e_pairs | 10 | 10 | 10 |
| loop_e_pp_ps | 0.2581 | 0.2216 | 0.3049 |
| loop_e_ps | 0.5564 | 0.7381 | 0.6351 |
| loop_end_frame_close_inj_ps | 1985 | 1654 | 1781 |
| loop_end_frame_code | 14 | 14 | 14 |
| loop_end_frame_fs_delay_ps | 119.2 | 168.8 | 85.92 |
| loop_end_frame_open_inj_ps | -557.4 | -907.2 | -751.3 |
| loop_end_frame_set_size | 4 | 4 | 4 |
| loop_frame_code | 14 | 14 | 14 |
| loop_out_shift_ps | 30.98 | 31.23 | 30.19 |
| loop_phase_pp_ps | 2.388 | 2.423 | 2.096 |
| loop_settle_ns | 25.04 | 25.59 | 15.01 |
| loop_shift_ps | 30.98 | 31.23 | 30.19 |
| loop_start_frame_close_inj_ps | 1985 | 1649 | 1788 |
| loop_start_frame_code | 14 | 14 | 14 |
| loop_start_frame_fs_delay_ps | 119.3 | 168.8 | 85.99 |
| loop_start_frame_open_inj_ps | -558 | -915.8 | -735.8 |
| loop_start_frame_set_size | 4 | 4 | 4 |
| loop_start_shift_ps | -4.007 | -59.7 | 31.48 |
| loop_tail_left_ps | 0.2224 | 0.2964 | 0.1167 |
| loop_tail_ns | 73.63 | 80.73 | 61.98 |
| loop_tail_ps | -3.342 | -3.434 | -2.988 |
| model_band | 13 | 7 | 19 |
| model_dac | 150 | 94 | 105 |
| model_dac_final_hold | - | 94.87 | - |
| model_dac_frac | 0.2885 | 0.9306 | 0.5573 |
| model_dac_wander_codes | 3.85 | 8.76 | 2.82 |
| model_lock_half | 0 | 1 | 1 |
| model_lock_point_ps | 184.5 | 90.38 | 298.6 |
| model_settle_ns | 17.85 | 18.19 | 17.77 |
| model_shift_ps | 31.15 | 31.18 | 31.21 |
| period_err_ps | -0.03108 | -0.04235 | -0.0308 |
| phase_err_pct | 0.5426 | 0.1716 | 3.378 |
| power_mw | 10.2 | 9.504 | 11.2 |
| preset_band | 13 | 7 | 20 |
| preset_dac | 155 | 110 | 168 |
| preset_ferr_mhz | 0.17 | 0.01 | -0.2 |
| preset_vtune_v | 0.7266 | 0.4898 | 0.8269 |
| preset_zero_diff_codes | 0.8295 | 0.6105 | 1.985 |
| settle_err_pct | 28.71 | 28.95 | 18.43 |
| spur_dbc | -50.98 | -48.07 | -51.04 |
| worst_vmargin_v | 0.2669 | 0.3331 | 0.2025 |
<!-- figures: end -->
