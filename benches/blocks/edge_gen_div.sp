edge_gen_div characterisation: windows framed by the divider's state, their widths, openings and the framing sample
* Stimulus (each source through a real source impedance):
*   the tank stand-in below (a clean 3.2 GHz sine through the tank's resistance at resonance)
*   into the real divider chain (circuits/top/div_chain.spice), its ibias from the real
*   bias_beta (below); the chain's clk16, c8, c4, c2 and div drive the block through routes of
*   30 um (clk16, 4.5 fF) and 10 um each (1.5 fF; 0.15 fF per um), div also the logic's bridge
*   (5 fF).
*   A 100 MHz reference (40 ps edges, 50 % at half swing, first rising edge at tr0 = 3.108 ns;
*   the sine is exactly 32 periods of it) through 50 ohm into the real injection pulse
*   generator (circuits/inj_pulse_edge.spice, en high through 1 kohm); its pulse drives the
*   real injection switch (osc_core's xmi 240u/0.13u ng=120 as a device, its channel ends on
*   osc_core's bias network, 4.53 kohm each (rhigh 0.5u x 1.3u by the kit's model) to 0.25 vdd
*   from the rhigh divider, and on its 13.64 pF coupling caps (41.25u x 55u m=4, as drawn),
*   their tank ends at vdd; in place of the earlier linear 290 fF), 9 fF
*   of route to the switch and a 30 um tap (4.5 fF) to the block's pls. A pulse comes in every
*   period.
*   sel through 1 kohm with 30 ps edges as the logic launches it: 0 until the first reference
*   edge, then toggling 40 ps after each rising reference edge (50 % at tr0 + 0.04 ns + 10 ns k:
*   sel = 1 from the rising edge before a post window's, 0 from the post window's own rising
*   edge, inside that window, to the next rising edge, after the free window).
*   Frame codes through 1 kohm each (standard-cell outputs), 30 ps edges: fp = 15, then 0
*   from tr0 + 35 ns; ff = fp + 12 mod 16 = 11, then 12 from tr0 + 47 ns (each changes while
*   sel does not select it, sel = 0 from tr0 + 30.04 ns and 1 from tr0 + 40.04 ns, 3 ns or more
*   from sel's changes, fp inside the current's four periods and ff after them, as before;
*   they changed at tr0 + 40 and + 50 ns when sel toggled at the falling edges). Code 15 is the
*   framing rule's code for this deck's start (edge_gen_div_frame_code below) where the chain
*   counts every clk1.6 cycle from the defined start.
* Framing (tshift): where the chain's start drops clk1.6 cycles, every window comes that many
*   cycles later against the reference, P's match comes after sel's change and the windows are
*   not one an interval. The bench (benches/nepilo_bench.py, edge_gen_div_framed) then runs the
*   deck again with tr0, and with it the reference, sel and the codes' changes, tshift = k x 625
*   ps later (k = 1 to 15), as the logic's framing steps its code, until they are; the 3.2 GHz
*   stand-in is 2 tank cycles a clk1.6 cycle, so the reference keeps its phase to the tank. At
*   slow with bias_beta's CTAT share (its lower current gives div_cml2 less swing and cml2cmos's
*   AC-coupled first stage starts off its trip point) the chain dropped one cycle with
*   cml2cmos's earlier 1u/2u first stage: k = 1, the windows as at the other corners (frame code
*   15, P1 opening 461 ps before the reference edge; hand runs of 2026-12-22). With its 2u/4u
*   first stage the deck frames at k = 0 at tt, slow and fast (hand runs of 2026-12-22; the PVT
*   page gives each point's k). Printed: edge_gen_div_ref_shift_ps.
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
*   level); ib_div is 100.9 uA (tt), 112.1 (slow), 95.3 (fast) in bias_beta's header.
* Loads: win drives the real gro_tdc (circuits/gro_tdc.spice, outputs open); fs 2 fF (the
*   logic's bridge). The block has its own ideal supply (vdde) for its current.
* Start (a defined state; nothing in the chain or the block is reset): .ic on the chain's
*   div_cml2 output (vdd - 50 mV), clk16 (0), the four div_tspc2 d nodes (vdd: every stage
*   output low, each stage holding with its clock low), r1..r5 (r1n vdd, r2 0, r3n vdd, r4 0,
*   r5 0: no window), the state register (the pair before the chain's start state: q1n 0, q2n
*   and q3n vdd), win (0), the sampler's one-shot (os 0, osb vdd, osr 0) and gro_tdc's ring
*   (index 0), count and counter nodes as its header gives them; .nodeset hints on div_cml2's
*   and cml2cmos's inner nodes. The first period (up to the falling reference edge at tr0 + 5 ns)
*   is not measured.
* Windows (one in each interval between two falling reference edges, the TDC's reads, measured
*   from 40 ps after each: tr0 + 5.04 ns + 10 ns k): P1, P2 code 15 (periods from tr0 + 10 and + 30 ns, opening
*   about 1 ns before the reference edge), F1, F2 code 11 (7.5 ns after them), P3 code 0
*   (period from tr0 + 50 ns), F3 code 12. The run ends at tr0 + 62 ns, after F3 has closed: at
*   tt F3 closes at about tr0 + 59.9 ns, and where the chain runs slower it closes later (at tt,
*   1.14 V, -40 C, with the earlier bias's 77 uA into div_cml2 (100 at tt), at tr0 + 60.72 ns: an end at
*   tr0 + 60.5 ns cut it off and the deck printed no figure; the PVT sweep's failure note).
* Prints (win at half swing at the gro_tdc input; a figure is printed only when every
*   measure that it uses succeeded; nothing when a window is missing or outside its interval,
*   or when sel's change that selects a window does not come before its match, or the next
*   change before the end of its interval):
*   edge_gen_div_width1_ps, _width0_ps   mean width of P1, P2 and of F1, F2 (trig-targ)
*   edge_gen_div_diff_ps       mean of P1-F1, P2-F1, P2-F2 (M = 12): the detector offset
*   edge_gen_div_width1_next_ps, _width0_next_ps, _diff_next_ps   P3, F3, P3-F3 (M = 12)
*   edge_gen_div_diff_m11_ps   P3 (code 0) - F2 (code 11): an odd frame distance, M = 11
*   edge_gen_div_open1_clk_ps, _open0_clk_ps   P1 and F1 opening after the rising clk16 edge
*                              (block pin) that makes it: D
*   edge_gen_div_close1_clk_ps, _close0_clk_ps   P1 and F1 closing after the rising clk16 edge
*                              that closes them: D + e
*   edge_gen_div_open1_ref_ps, _open1_ref_next_ps   P1 and P3 opening after their reference
*                              edge (negative: before it); _step1_ps their difference less 10 ns
*                              (one code step: one clk1.6 cycle)
*   edge_gen_div_open0_ref_ps, _open0_ref_next_ps, _step0_ps   the same for F1 and F3
*   edge_gen_div_setup_ps      least time from m's rise to r1's sampling edge (ckr at half
*                              swing), over the six windows, before r1's own setup time
*   edge_gen_div_hold_ps       least time from that sampling edge to m's fall
*   edge_gen_div_sel_m_ps      least time from sel's change (half swing at the pin) to the
*                              selected match's rise, over the six windows
*   edge_gen_div_m_sel_ps      least time from the selected match's sampling edge (r1's, ckr
*                              at half swing) to sel's next change at the pin, over the six
*                              windows (P's: sel changes inside the window, after the rising
*                              edge)
*   edge_gen_div_m1_ref_ps, _m0_ref_ps   P1's and F1's match (m's rise before r1's sampling
*                              edge) after P1's reference edge
*   edge_gen_div_glitch_mv     highest win outside the windows (from tr0 + 5.04 ns, 150 ps
*                              guard at each edge)
*   edge_gen_div_dip_mv        lowest win inside P1, F1, P2, F2, below vdd (edges excluded)
*   edge_gen_div_ti_ps         reference edge (half swing at the generator's pin) to the pulse's
*                              rise (half swing), P1's period
*   edge_gen_div_fs_delay_ps   pulse rise to the sampler's clock sck (half swing): D_s, mean of
*                              the pulses in P1 and in the period after it
*   edge_gen_div_ts_after_open_ps, _ts_before_close_ps   that sampling instant in P1
*   edge_gen_div_ti_after_open_ps, _ti_before_close_ps   the pulse's rise in P1 (at least 300
*                              and 700 ps wanted)
*   edge_gen_div_close1_before_fall_ps   P1's close before the falling reference edge (the
*                              TDC read); _open0_after_fall_ps F1's opening after it;
*                              _close0_before_fall_ps F1's close before the next falling edge
*   edge_gen_div_close0_before_pulse_ps   F1's close before the next pulse's rise
*   edge_gen_div_frame_code    the framing rule's code from P1 and the sample: the latest code
*                              opening before the sample is 15 + floor((ts - P1 open)/625 ps),
*                              the rule takes the one before it; _frame_codes_held (4 or 5)
*   edge_gen_div_fs_in, _fs_in_v   fs (1 above vdd/2) 2 ns after the pulse inside P1, and
*                              its level; _fs_out, _fs_out_v   after the pulse of the next
*                              period (sel = 0, no window)
*   edge_gen_div_idd_ua        mean current of the block's supply over four periods
*   edge_gen_div_vtank_mv      the stand-in's swing at the chain's input (peak per side)
* Run: python3 benches/ngrun.py benches/blocks/edge_gen_div.sp --corner tt|slow|fast
*   (make edge_gen_div CORNER=...; the blocks bench runs it with the other block decks):
*   2.2 to 2.3 CPU minutes a corner (hand runs, 2026-12-21). Its figures at tt, slow and fast
*   stand in edge_gen_div's header (hand runs at 5 ps steps with the stand-in at the drawn
*   core's swing, bias and switch below, build/run/egd_tt, _slow, _fast, 2026-12-21).
* sel at the rising edges: the deck with sel toggling 40 ps after each rising reference edge
*   (and fp's, ff's changes at tr0 + 35 and + 47 ns), against the deck with sel 40 ps after the
*   falling edges (fp, ff at + 40 and + 50 ns), both in the blocks bench at tt (signoff sim
*   signoff/nepilo.toml blocks --corner tt, 2026-12-22, the same header and cells): widths,
*   openings and closings within 0.04 ps (width0_next 2544.95 to 2544.91; diff -0.0987 to
*   -0.0983, diff_next -0.044 to -0.019, diff_m11 -0.109 to -0.117 ps); open1_ref -741.18
*   both, open0_ref 6758.61 both; fs_delay 119.195 both; ti 153.17 to 153.19 ps; frame code 15
*   and four codes held, glitch_mv 46.45 and dip_mv 35.72 both; hold_ps 261.23 both; setup_ps
*   284.45 to 277.89 (the least, F3 at code 12: its m rose 6.6 ps later, P3's at code 0 3.8 ps
*   later, the four windows before them within 0.1 ps; the two windows after the code change,
*   cause not found); sel_m_ps 1212.96 to 6212.96 (sel's change 5 ns earlier); m_sel_ps (new)
*   302.54 (P3; P1 and P2 at code 15 928.1); idd_ua 253.42 to 254.47 (four sel edges in its
*   four periods, three before).
* Before and after the stand-in at the drawn core's swing (210.6, 223.6, 209.1 mV a side) and
*   the switch's network as drawn (13.64 pF coupling caps), against the deck before (the
*   schematic core's swing, 235.6, 247.7, 231.8 mV, and 18.2 pF; build/run/new_edge_gen_div_*;
*   both at 5 ps, 2026-12-21), the model's figures, tt / slow / fast:
*     figure           before                          now
*     diff_ps          -0.099 / -0.170 / -0.028        -0.099 / -0.170 / -0.042
*     width0_ps        2545.01 / 2563.70 / 2532.92     2545.01 / 2563.68 / 2532.93
*     open1_clk_ps     390.09 / 551.07 / 281.86        390.09 / 551.24 / 281.88
*     fs_delay_ps      119.21 / 167.94 / 86.03         119.20 / 167.93 / 86.03
*   Elsewhere: the windows open within 0.6 ps of before against the reference (open1_ref_ps
*   -741.2, -478.7, -925.3 ps, against -740.9, -478.9, -924.7); ti_ps 153.2, 208.2, 115.4 ps,
*   as before to 0.1 ps; frame code 15 and four codes held at every corner, as before; vtank_mv
*   210.3, 223.4, 208.8, within 0.2 % of the source's swing.
* Time step: at most 5 ps (64 steps of the 3.2 GHz input; the stand-in has no tank, so the
*   step sets no tank frequency here). Against 2.5 ps, hand runs at tt and slow (2026-12-21,
*   the earlier stand-in)
*   read the model's figures within 0.006 ps (diff), 0.06 ps (widths), 0.05 ps (fs delay) and
*   0.24 ps (the opening after clk1.6), every opening and closing within 0.33 ps, the frame
*   code the same, at half the CPU time (195 and 181 s against 6.3 to 6.6 minutes).
* tshift: the reference, sel and the codes' changes (all from tr0) later by a whole number of
* clk1.6 cycles, set by the bench where the chain's start drops cycles (the header, Framing)
.param tshift=0
.param tr0={3.108n+tshift}
.csparam tr0c={tr0}
.csparam tshiftc={tshift}
vdd vdd 0 {vdd}
vdde vdde 0 {vdd}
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
* routes from the chain to the block: clk1.6 30 um, each stage output 10 um (0.15 fF per um)
cw_clk16_eg clk16 0 4.5f
cw_c8_eg c8 0 1.5f
cw_c4_eg c4 0 1.5f
cw_c2_eg c2 0 1.5f
cw_div_eg div 0 1.5f
* the logic's input bridge on div
cl_div div 0 5f
* reference: 100 MHz, 40 ps edges, 50 % at half swing, first rising edge at tr0, 50 ohm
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
* sel: 0, then toggling 40 ps after each rising reference edge (30 ps edges, 1 kohm)
vsel sel0 0 pulse(0 {vdd} {tr0+0.04n-15p} 30p 30p {10n-30p} 20n)
rsel sel0 sel 1k
* frame codes: fp = 15 until tr0 + 35 ns, then 0; ff = fp + 12 = 11 until tr0 + 47 ns, then 12
vfp0 fp00 0 pwl(0 {vdd} {tr0+35n} {vdd} {tr0+35.03n} 0)
vfp1 fp10 0 pwl(0 {vdd} {tr0+35n} {vdd} {tr0+35.03n} 0)
vfp2 fp20 0 pwl(0 {vdd} {tr0+35n} {vdd} {tr0+35.03n} 0)
vfp3 fp30 0 pwl(0 {vdd} {tr0+35n} {vdd} {tr0+35.03n} 0)
rfp0 fp00 fp0 1k
rfp1 fp10 fp1 1k
rfp2 fp20 fp2 1k
rfp3 fp30 fp3 1k
vff0 ff00 0 pwl(0 {vdd} {tr0+47n} {vdd} {tr0+47.03n} 0)
vff1 ff10 0 pwl(0 {vdd} {tr0+47n} {vdd} {tr0+47.03n} 0)
vff2 ff20 0 pwl(0 0 {tr0+47n} 0 {tr0+47.03n} {vdd})
vff3 ff30 0 dc {vdd}
rff0 ff00 ff0 1k
rff1 ff10 ff1 1k
rff2 ff20 ff2 1k
rff3 ff30 ff3 1k
xeg clk16 c8 c4 c2 div fp0 fp1 fp2 fp3 ff0 ff1 ff2 ff3 sel pls win fs vdde 0 edge_gen_div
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
let tr0 = tr0c
set s_tr0 = $&tr0c
let edge_gen_div_ref_shift_ps = tshiftc*1e12
echo "edge_gen_div_ref_shift_ps = $&edge_gen_div_ref_shift_ps"
let tend = tr0 + 62n
set s_tend = $&tend
tran 1p $s_tend 0 5p
let vh = 0.5*v(vdd)[0]
let vtk = v(inp)-v(inn)
let vtank = (vecmax(vtk)-vecmin(vtk))/4*1000
echo "edge_gen_div_vtank_mv = $&vtank"
let tr0 = $s_tr0
let tend = tr0 + 62n
* one window in each interval between falling edges: P1, F1, P2, F2 (codes 15 and 11), P3, F3
* (codes 0 and 12); sel's change that selects it comes at the rising edge before the interval's
let ok = 1
let k = 0
while k lt 6
  let tdk = tr0 + 5.04n + k*10n
  let tek = tdk + 10n
  let tsk = tdk - 5n - 300p
  let wr = -1
  let wf = -1
  let wd = -1
  meas tran wr when v(win)=$&vh rise=1 td=$&tdk
  meas tran wf when v(win)=$&vh fall=1 td=$&tdk
  meas tran wd trig v(win) val=$&vh rise=1 td=$&tdk targ v(win) val=$&vh fall=1 td=$&tdk
  if (wr lt tdk) | (wf lt wr) | (wd lt 0) | (wf gt tek)
    let ok = 0
  end
  * the clk1.6 rising edges that open and close it (the last one before each, at the block pin)
  let tb = wr - 625p
  let ce = -1
  meas tran ce when v(clk16)=$&vh rise=1 td=$&tb
  let tb = wf - 625p
  let cc = -1
  meas tran cc when v(clk16)=$&vh rise=1 td=$&tb
  * r1's sampling edge (ckr rising before r1n falls), and m's last rise before it
  let r1f = -1
  meas tran r1f when v(xeg.r1n)=$&vh fall=1 td=$&tdk
  let tb = r1f - 625p
  let se = -1
  meas tran se when v(xeg.ckr)=$&vh rise=1 td=$&tb
  let tb = se - 625p
  let mr = -1
  let mf = -1
  meas tran mr when v(xeg.m)=$&vh rise=1 td=$&tb
  meas tran mf when v(xeg.m)=$&vh fall=1 td=$&se
  * sel's change at the pin that selects this window (40 ps after the rising edge before the
  * interval), and its next change after r1's sampling edge (40 ps after the rising edge inside
  * the interval)
  let sc = -1
  meas tran sc when v(sel)=$&vh cross=1 td=$&tsk
  let sn = -1
  meas tran sn when v(sel)=$&vh cross=1 td=$&se
  if (ce lt wr - 625p) | (ce gt wr) | (cc lt wf - 625p) | (cc gt wf) | (se lt 0) | (mr lt tb) | (mr gt se) | (mf lt se) | (sc lt tsk) | (sc gt mr) | (sn lt se) | (sn gt tek)
    let ok = 0
  end
  if k eq 0
    let wr_a = wr
    let wf_a = wf
    let wd_a = wd
    let ce_a = ce
    let cc_a = cc
    let su_a = se - mr
    let ho_a = mf - se
    let sm_a = mr - sc
    let ms_a = sn - se
    let mr_a = mr
  end
  if k eq 1
    let wr_b = wr
    let wf_b = wf
    let wd_b = wd
    let ce_b = ce
    let cc_b = cc
    let su_b = se - mr
    let ho_b = mf - se
    let sm_b = mr - sc
    let ms_b = sn - se
    let mr_b = mr
  end
  if k eq 2
    let wr_c = wr
    let wf_c = wf
    let wd_c = wd
    let su_c = se - mr
    let ho_c = mf - se
    let sm_c = mr - sc
    let ms_c = sn - se
  end
  if k eq 3
    let wr_d = wr
    let wf_d = wf
    let wd_d = wd
    let su_d = se - mr
    let ho_d = mf - se
    let sm_d = mr - sc
    let ms_d = sn - se
  end
  if k eq 4
    let wr_e = wr
    let wf_e = wf
    let wd_e = wd
    let su_e = se - mr
    let ho_e = mf - se
    let sm_e = mr - sc
    let ms_e = sn - se
  end
  if k eq 5
    let wr_f = wr
    let wf_f = wf
    let wd_f = wd
    let su_f = se - mr
    let ho_f = mf - se
    let sm_f = mr - sc
    let ms_f = sn - se
  end
  let k = k + 1
