div_cml2 characterisation: 3.2 GHz tank-like drive, 1.6 GHz output
* The tank is stood in for by a differential sine at vdd common mode, 0.5 V peak per side,
* through 100 ohm per side. ibias is a 100 uA source standing for bias_beta's mirror output.
* Load: the real next stage, cml2cmos (inp on outp, inn on outn), its output clk1.6 loaded as in
* the divider chain and the nepilo level: the first div_tspc2's clk (3.2 fF, the div_tspc2 deck's
* input capacitance) and its 10 um route (1.5 fF), the 30 um route to edge_gen_div (4.5 fF, the
* nepilo level's cw_clk16_eg) and edge_gen_div's own clk route (its cw_clk, 1.5 fF): cl_clk16
* 10.7 fF; and edge_gen_div's clock input, its first clock inverter 1u/0.5u (1.5 um of gate), as
* a device, its output loaded by its cw_ck1 (0.75 fF) and the next inverter's 0.9 um of gate
* (about 1.5 fF, an estimate): cl_cka 2.25 fF. (Until the window generator framed by the
* divider replaced edge_gen, this was 5 fF for div_tspc2's and edge_gen's clock inputs.)
* Prints: div_cml2_fout_ghz (16 output cycles), div_cml2_swing_mv (differential peak),
* div_cml2_vcm_mv (output common mode), div_cml2_idd_ma (the block's vdd pin, without the
* 0.1 mA reference), div_cml2_cin_ff (input capacitance per side at 3.2 GHz: the quadrature
* part of the fundamental of the inp current over the fundamental of v(inp), over 32 input
* cycles).
* Run: python3 benches/ngrun.py benches/blocks/div_cml2.sp --corner tt|slow|fast
*
* Development sweeps (this deck with the drive's frequency and amplitude changed, the same
* cml2cmos load; settle 20 input cycles and at least 8 ns, then 10 output cycles; "divides" =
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
ib vdd ibias dc 100u
vsp sp 0 sin({vdd} 0.5 3.2e9 0 0 0)
vsn sn 0 sin({vdd} 0.5 3.2e9 0 0 180)
rsp sp inp 100
rsn sn inn 100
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
let w = 2*pi*3.2e9
let ii = (v(sp)-v(inp))/100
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
