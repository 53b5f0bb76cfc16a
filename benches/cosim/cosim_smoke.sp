Nepilo co-simulation smoke test: nepilo_ctrl in Icarus behind d_cosim, fed by a PWL GRO
* What it shows: the co-simulation wrapper (nepilo_cosim.sv) runs under ngspice's d_cosim with
* adc_bridge inputs and dac_bridge outputs; sel toggles on the falling reference edge, where the
* logic reads the TDC; the frame codes fp and ff come out at their presets (start mode); the DAC
* code rises while the post-injection count P is below the free count F (a slow oscillator),
* falls while P > F, holds when P = F, and the sigma-delta dithers a half code.
* Stimulus: bench sources only. ref is a 100 MHz pulse with 30 ps edges, first rising edge at
* 2 ns (edge k at 2 + 10k ns, falling edge k at 7 + 10k ns). The GRO's q3..q0, p4..p0 are PWL
* sources written by benches/cosim/gro_pwl.py: fine count from 0, window k (its count moves
* 1 ns after rising edge k, read at falling edge k) counts P (k odd) or F (k even):
*   windows 0..19  P = 36, F = 38   (e = -2, gain 12: +2 codes a pair)
*   windows 20..33 P = 41, F = 38   (e = +3: -3 codes a pair)
*   windows 34..47 P = 38, F = 38   (e = 0)
* div: the divided output, a 100 MHz pulse source (30 ps edges) 3.3 ns after ref; it clocks only
* the lock detector's reference watch and the band search's counter (start mode: no search).
* fs: 0 (read only in FRAME, which start mode does not enter here).
* Presets (compile time, the register reset values, start mode): band 16, acc 0x80800 (code
* 128.5), fine 0, frame code 5 (ff = 5 + 12 mod 16 = 1), gain 12. The lock flag stays 0: the pairs' errors (-2, +3, 0) leave fewer than
* the default 256 in-window pairs in a row.
* Expected (from the logic's timing, see rtl/nepilo_ctrl.sv): the correlator takes the read of
* falling edge k at rising edge k + 2, so steps at edges 4, 6, ..; acc 148.5 after edge 22,
* 127.5 after edge 36; dac is registered, one edge later.
* Bridges: standard-cell edges, 30 ps rise and fall (dac_bridge), 40 ps delay (d_cosim).
* Build and run (from the project root):
*   mkdir -p build/dev/nepilo_ctrl/cosim && cd build/dev/nepilo_ctrl/cosim
*   iverilog -g2012 -s nepilo_cosim -o nepilo_cosim_smoke.vvp
*     -P nepilo_cosim.PRESET_BAND=16 -P nepilo_cosim.PRESET_ACC=526336
*     -P nepilo_cosim.PRESET_FINE=0 -P nepilo_cosim.PRESET_FRAME=5 -P nepilo_cosim.GAIN=12
*     ../../../../benches/cosim/nepilo_cosim.sv ../../../../rtl/*.sv
*   ngspice -b ../../../../benches/cosim/cosim_smoke.sp
* Prints cosim_* figures and cosim_errors = (number of figures off their expected value).

vref ref 0 pulse(0 1.2 2n 30p 30p 4.97n 10n)
vdiv div 0 pulse(0 1.2 5.3n 30p 30p 4.97n 10n)
vfs fs 0 0

* BEGIN GRO SOURCES
vgq3 gq3 0 pwl(
+ 0.000n 0  23.000n 0  23.030n 1.2  43.000n 1.2  43.030n 0  63.000n 0  63.030n 1.2  83.000n 1.2
+ 83.030n 0  103.000n 0  103.030n 1.2  123.000n 1.2  123.030n 0  153.000n 0  153.030n 1.2  173.000n 1.2
+ 173.030n 0  193.000n 0  193.030n 1.2  213.000n 1.2  213.030n 0  233.000n 0  233.030n 1.2  253.000n 1.2
+ 253.030n 0  273.000n 0  273.030n 1.2  293.000n 1.2  293.030n 0  313.000n 0  313.030n 1.2  333.000n 1.2
+ 333.030n 0  353.000n 0  353.030n 1.2  373.000n 1.2  373.030n 0  393.000n 0  393.030n 1.2  423.000n 1.2
+ 423.030n 0  443.000n 0  443.030n 1.2  463.000n 1.2  463.030n 0
+ )
vgq2 gq2 0 pwl(
+ 0.000n 0  13.000n 0  13.030n 1.2  23.000n 1.2  23.030n 0  33.000n 0  33.030n 1.2  43.000n 1.2
+ 43.030n 0  53.000n 0  53.030n 1.2  63.000n 1.2  63.030n 0  73.000n 0  73.030n 1.2  83.000n 1.2
+ 83.030n 0  93.000n 0  93.030n 1.2  103.000n 1.2  103.030n 0  113.000n 0  113.030n 1.2  123.000n 1.2
+ 123.030n 0  143.000n 0  143.030n 1.2  153.000n 1.2  153.030n 0  163.000n 0  163.030n 1.2  173.000n 1.2
+ 173.030n 0  183.000n 0  183.030n 1.2  193.000n 1.2  193.030n 0  203.000n 0  203.030n 1.2  213.000n 1.2
+ 213.030n 0  223.000n 0  223.030n 1.2  233.000n 1.2  233.030n 0  243.000n 0  243.030n 1.2  253.000n 1.2
+ 253.030n 0  263.000n 0  263.030n 1.2  273.000n 1.2  273.030n 0  283.000n 0  283.030n 1.2  293.000n 1.2
+ 293.030n 0  303.000n 0  303.030n 1.2  313.000n 1.2  313.030n 0  323.000n 0  323.030n 1.2  333.000n 1.2
+ 333.030n 0  343.000n 0  343.030n 1.2  353.000n 1.2  353.030n 0  363.000n 0  363.030n 1.2  373.000n 1.2
+ 373.030n 0  383.000n 0  383.030n 1.2  393.000n 1.2  393.030n 0  413.000n 0  413.030n 1.2  423.000n 1.2
+ 423.030n 0  433.000n 0  433.030n 1.2  443.000n 1.2  443.030n 0  453.000n 0  453.030n 1.2  463.000n 1.2
+ 463.030n 0  473.000n 0  473.030n 1.2
+ )
vgq1 gq1 0 pwl(
+ 0.000n 0  3.000n 0  3.030n 1.2  73.000n 1.2  73.030n 0  133.000n 0  133.030n 1.2  203.000n 1.2
+ 203.030n 0  403.000n 0  403.030n 1.2
+ )
vgq0 gq0 0 pwl(
+ 0.000n 0  3.000n 0  3.030n 1.2  33.000n 1.2  33.030n 0  73.000n 0  73.030n 1.2  103.000n 1.2
+ 103.030n 0  133.000n 0  133.030n 1.2  173.000n 1.2  173.030n 0  203.000n 0  203.030n 1.2  353.000n 1.2
+ 353.030n 0  403.000n 0  403.030n 1.2  453.000n 1.2  453.030n 0
+ )
vgp4 gp4 0 pwl(
+ 0.000n 0  3.000n 0  3.030n 1.2  23.000n 1.2  23.030n 0  33.000n 0  33.030n 1.2  53.000n 1.2
+ 53.030n 0  73.000n 0  73.030n 1.2  93.000n 1.2  93.030n 0  103.000n 0  103.030n 1.2  123.000n 1.2
+ 123.030n 0  133.000n 0  133.030n 1.2  153.000n 1.2  153.030n 0  173.000n 0  173.030n 1.2  193.000n 1.2
+ 193.030n 0  203.000n 0  203.030n 1.2  213.000n 1.2  213.030n 0  223.000n 0  223.030n 1.2  303.000n 1.2
+ 303.030n 0  313.000n 0  313.030n 1.2  323.000n 1.2  323.030n 0  363.000n 0  363.030n 1.2  383.000n 1.2
+ 383.030n 0  413.000n 0  413.030n 1.2  433.000n 1.2  433.030n 0  463.000n 0  463.030n 1.2
+ )
vgp3 gp3 0 pwl(
+ 0.000n 1.2  13.000n 1.2  13.030n 0  23.000n 0  23.030n 1.2  43.000n 1.2  43.030n 0  53.000n 0
+ 53.030n 1.2  73.000n 1.2  73.030n 0  93.000n 0  93.030n 1.2  113.000n 1.2  113.030n 0  123.000n 0
+ 123.030n 1.2  143.000n 1.2  143.030n 0  153.000n 0  153.030n 1.2  173.000n 1.2  173.030n 0  193.000n 0
+ 193.030n 1.2  223.000n 1.2  223.030n 0  233.000n 0  233.030n 1.2  243.000n 1.2  243.030n 0  323.000n 0
+ 323.030n 1.2  333.000n 1.2  333.030n 0  343.000n 0  343.030n 1.2  363.000n 1.2  363.030n 0  393.000n 0
+ 393.030n 1.2  413.000n 1.2  413.030n 0  443.000n 0  443.030n 1.2  463.000n 1.2  463.030n 0
+ )
vgp2 gp2 0 pwl(
+ 0.000n 0  13.000n 0  13.030n 1.2  33.000n 1.2  33.030n 0  43.000n 0  43.030n 1.2  63.000n 1.2
+ 63.030n 0  73.000n 0  73.030n 1.2  93.000n 1.2  93.030n 0  113.000n 0  113.030n 1.2  133.000n 1.2
+ 133.030n 0  143.000n 0  143.030n 1.2  163.000n 1.2  163.030n 0  173.000n 0  173.030n 1.2  193.000n 1.2
+ 193.030n 0  243.000n 0  243.030n 1.2  253.000n 1.2  253.030n 0  263.000n 0  263.030n 1.2  343.000n 1.2
+ 343.030n 0  373.000n 0  373.030n 1.2  393.000n 1.2  393.030n 0  423.000n 0  423.030n 1.2  443.000n 1.2
+ 443.030n 0  473.000n 0  473.030n 1.2
+ )
vgp1 gp1 0 pwl(
+ 0.000n 1.2  13.000n 1.2  13.030n 0  33.000n 0  33.030n 1.2  53.000n 1.2  53.030n 0  63.000n 0
+ 63.030n 1.2  83.000n 1.2  83.030n 0  93.000n 0  93.030n 1.2  113.000n 1.2  113.030n 0  133.000n 0
+ 133.030n 1.2  153.000n 1.2  153.030n 0  163.000n 0  163.030n 1.2  183.000n 1.2  183.030n 0  193.000n 0
+ 193.030n 1.2  263.000n 1.2  263.030n 0  273.000n 0  273.030n 1.2  283.000n 1.2  283.030n 0  353.000n 0
+ 353.030n 1.2  373.000n 1.2  373.030n 0  403.000n 0  403.030n 1.2  423.000n 1.2  423.030n 0  453.000n 0
+ 453.030n 1.2  473.000n 1.2  473.030n 0
+ )
vgp0 gp0 0 pwl(
+ 0.000n 1.2  3.000n 1.2  3.030n 0  13.000n 0  13.030n 1.2  33.000n 1.2  33.030n 0  53.000n 0
+ 53.030n 1.2  73.000n 1.2  73.030n 0  83.000n 0  83.030n 1.2  103.000n 1.2  103.030n 0  113.000n 0
+ 113.030n 1.2  133.000n 1.2  133.030n 0  153.000n 0  153.030n 1.2  173.000n 1.2  173.030n 0  183.000n 0
+ 183.030n 1.2  203.000n 1.2  203.030n 0  283.000n 0  283.030n 1.2  293.000n 1.2  293.030n 0  303.000n 0
+ 303.030n 1.2  353.000n 1.2  353.030n 0  383.000n 0  383.030n 1.2  403.000n 1.2  403.030n 0  433.000n 0
+ 433.030n 1.2  453.000n 1.2  453.030n 0
+ )
* END GRO SOURCES

aadc [ref div fs gq3 gq2 gq1 gq0 gp4 gp3 gp2 gp1 gp0]
+ [dref ddiv dfs dq3 dq2 dq1 dq0 dp4 dp3 dp2 dp1 dp0] adc_std
.model adc_std adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1p fall_delay=1p)

* din = [ref div fs q3 q2 q1 q0 p4 p3 p2 p1 p0],
* dout = [inj_en sel b4..b0 d7..d0 locked fp3..fp0 ff3..ff0], MSB first
adut [dref ddiv dfs dq3 dq2 dq1 dq0 dp4 dp3 dp2 dp1 dp0]
+ [dinj dsel db4 db3 db2 db1 db0 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dlocked
+ dfp3 dfp2 dfp1 dfp0 dff3 dff2 dff1 dff0] null nepilo
.model nepilo d_cosim simulation="ivlng" sim_args=["nepilo_cosim_smoke.vvp"] delay=40p

adac [dinj dsel db4 db3 db2 db1 db0 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dlocked
+ dfp3 dfp2 dfp1 dfp0 dff3 dff2 dff1 dff0]
+ [inj_en sel b4 b3 b2 b1 b0 d7 d6 d5 d4 d3 d2 d1 d0 locked fp3 fp2 fp1 fp0 ff3 ff2 ff1 ff0] dac_std
.model dac_std dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)

.control
set num_threads=1
option method=trap
tran 5p 490n
let code = (v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5) + 64*v(d6) + 128*v(d7))/1.2
let bandc = (v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4))/1.2
let fpc = (v(fp0) + 2*v(fp1) + 4*v(fp2) + 8*v(fp3))/1.2
let ffc = (v(ff0) + 2*v(ff1) + 4*v(ff2) + 8*v(ff3))/1.2
* codes: sampled mid-period, or over stretches between the DAC updates (edge k + 40 ps)
meas tran cosim_dac_reset find code at=1n
meas tran cosim_band find bandc at=480n
meas tran cosim_fp_min min fpc from=3n to=490n
meas tran cosim_fp_max max fpc from=3n to=490n
meas tran cosim_ff_min min ffc from=3n to=490n
meas tran cosim_ff_max max ffc from=3n to=490n
meas tran cosim_dac_mid find code at=134.5n
meas tran cosim_dac_slow_min min code from=232.5n to=251.9n
meas tran cosim_dac_slow_max max code from=232.5n to=251.9n
meas tran cosim_dac_peak max code from=0 to=490n
meas tran cosim_dac_final_min min code from=407n to=487n
meas tran cosim_dac_final_max max code from=407n to=487n
meas tran cosim_dac_final_mean avg code from=407n to=487n
meas tran cosim_locked_max max v(locked) from=3n to=490n
* sel and inj_en over the intervals between falling edges, seen 0.6 ns after rising edges 0..5
* (the window that holds rising edge k is framed by sel launched at falling edge k - 1)
meas tran sel_w0 find v(sel) at=2.6n
meas tran sel_w1 find v(sel) at=12.6n
meas tran sel_w2 find v(sel) at=22.6n
meas tran sel_w3 find v(sel) at=32.6n
meas tran sel_w4 find v(sel) at=42.6n
meas tran sel_w5 find v(sel) at=52.6n
meas tran inj_w0 find v(inj_en) at=2.6n
meas tran inj_w1 find v(inj_en) at=12.6n
let cosim_sel_windows = (sel_w0 + 2*sel_w1 + 4*sel_w2 + 8*sel_w3 + 16*sel_w4 + 32*sel_w5)/1.2
let cosim_inj_windows = (inj_w0 + 2*inj_w1)/1.2
* sel's edges against the falling reference edges
meas tran tref_fall1 when v(ref)=0.6 fall=1
meas tran tref_fall2 when v(ref)=0.6 fall=2
meas tran tsel_rise1 when v(sel)=0.6 rise=1
meas tran tsel_fall1 when v(sel)=0.6 fall=1
meas tran tsel_rise20 when v(sel)=0.6 rise=20
meas tran tinj_rise1 when v(inj_en)=0.6 rise=1
let cosim_sel_rise_delay_ps = (tsel_rise1 - tref_fall1)*1e12
let cosim_sel_fall_delay_ps = (tsel_fall1 - tref_fall2)*1e12
let cosim_sel_rise20_ns = tsel_rise20*1e9
let cosim_inj_en_delay_ps = (tinj_rise1 - tref_fall1)*1e12
echo cosim_dac_reset = $&cosim_dac_reset
echo cosim_band = $&cosim_band
echo cosim_fp_min = $&cosim_fp_min
echo cosim_fp_max = $&cosim_fp_max
echo cosim_ff_min = $&cosim_ff_min
echo cosim_ff_max = $&cosim_ff_max
echo cosim_dac_mid = $&cosim_dac_mid
echo cosim_dac_slow_min = $&cosim_dac_slow_min
echo cosim_dac_slow_max = $&cosim_dac_slow_max
echo cosim_dac_peak = $&cosim_dac_peak
echo cosim_dac_final_min = $&cosim_dac_final_min
echo cosim_dac_final_max = $&cosim_dac_final_max
echo cosim_dac_final_mean = $&cosim_dac_final_mean
echo cosim_sel_windows = $&cosim_sel_windows
echo cosim_inj_windows = $&cosim_inj_windows
echo cosim_sel_rise_delay_ps = $&cosim_sel_rise_delay_ps
echo cosim_sel_fall_delay_ps = $&cosim_sel_fall_delay_ps
echo cosim_sel_rise20_ns = $&cosim_sel_rise20_ns
echo cosim_inj_en_delay_ps = $&cosim_inj_en_delay_ps
echo cosim_locked_max = $&cosim_locked_max
* expected values (see the header); each figure off its value counts one error
let errs = 0
if abs(cosim_dac_reset - 128) > 0.01
  let errs = errs + 1
end
if abs(cosim_band - 16) > 0.01
  let errs = errs + 1
end
* the frame codes: the preset 5 and 5 + 12 mod 16 = 1 throughout
if (abs(cosim_fp_min - 5) > 0.01) | (abs(cosim_fp_max - 5) > 0.01)
  let errs = errs + 1
end
if (abs(cosim_ff_min - 1) > 0.01) | (abs(cosim_ff_max - 1) > 0.01)
  let errs = errs + 1
end
if (cosim_dac_mid < 137.99) | (cosim_dac_mid > 139.01)
  let errs = errs + 1
end
* acc 148.5 over edges 23 and 24: each code 148 or 149
if (cosim_dac_slow_min < 147.99) | (cosim_dac_slow_max > 149.01)
  let errs = errs + 1
end
if abs(cosim_dac_peak - 149) > 0.01
  let errs = errs + 1
end
if (abs(cosim_dac_final_min - 127) > 0.01) | (abs(cosim_dac_final_max - 128) > 0.01)
  let errs = errs + 1
end
if abs(cosim_dac_final_mean - 127.5) > 0.01
  let errs = errs + 1
end
* sel: 0 1 0 1 0 1 for windows 0..5 (binary 101010 = 42); inj_en: 0 then 1 (binary 10 = 2)
if abs(cosim_sel_windows - 42) > 0.01
  let errs = errs + 1
end
if abs(cosim_inj_windows - 2) > 0.01
  let errs = errs + 1
end
* 1 ps adc_bridge + 40 ps d_cosim delay + half a 30 ps edge, within a time step or two
if (cosim_sel_rise_delay_ps < 50) | (cosim_sel_rise_delay_ps > 70)
  let errs = errs + 1
end
if (cosim_sel_fall_delay_ps < 50) | (cosim_sel_fall_delay_ps > 70)
  let errs = errs + 1
end
* the 20th rise of sel follows the 39th falling reference edge (its 50 % point at 387.015 ns)
if abs(cosim_sel_rise20_ns - 387.07) > 0.02
  let errs = errs + 1
end
* the lock flag stays 0 over the run (from the first reference edge on: before it, in reset,
* the div_clk register is not reset yet)
if cosim_locked_max > 0.01
  let errs = errs + 1
end
echo cosim_errors = $&errs
quit
.endc
.end