end
if ok
  let width1 = 0.5*(wd_a + wd_c)*1e12
  let width0 = 0.5*(wd_b + wd_d)*1e12
  let diff = ((wd_a - wd_b) + (wd_c - wd_b) + (wd_c - wd_d))*1e12/3
  let width1_next = wd_e*1e12
  let width0_next = wd_f*1e12
  let diff_next = (wd_e - wd_f)*1e12
  let diff_m11 = (wd_e - wd_d)*1e12
  echo "edge_gen_div_width1_ps = $&width1"
  echo "edge_gen_div_width0_ps = $&width0"
  echo "edge_gen_div_diff_ps = $&diff"
  echo "edge_gen_div_width1_next_ps = $&width1_next"
  echo "edge_gen_div_width0_next_ps = $&width0_next"
  echo "edge_gen_div_diff_next_ps = $&diff_next"
  echo "edge_gen_div_diff_m11_ps = $&diff_m11"
  let open1_clk = (wr_a - ce_a)*1e12
  let open0_clk = (wr_b - ce_b)*1e12
  let close1_clk = (wf_a - cc_a)*1e12
  let close0_clk = (wf_b - cc_b)*1e12
  let open1_ref = (wr_a - tr0 - 10n)*1e12
  let open1_ref_next = (wr_e - tr0 - 50n)*1e12
  let step1 = open1_ref_next - open1_ref
  let open0_ref = (wr_b - tr0 - 10n)*1e12
  let open0_ref_next = (wr_f - tr0 - 50n)*1e12
  let step0 = open0_ref_next - open0_ref
  echo "edge_gen_div_open1_clk_ps = $&open1_clk"
  echo "edge_gen_div_open0_clk_ps = $&open0_clk"
  echo "edge_gen_div_close1_clk_ps = $&close1_clk"
  echo "edge_gen_div_close0_clk_ps = $&close0_clk"
  echo "edge_gen_div_open1_ref_ps = $&open1_ref"
  echo "edge_gen_div_open1_ref_next_ps = $&open1_ref_next"
  echo "edge_gen_div_step1_ps = $&step1"
  echo "edge_gen_div_open0_ref_ps = $&open0_ref"
  echo "edge_gen_div_open0_ref_next_ps = $&open0_ref_next"
  echo "edge_gen_div_step0_ps = $&step0"
  let setup_ps = 1e12*min(min(min(su_a, su_b), min(su_c, su_d)), min(su_e, su_f))
  let hold_ps = 1e12*min(min(min(ho_a, ho_b), min(ho_c, ho_d)), min(ho_e, ho_f))
  let sel_m_ps = 1e12*min(min(min(sm_a, sm_b), min(sm_c, sm_d)), min(sm_e, sm_f))
  let m_sel_ps = 1e12*min(min(min(ms_a, ms_b), min(ms_c, ms_d)), min(ms_e, ms_f))
  let m1_ref_ps = (mr_a - tr0 - 10n)*1e12
  let m0_ref_ps = (mr_b - tr0 - 10n)*1e12
  echo "edge_gen_div_setup_ps = $&setup_ps"
  echo "edge_gen_div_hold_ps = $&hold_ps"
  echo "edge_gen_div_sel_m_ps = $&sel_m_ps"
  echo "edge_gen_div_m_sel_ps = $&m_sel_ps"
  echo "edge_gen_div_m1_ref_ps = $&m1_ref_ps"
  echo "edge_gen_div_m0_ref_ps = $&m0_ref_ps"
  * win outside the windows (150 ps guard at the edges) and inside
  let g0 = wr_a - 150p
  let g1 = wf_a + 150p
  let g2 = wr_b - 150p
  let g3 = wf_b + 150p
  let g4 = wr_c - 150p
  let g5 = wf_c + 150p
  let g6 = wr_d - 150p
  let g7 = wf_d + 150p
  let g8 = wr_e - 150p
  let g9 = wf_e + 150p
  let g10 = wr_f - 150p
  let g11 = wf_f + 150p
  let gs = tr0 + 5.04n
  meas tran gla max v(win) from=$&gs to=$&g0
  meas tran glb max v(win) from=$&g1 to=$&g2
  meas tran glc max v(win) from=$&g3 to=$&g4
  meas tran gld max v(win) from=$&g5 to=$&g6
  meas tran gle max v(win) from=$&g7 to=$&g8
  meas tran glf max v(win) from=$&g9 to=$&g10
  meas tran glg max v(win) from=$&g11 to=$&tend
  let glitch_mv = 1e3*max(max(max(gla, glb), max(glc, gld)), max(max(gle, glf), glg))
  let i0 = wr_a + 150p
  let i1 = wf_a - 150p
  let i2 = wr_b + 150p
  let i3 = wf_b - 150p
  let i4 = wr_c + 150p
  let i5 = wf_c - 150p
  let i6 = wr_d + 150p
  let i7 = wf_d - 150p
  meas tran dpa min v(win) from=$&i0 to=$&i1
  meas tran dpb min v(win) from=$&i2 to=$&i3
  meas tran dpc min v(win) from=$&i4 to=$&i5
  meas tran dpd min v(win) from=$&i6 to=$&i7
  let dip_mv = 1e3*(v(vdd)[0] - min(min(dpa, dpb), min(dpc, dpd)))
  echo "edge_gen_div_glitch_mv = $&glitch_mv"
  echo "edge_gen_div_dip_mv = $&dip_mv"
  * the pulse and the framing sample: in P1's period (inside) and in the period after it (outside)
  let tp1 = tr0 + 10n - 300p
  let tp2 = tr0 + 20n - 300p
  let ra = -1
  let pa = -1
  let sa = -1
  let pb = -1
  let sb = -1
  meas tran ra when v(ref)=$&vh rise=1 td=$&tp1
  meas tran pa when v(pls)=$&vh rise=1 td=$&tp1
  meas tran sa when v(xeg.sck)=$&vh rise=1 td=$&tp1
  meas tran pb when v(pls)=$&vh rise=1 td=$&tp2
  meas tran sb when v(xeg.sck)=$&vh rise=1 td=$&tp2
  if (ra gt tp1) & (pa gt ra) & (sa gt pa) & (pb gt tp2) & (sb gt pb) & (sa lt tp2)
    let ti_ps = (pa - ra)*1e12
    let fs_delay_ps = 0.5*((sa - pa) + (sb - pb))*1e12
    let ts_after_open_ps = (sa - wr_a)*1e12
    let ts_before_close_ps = (wf_a - sa)*1e12
    let ti_after_open_ps = (pa - wr_a)*1e12
    let ti_before_close_ps = (wf_a - pa)*1e12
    let close1_before_fall_ps = (tr0 + 15n - wf_a)*1e12
    let open0_after_fall_ps = (wr_b - tr0 - 15n)*1e12
    let close0_before_fall_ps = (tr0 + 25n - wf_b)*1e12
    let close0_before_pulse_ps = (pb - wf_b)*1e12
    let kl = floor((sa - wr_a)/625p)
    let fc = 15 + kl - 1
    let frame_code = fc - 16*floor(fc/16)
    let frame_codes_held = kl - floor((sa - wr_a - wd_a)/625p)
    let ta = sa + 2n
    let tb = sb + 2n
    meas tran fsa find v(fs) at=$&ta
    meas tran fsb find v(fs) at=$&tb
    let fs_in = fsa gt vh
    let fs_out = fsb gt vh
    let fs_in_v = fsa
    let fs_out_v = fsb
    echo "edge_gen_div_ti_ps = $&ti_ps"
    echo "edge_gen_div_fs_delay_ps = $&fs_delay_ps"
    echo "edge_gen_div_ts_after_open_ps = $&ts_after_open_ps"
    echo "edge_gen_div_ts_before_close_ps = $&ts_before_close_ps"
    echo "edge_gen_div_ti_after_open_ps = $&ti_after_open_ps"
    echo "edge_gen_div_ti_before_close_ps = $&ti_before_close_ps"
    echo "edge_gen_div_close1_before_fall_ps = $&close1_before_fall_ps"
    echo "edge_gen_div_open0_after_fall_ps = $&open0_after_fall_ps"
    echo "edge_gen_div_close0_before_fall_ps = $&close0_before_fall_ps"
    echo "edge_gen_div_close0_before_pulse_ps = $&close0_before_pulse_ps"
    echo "edge_gen_div_frame_code = $&frame_code"
    echo "edge_gen_div_frame_codes_held = $&frame_codes_held"
    echo "edge_gen_div_fs_in = $&fs_in"
    echo "edge_gen_div_fs_in_v = $&fs_in_v"
    echo "edge_gen_div_fs_out = $&fs_out"
    echo "edge_gen_div_fs_out_v = $&fs_out_v"
  end
else
  echo "edge_gen_div: the windows are not one an interval"
end
let ia = tr0 + 5.04n
let ib = tr0 + 45.04n
meas tran iavg avg i(vdde) from=$&ia to=$&ib
if iavg lt 0
  let idd_ua = -iavg*1e6
  echo "edge_gen_div_idd_ua = $&idd_ua"
end
.endc
.end
