cml2cmos characterisation: a real div_cml2 in, clk1.6 into a real div_tspc2 and edge_gen_div's clock inverter
* Stimulus: the tank stand-in below (cp, cn) into a real div_cml2, biased by the real bias_beta
*   (below). The divider's 1.6 GHz CML output (common mode about 0.96 V, about 0.34 V
*   differential peak at tt, behind its 1.3 kohm rppd loads) drives cml2cmos through 10 um of
*   route per side (cw_inp, cw_inn 1.5 fF, as in the divider chain level).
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
* Start-up: the div_cml2 deck's condition, .ic v(inp) = vdd - 50 mV on the divider's outp, so
*   that the balanced divider leaves its balance; .nodeset of the div_tspc2 d node (it floats
*   while clk is low). Everything starts from the operating point at t = 0.
* Loads on out (clk1.6), all estimates at 0.15 fF per um of route:
*   - route to the first div_tspc2, 10 um (cw_out_t1 1.5 fF, as in the divider chain level);
*     a real div_tspc2 (xt1), its q loaded by the next stage's clk (3.2 fF, the div_tspc2
*     deck's input capacitance) and 5 um of route (0.75 fF): cl_q1 4 fF;
*   - route to edge_gen_div, 30 um (cw_out_eg 4.5 fF, the nepilo level's cw_clk16_eg) and
*     edge_gen_div's own clk route (its cw_clk, 1.5 fF: cl_egclk);
*   - edge_gen_div's one clock input, its first clock inverter, as a device (1u/0.5u PMOS/NMOS,
*     l = 0.13u, 1.5 um of gate: xpa/xna), its output cka loaded as in edge_gen_div: its cw_ck1
*     (0.75 fF: cl_cka) and the next inverter (0.6u/0.3u) as a device (xpb/xnb), whose output
*     carries 2 fF (cl_ckb: the third inverter's 0.9 um of gate and 5 um of route, an estimate);
*   - c8 (q1, the first div_tspc2's output) also carries edge_gen_div's state inverter on c8
*     (1u/0.5u as a device: xps/xns) with its route inside the cell (0.75 fF) and the 10 um
*     from the chain in the level above (1.5 fF, cw_c8_eg): cl_q1_eg 2.25 fF; the inverter's
*     output 3 fF (cl_s0n: its 1.5 fF route and 1.5 fF for the next two inverters' 3 um of
*     gate, a low estimate; only the inverter's Miller part of it reaches c8).
*   (The earlier window generator edge_gen, armed by the reference, loaded clk1.6 with two
*   3u/1.5u clock inverters, 3 fF of its own route and 2 fF of synchroniser gates.)
* Each of cml2cmos, div_cml2 and the loads has its own supply source.
* Prints (window: 16 output cycles from the first rising out edge after 4 ns; out at vdd/2):
*   cml2cmos_fout_ghz     16 cycles over their time
*   cml2cmos_duty_pct     high time over period, mean of the 16 cycles (and _min, _max)
*   cml2cmos_low_v        the highest of the 16 cycle minima of out (worst low level)
*   cml2cmos_high_v       the lowest of the 16 cycle maxima of out (worst high level)
*   cml2cmos_idd_ua       mean current of the cml2cmos supply over the 16 cycles
*   cml2cmos_delay_ps     inp - inn crossing to out at vdd/2, mean of the rising and the
*                         falling delay over the 16 cycles (both printed: _rise, _fall)
*   cml2cmos_trise_ps, cml2cmos_tfall_ps   out 20-80 %, first cycle of the window
*   cml2cmos_vin_mv       differential input peak (half of max - min of inp - inn)
*   cml2cmos_vtank_mv     the stand-in's swing at the divider's input cp, cn (peak per side,
*                         a quarter of max - min of cp - cn over the run)
*   cml2cmos_settle_ns    start of the first output cycle from which every cycle up to the
*                         end of the run (16 ns) has duty 40 to 60 %, a minimum below 0.1 vdd,
*                         a maximum above 0.9 vdd and a period within 1 % of 625 ps
*   cml2cmos_edges        rising out edges over the 16 input-referred cycles (4 to 14 ns of
*                         inp - inn crossings): 16 when out follows the divider exactly
* A figure whose measure did not run is not printed.
* Run: python3 benches/ngrun.py benches/blocks/cml2cmos.sp --corner tt|slow|fast --dir RUNFOLDER
* Measured (schematic div_cml2, cml2cmos and loads, the stand-in at the drawn core's swing
*   above; hand runs of this deck, 2026-12-22, build/run/c2c_tt, c2c_slow, c2c_fast), and in
*   brackets the same deck with cml2cmos's earlier stage 1 (1u/2u; its header says why it
*   became 2u/4u):
*     figure           tt                slow              fast
*     vin_mv           320.4 (328.4)     283.4 (290.6)     350.3 (354.4)
*     vtank_mv         207.4 (207.4)     176.4 (176.4)     242.8 (242.7)
*     fout_ghz         1.600 (1.600)     1.600 (1.600)     1.600 (1.600)
*     duty_pct         50.16 (50.32)     50.12 (50.68)     50.28 (50.35)
*     low_v            -0.033 (-0.028)   -0.027 (-0.018)   -0.033 (-0.031)
*     high_v           1.250 (1.242)     1.179 (1.166)     1.310 (1.306)
*     idd_ua           195.3 (169.9)     155.4 (132.8)     245.7 (206.4)
*     delay_ps         162.3 (184.3)     258.9 (296.0)     94.5 (108.4)
*     delay_rise_ps    160.8 (182.5)     257.8 (293.3)     92.7 (106.3)
*     delay_fall_ps    163.7 (186.1)     260.0 (298.7)     96.3 (110.5)
*     trise_ps         22.9 (24.5)       35.4 (45.5)       16.7 (17.2)
*     tfall_ps         20.6 (22.1)       32.2 (42.6)       15.0 (15.6)
*     settle_ns        1.954 (1.975)     2.687 (2.721)     1.885 (1.896)
*     edges            16 (16)           16 (16)           16 (16)
*   duty_min_pct, duty_max_pct: 50.14, 50.17 (tt); 50.10, 50.14 (slow); 50.26, 50.29 (fast).
vsup vdd 0 {vdd}
vdiv vddd 0 {vdd}
vdut vddc 0 {vdd}
* tank stand-in: a 3.2 GHz sine at vdd common mode, each side through half the tank's
* differential resistance at resonance, by corner (keyed by the header's vdd: 1.14 slow, 1.26
* fast, else tt)
.param vtk={vdd < 1.17 ? 0.1766 : (vdd > 1.23 ? 0.2431 : 0.2077)}
.param rtk={vdd < 1.17 ? 233 : (vdd > 1.23 ? 230 : 233.5)}
vsp sp 0 sin({vdd} {vtk} 3.2e9 0 0 0)
vsn sn 0 sin({vdd} {vtk} 3.2e9 0 0 180)
rsp sp cp {rtk}
rsn sn cn {rtk}
* bias: the real bias_beta from the loads' supply, ib_div into the divider's ibias, with the
* level above's 50 um bias routes (7.5 fF each); ib_osc and ib_buf into their clients' diodes
* (osc_core's xmd 2u/0.5u, cml_buf's xmd 12u/0.3u ng=4)
xbias ibo ibias ibb vdd 0 bias_beta
cw_ib_osc ibo 0 7.5f
cw_ib_div ibias 0 7.5f
cw_ib_buf ibb 0 7.5f
xdo ibo ibo 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
xdb ibb ibb 0 0 sg13_lv_nmos w=12u l=0.3u ng=4
xdiv cp cn inp inn ibias vddd 0 div_cml2
cw_inp inp 0 1.5f
cw_inn inn 0 1.5f
* the block under test
xdut inp inn out vddc 0 cml2cmos
* loads: first div_tspc2 with its route and its own load
cw_out_t1 out 0 1.5f
xt1 out q1 vdd 0 div_tspc2
cl_q1 q1 0 4f
* loads: edge_gen_div's clock input (its first clock inverter) with the route to it
cw_out_eg out 0 4.5f
cl_egclk out 0 1.5f
xpa cka out vdd vdd sg13_lv_pmos w=1u l=0.13u
xna cka out 0 0 sg13_lv_nmos w=0.5u l=0.13u
cl_cka cka 0 0.75f
xpb ckb cka vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnb ckb cka 0 0 sg13_lv_nmos w=0.3u l=0.13u
cl_ckb ckb 0 2f
* loads: edge_gen_div's state inverter on c8 (q1) with its routes
cl_q1_eg q1 0 2.25f
xps s0n q1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xns s0n q1 0 0 sg13_lv_nmos w=0.5u l=0.13u
cl_s0n s0n 0 3f
.ic v(inp)={vdd-0.05}
.nodeset v(xt1.d)=0
.option method=trap
.csparam vddp={vdd}
.control
tran 1p 16n 0 3.125p
let vv = vddp
let vh = vv/2
let v10 = 0.1*vv
let v90 = 0.9*vv
let v20 = 0.2*vv
let v80 = 0.8*vv
let vd = v(inp)-v(inn)
let vmx = vecmax(vd)
let vmn = vecmin(vd)
let cml2cmos_vin_mv = (vmx-vmn)/2*1000
print cml2cmos_vin_mv
let vtk = v(cp)-v(cn)
let cml2cmos_vtank_mv = (vecmax(vtk)-vecmin(vtk))/4*1000
print cml2cmos_vtank_mv
* rising edges of out, counted from the saved vector (never fails)
let a = v(out) gt vh
let n = length(a)
let b = a[1,n-1] - a[0,n-2]
let nr = mean(b gt 0.5)*length(b)
let tt = time[1,n-1]
* rising out edges and rising inp - inn crossings in 4 to 14 ns
let w = (tt ge 4n) & (tt lt 14n)
let nwin = mean((b gt 0.5) & w)*length(b)
let ad = vd gt 0
let bd = ad[1,n-1] - ad[0,n-2]
let ndin = mean((bd gt 0.5) & w)*length(bd)
echo "cml2cmos_edges = $&nwin"
echo "cml2cmos_in_edges = $&ndin"
* sentinel: the window figures run only when there are enough edges after 4 ns
let t4 = mean((b gt 0.5) & (tt ge 4n))*length(b)
if t4 ge 17
  meas tran tw1 when v(out)=$&vh rise=1 td=4n
  meas tran tw17 when v(out)=$&vh rise=17 td=4n
  let cml2cmos_fout_ghz = 16/(tw17-tw1)/1e9
  print cml2cmos_fout_ghz
  meas tran iavg avg i(vdut) from=$&tw1 to=$&tw17
  let cml2cmos_idd_ua = -iavg*1e6
  print cml2cmos_idd_ua
  let sdu = 0
  let dmin = 100
  let dmax = 0
  let lowv = -10
  let highv = 10
  let sdr = 0
  let sdf = 0
  let k = 1
  while k le 16
    let kn = k+1
    meas tran ta when v(out)=$&vh rise=$&k td=4n
    meas tran tb when v(out)=$&vh rise=$&kn td=4n
    meas tran tf when v(out)=$&vh fall=1 td=$&ta
    let du = 100*(tf-ta)/(tb-ta)
    let sdu = sdu + du
    if du lt dmin
      let dmin = du
    end
    if du gt dmax
      let dmax = du
    end
    meas tran cmin min v(out) from=$&ta to=$&tb
    meas tran cmax max v(out) from=$&ta to=$&tb
    if cmin gt lowv
      let lowv = cmin
    end
    if cmax lt highv
      let highv = cmax
    end
* the input crossings that cause these output edges: the last ones before them (delays
* between 0 and 600 ps)
    let tq = ta - 600p
    meas tran tir when vd=0 rise=1 td=$&tq
    let tq = tf - 600p
    meas tran tif when vd=0 fall=1 td=$&tq
    let sdr = sdr + (ta - tir)
    let sdf = sdf + (tf - tif)
    let k = k+1
  end
  let cml2cmos_duty_pct = sdu/16
  let cml2cmos_duty_min_pct = dmin
  let cml2cmos_duty_max_pct = dmax
  let cml2cmos_low_v = lowv
  let cml2cmos_high_v = highv
  let cml2cmos_delay_rise_ps = sdr/16*1e12
  let cml2cmos_delay_fall_ps = sdf/16*1e12
  let cml2cmos_delay_ps = (cml2cmos_delay_rise_ps + cml2cmos_delay_fall_ps)/2
  print cml2cmos_duty_pct cml2cmos_duty_min_pct cml2cmos_duty_max_pct
  print cml2cmos_low_v cml2cmos_high_v
  print cml2cmos_delay_ps cml2cmos_delay_rise_ps cml2cmos_delay_fall_ps
  let tq = tw1 - 150p
  meas tran t20 when v(out)=$&v20 rise=1 td=$&tq
  meas tran t80 when v(out)=$&v80 rise=1 td=$&t20
  meas tran tf80 when v(out)=$&v80 fall=1 td=$&tw1
  meas tran tf20 when v(out)=$&v20 fall=1 td=$&tf80
  let cml2cmos_trise_ps = (t80-t20)*1e12
  let cml2cmos_tfall_ps = (tf20-tf80)*1e12
  print cml2cmos_trise_ps cml2cmos_tfall_ps
end
* settling: check every output cycle from the first; the last cycle that fails sets the time
if nr ge 3
  let tset = -1
  let k = 1
  while k le nr-1
    let kn = k+1
    meas tran ta when v(out)=$&vh rise=$&k
    meas tran tb when v(out)=$&vh rise=$&kn
    meas tran tf when v(out)=$&vh fall=1 td=$&ta
    meas tran cmin min v(out) from=$&ta to=$&tb
    meas tran cmax max v(out) from=$&ta to=$&tb
    let du = 100*(tf-ta)/(tb-ta)
    let per = (tb-ta)/625p
    let good = (du gt 40) & (du lt 60) & (cmin lt v10) & (cmax gt v90) & (per gt 0.99) & (per lt 1.01)
    if good = 0
      let tset = tb
    end
    if k = 1
      let tfirst = ta
    end
    let k = k+1
  end
  if tset lt 0
    let tset = tfirst
  end
  let cml2cmos_settle_ns = tset*1e9
  print cml2cmos_settle_ns
end
.endc
.end
