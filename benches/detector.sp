detector: window offset of the divider chain and edge generator at the GRO input
* Stimulus: a clean 3.2 GHz differential sine (common mode vdd, 0.5 V peak per side) through a
*   real source impedance, 100 ohm per side (as the tank drives div_cml2), runs the divider
*   chain (circuits/top/div_chain.spice: div_cml2, cml2cmos, four div_tspc2), with 100 uA into
*   its ibias (an ideal bench source standing for bias_beta). Its clk16 (clk1.6) drives
*   edge_gen through 30 um of route (cw_clk16_eg 4.5 fF, 0.15 fF per um). A 100 MHz reference
*   coherent with the sine (exactly 32 periods), 40 ps edges, 50 % at half swing, through 50
*   ohm, drives edge_gen's ref. sel changes 40 ps after each falling reference edge with 30 ps
*   edges through 1 kohm (the logic's bridge and a standard cell's output).
* Load: edge_gen's win drives the real gro_tdc input (circuits/gro_tdc.spice); its outputs are
*   left open.
* Start: .ic v(xdc.d16p) = vdd - 50 mV, so that the balanced div_cml2 leaves its balance in a
*   fixed state; .nodeset 0 V on the four div_tspc2 d nodes (they float while their clk is
*   low); .ic 0 V on clk16 and win (without them cml2cmos's self-biased output sits at mid-rail
*   in the operating point, every flip-flop of edge_gen and the enabled GRO ring with it, and
*   at fast even source stepping failed); .nodeset hints on div_cml2's and cml2cmos's inner
*   nodes (their operating-point values at tt, scaled with vdd): without them source stepping
*   failed in two of ten mismatch samples at tt and ngspice fell back to a transient
*   operating point that did not finish in 9 minutes. The operating point still needs source
*   stepping (gmin stepping fails), which ngspice does by itself.
* Reference phase: the first reference edge is at tr0 = 3.108 ns at half swing. From the
*   operating point above, a falling clk16 edge (edge_gen's flip-flops sample on them) comes
*   441 ps after each reference edge at tt, 366 ps at fast and 545 ps at slow (within 10 ps
*   over mismatch samples), while the synchroniser's aperture lies 84 to 104 ps (fast), 124 to
*   144 ps (tt) and 184 to 203 ps (slow) before a falling clk edge: every reference edge is at
*   least 250 ps from it. (An earlier version found the clk16 phase in a first short run and
*   ran again; the second operating point, started from the first run's last state, failed
*   in one mismatch sample at tt.)
* Periods: reference edges at tr0 (about 3 ns), tr0 + 10 ns, tr0 + 20 ns; sel = 0 in the first
*   period (start-up: every flip-flop has been flushed low by then), 1 in the second, 0 in the
*   third. The run ends 7 ns after the third edge, when its window has closed.
* Prints (win at half swing, at the gro_tdc input; analog figures, so each mismatch sample
* gives its own values):
*   width_sel1_ps   width of the sel = 1 (post-injection) window, second period
*   width_sel0_ps   width of the sel = 0 (free) window, third period
*   offset_ps       |width_sel1_ps - width_sel0_ps|  (the specification's detector.offset_ps)
*   open_sel1_ps, open_sel0_ps   reference edge (half swing at its pin) to the window's opening
* The widths are trig-targ measures (0.001 ps resolution; ngspice keeps 7 significant digits
* of a measure), printed with `print` (full precision).
* Nothing is printed when a window is missing, doubled or outside its period.
* Measured (schematic, no mismatch): offset_ps 0.068 (tt), 0.033 (slow), 0.050 (fast); with
*   the kit's mismatch, 10 samples at tt through signoff: 0.048 to 0.063.
* Run: python3 benches/ngrun.py benches/detector.sp --corner tt|slow|fast --dir RUNFOLDER
*   (signoff runs it as bench "detector", with its mismatch samples.)
vdd vdd 0 {vdd}
* 3.2 GHz, 0.5 V peak per side around vdd, through 100 ohm per side
vinp sp 0 sin({vdd} 0.5 3.2g 0 0 0)
vinn sn 0 sin({vdd} 0.5 3.2g 0 0 180)
rinp sp inp 100
rinn sn inn 100
* bias: the 100 uA that bias_beta sources into div_cml2's diode
iib vdd ibias dc 100u
.include circuits/top/div_chain.spice
xdc inp inn clk16 c8 c4 c2 div ibias vdd 0 div_chain
* route from the chain to edge_gen, 30 um
cw_clk16_eg clk16 0 4.5f
* the logic's input bridge on div
cl_div div 0 5f
* reference: 100 MHz, 40 ps edges, 50 % at half swing (first at tr0 = 3.108 ns), 50 ohm
vref ref0 0 pulse(0 {vdd} 3.088n 40p 40p 4.96n 10n)
rref ref0 ref 50
vsel sel0 0 pulse(0 {vdd} 8.148n 30p 30p 9.97n 20n)
rsel sel0 sel 1k
xeg clk16 ref sel win vdd 0 edge_gen
xgro win q0 q1 q2 q3 p0 p1 p2 p3 p4 0 vdd 0 gro_tdc
.nodeset v(xdc.xt1.d)=0 v(xdc.xt2.d)=0 v(xdc.xt3.d)=0 v(xdc.xt4.d)=0
.ic v(xdc.d16p)={vdd-0.05} v(clk16)=0 v(win)=0
* operating-point hints for div_cml2 and cml2cmos (their values at tt, scaled with vdd)
.nodeset v(xdc.xc2c.g1)={0.514*vdd} v(xdc.xc2c.x)={0.514*vdd} v(xdc.xc2c.g2)={0.514*vdd}
.nodeset v(xdc.xc2c.y)={0.514*vdd} v(xdc.xc2c.z)={0.506*vdd}
.nodeset v(xdc.xdiv.mp)={vdd-0.45} v(xdc.xdiv.mn)={vdd-0.02} v(xdc.d16n)={vdd-0.22}
.nodeset v(xdc.xdiv.tm)=0.3 v(xdc.xdiv.ts)=0.3
.option method=trap
.control
let tr0 = 3.108n
let t1 = tr0 + 10n
let t2 = tr0 + 20n
let tend = tr0 + 27n
set s_tend = $&tend
set s_t1 = $&t1
set s_t2 = $&t2
tran 1p $s_tend 0 2.5p
let vh = 0.5*v(vdd)[0]
let t1 = $s_t1
let t2 = $s_t2
let tend = $s_tend
* win level at each reference edge: low, so that a window that opens later is this period's
let wl1 = 1
let wl2 = 1
meas tran wl1 find v(win) at=$&t1
meas tran wl2 find v(win) at=$&t2
let wr1 = -1
let wf1 = -1
let wr2 = -1
let wf2 = -1
let ra1 = -1
let ra2 = -1
meas tran wr1 when v(win)=$&vh rise=1 td=$&t1
meas tran wf1 when v(win)=$&vh fall=1 td=$&t1
meas tran wr2 when v(win)=$&vh rise=1 td=$&t2
meas tran wf2 when v(win)=$&vh fall=1 td=$&t2
* the widths as trig-targ intervals: a measure keeps 7 significant digits, so an interval
* resolves 0.001 ps where a difference of two absolute times near 20 ns resolves 0.01 ps
let wd1 = -1
let wd0 = -1
meas tran wd1 trig v(win) val=$&vh rise=1 td=$&t1 targ v(win) val=$&vh fall=1 td=$&t1
meas tran wd0 trig v(win) val=$&vh rise=1 td=$&t2 targ v(win) val=$&vh fall=1 td=$&t2
let tb1 = t1 - 300p
let tb2 = t2 - 300p
meas tran ra1 when v(ref)=$&vh rise=1 td=$&tb1
meas tran ra2 when v(ref)=$&vh rise=1 td=$&tb2
* one window a period, each opening and closing within its own period
let ok = (wl1 lt vh) & (wl2 lt vh)
let ok = ok & (wr1 gt t1) & (wf1 gt wr1) & (wr2 gt wf1) & (wf2 gt wr2) & (wr2 gt t2) & (wf2 lt tend)
let ok = ok & (wf1 lt t2) & (ra1 gt 0) & (ra2 gt 0) & (wd1 gt 0) & (wd0 gt 0)
if ok
  let width_sel1_ps = wd1*1e12
  let width_sel0_ps = wd0*1e12
  let offset_ps = abs(width_sel1_ps - width_sel0_ps)
  let open_sel1_ps = (wr1 - ra1)*1e12
  let open_sel0_ps = (wr2 - ra2)*1e12
  print offset_ps
  print width_sel1_ps
  print width_sel0_ps
  print open_sel1_ps
  print open_sel0_ps
else
  echo "detector: the windows are not one a period"
end
.endc
.end
