div_cml2 characterisation: 3.2 GHz tank-like drive, 1.6 GHz output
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
* Load: the real next stage, cml2cmos (inp on outp, inn on outn), its output clk1.6 loaded as in
* the divider chain and the nepilo level: the first div_tspc2's clk (3.2 fF, the div_tspc2 deck's
* input capacitance) and its 10 um route (1.5 fF), the 30 um route to edge_gen_div (4.5 fF, the
* nepilo level's cw_clk16_eg) and edge_gen_div's own clk route (its cw_clk, 1.5 fF): cl_clk16
* 10.7 fF; and edge_gen_div's clock input, its first clock inverter 1u/0.5u (1.5 um of gate), as
* a device, its output loaded by its cw_ck1 (0.75 fF) and the next inverter's 0.9 um of gate
* (about 1.5 fF, an estimate): cl_cka 2.25 fF. (Until the window generator framed by the
* divider replaced edge_gen, this was 5 fF for div_tspc2's and edge_gen's clock inputs.)
* Prints: div_cml2_fout_ghz (16 output cycles), div_cml2_swing_mv (differential peak),
* div_cml2_vtank_mv (the stand-in's swing at inp, inn: peak per side, half the differential),
* div_cml2_vcm_mv (output common mode), div_cml2_idd_ma (the block's vdd pin, without the
* 0.1 mA reference from bias_beta), div_cml2_cin_ff (input capacitance per side at 3.2 GHz:
* the quadrature part of the fundamental of the inp current, (v(sp) - v(inp))/rtk, over the
* fundamental of v(inp), over 32 input cycles).
* Run: python3 benches/ngrun.py benches/blocks/div_cml2.sp --corner tt|slow|fast
* Measured (schematic div_cml2 and cml2cmos, the stand-in at the drawn core's swing above, with
*   bias_beta's temperature-compensated current; hand runs of this deck, 2026-12-22,
*   build/run/div_tt, div_slow, div_fast), and in brackets the same deck with cml2cmos's
*   earlier 1u/2u stage 1 (its header says why it became 2u/4u):
*     corner  fout GHz  swing mV        vcm mV           idd mA          cin fF        vtank mV
*     tt      1.600     317.1 (325.0)   966.3 (966.5)    0.712 (0.712)   9.23 (9.20)   207.4 (207.4)
*     slow    1.600     279.8 (288.4)   918.3 (918.3)    0.612 (0.612)   8.88 (8.85)   176.4 (176.4)
*     fast    1.600     349.6 (354.5)   1015.2 (1015.0)  0.828 (0.828)   9.61 (9.59)   242.7 (242.7)
*   cml2cmos's larger first stage takes 1.4 to 3.0 % off the output's swing. Against the
*   stand-in of the beta multiplier alone (210.3, 223.4, 208.8 mV a side, the runs of
*   2026-12-21 with the earlier cml2cmos): 329.2, 349.5, 307.4 mV of swing, 963.9, 881.7,
*   1044.3 mV of common mode and 0.720, 0.712, 0.730 mA; the swing follows the drive and
*   ib_div, and idd and the common mode follow ib_div.
*
* Development sweeps (this deck with the drive's frequency and amplitude changed, the same
* cml2cmos load, but the deck's earlier stand-in: the sine through 100 ohm per side and an ideal
* 100 uA into ibias; not rerun with the tank's resistance and bias_beta; settle 20 input cycles
* and at least 8 ns, then 10 output cycles; "divides" =
* output frequency within 0.2 % of fin/2 and at least 100 mV differential peak). Grid points:
* 0.1, 0.15 (0.6 V only), 0.2, 0.3, 0.4, 0.5, 0.7, 1.0, 2.9, 3.2, 3.5, then 5.0 to 7.0 GHz in
* 0.5 GHz steps; the next grid point outside each range fails unless noted. 1.0 to 2.9 GHz was
* not run with this load (with 10 fF per output instead, 1.5 and 2.0 GHz divided at every corner).
*   input frequency at which it divides, GHz (lowest .. highest)
*   peak per side   tt            slow          fast
*   0.4 V           0.3 .. 6.5    0.4 .. 6.0    0.3 .. 6.5
*   0.6 V           0.2 .. 6.5    0.2 .. 6.0    0.2 .. 7.0 (7.5 not run)
*   swing at 2.9 / 3.5 GHz, 0.4 V drive: 389/371 mV (tt), 387/362 mV (slow), 378/363 mV (fast)
* Least input for division (peak per side, 6-step bisection from 0 to 0.4 V):
*   fin GHz   tt      slow    fast
*   2.9       81 mV   75 mV   88 mV
*   3.2       62 mV   50 mV   69 mV
*   3.5       38 mV   19 mV   50 mV
* Self-oscillation (both inputs held at vdd, start offset as below): 1.96 GHz (tt),
*   1.85 GHz (slow), 2.05 GHz (fast), about 0.23 V differential peak.
* Below the lowest frequency the slow input crossings let the latches self-oscillate and
*   miscount; above the highest the output no longer follows.
vsup vdd 0 {vdd}
vdiv vddd 0 {vdd}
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
xdut inp inn outp outn ibias vddd 0 div_cml2
xload outp outn clk16 vdd 0 cml2cmos
* clk1.6's loads: the first div_tspc2's clk and the routes (estimate), edge_gen_div's first
* clock inverter as a device
cl_clk16 clk16 0 10.7f
xpa cka clk16 vdd vdd sg13_lv_pmos w=1u l=0.13u
xna cka clk16 0 0 sg13_lv_nmos w=0.5u l=0.13u
cl_cka cka 0 2.25f
* start condition: a small offset at outp so that the symmetric circuit leaves its balance
.ic v(outp)={vdd-0.05}
.csparam rtkv={rtk}
.options method=trap
.control
tran 1p 19n 0 3.125p
let vd = v(outp)-v(outn)
* sentinels: a failed measure keeps these and prints nothing
let t1 = -1
let t2 = -1
let vmax = -1
let vmin = 1
let vcm = -1
let iavg = 1
let qic = 0
let qis = 0
let qvc = 0
let qvs = 0
meas tran t1 when vd=0 rise=1 td=8n
meas tran t2 when vd=0 rise=17 td=8n
meas tran vmax max vd from=8n to=18n
meas tran vmin min vd from=8n to=18n
meas tran vcm avg v(outp) from=8n to=18n
meas tran iavg avg i(vdiv) from=8n to=18n
let vin = v(inp)-v(inn)
let vinmax = -1
let vinmin = 1
meas tran vinmax max vin from=8n to=18n
meas tran vinmin min vin from=8n to=18n
let w = 2*pi*3.2e9
let ii = (v(sp)-v(inp))/rtkv
let ic = ii*cos(w*time)
let is = ii*sin(w*time)
let vc = (v(inp)-v(vdd))*cos(w*time)
let vs = (v(inp)-v(vdd))*sin(w*time)
meas tran qic integ ic from=8n to=18n
meas tran qis integ is from=8n to=18n
meas tran qvc integ vc from=8n to=18n
meas tran qvs integ vs from=8n to=18n
* the frequency counts only with an output of at least 50 mV differential peak
if vmax > vmin
  let div_cml2_swing_mv = (vmax-vmin)/2*1000
  print div_cml2_swing_mv
  if div_cml2_swing_mv > 50
    if t2 > t1
      if t1 > 0
        let div_cml2_fout_ghz = 16/(t2-t1)/1e9
        print div_cml2_fout_ghz
      end
    end
  end
end
if vinmax > vinmin
  let div_cml2_vtank_mv = (vinmax-vinmin)/4*1000
  print div_cml2_vtank_mv
end
if vcm > 0
  let div_cml2_vcm_mv = vcm*1000
  print div_cml2_vcm_mv
end
if iavg < 0
  let div_cml2_idd_ma = -iavg*1000
  print div_cml2_idd_ma
end
* phasors x = Re(X exp(jwt)): Xr = 2/T int(x cos), Xi = -2/T int(x sin); the 2/T cancels
let vr = qvc
let vi = -qvs
let ir = qic
let iq = -qis
let vmag = vr*vr+vi*vi
if vmag > 0
  let div_cml2_cin_ff = (iq*vr-ir*vi)/vmag/w*1e15
  print div_cml2_cin_ff
end
.endc
.end
