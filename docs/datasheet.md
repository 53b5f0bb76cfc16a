# Nepilo datasheet (first landing: schematic)

3.2 GHz pulse injection-locked LC clock multiplier, 100 MHz reference x 32, IHP SG13G2 1.2 V
CMOS (sg13_lv devices), the sampling clock of a receiver's ADC. Everything here is from
transistor netlists (schematic) in ngspice; nothing is drawn or extracted yet. The tables below
are the clean-clone CI run of 2026-12-19 at commit 2513648. In the text, the loop's figures come
from that run (its tables and its phase record) or from the notes they name (each note names its runs); a few block figures
(swings, node voltages) were read off the block decks' waveforms while the blocks were built
and are not in the tables; the trapezoidal rule's frequency offsets are worked out from its
formula, not simulated. Jitter is deterministic jitter of noiseless runs, an estimate. The rows
of the specification, with their status at every corner, are in the README's table of results;
the open ones are on signoff/pending.

## Top level
`circuits/top/nepilo.spice`, subcircuit `nepilo`:

| port | dir | what |
|---|---|---|
| ref | in | 100 MHz reference, rail to rail |
| outbp, outbn | out | 3.2 GHz differential CML clock into the ADC's 100 fF |
| div | out | 100 MHz from the divider chain |
| inj_en, sel | in | from the logic: injection enable, window select |
| b0..b4 | in | band code (b4 the MSB, 1 = capacitor in, code 0 the highest band) |
| d0..d7 | in | DAC code (d7 the MSB) |
| q0..q3, p0..p4 | out | GRO TDC: 4-bit count, held ring nodes |
| vdd, vss | | 1.2 V supply |

Operating corners (the specification's): tt (1.2 V, 27 C), slow (ss, 1.14 V, 105 C, R and C
worst-case slow), fast (ff, 1.26 V, -40 C, R and C best case).

## How it works
- The LC tank (2.5 nH, Q 10; 5-bit MIM bank; MOS varactors on vtune) runs near 3.2 GHz. At each
  rising reference edge, after an RC delay of about 1.93 ns, inj_pulse drives a 35 to 56 ps
  pulse onto a 240 um NMOS switch that shorts the tank through two 18 pF MIM capacitors: the
  tank's phase is realigned to the reference every period.
- edge_gen frames two windows of three clk1.6 cycles from the same flip-flops: one that holds
  the injection (sel = 1) and one free-running (sel = 0), in alternate periods. The GRO TDC
  (about 50 ps a step at tt) measures both; the logic correlates P - F, integrates it and drives
  the DAC through a MASH 1-1 modulator and an RC filter (194 kHz), so that the injected cycle
  is as long as a free one: the tank is centred on 32 x fref.
- The loop's bandwidth is about 5 kHz (gain shift 8). A transistor run covers 32 reference
  periods, far too short for the loop to trim itself, so the loop bench starts it from preset
  codes: the band and code for 3.2 GHz from the tuning sweep, then the code where P - F = 0
  with injection on (benches/trim.sp), which is the loop's own equilibrium.

## Open design questions found while building the blocks
- Gate stress: the tank swings to about vdd + 0.65 V, so the cross-coupled pair, cml_buf's
  input pair and div_cml2's clock pair see gate voltages up to about 1.9 V, above the 1.2 V
  devices' nominal supply. A thick-oxide or capacitively coupled input is the fix to weigh.
- The injection switch's coupled nodes swing about 0.3 V below vss, forward-biasing its
  junctions slightly each cycle.
- osc_core's bias diode sits at 0.6 to 0.77 V over corners at 100 uA: little headroom for
  bias_beta's PMOS outputs at slow.
- inj_pulse's margins are a few percent at the slow corner (delay, width, peak).
- After a large phase error the output's phase keeps drifting by a few ps, decaying over many
  periods (docs/failures/loop-slow-drift.md); the node behind it is not found yet. At tt the
  phase at the reference edges moved 6.3 ps from the first edge after the step to the last
  (3.1 ps over the last 20 periods, within the lock criterion), and the output's shift for the
  31.25 ps step reads 36.9 ps.
- The trapezoidal rule runs the simulated tank slow by (w h)^2 / 12: 0.97 MHz at the 3 ps steps
  of the trim deck and the loop, about 7 DAC codes at tt (0.14 MHz a code), and 2.7 MHz at the
  oscillator deck's 5 ps. The trim and the loop take the same steps, so the loop starts at its
  own equilibrium, but every DAC code in these tables carries this offset. At 3 ps steps the
  loop's spur and jitter are within about 1.5 dB and 0.1 ps of runs at 1.5 ps
  (docs/failures/loop-step-convergence.md).
