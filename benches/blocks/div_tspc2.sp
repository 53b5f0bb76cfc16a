div_tspc2: four TSPC divide-by-2 stages in a row from a 1.6 GHz rail-to-rail clock
* Characterisation deck of circuits/div_tspc2.spice; runs at every corner:
*   python3 benches/ngrun.py benches/blocks/div_tspc2.sp --corner tt|slow|fast --dir RUNFOLDER
* The chain is the one of circuits/top/div_chain.spice: each stage drives the next stage's clk
* through the same estimated route (cw_c8, cw_c4, cw_c2: 5 um at 0.15 fF/um), and the last
* stage drives its route (cw_div) and the logic's input bridge, estimated as 5 fF
* (cload_bridge). The clock is a pulse with 30 ps edges through 200 ohm (rsrc), about the
* on-resistance of the cml2cmos output inverter that drives this input in the chain.
* Each stage has its own supply, so the first stage's current is seen alone.
*
* Part 1, 1.6 GHz in (data kept from 20 ns, i.e. after 32 input cycles, to 80 ns):
*   div_tspc2_edges_*      rising edges of each stage output over the 96 input cycles
*                          (48, 24, 12, 6 when every stage divides by 2)
*   div_tspc2_fout_mhz     last stage, over 5 of its cycles
*   div_tspc2_idd_ua       mean current of the four stages over those 5 cycles; idd1: first stage
*   div_tspc2_tcq_ps       first stage, clk rising at vdd/2 to q at vdd/2, mean of the q rising
*                          and q falling delays (both printed too)
*   div_tspc2_q_rise_ps, _q_fall_ps  first stage output, 20 % to 80 % of vdd
*   div_tspc2_cin_ff       charge the clock source delivers into clk over a high half-period,
*                          over vdd, mean of two successive cycles (includes cw_clk)
*   div_tspc2_hold_*_mv    last stage (200 MHz clock, 2.5 ns phases), each floating node read
*                          30 ps before its floating phase ends, in two successive cycles:
*                          x, held low while clk is high: its highest value;
*                          y, held high while clk is high: vdd minus its value;
*                          d, held high or low while clk is low: its distance from the rail.
*                          A negative figure is a node beyond its rail (clock coupling).
* Part 2: the first stage's input frequency range. The clock keeps its 30 ps edges; points
*   1.3, 1.6 and 1.9 GHz, then up by 0.5 GHz to the first failure, then by 0.1 GHz from the
*   last pass up to that failure. A pass is exact division by the first and second stages over
*   16 input cycles (after 6) with the first stage's output within 10 % of each rail.
*   div_tspc2_fmax_ghz     the highest passing frequency of the scan (within 0.1 GHz).
*   div_tspc2_band_1p3_1p9_ok  1 when 1.3, 1.6 and 1.9 GHz all pass; fmax only then.
*   div_tspc2_f20m_ok      the same pass test at 20 MHz in (25 ns phases, ten times the last
*                          stage's), with the first stage's hold figures at that clock.
* A figure is printed only when its measure ran: a chain that does not divide prints only
* the edge counts that show it.
vd1 vd1 0 {vdd}
vd2 vd2 0 {vdd}
vd3 vd3 0 {vdd}
vd4 vd4 0 {vdd}
vclk cs 0 pulse(0 {vdd} 0 30p 30p 282.5p 625p)
rsrc cs clk 200
x1 clk c8 vd1 0 div_tspc2
cw_c8 c8 0 0.75f
x2 c8 c4 vd2 0 div_tspc2
cw_c4 c4 0 0.75f
x3 c4 c2 vd3 0 div_tspc2
cw_c2 c2 0 0.75f
x4 c2 div vd4 0 div_tspc2
cw_div div 0 0.75f
cload_bridge div 0 5f
.option method=trap
* a start for the operating point: the d nodes float at clk low and are set by leakage only
.nodeset v(x1.d)=0 v(x2.d)=0 v(x3.d)=0 v(x4.d)=0
.csparam vddc={vdd}
.control
set num_threads=1
let vv = vddc
let vh = vv/2
let per = 625p
* ---------------- Part 1: 1.6 GHz ----------------
tran 5p 80n 20n
let nw = 96
let a = v(c8) gt vh
let n = length(a)
let b = a[1,n-1] - a[0,n-2]
let n8 = mean(b gt 0.5)*length(b)
let a = v(c4) gt vh
let b = a[1,n-1] - a[0,n-2]
let n4 = mean(b gt 0.5)*length(b)
let a = v(c2) gt vh
let b = a[1,n-1] - a[0,n-2]
let n2 = mean(b gt 0.5)*length(b)
let a = v(div) gt vh
let b = a[1,n-1] - a[0,n-2]
let n1 = mean(b gt 0.5)*length(b)
echo "div_tspc2_edges_c8 = $&n8"
echo "div_tspc2_edges_c4 = $&n4"
echo "div_tspc2_edges_c2 = $&n2"
echo "div_tspc2_edges_div = $&n1"
if (n8 = nw/2) & (n4 = nw/4) & (n2 = nw/8) & (n1 = nw/16)
  meas tran td1 when v(div)=$&vh rise=1
  meas tran td6 when v(div)=$&vh rise=6
  let fout = 5/(td6 - td1)/1e6
  echo "div_tspc2_fout_mhz = $&fout"
  meas tran ia avg i(vd1) from=$&td1 to=$&td6
  meas tran ib avg i(vd2) from=$&td1 to=$&td6
  meas tran ic avg i(vd3) from=$&td1 to=$&td6
  meas tran id avg i(vd4) from=$&td1 to=$&td6
  let idd = -(ia + ib + ic + id)*1e6
  let idd1 = -ia*1e6
  echo "div_tspc2_idd_ua = $&idd"
  echo "div_tspc2_idd1_ua = $&idd1"
* clk to q of the first stage: its second rising and falling output edges, each with the
* clock's rising edge in the input period before it
  meas tran tqr when v(c8)=$&vh rise=2
  let tw = tqr - per
  meas tran tcr when v(clk)=$&vh rise=1 from=$&tw
  meas tran tqf when v(c8)=$&vh fall=2
  let tw = tqf - per
  meas tran tcf when v(clk)=$&vh rise=1 from=$&tw
  let tcqr = (tqr - tcr)*1e12
  let tcqf = (tqf - tcf)*1e12
  let tcq = (tcqr + tcqf)/2
  echo "div_tspc2_tcq_ps = $&tcq"
  echo "div_tspc2_tcq_rise_ps = $&tcqr"
  echo "div_tspc2_tcq_fall_ps = $&tcqf"
  let v20 = 0.2*vv
  let v80 = 0.8*vv
  let tw = tqr - per
  meas tran tr20 when v(c8)=$&v20 rise=1 from=$&tw
  meas tran tr80 when v(c8)=$&v80 rise=1 from=$&tw
  let tw = tqf - per
  meas tran tf80 when v(c8)=$&v80 fall=1 from=$&tw
  meas tran tf20 when v(c8)=$&v20 fall=1 from=$&tw
  let trise = (tr80 - tr20)*1e12
  let tfall = (tf20 - tf80)*1e12
  echo "div_tspc2_q_rise_ps = $&trise"
  echo "div_tspc2_q_fall_ps = $&tfall"
  let sw1 = (vecmax(v(c8)) - vecmin(v(c8)))*1e3
  let sw4 = (vecmax(v(div)) - vecmin(v(div)))*1e3
  echo "div_tspc2_swing_c8_mv = $&sw1"
  echo "div_tspc2_swing_div_mv = $&sw4"
* input capacitance: clock rises start at whole multiples of 625 ps (20 ns = 32 periods)
  meas tran qa integ i(vclk) from=20n to=20.3125n
  meas tran qb integ i(vclk) from=20.625n to=20.9375n
  let cin = -(qa + qb)/2/vv*1e15
  echo "div_tspc2_cin_ff = $&cin"
* hold of the last stage's floating nodes
  meas tran tk1 when v(c2)=$&vh rise=2
  meas tran tk2 when v(c2)=$&vh fall=2
  meas tran tk3 when v(c2)=$&vh rise=3
  meas tran tk4 when v(c2)=$&vh fall=3
  let te = tk2 - 30p
  meas tran xa find v(x4.x) at=$&te
  meas tran ya find v(x4.y) at=$&te
  let te = tk4 - 30p
  meas tran xb find v(x4.x) at=$&te
  meas tran yb find v(x4.y) at=$&te
  let te = tk1 - 30p
  meas tran da find v(x4.d) at=$&te
  let te = tk3 - 30p
  meas tran db find v(x4.d) at=$&te
  let hx = xa
  if xb gt xa
    let hx = xb
  end
  let hy = vv - ya
  if yb gt ya
    let hy = vv - yb
  end
  let hd = vv - da
  if db gt da
    let hd = vv - db
  end
  if da gt db
    if db gt hd
      let hd = db
    end
  else
    if da gt hd
      let hd = da
    end
  end
  let hx = hx*1e3
  let hy = hy*1e3
  let hd = hd*1e3
  echo "div_tspc2_hold_x_mv = $&hx"
  echo "div_tspc2_hold_y_mv = $&hy"
  echo "div_tspc2_hold_d_mv = $&hd"
end
* ---------------- Part 2: the first stage's input frequency range ----------------
* every state of the scan lives in the const plot (setplot const after each run)
setplot const
let flist = vector(3)
let flist[0] = 1.3e9
let flist[1] = 1.6e9
let flist[2] = 1.9e9
let f = 1.3e9
let fpass = 0
let bandok = 1
let fine = 0
let k = 0
let done = 0
let ok = 0
let ffail = 100e9
while k lt 40
  let per = 1/f
  let pw = per/2 - 30p
  let tst = 6*per
  let tend = 22*per
  let stp = per/64
  alter @vclk[pulse] = [ 0 $&vv 0 30p 30p $&pw $&per ]
  tran $&stp $&tend $&tst
  let a = v(c8) gt vh
  let n = length(a)
  let b = a[1,n-1] - a[0,n-2]
  let m8 = mean(b gt 0.5)*length(b)
  let a = v(c4) gt vh
  let b = a[1,n-1] - a[0,n-2]
  let m4 = mean(b gt 0.5)*length(b)
  let hi = vecmax(v(c8))
  let lo = vecmin(v(c8))
  let const.ok = (m8 = 8) & (m4 = 4) & (hi gt 0.9*vv) & (lo lt 0.1*vv)
  let fg = f/1e9
  echo "div_tspc2_scan f_ghz $&fg c8_edges $&m8 c4_edges $&m4 high $&hi low $&lo pass $&const.ok"
  setplot const
  destroy all
  if ok
    let fpass = f
  end
  let k = k + 1
  if k lt 3
    if ok = 0
      let bandok = 0
      let done = 1
    end
    let f = flist[k]
  else
    if ok
      if fine
        let f = f + 0.1e9
      else
        let f = f + 0.5e9
      end
    else
      let ffail = f
      if fine
        let done = 1
      else
        let fine = 1
        let f = fpass + 0.1e9
      end
    end
    if fine
      if f gt ffail - 0.05e9
        let done = 1
      end
    end
  end
  if done
    let k = 100
  end
end
echo "div_tspc2_band_1p3_1p9_ok = $&bandok"
if bandok
  let fmax = fpass/1e9
  echo "div_tspc2_fmax_ghz = $&fmax"
end
* ---------------- 20 MHz in: hold margin ----------------
let per = 50n
let pw = per/2 - 30p
alter @vclk[pulse] = [ 0 $&vv 0 30p 30p $&pw $&per ]
tran 100p 600n 200n
let a = v(c8) gt vh
let n = length(a)
let b = a[1,n-1] - a[0,n-2]
let m8 = mean(b gt 0.5)*length(b)
let a = v(c4) gt vh
let b = a[1,n-1] - a[0,n-2]
let m4 = mean(b gt 0.5)*length(b)
let hi = vecmax(v(c8))
let lo = vecmin(v(c8))
let ok20 = (m8 = 4) & (m4 = 2) & (hi gt 0.9*vv) & (lo lt 0.1*vv)
echo "div_tspc2_scan f_ghz 0.02 c8_edges $&m8 c4_edges $&m4 high $&hi low $&lo pass $&ok20"
echo "div_tspc2_f20m_ok = $&ok20"
if ok20
* first stage: clock rises at whole multiples of 50 ns, falls 25 ns later
  meas tran xa find v(x1.x) at=274.97n
  meas tran ya find v(x1.y) at=274.97n
  meas tran xb find v(x1.x) at=324.97n
  meas tran yb find v(x1.y) at=324.97n
  meas tran da find v(x1.d) at=299.97n
  meas tran db find v(x1.d) at=349.97n
  let hx = xa
  if xb gt xa
    let hx = xb
  end
  let hy = vv - ya
  if yb gt ya
    let hy = vv - yb
  end
  let hd = vv - da
  if db gt da
    let hd = vv - db
  end
  if da gt db
    if db gt hd
      let hd = db
    end
  else
    if da gt hd
      let hd = da
    end
  end
  let hx = hx*1e3
  let hy = hy*1e3
  let hd = hd*1e3
  echo "div_tspc2_hold20m_x_mv = $&hx"
  echo "div_tspc2_hold20m_y_mv = $&hy"
  echo "div_tspc2_hold20m_d_mv = $&hd"
end
.endc
.end
