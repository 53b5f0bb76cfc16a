Nepilo trim with edge_gen_div: the loop's circuit with the divider-framed windows, the logic held at one code
* What it is for: the same question as benches/trim.sp (the loop's equilibrium is P = F, the two
* windows that the GRO TDC measures being equal; at that code, does the tank run at 312.5 ps
* between injections?), with the windows made by edge_gen_div from the divider's own state at
* static frame codes (circuits/top/nepilo_div.spice) instead of edge_gen's reference-armed
* framing. Run by hand (docs/failures/trim-edge_gen_div.md); no bench script calls it yet.
* Circuit: circuits/top/nepilo_div.spice (nepilo with edge_gen_div in edge_gen's place: every
* analog block, the wire loads, the real DAC, the windows into the real gro_tdc, cml_buf into
* 100 fF); the logic is replaced by sources at its outputs, standard-cell edges (30 ps): the
* band, DAC and frame codes static (fp from .param fp, ff = fp + 10 mod 16, M = 10 for the
* pulse at about 1.95 ns), inj_en and sel as benches/trim.sp drives them (both launched 40 ps
* after the falling reference edge: inj_en high from falling edge 0, sel = 1 from falling edge
* 0 and toggling at each falling edge).
* Windows: edge_gen_div takes sel directly, so with this sel both windows of a pair fall in one
* reference period: period n odd (sel = 1 from 5.04 ns before its rising edge to 5.04 ns after
* it) frames P, opening about 0.5 to 1.9 ns after its rising edge, then (sel = 0) F, opening
* about 6.7 to 8.2 ns after it; each lasts four clk1.6 cycles (about 2.55 ns), so that F closes
* up to about 10.7 ns after the edge (slow), before the next pulse (edge_gen_div's header;
* docs/failures/trim-edge_gen_div.md); even periods have no window. The TDC would be read at the
* falling reference edges (P at 5 ns, F at 15 ns). sel changes about 5.04 ns after the rising
* reference edge, inside the interval that edge_gen_div's header allows (m_p has fallen by
* 1.5 ns; m_f's pair register loads after 5.34 ns and m_f rises after 5.96 ns).
* Stimulus: the reference as benches/trim.sp (0 to vdd, 100 MHz, 40 ps edges, first rising
*   edge at 2 ns + tsh at half swing, through 50 ohm); tsh (default 0) shifts the reference and
*   the logic's sources together: tsh = 312.5 ps (half a clk1.6 period, one tank cycle) leaves
*   the tank's start phase at the pulses as it was and moves the divider to its other phase;
*   156.25 ps (half a tank cycle) gives the tank's other lock point, 468.75 ps both.
* Start: benches/trim.sp's (tank kick, injection coupling nodes, divider state, GRO at count 0
*   index 0, vtune at the DAC's voltage for the code) and edge_gen_div's framing one-shot at rest.
* Measures (win at half swing at the gro_tdc input; outp - outn crossings of the tank):
*   the pair measured is in period n = npair (odd): P after reference edge n, F after edge
*   n + 5 ns; the run ends 11.5 ns after edge n. A figure is printed only when every measure
*   that it uses succeeded and the windows are one each in their half periods (F may close
*   after edge n + 1, but before the next pulse, taken as this period's pulse + 10 ns).
*   trim_p_ps, trim_f_ps, trim_e_ps, trim_e_prev_ps (pair n - 2), trim_inj_ns, trim_tfree_ps,
*   trim_tinj_ps, trim_drift_ps, trim_tank_ph_ps, trim_clk_ph_ps as benches/trim.sp (drift:
*   the tank's first rising crossing after edge n + 1 less that after edge n, less 10 ns), and
*   trim_p_open_inj_ps, trim_p_close_inj_ps  P's opening and closing less the pulse (ti)
*   trim_f_open_ps, trim_f_close_ps          F's opening and closing after reference edge n
*   trim_ts_open_ps, trim_ts_close_ps        the framing sample (edge_gen_div's sampler clock
*                                            sck rising after the pulse) after P's opening,
*                                            and P's closing after it
*   trim_f_close_next_pulse_ps               the next pulse (this one + 10 ns) less F's closing
*   trim_fs_v                                fs 4 ns after edge n (vdd: the pulse in P)
*   trim_fs_even_v                           fs 4 ns after edge n - 1 (no window: 0)
* Writes trim_div.dat (wrdata): the tank, clk16, the chain's outputs, win, injg, sel, fs and
*   edge_gen_div's m, mp, mf, sck, ckr, for reading the waveforms.
* A script may rewrite `.param code=`, `.param vt=`, `.param band=`, `.param npair=`,
*   `.param fp=`, `.param tsh=` (keep each alone on its line).
* Measured (schematic, 2026-12-20, codes framed by hand): docs/failures/trim-edge_gen_div.md;
*   P - F = 0 does not put the tank at 312.5 ps (-0.05 to +0.14 ps a cycle at tt over four lock
*   states, three-cycle windows and the middle code); with four-cycle windows and the second
*   latest code: -0.005 to +0.027 ps at tt (four states), +0.002 and +0.012 at fast (s1, s2),
*   -0.029 to +0.070 at slow (four states; s2 and s3 past 0.05).
* Run: python3 benches/ngrun.py benches/trim_div.sp --corner tt --dir build/run/NAME
.param band=14
.param code=158
.param vt=0.740625
.param npair=9
.param fp=2
.param tsh=0
.param ff={fp+10-16*floor((fp+10)/16)}
.param fb0={fp-2*floor(fp/2)}
.param fb1={floor(fp/2)-2*floor(fp/4)}
.param fb2={floor(fp/4)-2*floor(fp/8)}
.param fb3={floor(fp/8)-2*floor(fp/16)}
.param gb0={ff-2*floor(ff/2)}
.param gb1={floor(ff/2)-2*floor(ff/4)}
.param gb2={floor(ff/4)-2*floor(ff/8)}
.param gb3={floor(ff/8)-2*floor(ff/16)}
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
.include circuits/top/div_chain.spice
.include circuits/top/nepilo_div.spice
vdd vdd 0 {vdd}
vrefs refs 0 pulse(0 {vdd} {1.975n+tsh} 50p 50p 4.95n 10n)
rrefs refs ref 50
xnep ref outbp outbn div inj_en sel b0 b1 b2 b3 b4 d0 d1 d2 d3 d4 d5 d6 d7
+ q0 q1 q2 q3 p0 p1 p2 p3 p4 fp0 fp1 fp2 fp3 ff0 ff1 ff2 ff3 fs vdd 0 nepilo_div
cload outbp outbn 100f
* the logic's outputs: inj_en and sel 40 ps after the falling reference edge (7 ns), 30 ps edges
ven inj_en 0 pwl(0 0 {7.025n+tsh} 0 {7.055n+tsh} {vdd})
vsel sel 0 pulse(0 {vdd} {7.025n+tsh} 30p 30p 9.97n 20n)
* the frame codes (static; fp0 and ff0 the LSBs)
vfp0 fp0 0 {vdd*fb0}
vfp1 fp1 0 {vdd*fb1}
vfp2 fp2 0 {vdd*fb2}
vfp3 fp3 0 {vdd*fb3}
vff0 ff0 0 {vdd*gb0}
vff1 ff1 0 {vdd*gb1}
vff2 ff2 0 {vdd*gb2}
vff3 ff3 0 {vdd*gb3}
vb0 b0 0 {vdd*bit0}
vb1 b1 0 {vdd*bit1}
vb2 b2 0 {vdd*bit2}
vb3 b3 0 {vdd*bit3}
vb4 b4 0 {vdd*bit4}
vd0 d0 0 {vdd*dk0}
vd1 d1 0 {vdd*dk1}
vd2 d2 0 {vdd*dk2}
vd3 d3 0 {vdd*dk3}
vd4 d4 0 {vdd*dk4}
vd5 d5 0 {vdd*dk5}
vd6 d6 0 {vdd*dk6}
vd7 d7 0 {vdd*dk7}
* the logic's input bridges on the GRO's outputs and on div (a few fF)
cq0 q0 0 2f
cq1 q1 0 2f
cq2 q2 0 2f
cq3 q3 0 2f
cp0 p0 0 2f
cp1 p1 0 2f
cp2 p2 0 2f
cp3 p3 0 2f
cp4 p4 0 2f
cfs fs 0 2f
.ic v(xnep.outp)={vdd+0.05} v(xnep.outn)={vdd-0.05} v(xnep.xosc.pi)={0.25*vdd+0.05}
+ v(xnep.xosc.ni)={0.25*vdd-0.05} v(xnep.xdc.d16p)={vdd-0.05} v(xnep.vtune)={vt}
+ v(xnep.xtdc.s0)={vdd} v(xnep.xtdc.s1)={vdd} v(xnep.xtdc.s2)=0 v(xnep.xtdc.s3)={vdd}
+ v(xnep.xtdc.s4)=0 v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(xnep.xtdc.c0x)=0
+ v(xnep.xtdc.c0y)={vdd} v(xnep.xtdc.xb1.y)={vdd} v(xnep.xtdc.xb2.y)={vdd}
+ v(xnep.xtdc.xb3.y)={vdd} v(xnep.xeg.os)=0 v(xnep.xeg.osb)={vdd} v(xnep.xeg.osr)=0
.nodeset v(xnep.xdc.xt1.d)=0 v(xnep.xdc.xt2.d)=0 v(xnep.xdc.xt3.d)=0 v(xnep.xdc.xt4.d)=0
.csparam vh={vdd/2}
.csparam npair={npair}
.csparam tsh={tsh}
.options method=trap klu
.control
* pair in period n = npair: P after edge n, F after edge n + 5 ns; the pair before, n - 2
let tp = (2 + 10*npair)*1n + tsh
let th = tp + 5n
let tf = tp + 10n
let tq = tp - 20n
let tqh = tq + 5n
let tx = tq + 10n
let tw = tp + 4n
let tend = tp + 11.5n
let tmax = tp + 3n
let tfs = tp + 4n
let tfse = tp - 6n
set s_tend = $&tend
save v(xnep.outp) v(xnep.outn) v(xnep.win) v(xnep.clk16) v(xnep.c8) v(xnep.c4) v(xnep.c2)
+ v(div) v(xnep.injg) v(sel) v(fs) v(ref) v(xnep.vtune) v(xnep.xeg.m) v(xnep.xeg.mp)
+ v(xnep.xeg.mf) v(xnep.xeg.sck) v(xnep.xeg.ckr)
tran 2p $s_tend 0 3p
let vd = v(xnep.outp)-v(xnep.outn)
let pw = -1
let fw = -1
let pwq = -1
let fwq = -1
let po = -1
let pc = -1
let fo = -1
let fc = -1
let wx = -1
let ti = -1
let ts = -1
let ta = -1
let tb = -1
let rp = -1
let rf = -1
let cp = -1
meas tran pw trig v(xnep.win) val=$&vh rise=1 td=$&tp targ v(xnep.win) val=$&vh fall=1 td=$&tp
meas tran fw trig v(xnep.win) val=$&vh rise=1 td=$&th targ v(xnep.win) val=$&vh fall=1 td=$&th
meas tran pwq trig v(xnep.win) val=$&vh rise=1 td=$&tq targ v(xnep.win) val=$&vh fall=1 td=$&tq
meas tran fwq trig v(xnep.win) val=$&vh rise=1 td=$&tqh targ v(xnep.win) val=$&vh fall=1 td=$&tqh
meas tran po when v(xnep.win)=$&vh rise=1 td=$&tp
meas tran pc when v(xnep.win)=$&vh fall=1 td=$&tp
meas tran fo when v(xnep.win)=$&vh rise=1 td=$&th
meas tran fc when v(xnep.win)=$&vh fall=1 td=$&th
meas tran wx when v(xnep.win)=$&vh rise=1 td=$&tx
meas tran ti when v(xnep.injg)=$&vh rise=1 td=$&tp
meas tran ts when v(xnep.xeg.sck)=$&vh rise=1 td=$&tp
meas tran ta when vd=0 rise=1 td=$&tw
meas tran tb when vd=0 rise=23 td=$&tw
meas tran rp when vd=0 rise=1 td=$&tp
meas tran rf when vd=0 rise=1 td=$&tf
meas tran cp when v(xnep.clk16)=$&vh fall=1 td=$&tp
let fsv = -1
let fsev = -1
meas tran fsv find v(fs) at=$&tfs
meas tran fsev find v(fs) at=$&tfse
let tc = ti - 0.4n
let tc1 = -1
let tc2 = -1
let tc3 = -1
meas tran tc1 when vd=0 rise=1 td=$&tc
meas tran tc2 when vd=0 rise=2 td=$&tc
meas tran tc3 when vd=0 rise=3 td=$&tc
let tnx = ti + 10n
let wins = po gt tp and pc gt po and pc lt th and fo gt th and fc gt fo and fc lt tnx and wx gt tp - 1p and wx lt th
if pw gt 0 and fw gt 0 and pwq gt 0 and fwq gt 0 and wins and ti gt tp and ti lt tmax and ts gt ti and tb gt ta and ta gt 0 and rp gt 0 and rf gt 0 and cp gt 0 and tc1 gt 0 and tc3 gt tc2
  let e = (pw-fw)*1e12
  let eq = (pwq-fwq)*1e12
  let pwp = pw*1e12
  let fwp = fw*1e12
  let tin = (ti-tp)*1e9
  let tfree = (tb-ta)/22*1e12
  if tc2 lt ti
    let tinj = (tc3-tc2)*1e12
  else
    let tinj = (tc2-tc1)*1e12
  end
  let drift = (rf-rp-10n)*1e12
  let tph = (rp-tp)*1e12
  let cph = (cp-tp)*1e12
  let poi = (po-ti)*1e12
  let pci = (pc-ti)*1e12
  let fop = (fo-tp)*1e12
  let fcp = (fc-tp)*1e12
  let tso = (ts-po)*1e12
  let tsc = (pc-ts)*1e12
  echo "trim_p_ps = $&pwp"
  echo "trim_f_ps = $&fwp"
  echo "trim_e_ps = $&e"
  echo "trim_e_prev_ps = $&eq"
  echo "trim_inj_ns = $&tin"
  echo "trim_tfree_ps = $&tfree"
  echo "trim_tinj_ps = $&tinj"
  echo "trim_drift_ps = $&drift"
  echo "trim_tank_ph_ps = $&tph"
  echo "trim_clk_ph_ps = $&cph"
  echo "trim_p_open_inj_ps = $&poi"
  echo "trim_p_close_inj_ps = $&pci"
  echo "trim_f_open_ps = $&fop"
  echo "trim_f_close_ps = $&fcp"
  let fcn = (tnx-fc)*1e12
  echo "trim_f_close_next_pulse_ps = $&fcn"
  echo "trim_ts_open_ps = $&tso"
  echo "trim_ts_close_ps = $&tsc"
  echo "trim_fs_v = $&fsv"
  echo "trim_fs_even_v = $&fsev"
else
  echo "trim_div: a measure failed or the windows are not one each in their half periods"
end
set wr_singlescale
set wr_vecnames
wrdata trim_div.dat v(xnep.outp) v(xnep.outn) v(xnep.win) v(xnep.clk16) v(xnep.c8) v(xnep.c4)
+ v(xnep.c2) v(div) v(xnep.injg) v(sel) v(fs) v(ref) v(xnep.vtune) v(xnep.xeg.m) v(xnep.xeg.mp)
+ v(xnep.xeg.mf) v(xnep.xeg.sck) v(xnep.xeg.ckr)
.endc
.end
