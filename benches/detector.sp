detector: window offset of the divider chain and edge_gen_div at the GRO input, framed as the logic frames
* Stimulus: the tank stand-in below, a clean 3.2 GHz sine through a real source impedance (the
*   tank's resistance at resonance) at the loop's tank swing of the corner, runs the divider
*   chain (circuits/top/div_chain.spice: div_cml2, cml2cmos, four div_tspc2), its ibias from the
*   real bias_beta (below). Its clk16, c8, c4, c2 and div drive edge_gen_div through routes of
*   30 um (clk16, 4.5 fF) and 10 um (1.5 fF each; 0.15 fF per um); div also the logic's bridge
*   (5 fF). A 100 MHz reference coherent with the sine
*   (exactly 32 periods), 40 ps edges, 50 % at half swing, first rising edge at tr0 = 3.108 ns,
*   through 50 ohm drives the injection pulse generator (circuits/inj_pulse_edge.spice, en high
*   through 1 kohm); its pulse drives the real injection switch (osc_core's xmi 240u/0.13u
*   ng=120 as a device, its channel ends on osc_core's bias network, 4.53 kohm each (rhigh
*   0.5u x 1.3u by the kit's model) to 0.25 vdd from the rhigh divider, and on its 13.64 pF
*   coupling caps (41.25u x 55u m=4, as drawn), their tank ends at vdd; in place
*   of the earlier linear 290 fF), 9 fF of route to it and a 30 um tap (4.5 fF) to
*   edge_gen_div's pls. sel through 1 kohm with 30 ps edges: 1 until 40 ps after the second
*   rising reference edge (tr0 + 10.04 ns, the logic's timing: the rising edge of the measured
*   pair's post window, inside that window), then 0. Frame codes from dc sources through 1 kohm each (standard-cell outputs),
*   set by the .control below.
* Tank stand-in (the same in the div_cml2, cml2cmos, edge_gen_div and detector decks): a 3.2 GHz
*   differential sine at vdd common mode, each side through half the tank's resistance at
*   resonance, at the swing of the loop's tank at the corner, by corner (.param vtk, rtk, keyed
*   by the header's vdd: 1.14 V slow, 1.26 V fast, else tt):
*     corner  loop band, DAC code (vtune)  swing, peak per side  tank at resonance (diff.)
*     tt      13, 154 (0.7219 V)           207.7 mV              467.0 ohm (rtk 233.5 ohm)
*     slow     7, 108 (0.4809 V)           176.6 mV              469.7 ohm (rtk 233 ohm)
*     fast    20, 168 (0.8269 V)           243.1 mV              463.2 ohm (rtk 230 ohm)
*   The drawn core: osc_core as its extraction merged by finger (fixed MIM 22.5u x 22.5u a side,
*   injection coupling caps 41.25u x 55u m=4, 13.64 pF; tail 32 units), as the configurations
*   simulate it. The band and code are the loop's preset at each corner on that extraction (the
*   blocks bench); vtune = vdd code/256 (dac_r2r8's transfer). Swing: copies of osc_core's block
*   deck at that band and vtune on the extracted core, no pulse (inj=0, tref=20n), tmeas=8.5n,
*   tstop=10.5n, half of osc_core_amp_v over six cycles from 8.5 ns, with bias_beta's
*   temperature-compensated current (0.4155, 0.3532, 0.4862 V differential peak at 3.19971,
*   3.19590, 3.20213 GHz; hand runs of 2026-12-22; with the beta multiplier alone before it,
*   0.4212, 0.4472, 0.4183 V, 210.6, 223.6, 209.1 mV a side, the runs of 2026-12-21,
*   build/run/oscsw_tt, _slow, _fast), through benches/ngrun.py with SIGNOFF_HEADER its header
*   for the corner and SIGNOFF_NETLIST its cells with the osc_core subcircuit replaced by the
*   merged extraction of make extract). Resistance: the same copies with an AC analysis at the
*   operating point, 1 A of AC current between outp and outn, the tail off (osc_core's ibias held
*   at 0 V, bias_beta's ib_osc into a diode of its own) so that the pair's negative conductance is
*   out: |Z| peaks at 467.0 ohm at 3.205 GHz (tt), 469.7 at 3.2075 (slow), 463.2 at 3.205 (fast)
*   (hand runs of 2026-12-21, build/run/osac_*): the coil, varactors, bank and injection network
*   with the tank's real loads (cml_buf, div_cml2 and cml2cmos, the 35 fF routes). rtk is half of
*   the earlier measurement on the schematic core at the earlier bands (tt 15, slow 9, fast 23;
*   466.9, 465.8, 460.3 ohm): the drawn core's moved 0.02, 0.8 and 0.6 %, under 2 %, so rtk was
*   kept. (Before the drawn core, the stand-in's swing was 235.6, 247.7, 231.8 mV a side, the
*   schematic core with its 36-unit tail at those bands.) The deck prints the swing at the
*   divider's input (vtank_mv with the deck's prefix, peak per side): within 0.2 % of the
*   source's (210.3, 223.4, 208.8 mV in these decks' runs at the earlier swing). Left out: the tank's
*   capacitance, which shunts the harmonics of the divider's input current that the resistor
*   turns into voltage, and the tank's answer to the injection pulse (the loop and pull decks hold
*   the real tank). The copies of osc_core's deck: its .param band, vt, tmeas, tstop, tinj and inj
*   set as above (and for the resistance, the changes above and its .control replaced by op and ac
*   lin 801 2.8g 3.8g, |v(outp)-v(outn)|'s maximum; for the check below, measures of
*   v(dp)-v(dn) and v(dp) over the same six cycles); they are not kept.
*   Check of the stand-in against the real tank: in the same copies of osc_core's deck on the
*   extracted core (its real cml_buf and div_cml2 with cml2cmos on the tank), div_cml2's output
*   over the six tank cycles from 8.5 ns read 329.2, 349.3, 307.5 mV differential peak and
*   963.7, 881.6, 1044.1 mV common mode at tt, slow, fast (hand runs of 2026-12-21,
*   build/run/oscD_*), against 329.2, 349.5, 307.4 mV and 963.9, 881.7, 1044.3 mV from the
*   div_cml2 deck with this stand-in (8 to 18 ns).
*   From the earlier state only (the schematic core, tail 36, at the earlier bands; not rerun on
*   the drawn core): the running oscillator's large-signal output resistance, R_L (V/V' - 1)
*   from the swing's drop under a resistor R_L across the tank, read 621 ohm (4 kohm) and 608 ohm
*   (8 kohm) at tt, 628 ohm at slow, 601 ohm at fast (4 kohm; build/run/oscR_*, oscR8_tt).
* Bias: the real bias_beta (circuits/bias_beta.spice) from the loads' supply, as the loop has it:
*   ib_div into the divider's ibias, ib_osc and ib_buf into their clients' diodes (osc_core's
*   xmd 2u/0.5u, cml_buf's xmd 12u/0.3u ng=4), each route 50 um (cw_ib_*, 7.5 fF, as the nepilo
*   level); ib_div is 99.6 uA (tt), 91.7 (slow), 110.1 (fast) in bias_beta's header.
* Load: edge_gen_div's win drives the real gro_tdc input (circuits/gro_tdc.spice; its outputs
*   open); fs 2 fF (the logic's bridge).
* Start (a defined state; nothing is reset): .ic on the chain's div_cml2 output (vdd - 50 mV),
*   clk16 (0), the four div_tspc2 d nodes (vdd: every stage output low, each stage holding with
*   its clock low), edge_gen_div's r1..r5 (no window), its state register and win, the
*   framing sampler's one-shot, and gro_tdc's ring (index 0), count and counter nodes as its
*   header gives them (without these the operating point failed gmin stepping and took
*   source stepping); .nodeset hints on div_cml2's and cml2cmos's inner nodes (their
*   values at tt, scaled with vdd). The first period is start-up: a post window measured in it
*   (opening 5.3 to 5.8 ns after the start, with the first reference edge at 6.233 ns) came
*   out 0.11 to 0.19 ps narrower than the block deck's windows of the same code parity in
*   later periods, and offset_ps read 0.234, 0.269, 0.145 ps at tt, slow, fast (hand runs,
*   2026-12-21, build/run/det1.*), so the
*   framing uses the first period's pulse and the measured pair is the second period's.
* Framing, as the logic frames (edge_gen_div's header, framing rule), in two transients from
*   the same start: 1) sel = 1, fp = X0 = 15, run to tr0 + 0.7 ns: the last opening of win before
*   the framing sample ts (the sampler's clock sck after the pulse at tr0) and ts give the
*   latest code whose window holds ts, X0 + floor((ts - opening)/625 ps) (code X0 + k opens k
*   clk1.6 cycles later), and the rule's frame code is the one before it. 2) fp = that code,
*   ff = fp + 12 mod 16, the same start, run to tr0 + 20.1 ns: the post window P of the second
*   period (opening around the reference edge at tr0 + 10 ns, holding its pulse; sixteen cycles
*   after the first period's, so clear of the lockout) and the free window F (7.5 ns later).
* Prints (win at half swing at the gro_tdc input; each mismatch sample gives its own values):
*   width_sel1_ps   width of P (trig-targ: 0.001 ps resolution)
*   width_sel0_ps   width of F
*   offset_ps       |width_sel1_ps - width_sel0_ps|  (the specification's detector.offset_ps)
*   frame_code      the frame code taken (a count), with frame_ts_after_open_ps (ts after the
*                   latest code's opening, first transient) and fs_frame_v (fs after the first
*                   transient's pulse, code X0), the analog figures behind it
*   open_sel1_ps, open_sel0_ps   reference edge (half swing at its pin) to P's and F's opening
*   ti_after_open_ps, ti_before_close_ps   the pulse's rise (half swing) after P's opening and
*                   before its close (300 and 700 ps wanted)
*   ts_after_open_ps  the framing sample after P's opening (625 to 1250 ps by the rule);
*                   fs_p_v  fs after it (P holds the pulse: near vdd)
*   close_sel0_before_pulse_ps   F's close before the next pulse (P's pulse's rise + 10 ns)
*   vtank_mv        the stand-in's swing at the chain's input (peak per side), second transient
* Nothing is printed when a window is missing, doubled or outside its interval between the
*   TDC's reads (P in tr0 + 8.4 ns to tr0 + 15.04 ns, 40 ps after the falling edge, and the
*   first window after tr0 + 5.04 ns, F after it and closing before the run's end), or when the
*   first transient finds no opening of code X0 before the sample.
* Measured (schematic, 2026-12-21), with the stand-in at the drawn core's swing, bias and switch
*   above: by hand without mismatch at 5 ps (build/run/det_tt, _slow, _fast), tt / slow / fast:
*     offset_ps       0.035 / 0.082 / 0.028     (before: 0.035 / 0.080 / 0.028)
*     width_sel1_ps   2544.975 / 2563.595 / 2532.918   (2544.974 / 2563.618 / 2532.924)
*     width_sel0_ps   2545.010 / 2563.677 / 2532.946   (2545.009 / 2563.698 / 2532.952)
*     ti_after_open_ps  895.2 / 687.8 / 1041.4  (894.9 / 688.0 / 1040.9)
*     vtank_mv        210.3 / 223.4 / 208.8     (235.3 / 247.5 / 231.5)
*   frame code 15 at each; 50.5, 54.1 and 56.8 s of analysis time (ngspice's count; 54, 86 and
*   63 s before, on a shared machine). "Before" is the deck with the stand-in at the schematic
*   core's swing (235.6, 247.7, 231.8 mV a side) and the switch's coupling caps at 55u x 55u
*   m=4, 18.2 pF (build/run/new_detector_*, the same day). The deck with the earlier 0.5 V-a-side
*   stand-in through 100 ohm, an ideal 100 uA and 290 fF for the switch read 0.050 / 0.077 /
*   0.028 (build/run/base_detector_*, the same day).
*   With the kit's mismatch, 10 samples at tt (signoff sim signoff/nepilo.toml detector --corner
*   tt -j 2 --out build/signoff/det_rf, 2026-12-21; the header's mismatch sections, .option
*   seed=1 to 10): offset_ps 0.014 to 0.052 (worst: sample 4; P narrower than F in every
*   sample; detector_offset met), widths 2540.9 to 2547.8 ps, frame code 15 in each, vtank_mv
*   210.23 to 210.34; 10.5 CPU minutes for the 10 (632 s user time of the command, two at a
*   time). Before, with the stand-in at the schematic core's swing (build/signoff/det_fe):
*   offset_ps 0.022 to 0.048, widths 2540.9 to 2547.7 ps, frame code 15 in each, vtank_mv
*   235.23 to 235.34; 8.8 CPU minutes for the 10.
*   sel's fall moved from 40 ps after the falling edge (tr0 + 15.04 ns) to 40 ps after the
*   rising edge (tr0 + 10.04 ns, the logic's rising-edge launch), 10 samples at tt each way
*   (signoff sim signoff/nepilo.toml detector --corner tt, 2026-12-22, seeds 1 to 10): offset_ps
*   0.014 to 0.052 both (worst sample 4, 0.052 both; P narrower than F in every sample); eight
*   samples read the same widths to 0.001 ps, sample 1 a P 0.011 ps wider (offset 0.039 to
*   0.028) and sample 2 0.001 ps wider (0.023 to 0.022); F's widths, the openings and the frame
*   code (15) unchanged, ti_after_open_ps 0.02 to 0.03 ps more.
*   From the earlier stand-ins only (not rerun with the drawn core's):
*   Earlier, with that stand-in at 2.5 ps: by hand without mismatch (build/run/det3.tt, .slow,
*   .fast) offset_ps 0.039, 0.073, 0.014 at tt, slow, fast, frame code 15 at each; with the kit's
*   mismatch, 10 samples at tt through signoff (build/signoff/egd_det3): offset_ps 0.014 to
*   0.047 (P narrower than F in every sample), widths 2541.2 to 2552.9 ps, frame code 15 in
*   each; 33.7 CPU minutes for the 10.
*   The operating points converge by gmin stepping. CPU: 3.3 to 3.4 minutes a run (two
*   operating points, 3.8 and 23.2 ns of transient). Before gro_tdc's .ic (build/run/det2.*,
*   build/signoff/egd_det): 0.031, 0.062, 0.012 by hand, 0.017 to 0.046 over the samples.
*   (The figures above were made at 2.5 ps steps.)
* Time step: at most 5 ps (64 steps of the 3.2 GHz input; no tank here). Hand runs of this
*   deck with its earlier stand-in, without mismatch at tt and slow (2026-12-21): 2.5 ps read
*   offset_ps 0.044 and 0.077, widths 2545.02 / 2545.06 and 2563.83 / 2563.91 ps, 112 and 111 CPU s;
*   5 ps read 0.050 and 0.077, widths 2544.96 / 2545.01 and 2563.80 / 2563.88 ps, 62 and 61
*   CPU s, frame code 15 in all four.
* Run: python3 benches/ngrun.py benches/detector.sp --corner tt|slow|fast --dir RUNFOLDER
*   (signoff runs it as bench "detector", with its mismatch samples).
.param tr0=3.108n
vdd vdd 0 {vdd}
* tank stand-in: a 3.2 GHz sine at vdd common mode, each side through half the tank's
* differential resistance at resonance, by corner (keyed by the header's vdd: 1.14 slow, 1.26
* fast, else tt)
.param vtk={vdd < 1.17 ? 0.1766 : (vdd > 1.23 ? 0.2431 : 0.2077)}
.param rtk={vdd < 1.17 ? 233 : (vdd > 1.23 ? 230 : 233.5)}
vsp sp 0 sin({vdd} {vtk} 3.2e9 0 0 0)
vsn sn 0 sin({vdd} {vtk} 3.2e9 0 0 180)
rsp sp inp {rtk}
rsn sn inn {rtk}
* bias: the real bias_beta from the loads' supply, ib_div into the divider's ibias, with the
* level above's 50 um bias routes (7.5 fF each); ib_osc and ib_buf into their clients' diodes
* (osc_core's xmd 2u/0.5u, cml_buf's xmd 12u/0.3u ng=4)
xbias ibo ibias ibb vdd 0 bias_beta
cw_ib_osc ibo 0 7.5f
cw_ib_div ibias 0 7.5f
cw_ib_buf ibb 0 7.5f
xdo ibo ibo 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
xdb ibb ibb 0 0 sg13_lv_nmos w=12u l=0.3u ng=4
.include circuits/top/div_chain.spice
.include circuits/edge_gen_div.spice
.include circuits/inj_pulse_edge.spice
xdc inp inn clk16 c8 c4 c2 div ibias vdd 0 div_chain
* routes from the chain to edge_gen_div: clk1.6 30 um, each stage output 10 um
cw_clk16_eg clk16 0 4.5f
cw_c8_eg c8 0 1.5f
cw_c4_eg c4 0 1.5f
cw_c2_eg c2 0 1.5f
cw_div_eg div 0 1.5f
* the logic's input bridge on div
cl_div div 0 5f
* reference: 100 MHz, 40 ps edges, 50 % at half swing (first rising edge at tr0), 50 ohm
vref ref0 0 pulse(0 {vdd} {tr0-20p} 40p 40p 4.96n 10n)
rref ref0 ref 50
ven en0 0 dc {vdd}
ren en0 en 1k
xip ref en pls vdd 0 inj_pulse_edge
* the injection switch (osc_core's xmi 240u/0.13u ng=120) as a device on the pulse, its channel
* ends swpi, swni (its pi, ni) on osc_core's bias network (xrip, xrin 4.53 kohm by the kit's
* model to swvb from xrbt, xrbb) and its coupling caps (xcip, xcin 41.25u x 55u m=4, 13.64 pF),
* whose tank ends sit at vdd, the tank's
* common mode
xmi swpi pls swni 0 sg13_lv_nmos w=240u l=0.13u ng=120
xrip swpi swvb 0 rhigh w=0.5u l=1.3u b=0
xrin swni swvb 0 rhigh w=0.5u l=1.3u b=0
xrbt vdd swvb 0 rhigh w=0.5u l=20u b=0
xrbb swvb 0 0 rhigh w=0.5u l=6.7u b=0
xcip vdd swpi cap_cmim w=41.25u l=55u m=4
xcin vdd swni cap_cmim w=41.25u l=55u m=4
* 60 um of route to the switch, 30 um of tap to edge_gen_div
cw_pls_sw pls 0 9f
cw_pls_eg pls 0 4.5f
* sel: 1, then 0 from 40 ps after the second rising reference edge (30 ps edges, 1 kohm)
vsel sel0 0 pulse({vdd} 0 {tr0+10.04n-15p} 30p 30p 20n 40n)
rsel sel0 sel 1k
* frame codes: fp = X0 = 15, ff = 11 for the first transient; the .control sets them for the second
vfp0 fp00 0 dc {vdd}
vfp1 fp10 0 dc {vdd}
vfp2 fp20 0 dc {vdd}
vfp3 fp30 0 dc {vdd}
vff0 ff00 0 dc {vdd}
vff1 ff10 0 dc {vdd}
vff2 ff20 0 dc 0
vff3 ff30 0 dc {vdd}
rfp0 fp00 fp0 1k
rfp1 fp10 fp1 1k
rfp2 fp20 fp2 1k
rfp3 fp30 fp3 1k
rff0 ff00 ff0 1k
rff1 ff10 ff1 1k
rff2 ff20 ff2 1k
rff3 ff30 ff3 1k
xeg clk16 c8 c4 c2 div fp0 fp1 fp2 fp3 ff0 ff1 ff2 ff3 sel pls win fs vdd 0 edge_gen_div
xgro win q0 q1 q2 q3 p0 p1 p2 p3 p4 0 vdd 0 gro_tdc
cl_fs fs 0 2f
* the defined start state
.ic v(xdc.d16p)={vdd-0.05} v(clk16)=0 v(win)=0
.ic v(xdc.xt1.d)={vdd} v(xdc.xt2.d)={vdd} v(xdc.xt3.d)={vdd} v(xdc.xt4.d)={vdd}
.ic v(xeg.r1n)={vdd} v(xeg.r2)=0 v(xeg.r3n)={vdd} v(xeg.r4)=0 v(xeg.r5)=0
.ic v(xeg.q1n)=0 v(xeg.q2n)={vdd} v(xeg.q3n)={vdd}
.ic v(xeg.os)=0 v(xeg.osb)={vdd} v(xeg.osr)=0
* gro_tdc at index 0, count 0, its counter's floating nodes as its header gives them
.ic v(xgro.s0)={vdd} v(xgro.s1)={vdd} v(xgro.s2)=0 v(xgro.s3)={vdd} v(xgro.s4)=0
.ic v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0
.ic v(xgro.c0x)=0 v(xgro.c0y)={vdd} v(xgro.xb1.y)={vdd} v(xgro.xb2.y)={vdd} v(xgro.xb3.y)={vdd}
* operating-point hints for div_cml2 and cml2cmos (their values at tt, scaled with vdd)
.nodeset v(xdc.xc2c.g1)={0.514*vdd} v(xdc.xc2c.x)={0.514*vdd} v(xdc.xc2c.g2)={0.514*vdd}
.nodeset v(xdc.xc2c.y)={0.514*vdd} v(xdc.xc2c.z)={0.506*vdd}
.nodeset v(xdc.xdiv.mp)={vdd-0.45} v(xdc.xdiv.mn)={vdd-0.02} v(xdc.d16n)={vdd-0.22}
.nodeset v(xdc.xdiv.tm)=0.3 v(xdc.xdiv.ts)=0.3
.option method=trap
.control
let tr0 = 3.108n
* ---- first transient: the framing sample at code X0 = 15 (fp = 1111, ff = X0 + 12 = 1011, as
* the sources stand)
let x0 = 15
let t1end = tr0 + 0.7n
set s_t1end = $&t1end
tran 1p $s_t1end 0 5p
let vh = 0.5*v(vdd)[0]
let tr0 = 3.108n
let tb = tr0 - 300p
let ra = -1
let pa = -1
let sa = -1
let wo = -1
meas tran ra when v(ref)=$&vh rise=1 td=$&tb
meas tran pa when v(pls)=$&vh rise=1 td=$&tb
meas tran sa when v(xeg.sck)=$&vh rise=1 td=$&tb
meas tran wo when v(win)=$&vh rise=last
let t1end = tr0 + 0.7n
meas tran fsf find v(fs) at=$&t1end
let fok = (ra gt tb) & (pa gt ra) & (sa gt pa) & (wo gt 1n) & (wo lt sa)
if fok
  let kl = floor((sa - wo)/625p)
  let fc = x0 + kl - 1
  let frame_code = fc - 16*floor(fc/16)
  let frame_ts_after_open_ps = (sa - wo - kl*625p)*1e12
  let fs_frame_v = fsf
  * kept as variables: the second transient makes a new current plot
  set s_fc = $&frame_code
  set s_fto = $&frame_ts_after_open_ps
  set s_fsf = $&fs_frame_v
  * ---- second transient: fp = the frame code, ff = fp + 12 mod 16, the same start
  let vv = v(vdd)[0]
  let fcf = frame_code + 12
  let ffc = fcf - 16*floor(fcf/16)
  let c = frame_code
  let bit = c - 2*floor(c/2)
  let vb = bit*vv
  alter vfp0 dc = $&vb
  let c = floor(c/2)
  let bit = c - 2*floor(c/2)
  let vb = bit*vv
  alter vfp1 dc = $&vb
  let c = floor(c/2)
  let bit = c - 2*floor(c/2)
  let vb = bit*vv
  alter vfp2 dc = $&vb
  let c = floor(c/2)
  let bit = c - 2*floor(c/2)
  let vb = bit*vv
  alter vfp3 dc = $&vb
  let c = ffc
  let bit = c - 2*floor(c/2)
  let vb = bit*vv
  alter vff0 dc = $&vb
  let c = floor(c/2)
  let bit = c - 2*floor(c/2)
  let vb = bit*vv
  alter vff1 dc = $&vb
  let c = floor(c/2)
  let bit = c - 2*floor(c/2)
  let vb = bit*vv
  alter vff2 dc = $&vb
  let c = floor(c/2)
  let bit = c - 2*floor(c/2)
  let vb = bit*vv
  alter vff3 dc = $&vb
  let t2end = tr0 + 20.1n
  set s_t2end = $&t2end
  tran 1p $s_t2end 0 5p
  let vh = 0.5*v(vdd)[0]
  let tr0 = 3.108n
  let frame_code = $s_fc
  let frame_ts_after_open_ps = $s_fto
  let fs_frame_v = $s_fsf
  let t2end = tr0 + 20.1n
  let tp0 = tr0 + 8.4n
  * the TDC's read between the two windows: 40 ps after the falling edge at tr0 + 15 ns
  let trd = tr0 + 15.04n
  let tfirst = tr0 + 5.04n
  let tb = tr0 + 10n - 300p
  let wl0 = 1
  let wl1 = 1
  meas tran wl0 find v(win) at=$&tp0
  meas tran wl1 find v(win) at=$&trd
  let wr1 = -1
  let wf1 = -1
  let wr2 = -1
  let wf2 = -1
  let wx = -1
  meas tran wr1 when v(win)=$&vh rise=1 td=$&tp0
  meas tran wf1 when v(win)=$&vh fall=1 td=$&tp0
  meas tran wr2 when v(win)=$&vh rise=1 td=$&trd
  meas tran wf2 when v(win)=$&vh fall=1 td=$&trd
  meas tran wx when v(win)=$&vh rise=1 td=$&tfirst
  let wd1 = -1
  let wd0 = -1
  meas tran wd1 trig v(win) val=$&vh rise=1 td=$&tp0 targ v(win) val=$&vh fall=1 td=$&tp0
  meas tran wd0 trig v(win) val=$&vh rise=1 td=$&trd targ v(win) val=$&vh fall=1 td=$&trd
  let ra2 = -1
  let pa2 = -1
  let sa2 = -1
  meas tran ra2 when v(ref)=$&vh rise=1 td=$&tb
  meas tran pa2 when v(pls)=$&vh rise=1 td=$&tb
  meas tran sa2 when v(xeg.sck)=$&vh rise=1 td=$&tb
  * one window in each interval: P opens after tr0 + 8.4 ns (the first after tr0 + 5.04 ns) and
  * closes before the read; F opens after it and closes before the run's end
  let ok = (wl0 lt vh) & (wl1 lt vh) & (wx eq wr1) & (wr1 gt tp0) & (wf1 gt wr1) & (wf1 lt trd)
  let ok = ok & (wr2 gt trd) & (wf2 gt wr2) & (wf2 lt t2end) & (wd1 gt 0) & (wd0 gt 0)
  let ok = ok & (ra2 gt tb) & (pa2 gt ra2) & (sa2 gt pa2)
  if ok
    let tq = sa2 + 300p
    meas tran fsp find v(fs) at=$&tq
    let width_sel1_ps = wd1*1e12
    let width_sel0_ps = wd0*1e12
    let offset_ps = abs(width_sel1_ps - width_sel0_ps)
    let open_sel1_ps = (wr1 - ra2)*1e12
    let open_sel0_ps = (wr2 - ra2)*1e12
    let ti_after_open_ps = (pa2 - wr1)*1e12
    let ti_before_close_ps = (wf1 - pa2)*1e12
    let ts_after_open_ps = (sa2 - wr1)*1e12
    let fs_p_v = fsp
    let close_sel0_before_pulse_ps = (pa2 + 10n - wf2)*1e12
    print offset_ps
    print width_sel1_ps
    print width_sel0_ps
    print frame_code
    print frame_ts_after_open_ps
    print fs_frame_v
    print open_sel1_ps
    print open_sel0_ps
    print ti_after_open_ps
    print ti_before_close_ps
    print ts_after_open_ps
    print fs_p_v
    print close_sel0_before_pulse_ps
    let vtk = v(inp)-v(inn)
    let vtank_mv = (vecmax(vtk)-vecmin(vtk))/4*1000
    print vtank_mv
  else
    echo "detector: the windows are not one a half period"
  end
else
  echo "detector: the framing transient found no opening of code X0 before the sample"
end
* the run's cost: ngspice's total analysis time (its own CPU count of both transients and their
* operating points), printed as "Total analysis time (seconds) = ..."
rusage time
.endc
.end
