Nepilo trim: the loop's circuit with the logic held at one code and one frame code, and the windows' difference as the GRO sees it
* What it is for: the loop's equilibrium is P = F, the two windows that the GRO TDC measures
* being equal. The PVT sweep (benches/pvt.py, make pvt) runs this deck at a few DAC codes of a
* point's band for the detector's P - F there, each run at the frame code that the framing
* rule takes from its own start run (this deck, npair = 3, domeas = 0). The loop bench takes
* the injection's pull for the model from the pull deck instead (benches/pull.sp: the tank side
* of this circuit, its windows' spans on clk1.6), which read the same spans as this deck to
* 0.01 ps at tt and slow at about a quarter of the CPU time (pull.sp's header).
* Circuit: the whole loop as the loop bench has it (circuits/top/nepilo.spice: every analog
* block, the wire loads, the real DAC, inj_pulse_edge's pulse at the reference edge,
* edge_gen_div's windows framed by the divider at static frame codes into the real gro_tdc,
* cml_buf into 100 fF); only the logic is replaced by sources at its outputs, standard-cell
* edges (30 ps) through a standard cell's output resistance (1 kohm), and each analog output it
* reads loaded by one standard-cell input (3 fF): the band, DAC and frame codes static (fp
* from .param fp, ff = fp + 12 mod 16, the logic's FRAME_M = 12), inj_en and sel as the logic drives them from reset (both launched
* 40 ps after the falling reference edge: inj_en high from falling edge 0, sel = 1 from falling
* edge 0 and toggling at each falling edge).
* Windows: edge_gen_div takes sel directly, so a sel = 1 half (from the falling edge before an
*   odd rising edge n to the falling edge after it) frames P and the sel = 0 half after it
*   frames F. At the frame code that the rule takes, P opens about 0.35 to 1 ns before rising
*   edge n and closes about 2.2 ns after it, holding that edge's pulse (about 0.15 ns after the
*   edge), and F (12 clk1.6 cycles later) opens about 6.5 to 7.2 ns after edge n and closes by
*   about 9.8 ns, before the next pulse; the even periods have no window (edge_gen_div's
*   header). The logic would read P at falling edge n (5 ns after edge n) and F at the next
*   falling edge (15 ns after it).
* Stimulus: the reference, 0 to vdd, 100 MHz, 40 ps edges (10 to 90 %), first rising edge at
*   2 ns + tsh at half swing, through 50 ohm; no injection in period 0. tsh (default 0) shifts
*   the reference and the logic's sources together: 312.5 ps (half a clk1.6 period, one tank
*   cycle) leaves the tank's start phase at the pulses as it was and moves the divider to its
*   other phase; 156.25 ps (half a tank cycle) gives the tank's other lock point, 468.75 ps
*   both (the lock states of docs/failures/trim-edge_gen_div.md).
* Start: the loop bench's start (benches/loop.sp: tank kick, injection coupling nodes, CML
*   divider state, GRO at count 0 index 0, vtune at the DAC's voltage for the code) with its
*   defined start of the nodes that nothing resets (the TSPC chain's d nodes at vdd,
*   edge_gen_div's shift register, state register and framing one-shot at rest, as its block
*   deck), so that the tank and divider take the same lock state as in the loop.
* Why so long: each pulse leaves a charge on the injection's coupling capacitors (osc_core's
*   header, about 64 ns to forget), and the lock point and with it P - F settle over about six
*   periods; the pair of periods 9 and 7 show how far it still moves.
* Measures (win at half swing at the gro_tdc input; outp - outn crossings of the tank). The
*   pair measured is that of rising edge n = npair (odd; 9 by default): P about edge n, F after
*   it; the run ends 10.6 ns after edge n, after the next pulse. A figure is printed only when
*   every measure that it uses succeeded and the windows are one each in their halves (P opening
*   after falling edge n - 1 and closing before falling edge n, F opening after falling edge n
*   and closing before the next pulse, no other window rising from 9.5 ns before edge n).
*   trim_p_ps, trim_f_ps        window widths of that pair
*   trim_e_ps                   P - F of that pair (the logic pairs them in this order)
*   trim_e_prev_ps              P - F of the pair before (edge n - 2): how far it still moves
*   trim_inj_ns                 edge n's pulse (injg at half swing) after the edge
*   trim_tfree_ps               the tank's mean period between injections: 22 cycles from
*                               2.3 ns after edge n (2.15 ns after the pulse at tt)
*   trim_tinj_ps                the injected cycle: the rising-to-rising cycle of outp - outn
*                               in which the pulse starts
*   trim_drift_ps               the tank's first rising crossing after edge n + 1 less that
*                               after edge n, less 10 ns (0 when the lock has settled; a slip
*                               shows as about +-312 ps)
*   trim_tank_ph_ps             the tank's first rising crossing after edge n, after it: the
*                               lock point (two, half an output period apart)
*   trim_clk_ph_ps              the first falling clk1.6 crossing after edge n, after it: with
*                               the tank's, the divider's state (the lock state)
*   trim_p_open_inj_ps, trim_p_close_inj_ps  P's opening and closing less the pulse
*   trim_f_open_ps, trim_f_close_ps          F's opening and closing after edge n
*   trim_ts_open_ps, trim_ts_close_ps        the framing sample (edge_gen_div's sampler clock
*                                            sck rising after the pulse) after P's opening,
*                                            and P's closing after it
*   trim_f_close_next_pulse_ps               the next pulse (this one + 10 ns) less F's closing
*   trim_fs_v                                fs 4 ns after edge n (vdd: the pulse in P)
*   trim_fs_even_v                           fs 6 ns before edge n (the pulse of edge n - 1,
*                                            in no window: 0)
* Writes trim.dat (wrdata): the tank, clk16, the chain's outputs, win, injg, sel, fs, the
*   reference and edge_gen_div's sampler clock, for the framing rule (the start run) and for
*   reading the waveforms.
* The bench rewrites `.param code=`, `.param vt=` (vt: the DAC's voltage at the code, the loop
*   bench's .ic), `.param band=`, `.param fp=`, `.param npair=`, `.param domeas=` (0: a start
*   run, no measures, only trim.dat; ngspice reports a failed measure as an error, and a start
*   run's windows at an arbitrary frame code need not fall where the measures look) and by
*   hand `.param tsh=`; keep each alone on its line.
* Run: python3 benches/ngrun.py benches/trim.sp --corner tt --dir build/run/NAME
.param band=14
.param code=156
.param vt=0.73125
.param npair=9
.param fp=2
.param tsh=0
.param domeas=1
.param ff={fp+12-16*floor((fp+12)/16)}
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
.include circuits/top/nepilo.spice
vdd vdd 0 {vdd}
vrefs refs 0 pulse(0 {vdd} {1.975n+tsh} 50p 50p 4.95n 10n)
rrefs refs ref 50
xnep ref outbp outbn div inj_en sel b0 b1 b2 b3 b4 d0 d1 d2 d3 d4 d5 d6 d7
+ q0 q1 q2 q3 p0 p1 p2 p3 p4 fp0 fp1 fp2 fp3 ff0 ff1 ff2 ff3 fs dith vdd 0 nepilo
cload outbp outbn 100f
* the logic's outputs, each through a standard cell's output resistance (about 1 kohm): inj_en
* and sel 40 ps after the falling reference edge (7 ns), 30 ps edges; dith held low
vdith dith_s 0 0
ro_dith dith_s dith 1k
ven inj_en_s 0 pwl(0 0 {7.025n+tsh} 0 {7.055n+tsh} {vdd})
ro_inj_en inj_en_s inj_en 1k
vsel sel_s 0 pulse(0 {vdd} {7.025n+tsh} 30p 30p 9.97n 20n)
ro_sel sel_s sel 1k
* the frame codes (static; fp0 and ff0 the LSBs)
vfp0 fp0_s 0 {vdd*fb0}
ro_fp0 fp0_s fp0 1k
vfp1 fp1_s 0 {vdd*fb1}
ro_fp1 fp1_s fp1 1k
vfp2 fp2_s 0 {vdd*fb2}
ro_fp2 fp2_s fp2 1k
vfp3 fp3_s 0 {vdd*fb3}
ro_fp3 fp3_s fp3 1k
vff0 ff0_s 0 {vdd*gb0}
ro_ff0 ff0_s ff0 1k
vff1 ff1_s 0 {vdd*gb1}
ro_ff1 ff1_s ff1 1k
vff2 ff2_s 0 {vdd*gb2}
ro_ff2 ff2_s ff2 1k
vff3 ff3_s 0 {vdd*gb3}
ro_ff3 ff3_s ff3 1k
vb0 b0_s 0 {vdd*bit0}
ro_b0 b0_s b0 1k
vb1 b1_s 0 {vdd*bit1}
ro_b1 b1_s b1 1k
vb2 b2_s 0 {vdd*bit2}
ro_b2 b2_s b2 1k
vb3 b3_s 0 {vdd*bit3}
ro_b3 b3_s b3 1k
vb4 b4_s 0 {vdd*bit4}
ro_b4 b4_s b4 1k
vd0 d0_s 0 {vdd*dk0}
ro_d0 d0_s d0 1k
vd1 d1_s 0 {vdd*dk1}
ro_d1 d1_s d1 1k
vd2 d2_s 0 {vdd*dk2}
ro_d2 d2_s d2 1k
vd3 d3_s 0 {vdd*dk3}
ro_d3 d3_s d3 1k
vd4 d4_s 0 {vdd*dk4}
ro_d4 d4_s d4 1k
vd5 d5_s 0 {vdd*dk5}
ro_d5 d5_s d5 1k
vd6 d6_s 0 {vdd*dk6}
ro_d6 d6_s d6 1k
vd7 d7_s 0 {vdd*dk7}
ro_d7 d7_s d7 1k
* the logic's inputs on the GRO's outputs, div and fs: one standard-cell input each (3 fF: the
* A input of sg13g2_inv_1, 2.87 fF in the kit's typical liberty)
cdiv div 0 3f
cq0 q0 0 3f
cq1 q1 0 3f
cq2 q2 0 3f
cq3 q3 0 3f
cp0 p0 0 3f
cp1 p1 0 3f
cp2 p2 0 3f
cp3 p3 0 3f
cp4 p4 0 3f
cfs fs 0 3f
.ic v(xnep.outp)={vdd+0.05} v(xnep.outn)={vdd-0.05} v(xnep.xosc.pi)={0.25*vdd+0.05}
+ v(xnep.xosc.ni)={0.25*vdd-0.05} v(xnep.xdc.d16p)={vdd-0.05} v(xnep.vtune)={vt}
+ v(xnep.xtdc.s0)={vdd} v(xnep.xtdc.s1)={vdd} v(xnep.xtdc.s2)=0 v(xnep.xtdc.s3)={vdd}
+ v(xnep.xtdc.s4)=0 v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(xnep.xtdc.c0x)=0
+ v(xnep.xtdc.c0y)={vdd} v(xnep.xtdc.xb1.y)={vdd} v(xnep.xtdc.xb2.y)={vdd}
+ v(xnep.xtdc.xb3.y)={vdd}
* the defined start of the nodes that nothing resets, as benches/loop.sp
.ic v(xnep.xdc.xt1.d)={vdd} v(xnep.xdc.xt2.d)={vdd} v(xnep.xdc.xt3.d)={vdd} v(xnep.xdc.xt4.d)={vdd}
.ic v(xnep.xeg.r1n)={vdd} v(xnep.xeg.r2)=0 v(xnep.xeg.r3n)={vdd} v(xnep.xeg.r4)=0 v(xnep.xeg.r5)=0
.ic v(xnep.xeg.q1n)=0 v(xnep.xeg.q2n)={vdd} v(xnep.xeg.q3n)={vdd}
.ic v(xnep.xeg.os)=0 v(xnep.xeg.osb)={vdd} v(xnep.xeg.osr)=0
.csparam vh={vdd/2}
.csparam npair={npair}
.csparam tsh={tsh}
.csparam domeas={domeas}
.options method=trap klu
.control
* the pair of rising edge n = npair: P about edge n (sel = 1 from falling edge n - 1), F after
* falling edge n; the pair before, that of edge n - 2
let tp = (2 + 10*npair)*1n + tsh
let ta0 = tp - 4.9n
let th = tp + 5n
let tf = tp + 10n
let tq0 = ta0 - 20n
let tqh = th - 20n
let tx = tp - 9.5n
let tw = tp + 2.3n
let tend = tp + 10.6n
let tmax = tp + 3n
let tfs = tp + 4n
let tfse = tp - 6n
set s_tend = $&tend
set wr_singlescale
set wr_vecnames
save v(xnep.outp) v(xnep.outn) v(xnep.win) v(xnep.clk16) v(xnep.c8) v(xnep.c4) v(xnep.c2)
+ v(div) v(xnep.injg) v(sel) v(fs) v(ref) v(xnep.vtune) v(xnep.xeg.sck)
tran 2p $s_tend 0 3p
wrdata trim.dat v(xnep.outp) v(xnep.outn) v(xnep.win) v(xnep.clk16) v(xnep.c8) v(xnep.c4)
+ v(xnep.c2) v(div) v(xnep.injg) v(sel) v(fs) v(ref) v(xnep.vtune) v(xnep.xeg.sck)
* the measures (domeas = 0: a start run, whose windows the bench reads from trim.dat)
if domeas gt 0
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
  meas tran pw trig v(xnep.win) val=$&vh rise=1 td=$&ta0 targ v(xnep.win) val=$&vh fall=1 td=$&ta0
  meas tran fw trig v(xnep.win) val=$&vh rise=1 td=$&th targ v(xnep.win) val=$&vh fall=1 td=$&th
  meas tran pwq trig v(xnep.win) val=$&vh rise=1 td=$&tq0 targ v(xnep.win) val=$&vh fall=1 td=$&tq0
  meas tran fwq trig v(xnep.win) val=$&vh rise=1 td=$&tqh targ v(xnep.win) val=$&vh fall=1 td=$&tqh
  meas tran po when v(xnep.win)=$&vh rise=1 td=$&ta0
  meas tran pc when v(xnep.win)=$&vh fall=1 td=$&ta0
  meas tran fo when v(xnep.win)=$&vh rise=1 td=$&th
  meas tran fc when v(xnep.win)=$&vh fall=1 td=$&th
  meas tran wx when v(xnep.win)=$&vh rise=1 td=$&tx
  meas tran ti when v(xnep.injg)=$&vh rise=1 td=$&tp
  meas tran ts when v(xnep.xeg.sck)=$&vh rise=1 td=$&ti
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
  let wins = po gt ta0 and pc gt po and pc lt th and fo gt th and fc gt fo and fc lt tnx and wx gt ta0 - 1p and wx lt th and abs(wx - po) lt 1p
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
    let fcn = (tnx-fc)*1e12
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
    echo "trim_f_close_next_pulse_ps = $&fcn"
    echo "trim_ts_open_ps = $&tso"
    echo "trim_ts_close_ps = $&tsc"
    echo "trim_fs_v = $&fsv"
    echo "trim_fs_even_v = $&fsev"
  else
    echo "trim: a measure failed or the windows are not one each in their halves"
  end
end
.endc
.end
