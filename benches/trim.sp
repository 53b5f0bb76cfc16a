Nepilo trim: the closed loop's circuit with the logic held at one code, and the windows' difference as the GRO sees it
* What it is for: the loop's equilibrium is P = F, the two windows that the GRO TDC measures
* being equal. The bench script (benches/nepilo_bench.py) runs this deck at a few DAC codes of
* the preset band and takes the code where P - F crosses 0 as the trimmed preset of the
* transistor loop: the loop's 5 kHz bandwidth needs tens of microseconds to trim by itself,
* far beyond the 320 ns that its transistor run can simulate.
* Circuit: the whole loop as the loop bench has it (circuits/top/nepilo.spice: every analog
* block, the wire loads, the real DAC, edge_gen's windows into the real gro_tdc; cml_buf into
* 100 fF); only the logic is replaced by sources at its outputs, standard-cell edges (30 ps):
* the band and DAC codes static, inj_en and sel as the logic drives them from reset (both
* launched 40 ps after the falling reference edge: inj_en high from falling edge 0, sel = 1
* from falling edge 0 and toggling at each falling edge, so the odd periods frame P and the
* even ones F).
* Stimulus: the reference as the loop bench's, 0 to vdd, 100 MHz, 40 ps edges (10 to 90 %),
* first rising edge at 2 ns at half swing, through 50 ohm; no injection in period 0.
* Start: the loop bench's start (tank kick, injection coupling nodes, divider state, GRO at
* count 0 index 0, vtune at the DAC's voltage for the code), so that the tank and divider take
* the same lock state as in the loop.
* Why so long: each pulse leaves a charge on the injection's coupling capacitors (osc_core's
* header, about 64 ns to forget), and the injected cycle, the lock point and with them P - F
* settle over about six periods (at slow, code 147: -1.58 ps in periods 7, 8 and -1.84 in 9, 10).
* The trim of the earlier deck (third period, windows framed from rising clk1.6 crossings) read
* P - F = -0.2 ps at slow at code 119, where the loop read -6.7 ps and this deck -6.2 ps (periods
* 7, 8), the tank 0.73 ps a cycle slow (the failure note on the slow corner's slip).
* Measured at slow (schematic, the loop bench's trim, 2026-12-19): see that note; the chosen
* code 162 read +0.93 ps, the tank 312.488 ps between injections, and the loop locked there.
* Measures (win at half swing at the gro_tdc input; outp - outn crossings of the tank).
* The pair measured is n = npair (9 by default; odd): P in period n (sel = 1), F in period n + 1
* (sel = 0), the run ending 7 ns after reference edge n + 1.
*   trim_p_ps, trim_f_ps  window widths of that pair
*   trim_e_ps             P - F of that pair (the logic pairs them in this order)
*   trim_e_prev_ps        P - F of the pair before (periods n - 2, n - 1): how far it still moves
*   trim_inj_ns           period n's pulse (injg at half swing) after its reference edge
*   trim_tfree_ps         the tank's mean period between injections: 22 cycles of period n
*                         from 4 ns after its reference edge
*   trim_tinj_ps          period n's injected cycle: the rising-to-rising cycle of outp - outn
*                         in which the pulse starts
*   trim_drift_ps         the tank's first rising crossing after reference edge n + 1 less that
*                         after edge n (0 when the lock has settled; a slip shows as about
*                         +-312 ps)
*   trim_tank_ph_ps       the tank's first rising crossing after reference edge n, after it: the
*                         lock point (two, half an output period apart, as the injection acts
*                         alike on both half cycles)
*   trim_clk_ph_ps        the first falling clk1.6 crossing after reference edge n, after it:
*                         with the tank's, the divider's state; edge_gen captures the reference
*                         on the first falling clk1.6 edge at least its aperture after it
* The bench rewrites `.param code=` and `.param vt=` (vt: the DAC's voltage at the code, the
* loop bench's .ic), `.param band=` and (the sweep over process, supply and temperature)
* `.param npair=`; keep each alone on its line.
* Run: python3 benches/ngrun.py benches/trim.sp --corner tt
.param band=14
.param code=156
.param vt=0.84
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
.include circuits/top/div_chain.spice
.include circuits/top/nepilo.spice
vdd vdd 0 {vdd}
vrefs refs 0 pulse(0 {vdd} 1.975n 50p 50p 4.95n 10n)
rrefs refs ref 50
xnep ref outbp outbn div inj_en sel b0 b1 b2 b3 b4 d0 d1 d2 d3 d4 d5 d6 d7
+ q0 q1 q2 q3 p0 p1 p2 p3 p4 vdd 0 nepilo
cload outbp outbn 100f
* the logic's outputs: inj_en and sel 40 ps after the falling reference edge (7 ns), 30 ps edges
ven inj_en 0 pwl(0 0 7.025n 0 7.055n {vdd})
vsel sel 0 pulse(0 {vdd} 7.025n 30p 30p 9.97n 20n)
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
.ic v(xnep.outp)={vdd+0.05} v(xnep.outn)={vdd-0.05} v(xnep.xosc.pi)={0.25*vdd+0.05}
+ v(xnep.xosc.ni)={0.25*vdd-0.05} v(xnep.xdc.d16p)={vdd-0.05} v(xnep.vtune)={vt}
+ v(xnep.xtdc.s0)={vdd} v(xnep.xtdc.s1)={vdd} v(xnep.xtdc.s2)=0 v(xnep.xtdc.s3)={vdd}
+ v(xnep.xtdc.s4)=0 v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(xnep.xtdc.c0x)=0
+ v(xnep.xtdc.c0y)={vdd} v(xnep.xtdc.xb1.y)={vdd} v(xnep.xtdc.xb2.y)={vdd}
+ v(xnep.xtdc.xb3.y)={vdd}
.nodeset v(xnep.xdc.xt1.d)=0 v(xnep.xdc.xt2.d)=0 v(xnep.xdc.xt3.d)=0 v(xnep.xdc.xt4.d)=0
.csparam vh={vdd/2}
.csparam npair={npair}
.options method=trap klu
.control
* pair n = npair: P in period n (odd, sel = 1), F in period n + 1; the pair before, n - 2
let tp = (2 + 10*npair)*1n
let tf = tp + 10n
let tq = tp - 20n
let tr = tp - 10n
let tw = tp + 4n
let tend = tf + 7n
let tmax = tp + 3n
set s_tend = $&tend
tran 2p $s_tend 0 3p
let vd = v(xnep.outp)-v(xnep.outn)
let pw = -1
let fw = -1
let pwq = -1
let fwq = -1
let ti = -1
let ta = -1
let tb = -1
let rp = -1
let rf = -1
let cp = -1
meas tran pw trig v(xnep.win) val=$&vh rise=1 td=$&tp targ v(xnep.win) val=$&vh fall=1 td=$&tp
meas tran fw trig v(xnep.win) val=$&vh rise=1 td=$&tf targ v(xnep.win) val=$&vh fall=1 td=$&tf
meas tran pwq trig v(xnep.win) val=$&vh rise=1 td=$&tq targ v(xnep.win) val=$&vh fall=1 td=$&tq
meas tran fwq trig v(xnep.win) val=$&vh rise=1 td=$&tr targ v(xnep.win) val=$&vh fall=1 td=$&tr
meas tran ti when v(xnep.injg)=$&vh rise=1 td=$&tp
meas tran ta when vd=0 rise=1 td=$&tw
meas tran tb when vd=0 rise=23 td=$&tw
meas tran rp when vd=0 rise=1 td=$&tp
meas tran rf when vd=0 rise=1 td=$&tf
meas tran cp when v(xnep.clk16)=$&vh fall=1 td=$&tp
let tc = ti - 0.4n
let tc1 = -1
let tc2 = -1
let tc3 = -1
meas tran tc1 when vd=0 rise=1 td=$&tc
meas tran tc2 when vd=0 rise=2 td=$&tc
meas tran tc3 when vd=0 rise=3 td=$&tc
if pw gt 0 and fw gt 0 and pwq gt 0 and fwq gt 0 and ti gt tp and ti lt tmax and tb gt ta and ta gt 0 and rp gt 0 and rf gt 0 and cp gt 0 and tc1 gt 0 and tc3 gt tc2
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
end
.endc
.end
