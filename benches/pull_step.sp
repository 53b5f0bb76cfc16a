Nepilo pull step: the pull deck's circuit with a reference phase step, for the model's coupling-capacitor memory
* What it is for: the memory of the injection switch's coupling capacitors (osc_core's xcip,
*   xcin, biased through xrip, xrin): each pulse leaves on them a charge that grows with the
*   phase correction it makes, which leaks away and meanwhile pulls the tank; after a
*   reference step the phase follows its decay (the step's slow tail). The model carries it
*   as inj_mem_tau_s and inj_mem_gain_hz (model/nepilo_model.sv, equation (1a)).
* Circuit, start and time step: benches/pull.sp's, to the character (the tank side of the
*   loop's circuit at one code, injection on, the loop bench's start), but for the reference:
*   one PWL source, written by the bench (benches/nepilo_bench.py, ref_pwl: the same edges as
*   the pull deck's pulse source, 0 to vdd, 50 ps, first rising edge at 2 ns), every edge from
*   edge nstep on later by tstep, and the coupling nodes written beside the tank.
* How it is read (benches/model_params.py, memory_figures and memory_fit): at the same band,
*   code and vtune as the pull deck's run pull_op, and as long (npair), so that the two runs
*   are the same circuit from the same start and differ only by the step: the tank's crossing
*   0.5 ns after each pulse less the pull run's gives the step's own response, the start's
*   transient and the slow nodes (the coupling nodes' common mode, about 0.6 us) taken out;
*   that response is fitted by the model's recursion (1a) for the time constant and the gain.
*   The mean of pi - ni over each reference period is printed beside it (its own decay).
* Cost: one run as long as the pull deck's (about 2 CPU minutes).
* The bench rewrites `.param code=`, `.param vt=`, `.param band=` and the vref line; keep
*   each alone on its line.
* Run: by the bench only (the reference line is written there).
.param band=14
.param code=141
.param vt=0.660938
.param npair=9
.param bit0={band-2*floor(band/2)}
.param bit1={floor(band/2)-2*floor(band/4)}
.param bit2={floor(band/4)-2*floor(band/8)}
.param bit3={floor(band/8)-2*floor(band/16)}
.param bit4={floor(band/16)-2*floor(band/32)}
vdd vdd 0 {vdd}
* the reference: one PWL source, rewritten by the bench (ref_pwl)
vref refs 0 pwl(0 0 1n 0)
rrefs refs ref 50
cw_ref ref 0 15f
ven inj_en 0 pwl(0 0 7.025n 0 7.055n {vdd})
vb0 b0 0 {vdd*bit0}
vb1 b1 0 {vdd*bit1}
vb2 b2 0 {vdd*bit2}
vb3 b3 0 {vdd*bit3}
vb4 b4 0 {vdd*bit4}
* dac_r2r8's output: its voltage at the code through 40 kohm, behind its 20 pF filter
vdac vdac 0 {vt}
rdac vdac vtune 40k
cdac vtune 0 20p
cw_vtune vtune 0 15f
xbias ib_osc ib_div ib_buf vdd 0 bias_beta
xcoil outp outn vdd 0 coil_pi
xosc outp outn vtune injg b0 b1 b2 b3 b4 ib_osc vdd 0 osc_core
xinj ref inj_en injg vdd 0 inj_pulse_edge
xbuf outp outn outbp outbn ib_buf vdd 0 cml_buf
cload outbp outbn 100f
* the divider chain's first stages, as circuits/top/div_chain.spice
xdiv outp outn d16p d16n ib_div vdd 0 div_cml2
cw_d16p d16p 0 1.5f
cw_d16n d16n 0 1.5f
xc2c d16p d16n clk16 vdd 0 cml2cmos
cw_clk16 clk16 0 1.5f
xt1 clk16 c8 vdd 0 div_tspc2
cw_c8 c8 0 0.75f
cw_c8_eg c8 0 1.5f
* edge_gen_div on clk1.6: its route (cw_clk16_eg) and its input inverter (an estimate)
cw_clk16_eg clk16 0 4.5f
ceg_clk16 clk16 0 3.5f
* the loop's wire loads on these nets (circuits/top/nepilo.spice)
cw_outp outp 0 35f
cw_outn outn 0 35f
cw_injg injg 0 9f
cw_injg_eg injg 0 4.5f
cw_ib_osc ib_osc 0 7.5f
cw_ib_div ib_div 0 7.5f
cw_ib_buf ib_buf 0 7.5f
* the loop bench's start (benches/trim.sp)
.ic v(outp)={vdd+0.05} v(outn)={vdd-0.05} v(xosc.pi)={0.25*vdd+0.05}
+ v(xosc.ni)={0.25*vdd-0.05} v(d16p)={vdd-0.05} v(vtune)={vt}
.ic v(xt1.d)={vdd}
.csparam npair={npair}
.options method=trap klu
.control
let tend = (2 + 10*npair)*1n + 10.6n
set s_tend = $&tend
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(clk16) v(injg) v(ref) v(vtune) v(xosc.pi) v(xosc.ni)
tran 2p $s_tend 0 3p
wrdata pull_step.dat v(outp) v(outn) v(clk16) v(injg) v(ref) v(vtune) v(xosc.pi) v(xosc.ni)
.endc
.end
