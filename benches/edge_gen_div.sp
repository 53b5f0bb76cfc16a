edge_gen_div characterisation: windows framed by the divider's state, their widths, openings and the framing sample
* Stimulus (ideal sources only here, each through a real source impedance):
*   a clean 3.2 GHz differential sine (common mode vdd, 0.5 V peak per side) through 100 ohm
*   per side into the real divider chain (circuits/top/div_chain.spice, as benches/detector.sp),
*   ibias 100 uA from an ideal bench source (standing for bias_beta); the chain's clk16, c8,
*   c4, c2 and div drive the block through routes of 30 um (clk16, 4.5 fF) and 10 um each
*   (1.5 fF; 0.15 fF per um), div also the logic's bridge (5 fF).
*   The reference grid: t_ref = tr0 + 10 ns k, tr0 = 3.108 ns (the sine is exactly 32 periods
*   of it; no reference source: the block has no reference input).
*   sel from a pulse source through 1 kohm with 30 ps edges: 0, then 1 from tr0 + 5.1 ns,
*   alternating every 10 ns (it changes 0.1 ns after each falling reference edge).
*   Frame codes through 1 kohm each (standard-cell outputs), 30 ps edges: fp = 2, then 3 from
*   tr0 + 40 ns; ff = 12, then 13 from tr0 + 50 ns (M = 10; each changes in a period whose sel
*   does not select it).
*   pls: a 45 ps pulse (15 ps edges, 30 ps top) to 0.93 vdd at tr0 + 1.95 ns + 10 ns k, through
*   30 ohm (about inj_pulse's output stage) into 290 fF (the injection switch's gate).
* Loads: win drives the real gro_tdc (circuits/gro_tdc.spice, outputs open); fs 2 fF (the
*   logic's bridge). The block has its own ideal supply (vdde) for its current.
* Start: .ic on the chain's div_cml2 output (vdd - 50 mV), clk16 and win (0 V) and the
*   sampler's one-shot (os 0, osb vdd, osr 0), .nodeset as in benches/detector.sp; the
*   operating point takes source stepping. The first period (sel = 0 until tr0 + 5.1 ns) is
*   start-up and is not measured.
* Windows (one in each sel period): P1, P2 code 2 (windows at about t_ref + 1.1 ns of the
*   periods from tr0 + 10 and + 30 ns), F1, F2 code 12 (about t_ref + 7.4 ns, periods from
*   tr0 + 10 and + 30 ns), P3 code 3 (from tr0 + 50 ns), F3 code 13 (from tr0 + 50 ns).
*   Each window lasts four clk1.6 cycles (about 2.5 ns); F3 closes up to about 10.8 ns after
*   its reference edge (slow). The run ends at tr0 + 61.5 ns, after F3 has closed.
* Prints (win at half swing at the gro_tdc input; a figure is printed only when every
*   measure that it uses succeeded; nothing when a window is missing or outside its period):
*   edge_gen_div_width1_ps, _width0_ps   mean width of P1, P2 and of F1, F2 (trig-targ)
*   edge_gen_div_diff_ps       mean of P1-F1, P2-F1, P2-F2 (M = 10): the detector offset
*   edge_gen_div_width1_c3_ps, _width0_c13_ps, _diff_c3_ps   P3, F3 and P3-F3 (M = 10)
*   edge_gen_div_diff_m9_ps    P3 (code 3) - F2 (code 12): M = 9
*   edge_gen_div_open1_clk_ps, _open0_clk_ps   P1 and F1 opening after the rising clk16 edge
*                              (block pin) that makes it
*   edge_gen_div_open1_ref_c2_ps, _c3_ps   P1 and P3 opening after their reference edge;
*                              _step1_ps their difference (one code step)
*   edge_gen_div_open0_ref_c12_ps, _c13_ps, _step0_ps   the same for F1 and F3
*   edge_gen_div_setup_ps      least time from m's rise to r1's sampling edge (ckr at half
*                              swing), over the six windows: the ripple-plus-decode margin,
*                              before r1's own setup time
*   edge_gen_div_hold_ps       least time from that sampling edge to m's fall
*   edge_gen_div_glitch_mv     highest win outside the windows (from tr0 + 5.1 ns, 150 ps
*                              guard at each edge); a spurious window shows as a level near vdd
*   edge_gen_div_dip_mv        lowest win inside P1, F1, P2, F2, below vdd (edges excluded)
*   edge_gen_div_fs_delay_ps   pls rise (half swing at the pin) to the sampler's clock sck
*                              (half swing), mean of the pulses in P1 and in the period after
*   edge_gen_div_ts_after_open_ps, _ts_before_close_ps   that sampling instant in P1
*   edge_gen_div_fs_in, _fs_in_v   fs (1 above vdd/2) 2 ns after the pulse inside P1, and
*                              its level; _fs_out, _fs_out_v   after the pulse of the next
*                              period (sel = 0, no window)
*   edge_gen_div_idd_ua        mean current of the block's supply over four periods
* Run: python3 benches/ngrun.py benches/edge_gen_div.sp --corner tt|slow|fast
*   (about 7 minutes a corner on one core).
.param tr0=3.108n ti=1.95n
vdd vdd 0 {vdd}
vdde vdde 0 {vdd}
* 3.2 GHz, 0.5 V peak per side around vdd, through 100 ohm per side, into the real divider chain
vinp sp 0 sin({vdd} 0.5 3.2g 0 0 0)
vinn sn 0 sin({vdd} 0.5 3.2g 0 0 180)
rinp sp inp 100
rinn sn inn 100
iib vdd ibias dc 100u
.include circuits/top/div_chain.spice
xdc inp inn clk16 c8 c4 c2 div ibias vdd 0 div_chain
* routes from the chain to the block: clk1.6 30 um, each stage output 10 um (0.15 fF per um)
cw_clk16_eg clk16 0 4.5f
cw_c8_eg c8 0 1.5f
cw_c4_eg c4 0 1.5f
cw_c2_eg c2 0 1.5f
cw_div_eg div 0 1.5f
* the logic's input bridge on div
cl_div div 0 5f
* sel: 0, then 1 from tr0 + 5.1 ns, alternating every reference period (30 ps edges, 1 kohm)
vsel sel0 0 pulse(0 {vdd} {tr0+5.1n} 30p 30p {10n-30p} 20n)
rsel sel0 sel 1k
* frame codes: fp = 2 until tr0 + 40 ns, then 3; ff = fp + 10 = 12 until tr0 + 50 ns, then 13
* (each changes in a period whose sel does not select it)
vfp0 fp00 0 pwl(0 0 {tr0+40n} 0 {tr0+40.03n} {vdd})
vfp1 fp10 0 dc {vdd}
vfp2 fp20 0 dc 0
vfp3 fp30 0 dc 0
vff0 ff00 0 pwl(0 0 {tr0+50n} 0 {tr0+50.03n} {vdd})
vff1 ff10 0 dc 0
vff2 ff20 0 dc {vdd}
vff3 ff30 0 dc {vdd}
rfp0 fp00 fp0 1k
rfp1 fp10 fp1 1k
rfp2 fp20 fp2 1k
rfp3 fp30 fp3 1k
rff0 ff00 ff0 1k
rff1 ff10 ff1 1k
rff2 ff20 ff2 1k
rff3 ff30 ff3 1k
* injection pulse: 45 ps at half swing, 15 ps edges, to 0.93 vdd, ti after each reference edge,
* through 30 ohm into the switch gate (290 fF)
vpls pls0 0 pulse(0 {0.93*vdd} {tr0+ti-22.5p} 15p 15p 30p 10n)
rpls pls0 pls 30
cl_sw pls 0 290f
xeg clk16 c8 c4 c2 div fp0 fp1 fp2 fp3 ff0 ff1 ff2 ff3 sel pls win fs vdde 0 edge_gen_div
xgro win q0 q1 q2 q3 p0 p1 p2 p3 p4 vdd 0 gro_tdc
cl_fs fs 0 2f
.nodeset v(xdc.xt1.d)=0 v(xdc.xt2.d)=0 v(xdc.xt3.d)=0 v(xdc.xt4.d)=0
.ic v(xdc.d16p)={vdd-0.05} v(clk16)=0 v(win)=0
.ic v(xeg.os)=0 v(xeg.osb)={vdd} v(xeg.osr)=0
.nodeset v(xdc.xc2c.g1)={0.514*vdd} v(xdc.xc2c.x)={0.514*vdd} v(xdc.xc2c.g2)={0.514*vdd}
.nodeset v(xdc.xc2c.y)={0.514*vdd} v(xdc.xc2c.z)={0.506*vdd}
.nodeset v(xdc.xdiv.mp)={vdd-0.45} v(xdc.xdiv.mn)={vdd-0.02} v(xdc.d16n)={vdd-0.22}
.nodeset v(xdc.xdiv.tm)=0.3 v(xdc.xdiv.ts)=0.3
.option method=trap
.control
let tr0 = 3.108n
let tend = tr0 + 61.5n
set s_tend = $&tend
tran 1p $s_tend 0 2.5p
let vh = 0.5*v(vdd)[0]
let tr0 = 3.108n
let tend = tr0 + 61.5n
* one window in each sel period: P1, F1, P2, F2 (codes 2 and 11), P3, F3 (codes 3 and 12)
let ok = 1
let k = 0
while k lt 6
  let tdk = tr0 + 5.1n + k*10n
  let tek = tdk + 10n
  let wr = -1
  let wf = -1
  let wd = -1
  meas tran wr when v(win)=$&vh rise=1 td=$&tdk
  meas tran wf when v(win)=$&vh fall=1 td=$&tdk
  meas tran wd trig v(win) val=$&vh rise=1 td=$&tdk targ v(win) val=$&vh fall=1 td=$&tdk
  if (wr lt tdk) | (wf lt wr) | (wd lt 0) | (wf gt tek)
    let ok = 0
  end
  * the clk1.6 rising edge that opens it (the last one before the opening, at the block pin)
  let tb = wr - 625p
  let ce = -1
  meas tran ce when v(clk16)=$&vh rise=1 td=$&tb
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
  if (ce lt tb) | (ce gt wr) | (se lt 0) | (mr lt tb) | (mr gt se) | (mf lt se)
    let ok = 0
  end
  if k eq 0
    let wr_a = wr
    let wf_a = wf
    let wd_a = wd
    let ce_a = ce
    let su_a = se - mr
    let ho_a = mf - se
  end
  if k eq 1
    let wr_b = wr
    let wf_b = wf
    let wd_b = wd
    let ce_b = ce
    let su_b = se - mr
    let ho_b = mf - se
  end
  if k eq 2
    let wr_c = wr
    let wf_c = wf
    let wd_c = wd
    let su_c = se - mr
    let ho_c = mf - se
  end
  if k eq 3
    let wr_d = wr
    let wf_d = wf
    let wd_d = wd
    let su_d = se - mr
    let ho_d = mf - se
  end
  if k eq 4
    let wr_e = wr
    let wf_e = wf
    let wd_e = wd
    let su_e = se - mr
    let ho_e = mf - se
  end
  if k eq 5
    let wr_f = wr
    let wf_f = wf
    let wd_f = wd
    let su_f = se - mr
    let ho_f = mf - se
  end
  let k = k + 1
end
if ok
  let width1 = 0.5*(wd_a + wd_c)*1e12
  let width0 = 0.5*(wd_b + wd_d)*1e12
  let diff = ((wd_a - wd_b) + (wd_c - wd_b) + (wd_c - wd_d))*1e12/3
  let width1_c3 = wd_e*1e12
  let width0_c13 = wd_f*1e12
  let diff_c3 = (wd_e - wd_f)*1e12
  let diff_m9 = (wd_e - wd_d)*1e12
  echo "edge_gen_div_width1_ps = $&width1"
  echo "edge_gen_div_width0_ps = $&width0"
  echo "edge_gen_div_diff_ps = $&diff"
  echo "edge_gen_div_width1_c3_ps = $&width1_c3"
  echo "edge_gen_div_width0_c13_ps = $&width0_c13"
  echo "edge_gen_div_diff_c3_ps = $&diff_c3"
  echo "edge_gen_div_diff_m9_ps = $&diff_m9"
  let open1_clk = (wr_a - ce_a)*1e12
  let open0_clk = (wr_b - ce_b)*1e12
  let open1_ref_c2 = (wr_a - tr0 - 10n)*1e12
  let open1_ref_c3 = (wr_e - tr0 - 50n)*1e12
  let step1 = open1_ref_c3 - open1_ref_c2
  let open0_ref_c12 = (wr_b - tr0 - 10n)*1e12
  let open0_ref_c13 = (wr_f - tr0 - 50n)*1e12
  let step0 = open0_ref_c13 - open0_ref_c12
  echo "edge_gen_div_open1_clk_ps = $&open1_clk"
  echo "edge_gen_div_open0_clk_ps = $&open0_clk"
  echo "edge_gen_div_open1_ref_c2_ps = $&open1_ref_c2"
  echo "edge_gen_div_open1_ref_c3_ps = $&open1_ref_c3"
  echo "edge_gen_div_step1_ps = $&step1"
  echo "edge_gen_div_open0_ref_c12_ps = $&open0_ref_c12"
  echo "edge_gen_div_open0_ref_c13_ps = $&open0_ref_c13"
  echo "edge_gen_div_step0_ps = $&step0"
  let setup_ps = 1e12*min(min(min(su_a, su_b), min(su_c, su_d)), min(su_e, su_f))
  let hold_ps = 1e12*min(min(min(ho_a, ho_b), min(ho_c, ho_d)), min(ho_e, ho_f))
  echo "edge_gen_div_setup_ps = $&setup_ps"
  echo "edge_gen_div_hold_ps = $&hold_ps"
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
  let gs = tr0 + 5.1n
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
  * framing sample: the pulse in P1 (inside) and in the sel = 0 period after it (outside)
  let tp1 = tr0 + 11.5n
  let tp2 = tr0 + 21.5n
  let pa = -1
  let sa = -1
  let pb = -1
  let sb = -1
  meas tran pa when v(pls)=$&vh rise=1 td=$&tp1
  meas tran sa when v(xeg.sck)=$&vh rise=1 td=$&tp1
  meas tran pb when v(pls)=$&vh rise=1 td=$&tp2
  meas tran sb when v(xeg.sck)=$&vh rise=1 td=$&tp2
  if (pa gt tp1) & (sa gt pa) & (pb gt tp2) & (sb gt pb)
    let fs_delay_ps = 0.5*((sa - pa) + (sb - pb))*1e12
    let ts_after_open_ps = (sa - wr_a)*1e12
    let ts_before_close_ps = (wf_a - sa)*1e12
    let ta = sa + 2n
    let tb = sb + 2n
    meas tran fsa find v(fs) at=$&ta
    meas tran fsb find v(fs) at=$&tb
    let fs_in = fsa gt vh
    let fs_out = fsb gt vh
    let fs_in_v = fsa
    let fs_out_v = fsb
  echo "edge_gen_div_fs_delay_ps = $&fs_delay_ps"
  echo "edge_gen_div_ts_after_open_ps = $&ts_after_open_ps"
  echo "edge_gen_div_ts_before_close_ps = $&ts_before_close_ps"
  echo "edge_gen_div_fs_in = $&fs_in"
  echo "edge_gen_div_fs_in_v = $&fs_in_v"
  echo "edge_gen_div_fs_out = $&fs_out"
  echo "edge_gen_div_fs_out_v = $&fs_out_v"
  end
else
  echo "edge_gen_div: the windows are not one a sel period"
end
let ia = tr0 + 5.1n
let ib = tr0 + 45.1n
meas tran iavg avg i(vdde) from=$&ia to=$&ib
if iavg lt 0
  let idd_ua = -iavg*1e6
  echo "edge_gen_div_idd_ua = $&idd_ua"
end
.endc
.end
