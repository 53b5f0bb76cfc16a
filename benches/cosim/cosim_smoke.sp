Nepilo co-simulation smoke test: nepilo_ctrl in Icarus behind d_cosim, fed by a PWL GRO
* What it shows: the co-simulation wrapper (nepilo_cosim.sv) runs under ngspice's d_cosim with
* adc_bridge inputs and dac_bridge outputs; sel toggles on the falling reference edge; the DAC
* code rises while the post-injection count P is below the free count F (a slow oscillator),
* falls while P > F, holds when P = F, and the sigma-delta dithers a half code.
* Stimulus: bench sources only. ref is a 100 MHz pulse with 30 ps edges, first rising edge at
* 2 ns (edge k at 2 + 10k ns). The GRO's q3..q0, p4..p0 are PWL sources written by
* benches/cosim/gro_pwl.py: fine count from 0, window k counts P (k odd) or F (k even):
*   windows 0..19  P = 36, F = 38   (e = -2, gain 12: +2 codes a pair)
*   windows 20..33 P = 41, F = 38   (e = +3: -3 codes a pair)
*   windows 34..47 P = 38, F = 38   (e = 0)
* div: the divided output, a 100 MHz pulse source (30 ps edges) 3.3 ns after ref; it clocks only
* the lock detector's reference watch and the band search's counter (start mode: no search).
* Presets (compile time, the register reset values, start mode): band 16, acc 0x80800 (code
* 128.5), fine 0, gain 12. The lock flag stays 0: the pairs' errors (-2, +3, 0) leave fewer than
* the default 256 in-window pairs in a row.
* Expected (from the logic's timing, see rtl/nepilo_ctrl.sv): steps at edges 3, 5, ..;
* acc 148.5 after edge 21, 127.5 after edge 35; dac is registered, one edge later.
* Bridges: standard-cell edges, 30 ps rise and fall (dac_bridge), 40 ps delay (d_cosim).
* Build and run (from the project root):
*   mkdir -p build/dev/nepilo_ctrl/cosim && cd build/dev/nepilo_ctrl/cosim
*   iverilog -g2012 -s nepilo_cosim -o nepilo_cosim_smoke.vvp
*     -P nepilo_cosim.PRESET_BAND=16 -P nepilo_cosim.PRESET_ACC=526336
*     -P nepilo_cosim.PRESET_FINE=0 -P nepilo_cosim.GAIN=12
*     ../../../../benches/cosim/nepilo_cosim.sv ../../../../rtl/*.sv
*   ngspice -b ../../../../benches/cosim/cosim_smoke.sp
* Prints cosim_* figures and cosim_errors = (number of figures off their expected value).

vref ref 0 pulse(0 1.2 2n 30p 30p 4.97n 10n)
vdiv div 0 pulse(0 1.2 5.3n 30p 30p 4.97n 10n)

* BEGIN GRO SOURCES
vgq3 gq3 0 pwl(
+ 0.000n 0  25.000n 0  25.030n 1.2  45.000n 1.2  45.030n 0  65.000n 0  65.030n 1.2  85.000n 1.2
+ 85.030n 0  105.000n 0  105.030n 1.2  125.000n 1.2  125.030n 0  155.000n 0  155.030n 1.2  175.000n 1.2
+ 175.030n 0  195.000n 0  195.030n 1.2  215.000n 1.2  215.030n 0  235.000n 0  235.030n 1.2  255.000n 1.2
+ 255.030n 0  275.000n 0  275.030n 1.2  295.000n 1.2  295.030n 0  315.000n 0  315.030n 1.2  335.000n 1.2
+ 335.030n 0  355.000n 0  355.030n 1.2  375.000n 1.2  375.030n 0  395.000n 0  395.030n 1.2  425.000n 1.2
+ 425.030n 0  445.000n 0  445.030n 1.2  465.000n 1.2  465.030n 0
+ )
vgq2 gq2 0 pwl(
+ 0.000n 0  15.000n 0  15.030n 1.2  25.000n 1.2  25.030n 0  35.000n 0  35.030n 1.2  45.000n 1.2
+ 45.030n 0  55.000n 0  55.030n 1.2  65.000n 1.2  65.030n 0  75.000n 0  75.030n 1.2  85.000n 1.2
+ 85.030n 0  95.000n 0  95.030n 1.2  105.000n 1.2  105.030n 0  115.000n 0  115.030n 1.2  125.000n 1.2
+ 125.030n 0  145.000n 0  145.030n 1.2  155.000n 1.2  155.030n 0  165.000n 0  165.030n 1.2  175.000n 1.2
+ 175.030n 0  185.000n 0  185.030n 1.2  195.000n 1.2  195.030n 0  205.000n 0  205.030n 1.2  215.000n 1.2
+ 215.030n 0  225.000n 0  225.030n 1.2  235.000n 1.2  235.030n 0  245.000n 0  245.030n 1.2  255.000n 1.2
+ 255.030n 0  265.000n 0  265.030n 1.2  275.000n 1.2  275.030n 0  285.000n 0  285.030n 1.2  295.000n 1.2
+ 295.030n 0  305.000n 0  305.030n 1.2  315.000n 1.2  315.030n 0  325.000n 0  325.030n 1.2  335.000n 1.2
+ 335.030n 0  345.000n 0  345.030n 1.2  355.000n 1.2  355.030n 0  365.000n 0  365.030n 1.2  375.000n 1.2
+ 375.030n 0  385.000n 0  385.030n 1.2  395.000n 1.2  395.030n 0  415.000n 0  415.030n 1.2  425.000n 1.2
+ 425.030n 0  435.000n 0  435.030n 1.2  445.000n 1.2  445.030n 0  455.000n 0  455.030n 1.2  465.000n 1.2
+ 465.030n 0  475.000n 0  475.030n 1.2
+ )
vgq1 gq1 0 pwl(
+ 0.000n 0  5.000n 0  5.030n 1.2  75.000n 1.2  75.030n 0  135.000n 0  135.030n 1.2  205.000n 1.2
+ 205.030n 0  405.000n 0  405.030n 1.2
+ )
vgq0 gq0 0 pwl(
+ 0.000n 0  5.000n 0  5.030n 1.2  35.000n 1.2  35.030n 0  75.000n 0  75.030n 1.2  105.000n 1.2
+ 105.030n 0  135.000n 0  135.030n 1.2  175.000n 1.2  175.030n 0  205.000n 0  205.030n 1.2  355.000n 1.2
+ 355.030n 0  405.000n 0  405.030n 1.2  455.000n 1.2  455.030n 0
+ )
vgp4 gp4 0 pwl(
+ 0.000n 0  5.000n 0  5.030n 1.2  25.000n 1.2  25.030n 0  35.000n 0  35.030n 1.2  55.000n 1.2
+ 55.030n 0  75.000n 0  75.030n 1.2  95.000n 1.2  95.030n 0  105.000n 0  105.030n 1.2  125.000n 1.2
+ 125.030n 0  135.000n 0  135.030n 1.2  155.000n 1.2  155.030n 0  175.000n 0  175.030n 1.2  195.000n 1.2
+ 195.030n 0  205.000n 0  205.030n 1.2  215.000n 1.2  215.030n 0  225.000n 0  225.030n 1.2  305.000n 1.2
+ 305.030n 0  315.000n 0  315.030n 1.2  325.000n 1.2  325.030n 0  365.000n 0  365.030n 1.2  385.000n 1.2
+ 385.030n 0  415.000n 0  415.030n 1.2  435.000n 1.2  435.030n 0  465.000n 0  465.030n 1.2
+ )
vgp3 gp3 0 pwl(
+ 0.000n 1.2  15.000n 1.2  15.030n 0  25.000n 0  25.030n 1.2  45.000n 1.2  45.030n 0  55.000n 0
+ 55.030n 1.2  75.000n 1.2  75.030n 0  95.000n 0  95.030n 1.2  115.000n 1.2  115.030n 0  125.000n 0
+ 125.030n 1.2  145.000n 1.2  145.030n 0  155.000n 0  155.030n 1.2  175.000n 1.2  175.030n 0  195.000n 0
+ 195.030n 1.2  225.000n 1.2  225.030n 0  235.000n 0  235.030n 1.2  245.000n 1.2  245.030n 0  325.000n 0
+ 325.030n 1.2  335.000n 1.2  335.030n 0  345.000n 0  345.030n 1.2  365.000n 1.2  365.030n 0  395.000n 0
+ 395.030n 1.2  415.000n 1.2  415.030n 0  445.000n 0  445.030n 1.2  465.000n 1.2  465.030n 0
+ )
vgp2 gp2 0 pwl(
+ 0.000n 0  15.000n 0  15.030n 1.2  35.000n 1.2  35.030n 0  45.000n 0  45.030n 1.2  65.000n 1.2
+ 65.030n 0  75.000n 0  75.030n 1.2  95.000n 1.2  95.030n 0  115.000n 0  115.030n 1.2  135.000n 1.2
+ 135.030n 0  145.000n 0  145.030n 1.2  165.000n 1.2  165.030n 0  175.000n 0  175.030n 1.2  195.000n 1.2
+ 195.030n 0  245.000n 0  245.030n 1.2  255.000n 1.2  255.030n 0  265.000n 0  265.030n 1.2  345.000n 1.2
+ 345.030n 0  375.000n 0  375.030n 1.2  395.000n 1.2  395.030n 0  425.000n 0  425.030n 1.2  445.000n 1.2
+ 445.030n 0  475.000n 0  475.030n 1.2
+ )
vgp1 gp1 0 pwl(
+ 0.000n 1.2  15.000n 1.2  15.030n 0  35.000n 0  35.030n 1.2  55.000n 1.2  55.030n 0  65.000n 0
+ 65.030n 1.2  85.000n 1.2  85.030n 0  95.000n 0  95.030n 1.2  115.000n 1.2  115.030n 0  135.000n 0
+ 135.030n 1.2  155.000n 1.2  155.030n 0  165.000n 0  165.030n 1.2  185.000n 1.2  185.030n 0  195.000n 0
+ 195.030n 1.2  265.000n 1.2  265.030n 0  275.000n 0  275.030n 1.2  285.000n 1.2  285.030n 0  355.000n 0
+ 355.030n 1.2  375.000n 1.2  375.030n 0  405.000n 0  405.030n 1.2  425.000n 1.2  425.030n 0  455.000n 0
+ 455.030n 1.2  475.000n 1.2  475.030n 0
+ )
vgp0 gp0 0 pwl(
+ 0.000n 1.2  5.000n 1.2  5.030n 0  15.000n 0  15.030n 1.2  35.000n 1.2  35.030n 0  55.000n 0
+ 55.030n 1.2  75.000n 1.2  75.030n 0  85.000n 0  85.030n 1.2  105.000n 1.2  105.030n 0  115.000n 0
+ 115.030n 1.2  135.000n 1.2  135.030n 0  155.000n 0  155.030n 1.2  175.000n 1.2  175.030n 0  185.000n 0
+ 185.030n 1.2  205.000n 1.2  205.030n 0  285.000n 0  285.030n 1.2  295.000n 1.2  295.030n 0  305.000n 0
+ 305.030n 1.2  355.000n 1.2  355.030n 0  385.000n 0  385.030n 1.2  405.000n 1.2  405.030n 0  435.000n 0
+ 435.030n 1.2  455.000n 1.2  455.030n 0
+ )
* END GRO SOURCES

aadc [ref div gq3 gq2 gq1 gq0 gp4 gp3 gp2 gp1 gp0]
+ [dref ddiv dq3 dq2 dq1 dq0 dp4 dp3 dp2 dp1 dp0] adc_std
.model adc_std adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1p fall_delay=1p)

* din = [ref div q3 q2 q1 q0 p4 p3 p2 p1 p0], dout = [inj_en sel b4..b0 d7..d0 locked],
* MSB first
adut [dref ddiv dq3 dq2 dq1 dq0 dp4 dp3 dp2 dp1 dp0]
+ [dinj dsel db4 db3 db2 db1 db0 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dlocked] null nepilo
.model nepilo d_cosim simulation="ivlng" sim_args=["nepilo_cosim_smoke.vvp"] delay=40p

adac [dinj dsel db4 db3 db2 db1 db0 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dlocked]
+ [inj_en sel b4 b3 b2 b1 b0 d7 d6 d5 d4 d3 d2 d1 d0 locked] dac_std
.model dac_std dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)

.control
set num_threads=1
option method=trap
tran 5p 490n
let code = (v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5) + 64*v(d6) + 128*v(d7))/1.2
let bandc = (v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4))/1.2
* codes: sampled mid-period, or over stretches between the DAC updates (edge k + 40 ps)
meas tran cosim_dac_reset find code at=1n
meas tran cosim_band find bandc at=480n
meas tran cosim_dac_mid find code at=124.5n
meas tran cosim_dac_slow_min min code from=222.5n to=241.9n
meas tran cosim_dac_slow_max max code from=222.5n to=241.9n
meas tran cosim_dac_peak max code from=0 to=490n
meas tran cosim_dac_final_min min code from=407n to=487n
meas tran cosim_dac_final_max max code from=407n to=487n
meas tran cosim_dac_final_mean avg code from=407n to=487n
meas tran cosim_locked_max max v(locked) from=3n to=490n
* sel and inj_en as edge_gen and inj_pulse see them, 0.6 ns after rising edges 0..5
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
if (cosim_dac_mid < 137.99) | (cosim_dac_mid > 139.01)
  let errs = errs + 1
end
* acc 148.5 over edges 22 and 23: each code 148 or 149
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