- The slow corner does not lock: its phase walks a few ps a period and slips a cycle
  (docs/failures/loop-slow-corner-slip.md).
- The loop bench takes about 30 minutes at tt on one core, the transistor run about 23 of them
  (about 380 MOSFETs and the kit's resistor models, 3 ps steps): docs/failures/loop-runtime.md.

## Figures by block and corner
The tables below are from the clean-clone CI run of 2026-12-19 at commit 2513648. At slow the
loop did not lock, so it printed no jitter, spur, power or settling there. The loop's jitter
is deterministic jitter of a noiseless run, an estimate; loop_settle_ns and
loop_out_shift_ps are the response to the 31.25 ps reference step.

<!-- figures: begin -->
Generated by docs/datasheet.py from the command logs of `signoff run signoff/nepilo.toml` (2026-12-19); schematic figures (transistor netlists), every one from that run's simulation at its corner.

### osc_core (its deck, benches/blocks/osc_core.sp)

| figure | tt | slow | fast |
|---|---|---|---|
| osc_core_amp_v | 1.028 | 0.9411 | 1.108 |
| osc_core_freq_ghz | 3.157 | 3.055 | 3.266 |
| osc_core_idd_ma | 3.597 | 3.482 | 3.695 |
| osc_core_inj_at_ps | 36.15 | 229.7 | 168.6 |
| osc_core_inj_cgate_ff | 292.5 | 270.6 | 312.3 |
| osc_core_inj_resid_pct | 13.92 | 17.66 | 10.17 |
| osc_core_inj_shift_ps | 45.04 | 64.22 | 30.44 |

### inj_pulse (its deck, benches/blocks/inj_pulse.sp)

| figure | tt | slow | fast |
|---|---|---|---|
| inj_pulse_delay_ns | 1.933 | 2.296 | 1.637 |
| inj_pulse_fall_peak_v | 0.01575 | 0.0134 | 0.01733 |
| inj_pulse_idd_ua | 656.4 | 575.8 | 749.6 |
| inj_pulse_off_peak_v | 0.04124 | 0.02795 | 0.04019 |
| inj_pulse_peak_v | 1.119 | 1.028 | 1.214 |
| inj_pulse_resid_pct | 16.2 | 31.78 | 17.54 |
| inj_pulse_width_ps | 43.99 | 56.18 | 35.6 |

### div_cml2 (its deck, benches/blocks/div_cml2.sp)

| figure | tt | slow | fast |
|---|---|---|---|
| div_cml2_cin_ff | 9.142 | 8.866 | 9.484 |
| div_cml2_fout_ghz | 1.6 | 1.6 | 1.6 |
| div_cml2_idd_ma | 0.7229 | 0.6664 | 0.7687 |
| div_cml2_swing_mv | 389.6 | 385.6 | 379.4 |
| div_cml2_vcm_mv | 962.8 | 898.4 | 1032 |

### cml2cmos (its deck, benches/blocks/cml2cmos.sp)

| figure | tt | slow | fast |
|---|---|---|---|
| cml2cmos_delay_fall_ps | 190.6 | 292.7 | 119.5 |
| cml2cmos_delay_ps | 189.8 | 295.5 | 116.8 |
| cml2cmos_delay_rise_ps | 189 | 298.2 | 114.1 |
| cml2cmos_duty_max_pct | 50.05 | 49.02 | 50.6 |
| cml2cmos_duty_min_pct | 50.02 | 48.93 | 50.58 |
| cml2cmos_duty_pct | 50.04 | 48.96 | 50.59 |
| cml2cmos_edges | 16 | 16 | 16 |
| cml2cmos_fout_ghz | 1.6 | 1.6 | 1.6 |
| cml2cmos_high_v | 1.241 | 1.17 | 1.305 |
| cml2cmos_idd_ua | 209.1 | 173.6 | 246.7 |
| cml2cmos_in_edges | 16 | 16 | 16 |
| cml2cmos_low_v | -0.02589 | -0.01947 | -0.02809 |
| cml2cmos_settle_ns | 1.981 | 2.725 | 1.906 |
| cml2cmos_tfall_ps | 27.96 | 43.13 | 20.52 |
| cml2cmos_trise_ps | 31.51 | 48.35 | 22.51 |
| cml2cmos_vin_mv | 390.3 | 387.8 | 378 |

### div_tspc2 (its deck, benches/blocks/div_tspc2.sp)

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

### edge_gen (its deck, benches/blocks/edge_gen.sp)

| figure | tt | slow | fast |
|---|---|---|---|
| edge_gen_clear_ps | 1128 | 1097 | 1149 |
| edge_gen_diff_ps | 0.07 | -0.01 | 0.07 |
| edge_gen_dip_mv | 17.96 | 47.06 | 9.991 |
| edge_gen_glitch_mv | 34.09 | 30.57 | 38.96 |
| edge_gen_idd_ua | 170.1 | 157.9 | 183.8 |
| edge_gen_open0_ps | 3962 | 4028 | 3915 |
| edge_gen_open1_ps | 1462 | 1529 | 1415 |
| edge_gen_win0_ps | 1912 | 1928 | 1903 |
| edge_gen_win1_ps | 1912 | 1928 | 1903 |

### gro_tdc (its deck, benches/blocks/gro_tdc.sp)

| figure | tt | slow | fast |
|---|---|---|---|
| gro_tdc_decode_errors | 0 | 0 | 0 |
| gro_tdc_fit_lsb_ps | 50.02 | 70.59 | 36.72 |
| gro_tdc_fit_offset_ps | 63.37 | 55.27 | 26.93 |
| gro_tdc_idd_ua | 58.17 | 41.01 | 83.01 |
| gro_tdc_lsb_ps | 52.17 | 73.46 | 37.37 |
| gro_tdc_margin_mv | 600 | 570 | 630 |

### dac_r2r8 (its deck, benches/blocks/dac_r2r8.sp)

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
| dac_r2r8_toggle_err_lsb | -5.258e-05 | -0.02717 | -0.02097 |
| dac_r2r8_vmax_v | 1.195 | 1.136 | 1.255 |
| dac_r2r8_vmin_v | 8.727e-08 | 3.973e-07 | 5.677e-08 |

### bias_beta (its deck, benches/blocks/bias_beta.sp)

| figure | tt | slow | fast |
|---|---|---|---|
| bias_beta_ibuf_ua | 101.2 | 112.6 | 95.56 |
| bias_beta_idd_ua | 102.1 | 113.1 | 96.8 |
| bias_beta_idiv_ua | 100.9 | 112.1 | 95.29 |
| bias_beta_iosc_ua | 99.62 | 109.4 | 94.44 |
| bias_beta_start_ns | 128.1 | 141.3 | 114.4 |
| bias_beta_uic_ibuf_ua | 101.2 | 112.6 | 95.56 |
| bias_beta_uic_idiv_ua | 100.9 | 112.1 | 95.29 |
| bias_beta_uic_iosc_ua | 99.62 | 109.4 | 94.44 |
| bias_beta_uic_start_ns | 49.91 | 60.97 | 40 |

### cml_buf (its deck, benches/blocks/cml_buf.sp)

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

### Tuning and preset codes (bench blocks)

| figure | tt | slow | fast |
|---|---|---|---|
| band_overlap_pct | 104.1 | 74.76 | 137.6 |
| fmax_ghz | 3.485 | 3.381 | 3.594 |
| fmin_ghz | 2.924 | 2.818 | 3.037 |
| preset_band | 14 | 8 | 21 |
| preset_dac | 168 | 147 | 173 |
| preset_ferr_mhz | 0.06 | 0.01 | -0.1 |
| preset_vtune_v | 0.7875 | 0.6546 | 0.8515 |

### Closed loop (bench loop; jitter is deterministic jitter of a noiseless run, an estimate)

| figure | tt | slow | fast |
|---|---|---|---|
| band_overlap_pct | 104.1 | 74.76 | 137.6 |
| dj_pp_ps | 1.99 | - | 0.5224 |
| fmax_ghz | 3.485 | 3.381 | 3.594 |
| fmin_ghz | 2.924 | 2.818 | 3.037 |
| locked | 1 | 0 | 1 |
| loop_cycles_max | 32 | 32 | 32 |
| loop_cycles_min | 32 | 31 | 32 |
| loop_out_shift_ps | 36.88 | - | 41.86 |
| loop_phase_pp_ps | 3.106 | 151.5 | 3.396 |
| loop_settle_ns | 72.77 | - | 79.28 |
| power_mw | 11.24 | - | 12.08 |
| preset_band | 14 | 8 | 21 |
| preset_dac | 168 | 147 | 173 |
| preset_ferr_mhz | 0.06 | 0.01 | -0.1 |
| preset_vtune_v | 0.7875 | 0.6546 | 0.8515 |
| spur_dbc | -47.24 | - | -50.84 |
| trim_dac | 156 | 119 | 151 |
| trim_e_ps | -0.23 | -0.16 | -0.15 |
<!-- figures: end -->
