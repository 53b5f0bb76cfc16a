Nepilo closed loop: every analog block as transistors, the logic co-simulated
* What it is: the whole multiplier (circuits/top/nepilo.spice: bias, coil and oscillator core,
* the injection pulse generator at the reference edge (inj_pulse_edge), output buffer, divider
* chain, the divider-framed window generator (edge_gen_div), GRO TDC, DAC) with the logic (rtl/,
* behind benches/cosim/nepilo_cosim.sv) co-simulated in Icarus through ngspice's d_cosim. The
* loop starts from preset codes (the model's settled band and DAC code, and the frame code that
* the framing rule takes from a short start run of this deck) and is judged by the bench script
* on the waveform this deck writes: lock, deterministic jitter, reference spur, power, the
* response to a step of the reference's phase, and its own detector reading.
* Stimulus: the reference, 0 to vdd at 100 MHz, 50 % duty, 40 ps edges (10-90 %), from an
*   off-chip source through 50 ohm; its first rising edge at tfirst. From edge nstep on (edges
*   counted from 0) every edge comes tstep later: one PWL source carries the whole train with
*   its step (two pulse sources in series stopped the transient with "timestep too small" at a
*   source breakpoint under KLU: docs/failures/inj_pulse-slow-edge.md). nref edges; the run
*   ends ttail after the last.
* Loads: the buffer's output into 100 fF differential (the ADC's clock input); every analog
*   output that the logic reads (ref, div, fs, q3..q0, p4..p0) loaded by one standard-cell
*   input, 3 fF (the A input of sg13g2_inv_1 in the kit's typical liberty, 2.87 fF), beside its
*   route (nepilo.spice keeps the estimated wire loads).
* The logic: image ctrl.vvp in the run folder (ngspice lowercases the deck's text, so the
*   image is named relative to the folder ngspice runs in). Its preset band, DAC code, frame
*   code (PRESET_FRAME: fp, taken in start mode; ff = fp + 12 mod 16) and loop gain are
*   compiled into the image (benches/nepilo_bench.py, compile_logic); pband and pdac below
*   are the same codes, for the start. Bridges with standard-cell edges (30 ps, the
*   co-simulation's 40 ps delay); each output bridge drives its analog input through 1 kohm,
*   a standard cell's output resistance (the bridge itself is an ideal source); the input
*   bridge has one threshold (vdd/2), so that the logic never sees an unknown state. Every analog input that the logic drives goes through
*   its block's own inverters (osc_core's bank, dac_r2r8's, edge_gen_div's code and sel
*   inverters, inj_pulse_edge's en inverter).
* Start (.ic from the .params below): the tank kicked by a small difference (kick), the
*   injection switch's coupling nodes pi, ni moved with it around their bias (osc_core's
*   header); the band bank and the DAC at the preset codes (below; edge_gen_div's frame-code
*   inverters are static nodes that settle within the bridges' first 70 ps) and vtune at the DAC's voltage for the preset code (vtune0: without it the
*   operating point fails at the fast corner); the CML divider off its balance; a defined start
*   of the dynamic nodes that nothing resets, as edge_gen_div's block deck gives it: the TSPC
*   chain's floating d nodes at vdd (each stage's q low), edge_gen_div's shift register at rest
*   (r1n, r3n high, r2, r4, r5 low: no window), its state register to match (q1n low, q2n, q3n
*   high) and its framing one-shot at rest (os 0, osb vdd, osr 0); the GRO TDC at count 0, index 0 (s0..s4 = 1 1 0 1 0, its counter's inner nodes to
*   match), which is the logic's PRESET_FINE = 0. inj_pulse_edge has no slow node (its
*   operating point with ref low is its rest state). The free-running tank's phase at the first
*   injection is set by tfirst: the bench places the first injection at the lock point from a
*   short run of this deck (the design-failure note on the slow drift). The logic releases
*   reset just after edge 0 and injects from edge 1 on.
* Writes: loop.dat (wrdata, one scale, vector names in the first line): the reference, the
*   buffered and tank outputs, the supply current, vtune, the injection gate, the coupling
*   nodes, the window, clk16 and the divider's state, edge_gen_div's framing sampler clock, the
*   logic's inputs and outputs. stress.dat (the same form): every node of a MOSFET in
*   osc_core, cml_buf, div_cml2 and inj_pulse_edge, the blocks that the tank reaches
*   (benches/stress.py, which writes the two blocks of these nodes below for the run's own
*   netlist): the device-voltage figure, worst_vmargin_v, each device's |Vgs|, |Vgd| and |Vds|
*   against 1.65 V over the lock criterion's 20 periods.
* Measured (schematic): the clean-clone CI run at commit 751567e (2026-12-21), bench loop at
*   tt: the model's codes band 15, DAC 138 (its mean 138.20); the start run put the framing
*   rule's set at codes 12..15, frame code 14, the window opening 556 ps before the pulse and
*   closing 1987 ps after it; the loop at frame code 14 locked: 32 cycles in every period, 2.15
*   ps peak to peak at the reference edges over the last 20 periods, dj 0.49 ps (deterministic
*   jitter of a noiseless run, an estimate), spur -44.5 dBc, 9.62 mW, period error -0.022 ps,
*   worst_vmargin_v 0.235 V (osc_core's off band switch xs4, |Vgs|, from stress.dat), its
*   detector's zero at code 138.26; the model's settling within 0.26 % and its settled phase
*   within 0.45 % of the transistors'. Slow and fast: the README's table of that run.
*   With the logic's outputs through 1 kohm, its inputs loaded with 3 fF, the accumulator's
*   preset carrying the model's fraction and the model's injection taken through the real
*   inj_pulse_edge (schematic, tt, a hand run of 2026-12-21, python3 benches/nepilo_bench.py loop
*   --jobs 2, its loop deck rerun by hand in build/run/bench.tt/loop after the bench was stopped
*   from outside, its figures by the bench's own loop and model_against_loop): the model's
*   code 138.05 (PRESET_ACC 565471), frame code 14, locked, 2.13 ps pp, dj 0.52 ps, spur
*   -44.9 dBc, 9.64 mW, period error -0.018 ps, worst_vmargin_v 0.235 V, detector's zero at
*   138.26; settling within 0.33 %, settled phase within 0.31 %.
* Run by hand: python3 benches/nepilo_bench.py loop (the model's codes, the start run in
*   build/run/bench.CORNER/loop_start/ for the lock point and the frame code, then the loop in
*   build/run/bench.CORNER/loop/). By hand with the defaults below: compile the image into a
*   folder (iverilog -g2012 -s nepilo_cosim -o DIR/ctrl.vvp -Pnepilo_cosim.PRESET_BAND=14
*   -Pnepilo_cosim.PRESET_ACC=638976 -Pnepilo_cosim.PRESET_FINE=0
*   -Pnepilo_cosim.PRESET_FRAME=2 -Pnepilo_cosim.GAIN=8 benches/cosim/nepilo_cosim.sv
*   rtl/*.sv), then python3 benches/ngrun.py benches/loop.sp --corner tt --dir DIR.
.include circuits/top/div_chain.spice
.include circuits/top/nepilo.spice
* ---- set by the bench (benches/nepilo_bench.py, loop_deck) ----
.param pband=14
.param pdac=156
.param vtune0=0.73125
.param tfirst=2n
.param nstep=5
.param tstep=31.25p
.param nref=30
.param ttail=1.5n
.param kick=0.05
* ---- fixed ----
.param tref=10n
.param tedge=50p
.param tstop={tfirst+(nref-1)*tref+ttail}
vdd vdd 0 {vdd}
* the reference: an off-chip source with 40 ps edges (10-90 %: 0.8 tedge) through 50 ohm, one
* PWL source that carries the step. The bench writes this line anew for each run's tfirst,
* nstep, tstep and nref (benches/nepilo_bench.py, ref_pwl); as committed it is ref_pwl's line
* for the defaults above (generated, not edited by hand)
vref refs 0 pwl(0.000000e+00 0 1.975000e-09 0 2.025000e-09 {vdd} 6.975000e-09 {vdd}
+ 7.025000e-09 0 1.197500e-08 0 1.202500e-08 {vdd} 1.697500e-08 {vdd}
+ 1.702500e-08 0 2.197500e-08 0 2.202500e-08 {vdd} 2.697500e-08 {vdd}
+ 2.702500e-08 0 3.197500e-08 0 3.202500e-08 {vdd} 3.697500e-08 {vdd}
+ 3.702500e-08 0 4.197500e-08 0 4.202500e-08 {vdd} 4.697500e-08 {vdd}
+ 4.702500e-08 0 5.200625e-08 0 5.205625e-08 {vdd} 5.700625e-08 {vdd}
+ 5.705625e-08 0 6.200625e-08 0 6.205625e-08 {vdd} 6.700625e-08 {vdd}
+ 6.705625e-08 0 7.200625e-08 0 7.205625e-08 {vdd} 7.700625e-08 {vdd}
+ 7.705625e-08 0 8.200625e-08 0 8.205625e-08 {vdd} 8.700625e-08 {vdd}
+ 8.705625e-08 0 9.200625e-08 0 9.205625e-08 {vdd} 9.700625e-08 {vdd}
+ 9.705625e-08 0 1.020063e-07 0 1.020563e-07 {vdd} 1.070063e-07 {vdd}
+ 1.070563e-07 0 1.120063e-07 0 1.120563e-07 {vdd} 1.170063e-07 {vdd}
+ 1.170563e-07 0 1.220062e-07 0 1.220562e-07 {vdd} 1.270062e-07 {vdd}
+ 1.270563e-07 0 1.320062e-07 0 1.320562e-07 {vdd} 1.370062e-07 {vdd}
+ 1.370562e-07 0 1.420062e-07 0 1.420562e-07 {vdd} 1.470062e-07 {vdd}
+ 1.470562e-07 0 1.520062e-07 0 1.520562e-07 {vdd} 1.570062e-07 {vdd}
+ 1.570562e-07 0 1.620062e-07 0 1.620562e-07 {vdd} 1.670062e-07 {vdd}
+ 1.670562e-07 0 1.720062e-07 0 1.720562e-07 {vdd} 1.770062e-07 {vdd}
+ 1.770563e-07 0 1.820062e-07 0 1.820562e-07 {vdd} 1.870062e-07 {vdd}
+ 1.870562e-07 0 1.920062e-07 0 1.920562e-07 {vdd} 1.970062e-07 {vdd}
+ 1.970562e-07 0 2.020062e-07 0 2.020562e-07 {vdd} 2.070062e-07 {vdd}
+ 2.070562e-07 0 2.120062e-07 0 2.120562e-07 {vdd} 2.170062e-07 {vdd}
+ 2.170562e-07 0 2.220062e-07 0 2.220562e-07 {vdd} 2.270062e-07 {vdd}
+ 2.270562e-07 0 2.320062e-07 0 2.320562e-07 {vdd} 2.370062e-07 {vdd}
+ 2.370562e-07 0 2.420063e-07 0 2.420563e-07 {vdd} 2.470063e-07 {vdd}
+ 2.470563e-07 0 2.520062e-07 0 2.520562e-07 {vdd} 2.570062e-07 {vdd}
+ 2.570563e-07 0 2.620063e-07 0 2.620563e-07 {vdd} 2.670063e-07 {vdd}
+ 2.670563e-07 0 2.720063e-07 0 2.720563e-07 {vdd} 2.770063e-07 {vdd}
+ 2.770563e-07 0 2.820063e-07 0 2.820563e-07 {vdd} 2.870063e-07 {vdd}
+ 2.870563e-07 0 2.920063e-07 0 2.920563e-07 {vdd} 2.970063e-07 {vdd}
+ 2.970563e-07 0)

rrefs refs ref 50
xnep ref outbp outbn div inj_en sel b0 b1 b2 b3 b4 d0 d1 d2 d3 d4 d5 d6 d7
+ q0 q1 q2 q3 p0 p1 p2 p3 p4 fp0 fp1 fp2 fp3 ff0 ff1 ff2 ff3 fs dith vdd 0 nepilo
* the ADC's clock input: 100 fF differential
cload outbp outbn 100f
* the logic, behind one input and one output vector; bridges with standard-cell edges
* din = [ref div fs q3 q2 q1 q0 p4 p3 p2 p1 p0],
* dout = [inj_en sel b4..b0 d7..d0 locked fp3..fp0 ff3..ff0 dith] (benches/cosim/nepilo_cosim.sv);
* div, the divider chain's 100 MHz, clocks the lock detector's reference watch; fs is read only
* in the framing mode, which start mode does not enter
aref [ref div fs q3 q2 q1 q0 p4 p3 p2 p1 p0] [dref ddiv dfs dq3 dq2 dq1 dq0 dp4 dp3 dp2 dp1 dp0] tobits
.model tobits adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
actrl [dref ddiv dfs dq3 dq2 dq1 dq0 dp4 dp3 dp2 dp1 dp0]
+ [dinj dsel db4 db3 db2 db1 db0 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dlocked dfp3 dfp2 dfp1 dfp0
+ dff3 dff2 dff1 dff0 ddith] null ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["ctrl.vvp"] delay=40p
aout [dinj dsel db4 db3 db2 db1 db0 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dlocked dfp3 dfp2 dfp1 dfp0
+ dff3 dff2 dff1 dff0 ddith]
+ [inj_en_l sel_l b4_l b3_l b2_l b1_l b0_l d7_l d6_l d5_l d4_l d3_l
+ d2_l d1_l d0_l locked_l fp3_l fp2_l fp1_l fp0_l ff3_l ff2_l ff1_l ff0_l dith_l] tovolts
.model tovolts dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
* the logic's outputs through a standard cell's output resistance (about 1 kohm) into the
* analog inputs (each block's own inverters; locked into its route alone)
ro_inj_en inj_en_l inj_en 1k
ro_sel sel_l sel 1k
ro_b4 b4_l b4 1k
ro_b3 b3_l b3 1k
ro_b2 b2_l b2 1k
ro_b1 b1_l b1 1k
ro_b0 b0_l b0 1k
ro_d7 d7_l d7 1k
ro_d6 d6_l d6 1k
ro_d5 d5_l d5 1k
ro_d4 d4_l d4 1k
ro_d3 d3_l d3 1k
ro_d2 d2_l d2 1k
ro_d1 d1_l d1 1k
ro_d0 d0_l d0 1k
ro_locked locked_l locked 1k
ro_fp3 fp3_l fp3 1k
ro_fp2 fp2_l fp2 1k
ro_fp1 fp1_l fp1 1k
ro_fp0 fp0_l fp0 1k
ro_ff3 ff3_l ff3 1k
ro_ff2 ff2_l ff2 1k
ro_ff1 ff1_l ff1 1k
ro_ff0 ff0_l ff0 1k
ro_dith dith_l dith 1k
* the analog outputs that the logic reads, each loaded by one standard-cell input (3 fF: the
* A input of sg13g2_inv_1, 2.87 fF in the kit's typical liberty)
ci_ref ref 0 3f
ci_div div 0 3f
ci_fs fs 0 3f
ci_q3 q3 0 3f
ci_q2 q2 0 3f
ci_q1 q1 0 3f
ci_q0 q0 0 3f
ci_p4 p4 0 3f
ci_p3 p3 0 3f
ci_p2 p2 0 3f
ci_p1 p1 0 3f
ci_p0 p0 0 3f
* start
.ic v(xnep.outp)={vdd+kick} v(xnep.outn)={vdd-kick}
+ v(xnep.xosc.pi)={0.25*vdd+kick} v(xnep.xosc.ni)={0.25*vdd-kick}
+ v(xnep.vtune)={vtune0} v(xnep.xdc.d16p)={vdd-0.05}
+ v(xnep.xtdc.s0)={vdd} v(xnep.xtdc.s1)={vdd} v(xnep.xtdc.s2)=0 v(xnep.xtdc.s3)={vdd}
+ v(xnep.xtdc.s4)=0 v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0
+ v(xnep.xtdc.c0x)=0 v(xnep.xtdc.c0y)={vdd} v(xnep.xtdc.xb1.y)={vdd}
+ v(xnep.xtdc.xb2.y)={vdd} v(xnep.xtdc.xb3.y)={vdd}
* the preset codes' bits, and the nodes behind them at their static levels: the logic's
* outputs reach the bridges only 40 ps into the run (the operating point sees them at 0),
* so the band bank's inverters, switch gates and switch nodes and the DAC's inverters and
* ladder drivers start from the preset's state (osc_core's and dac_r2r8's headers). The
* first inverters' inputs still see 0 for those 40 ps and their outputs move by up to
* 0.2 V before the bits arrive.
.param bb0={floor(pband/1)-2*floor(pband/2)}
.param bb1={floor(pband/2)-2*floor(pband/4)}
.param bb2={floor(pband/4)-2*floor(pband/8)}
.param bb3={floor(pband/8)-2*floor(pband/16)}
.param bb4={floor(pband/16)-2*floor(pband/32)}
.param db0={floor(pdac/1)-2*floor(pdac/2)}
.param db1={floor(pdac/2)-2*floor(pdac/4)}
.param db2={floor(pdac/4)-2*floor(pdac/8)}
.param db3={floor(pdac/8)-2*floor(pdac/16)}
.param db4={floor(pdac/16)-2*floor(pdac/32)}
.param db5={floor(pdac/32)-2*floor(pdac/64)}
.param db6={floor(pdac/64)-2*floor(pdac/128)}
.param db7={floor(pdac/128)-2*floor(pdac/256)}
.ic v(xnep.xosc.nb0)={vdd*(1-bb0)} v(xnep.xosc.g0)={vdd*bb0} v(xnep.xosc.ap0)={vdd*(1-bb0)} v(xnep.xosc.an0)={vdd*(1-bb0)}
.ic v(xnep.xosc.nb1)={vdd*(1-bb1)} v(xnep.xosc.g1)={vdd*bb1} v(xnep.xosc.ap1)={vdd*(1-bb1)} v(xnep.xosc.an1)={vdd*(1-bb1)}
.ic v(xnep.xosc.nb2)={vdd*(1-bb2)} v(xnep.xosc.g2)={vdd*bb2} v(xnep.xosc.ap2)={vdd*(1-bb2)} v(xnep.xosc.an2)={vdd*(1-bb2)}
.ic v(xnep.xosc.nb3)={vdd*(1-bb3)} v(xnep.xosc.g3)={vdd*bb3} v(xnep.xosc.ap3)={vdd*(1-bb3)} v(xnep.xosc.an3)={vdd*(1-bb3)}
.ic v(xnep.xosc.nb4)={vdd*(1-bb4)} v(xnep.xosc.g4)={vdd*bb4} v(xnep.xosc.ap4)={vdd*(1-bb4)} v(xnep.xosc.an4)={vdd*(1-bb4)}
.ic v(xnep.xdac.d0b)={vdd*(1-db0)} v(xnep.xdac.g0)={vdd*db0} v(xnep.xdac.d1b)={vdd*(1-db1)} v(xnep.xdac.g1)={vdd*db1}
.ic v(xnep.xdac.d2b)={vdd*(1-db2)} v(xnep.xdac.g2)={vdd*db2} v(xnep.xdac.d3b)={vdd*(1-db3)} v(xnep.xdac.g3)={vdd*db3}
.ic v(xnep.xdac.d4b)={vdd*(1-db4)} v(xnep.xdac.g4)={vdd*db4} v(xnep.xdac.d5b)={vdd*(1-db5)} v(xnep.xdac.g5)={vdd*db5}
.ic v(xnep.xdac.d6b)={vdd*(1-db6)} v(xnep.xdac.g6)={vdd*db6} v(xnep.xdac.d7b)={vdd*(1-db7)} v(xnep.xdac.g7)={vdd*db7}
* the defined start of the nodes that nothing resets (edge_gen_div's block deck): the TSPC
* chain's floating d nodes, edge_gen_div's shift register, state register and one-shot
.ic v(xnep.xdc.xt1.d)={vdd} v(xnep.xdc.xt2.d)={vdd} v(xnep.xdc.xt3.d)={vdd} v(xnep.xdc.xt4.d)={vdd}
.ic v(xnep.xeg.r1n)={vdd} v(xnep.xeg.r2)=0 v(xnep.xeg.r3n)={vdd} v(xnep.xeg.r4)=0 v(xnep.xeg.r5)=0
.ic v(xnep.xeg.q1n)=0 v(xnep.xeg.q2n)={vdd} v(xnep.xeg.q3n)={vdd}
.ic v(xnep.xeg.os)=0 v(xnep.xeg.osb)={vdd} v(xnep.xeg.osr)=0
.csparam tstop={tstop}
* KLU: the waveform of Sparse 1.3 (crossings within 0.001 ps over 20 ns; the loop's figures at tt
* within 0.01 ps and 0.01 dB over the whole run), a quarter faster at this size
.options method=trap klu
.control
* ngspice cuts trtol from 7 to 1 whenever an XSPICE device is in the deck; here those are only
* the bridges and the digital co-simulation, no analog code model, so the loop keeps
* trtol 7 as the trim and oscillator decks have it: the same steps (3 ps) as the trim deck, so
* the tank's numerical frequency error (trapezoidal rule, (w h)^2/12) is the same in both
set xtrtol=7
set wr_singlescale
set wr_vecnames
* keep only the vectors written below (ngspice keeps every node of the run otherwise)
save v(ref) v(outbp) v(outbn) i(vdd) v(xnep.outp) v(xnep.outn) v(xnep.vtune) v(xnep.injg)
+ v(xnep.xosc.pi) v(xnep.xosc.ni) v(xnep.xosc.vbi) v(xnep.ib_osc) v(xnep.win) v(xnep.clk16)
+ v(xnep.c8) v(xnep.c4) v(xnep.c2) v(xnep.xeg.sck) v(fs) v(fp0) v(fp1) v(fp2) v(fp3)
+ v(inj_en) v(sel) v(q0) v(q1) v(q2) v(q3) v(p0) v(p1) v(p2) v(p3) v(p4)
+ v(b4) v(b3) v(b2) v(b1) v(b0) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(div) v(locked)
* ---- device-voltage nodes, kept: begin (generated by benches/stress.py; not edited by hand) ----
save v(xnep.outp) v(xnep.outn) v(xnep.xosc.tail) v(xnep.ib_osc) v(xnep.xosc.tg) v(xnep.vtune)
+ v(xnep.xosc.pi) v(xnep.injg) v(xnep.xosc.ni) v(xnep.xosc.nb0) v(b0) v(vdd)
+ v(xnep.xosc.g0) v(xnep.xosc.ap0) v(xnep.xosc.an0) v(xnep.xosc.nb1) v(b1) v(xnep.xosc.g1)
+ v(xnep.xosc.ap1) v(xnep.xosc.an1) v(xnep.xosc.nb2) v(b2) v(xnep.xosc.g2) v(xnep.xosc.ap2)
+ v(xnep.xosc.an2) v(xnep.xosc.nb3) v(b3) v(xnep.xosc.g3) v(xnep.xosc.ap3) v(xnep.xosc.an3)
+ v(xnep.xosc.nb4) v(b4) v(xnep.xosc.g4) v(xnep.xosc.ap4) v(xnep.xosc.an4) v(xnep.xinj.enb)
+ v(inj_en) v(xnep.xinj.s1) v(ref) v(xnep.xinj.s2) v(xnep.xinj.s3) v(xnep.xinj.s4)
+ v(xnep.xinj.a) v(xnep.xinj.g1) v(xnep.xinj.x1) v(xnep.xinj.s4r) v(xnep.xinj.b) v(xnep.xinj.o1)
+ v(xnep.ib_buf) v(xnep.xbuf.t1) v(xnep.xbuf.t2) v(xnep.xbuf.t3) v(xnep.xbuf.t4) v(xnep.xbuf.an)
+ v(xnep.xbuf.ap) v(xnep.xbuf.bp) v(xnep.xbuf.bn) v(xnep.xbuf.cn) v(xnep.xbuf.cp) v(outbn)
+ v(outbp) v(xnep.ib_div) v(xnep.xdc.xdiv.tm) v(xnep.xdc.xdiv.ts) v(xnep.xdc.xdiv.am) v(xnep.xdc.xdiv.bm)
+ v(xnep.xdc.xdiv.mp) v(xnep.xdc.d16p) v(xnep.xdc.xdiv.mn) v(xnep.xdc.d16n) v(xnep.xdc.xdiv.as) v(xnep.xdc.xdiv.bs)
* ---- device-voltage nodes, kept: end ----
* ---- bias and tail currents, kept: begin (generated by benches/stress.py; not edited by hand) ----
save @n.xnep.xbias.xmo1.nsg13_lv_pmos[ids] @n.xnep.xbias.xmo2.nsg13_lv_pmos[ids] @n.xnep.xbias.xmo3.nsg13_lv_pmos[ids] @n.xnep.xosc.xmt.nsg13_lv_nmos[ids]
* ---- bias and tail currents, kept: end ----
tran 2p $&tstop 0 3p
wrdata loop.dat v(ref) v(outbp) v(outbn) i(vdd) v(xnep.outp) v(xnep.outn) v(xnep.vtune)
+ v(xnep.injg) v(xnep.xosc.pi) v(xnep.xosc.ni) v(xnep.xosc.vbi) v(xnep.ib_osc) v(xnep.win)
+ v(xnep.clk16) v(xnep.c8) v(xnep.c4) v(xnep.c2) v(xnep.xeg.sck) v(fs) v(fp0) v(fp1) v(fp2)
+ v(fp3) v(inj_en) v(sel) v(q0) v(q1) v(q2) v(q3) v(p0) v(p1) v(p2) v(p3) v(p4)
+ v(b4) v(b3) v(b2) v(b1) v(b0) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(div) v(locked)
* ---- device-voltage nodes, written: begin (generated by benches/stress.py; not edited by hand) ----
wrdata stress.dat v(xnep.outp) v(xnep.outn) v(xnep.xosc.tail) v(xnep.ib_osc) v(xnep.xosc.tg) v(xnep.vtune)
+ v(xnep.xosc.pi) v(xnep.injg) v(xnep.xosc.ni) v(xnep.xosc.nb0) v(b0) v(vdd)
+ v(xnep.xosc.g0) v(xnep.xosc.ap0) v(xnep.xosc.an0) v(xnep.xosc.nb1) v(b1) v(xnep.xosc.g1)
+ v(xnep.xosc.ap1) v(xnep.xosc.an1) v(xnep.xosc.nb2) v(b2) v(xnep.xosc.g2) v(xnep.xosc.ap2)
+ v(xnep.xosc.an2) v(xnep.xosc.nb3) v(b3) v(xnep.xosc.g3) v(xnep.xosc.ap3) v(xnep.xosc.an3)
+ v(xnep.xosc.nb4) v(b4) v(xnep.xosc.g4) v(xnep.xosc.ap4) v(xnep.xosc.an4) v(xnep.xinj.enb)
+ v(inj_en) v(xnep.xinj.s1) v(ref) v(xnep.xinj.s2) v(xnep.xinj.s3) v(xnep.xinj.s4)
+ v(xnep.xinj.a) v(xnep.xinj.g1) v(xnep.xinj.x1) v(xnep.xinj.s4r) v(xnep.xinj.b) v(xnep.xinj.o1)
+ v(xnep.ib_buf) v(xnep.xbuf.t1) v(xnep.xbuf.t2) v(xnep.xbuf.t3) v(xnep.xbuf.t4) v(xnep.xbuf.an)
+ v(xnep.xbuf.ap) v(xnep.xbuf.bp) v(xnep.xbuf.bn) v(xnep.xbuf.cn) v(xnep.xbuf.cp) v(outbn)
+ v(outbp) v(xnep.ib_div) v(xnep.xdc.xdiv.tm) v(xnep.xdc.xdiv.ts) v(xnep.xdc.xdiv.am) v(xnep.xdc.xdiv.bm)
+ v(xnep.xdc.xdiv.mp) v(xnep.xdc.d16p) v(xnep.xdc.xdiv.mn) v(xnep.xdc.d16n) v(xnep.xdc.xdiv.as) v(xnep.xdc.xdiv.bs)
* ---- device-voltage nodes, written: end ----
* ---- bias and tail currents, written: begin (generated by benches/stress.py; not edited by hand) ----
wrdata currents.dat @n.xnep.xbias.xmo1.nsg13_lv_pmos[ids] @n.xnep.xbias.xmo2.nsg13_lv_pmos[ids] @n.xnep.xbias.xmo3.nsg13_lv_pmos[ids] @n.xnep.xosc.xmt.nsg13_lv_nmos[ids]
* ---- bias and tail currents, written: end ----
.endc
.end
