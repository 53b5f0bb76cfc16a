edge_gen characterisation: window widths, opening delay and supply current
* Sources (ideal parts only here, each through a real source impedance):
*   clk  1.6 GHz rail to rail, 30 ps edges, 200 ohm (a CMOS driver's output, as cml2cmos)
*   ref  100 MHz, 40 ps edges, 50 % at half swing, 50 ohm
*   sel  alternating, changing 40 ps after each falling ref edge with 30 ps edges (the logic's
*        bridge), 1 kohm (a standard cell's output)
* Load on win: cl_gro_est 10 fF, an estimate of the gro_tdc input (its enable gates and
* input inverter, about 7 um of gate plus its route).
* Phase: ref's half swing (1.02 + 10k ns) comes 32 ps before a falling clk edge, at least
* 52 ps inside the synchroniser's setup time at every corner (84 to 203 ps, from the cell's
* phase sweep), so the next falling edge, 657 ps after ref, captures it.
* Periods: ref rises at 1 + 10k ns; sel is 1 in the periods starting at 11, 31, 51 ns and 0
* in those at 1, 21, 41 ns. The first two periods are start-up; figures come from the four
* periods from 21 ns on (two windows of each kind).
* Figures (half swing of win, ref at the block pin):
*   edge_gen_win1_ps, edge_gen_win0_ps  mean width of the sel=1 and the sel=0 windows
*   edge_gen_diff_ps    mean (sel=1 width - sel=0 width) of consecutive windows
*   edge_gen_open1_ps   rising ref edge to the opening of the sel=1 window
*   edge_gen_open0_ps   rising ref edge to the opening of the sel=0 window
*   edge_gen_clear_ps   last flip-flop (r4, sel=0 period) back low, to the next rising ref edge
*   edge_gen_glitch_mv  highest win level outside the windows (from 21 ns, 150 ps guard at edges);
*                       a spurious window shows as a level near vdd
*   edge_gen_dip_mv     lowest win level inside the windows, below vdd (edges excluded)
*   edge_gen_idd_ua     mean supply current of the block over the four periods
* Run: python3 benches/ngrun.py benches/blocks/edge_gen.sp --corner tt|slow|fast --dir RUNFOLDER
.param tck=0.1n
vdd vdd 0 {vdd}
vdde vdde 0 {vdd}
vck ck0 0 pulse(0 {vdd} {tck} 30p 30p 282.5p 625p)
rck ck0 clk 200
vref ref0 0 pulse(0 {vdd} 1n 40p 40p 4.96n 10n)
rref ref0 ref 50
vsel sel0 0 pulse(0 {vdd} 6.06n 30p 30p 9.97n 20n)
rsel sel0 sel 1k
xeg clk ref sel win vdde 0 edge_gen
cl_gro_est win 0 10f
.control
option method=trap
tran 1p 61.1n 0 2.5p
let vh = 0.5*v(vdd)[0]
* window edges: k-th rise and fall of win after 21 ns (windows 1 and 3 are sel=0, 2 and 4 sel=1)
let wr1 = -1
let wf1 = -1
let wr2 = -1
let wf2 = -1
let wr3 = -1
let wf3 = -1
let wr4 = -1
let wf4 = -1
meas tran wr1 when v(win)=$&vh rise=1 td=21n
meas tran wf1 when v(win)=$&vh fall=1 td=21n
meas tran wr2 when v(win)=$&vh rise=2 td=21n
meas tran wf2 when v(win)=$&vh fall=2 td=21n
meas tran wr3 when v(win)=$&vh rise=3 td=21n
meas tran wf3 when v(win)=$&vh fall=3 td=21n
meas tran wr4 when v(win)=$&vh rise=4 td=21n
meas tran wf4 when v(win)=$&vh fall=4 td=21n
let rr1 = -1
let rr2 = -1
let rr3 = -1
meas tran rr1 when v(ref)=$&vh rise=1 td=30n
meas tran rr2 when v(ref)=$&vh rise=1 td=40n
meas tran rr3 when v(ref)=$&vh rise=1 td=50n
let r4f = -1
meas tran r4f when v(xeg.r4)=$&vh fall=1 td=41.1n
let iavg = 0
meas tran iavg avg i(vdde) from=21.02n to=61.02n
let ok = (wr1 gt 0) & (wf1 gt wr1) & (wr2 gt wf1) & (wf2 gt wr2) & (wr3 gt wf2) & (wf3 gt wr3) & (wr4 gt wf3) & (wf4 gt wr4)
if ok
  let w0 = 0.5*((wf1 - wr1) + (wf3 - wr3))
  let w1 = 0.5*((wf2 - wr2) + (wf4 - wr4))
  let win0 = w0*1e12
  let win1 = w1*1e12
  let diff = ((wf2 - wr2) - (wf1 - wr1) + (wf2 - wr2) - (wf3 - wr3) + (wf4 - wr4) - (wf3 - wr3))*1e12/3
  echo "edge_gen_win1_ps = $&win1"
  echo "edge_gen_win0_ps = $&win0"
  echo "edge_gen_diff_ps = $&diff"
  * the glitch and dip levels, away from the window edges (150 ps guard)
  let g0 = wr1 - 150p
  let g1 = wf1 + 150p
  let g2 = wr2 - 150p
  let g3 = wf2 + 150p
  let g4 = wr3 - 150p
  let g5 = wf3 + 150p
  let g6 = wr4 - 150p
  let g7 = wf4 + 150p
  meas tran gla max v(win) from=21.1n to=$&g0
  meas tran glb max v(win) from=$&g1 to=$&g2
  meas tran glc max v(win) from=$&g3 to=$&g4
  meas tran gld max v(win) from=$&g5 to=$&g6
  meas tran gle max v(win) from=$&g7 to=61.1n
  let gl = 1e3*max(max(max(gla, glb), max(glc, gld)), gle)
  echo "edge_gen_glitch_mv = $&gl"
  let i1 = wr1 + 150p
  let i2 = wf1 - 150p
  let i3 = wr2 + 150p
  let i4 = wf2 - 150p
  meas tran dpa min v(win) from=$&i1 to=$&i2
  meas tran dpb min v(win) from=$&i3 to=$&i4
  let dp = 1e3*(v(vdd)[0] - min(dpa, dpb))
  echo "edge_gen_dip_mv = $&dp"
end
if ok & (rr1 gt 0) & (wr2 gt rr1) & (rr2 gt 0) & (wr3 gt rr2)
  let open1 = (wr2 - rr1)*1e12
  let open0 = (wr3 - rr2)*1e12
  echo "edge_gen_open1_ps = $&open1"
  echo "edge_gen_open0_ps = $&open0"
end
if (r4f gt 41.1n) & (rr3 gt r4f)
  let clear = (rr3 - r4f)*1e12
  echo "edge_gen_clear_ps = $&clear"
end
if iavg lt 0
  let idd = -iavg*1e6
  echo "edge_gen_idd_ua = $&idd"
end
.endc
.end
