Nepilo pull: the tank side of the loop's circuit at one code with injection on, and the detector's P - F at clk1.6
* What it is for: the injection's pull on the tank between pulses (the model's inj_pull_*),
*   which only a run with injection gives. The loop's equilibrium is P = F, the post-injection
*   and free windows that edge_gen_div frames from the divider's state being equal; both are
*   four clk1.6 cycles long, opened and closed at rising clk1.6 edges, so P - F is the
*   difference of two spans of four clk1.6 cycles, twelve cycles apart, plus what
*   edge_gen_div adds to a P window over an F window (its block deck's edge_gen_div_diff_ps,
*   the model's det_offset_s, which the model adds itself). The bench script
*   (benches/model_params.py) runs this deck at two DAC codes of the band that the logic's
*   search takes and reads P - F from clk1.6 and the pulses in pull.dat.
* Circuit: the tank side of circuits/top/nepilo.spice, every block as the loop has it, with the
*   loop's wire loads: bias_beta, coil_pi, osc_core, inj_pulse_edge (its pulse at the
*   reference edge), cml_buf into 100 fF, and of the divider chain div_cml2, cml2cmos and the
*   first div_tspc2 (clk1.6's own load), as circuits/top/div_chain.spice has them. Left out,
*   since they take no signal back to the tank or to clk1.6: the other three div_tspc2,
*   edge_gen_div (its clk1.6 input, one inverter of 1u + 0.5u, and its 10 um route stand as
*   3.5 fF on clk16, an estimate: 1.5 fF of route and about 2 fF of gate), gro_tdc, the logic,
*   and the real dac_r2r8 at the code (its ladder, drivers and filter; the code is on its
*   grid here, so the real DAC gives the pull point's vtune). The logic's outputs from sources
*   through a standard cell's output resistance (1 kohm): the band and DAC codes static, inj_en
*   as the logic drives it from reset (40 ps after falling reference edge 0, 30 ps edges).
*   edge_gen_div's tap inverter on injg (wn 1u, wp 0.15u, 5 um inside: 2.5 fF, an estimate).
*   With the real DAC and the 1 kohm sources in place of the DAC's ideal Thevenin equivalent
*   (40 kohm, 20 pF) and ideal logic levels (schematic, tt, band 15, code 138, hand runs
*   2026-12-21, build/run/pull_before.tt, pull_after.tt; the figures of
*   benches/model_params.py, pull_figures, with edge_gen_div's block figures of a hand run at
*   tt): P - F on clk1.6 -0.0747 -> -0.0738 ps, the period between injections 312.4916 ps both,
*   the injected cycle 312.5959 -> 312.5974 ps, the lock state (tank 33.640 -> 33.637 ps, clk1.6
*   134.977 -> 134.974 ps after the edge); 74.9 -> 104.6 CPU s a run.
* Why not the whole loop (hand runs, 2026-12-21, schematic; the trim runs of the clean-clone CI
*   run at commit 4e6ad6f, benches/trim.sp, the whole loop's circuit with the logic held):
*   - in the trim runs' own waveforms the windows at the GRO input differ from their clk1.6
*     spans by -0.05 and -0.07 ps (tt), +0.21 and +0.16 ps (slow), -0.04 ps (fast), where
*     edge_gen_div's block deck gives -0.11, -0.17 and -0.06 ps (det_offset_s): at slow the
*     model's detector takes P - F about 0.35 ps (0.6 DAC code) below the loop's own;
*   - the framing rule on clk1.6 with edge_gen_div's block figures (edge_gen_div_open1_clk_ps,
*     _fs_delay_ps) picked the edge that opened P in all six trim runs;
*   - this deck at the trims' codes (tt code 141, slow code 144) read the trim runs' clk1.6
*     spans within 0.001 ps (tt) and 0.008 ps (slow) at every pair from 1 to 9, and the tank's
*     period between injections, its injected cycle, lock point and clk1.6 phase within
*     0.04 ps, in 114 and 117 CPU s (the trim deck: 502 s at tt at 3 ps steps,
*     docs/failures/loop-step-convergence.md). It held 105 of
*     the loop's 310 transistors and no ring oscillator; with the real DAC, 137.
* Stimulus: the reference, 0 to vdd, 100 MHz, 50 ps edges (0 to 100 %), first rising edge at
*   2 ns at half swing, through 50 ohm, as benches/trim.sp; no injection in period 0.
* Start: the loop bench's start (tank kick, injection coupling nodes, the CML divider off its
*   balance, vtune at the DAC's voltage), so that the tank and the divider take the same lock
*   state as in the loop.
* Why so long: each pulse leaves a charge on the injection's coupling capacitors (osc_core's
*   header, about 64 ns to forget), and P - F settles over about six periods; the bench reads
*   the pair of edge npair (9) and the pair before it, to show how far it still moves.
* Writes pull.dat (wrdata): the tank, clk16, injg, the reference, vtune. Prints nothing itself:
*   the bench measures from pull.dat (benches/model_params.py, pull_figures).
* Time step: at most 3 ps, the loop deck's (the trapezoidal rule lengthens the tank's period
*   with the step, and the pull must be taken at the loop's step).
* The bench rewrites `.param code=`, `.param vt=`, `.param band=`, `.param npair=`; keep each
*   alone on its line.
* Run: python3 benches/ngrun.py benches/pull.sp --corner tt --dir build/run/NAME
.param band=14
.param code=141
.param vt=0.660938
.param npair=9
.param bit0={band-2*floor(band/2)}
.param bit1={floor(band/2)-2*floor(band/4)}
.param bit2={floor(band/4)-2*floor(band/8)}
.param bit3={floor(band/8)-2*floor(band/16)}
.param bit4={floor(band/16)-2*floor(band/32)}
.param dk0={code-2*floor(code/2)}
.param dk1={floor(code/2)-2*floor(code/4)}
.param dk2={floor(code/4)-2*floor(code/8)}
.param dk3={floor(code/8)-2*floor(code/16)}
.param dk4={floor(code/16)-2*floor(code/32)}
.param dk5={floor(code/32)-2*floor(code/64)}
.param dk6={floor(code/64)-2*floor(code/128)}
.param dk7={floor(code/128)-2*floor(code/256)}
vdd vdd 0 {vdd}
vrefs refs 0 pulse(0 {vdd} 1.975n 50p 50p 4.95n 10n)
rrefs refs ref 50
cw_ref ref 0 15f
* the logic's outputs through 1 kohm (a standard cell's output)
ven inj_en_s 0 pwl(0 0 7.025n 0 7.055n {vdd})
ro_inj_en inj_en_s inj_en 1k
vb0 b0_s 0 {vdd*bit0}
vb1 b1_s 0 {vdd*bit1}
vb2 b2_s 0 {vdd*bit2}
vb3 b3_s 0 {vdd*bit3}
vb4 b4_s 0 {vdd*bit4}
ro_b0 b0_s b0 1k
ro_b1 b1_s b1 1k
ro_b2 b2_s b2 1k
ro_b3 b3_s b3 1k
ro_b4 b4_s b4 1k
vd0 d0_s 0 {vdd*dk0}
vd1 d1_s 0 {vdd*dk1}
vd2 d2_s 0 {vdd*dk2}
vd3 d3_s 0 {vdd*dk3}
vd4 d4_s 0 {vdd*dk4}
vd5 d5_s 0 {vdd*dk5}
vd6 d6_s 0 {vdd*dk6}
vd7 d7_s 0 {vdd*dk7}
ro_d0 d0_s d0 1k
ro_d1 d1_s d1 1k
ro_d2 d2_s d2 1k
ro_d3 d3_s d3 1k
ro_d4 d4_s d4 1k
ro_d5 d5_s d5 1k
ro_d6 d6_s d6 1k
ro_d7 d7_s d7 1k
* the real DAC at the code, its filter to vtune
xdac d0 d1 d2 d3 d4 d5 d6 d7 vtune vdd 0 dac_r2r8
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
ceg_pls injg 0 2.5f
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
save v(outp) v(outn) v(clk16) v(injg) v(ref) v(vtune)
tran 2p $s_tend 0 3p
wrdata pull.dat v(outp) v(outn) v(clk16) v(injg) v(ref) v(vtune)
.endc
.end
