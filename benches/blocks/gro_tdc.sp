gro_tdc characterisation: decode of held ring state and count over windows of known width
* Stimulus: an ideal 30 ps-edge PWL source a (high between windows) into a NOR2 like
* edge_gen_div's output NOR (PMOS 2u + 2u in series, NMOS 1u and 0.6u, l 0.13u, the earlier
* edge_gen's sizes; second input at vss), whose output is win: win = not a. Load on win: the
* block's input plus cw_win 4.5 fF (the 30 um route from edge_gen_div in the level above).
* Windows (width between the 50 % points of a): 0.9, 1.875, 2.5, 1.25, 3.1, 1.875 ns, the
* first opening at 2 ns, each next one 8 ns after the previous closes (the hold before the
* logic's read). The ring starts from index 0, count 0 (.ic s0..s4 = 1 1 0 1 0, q = 0, and
* the counter's floating nodes in the matching state), as the level above starts it.
* Read: q3..q0 and p4..p0 sampled 0.2 ns before each window opens and 0.2 ns before the run
* ends (7.8 ns after the last window closed), each as 1 above vdd/2. Decode as the logic
* (architecture, "GRO TDC code"): index from p0..p4 by the table, fine = 10*count + index;
* increment of a window = (fine after - fine before) mod 160. An invalid pattern is an error.
* Three runs of the same stimulus: dith = 0 (the figures down to the step's), then dith = vdd
* (the step dither's load on ring node s2) for the step figures, then dith changed in each hold
* (the toggle figures).
* Prints:
*   gro_tdc_lsb_ps         mean over the windows of (width of win at vdd/2) / increment
*   gro_tdc_decode_errors  windows whose increment differs from round(width/lsb) by more than
*                          1, plus reads with an invalid pattern
*   gro_tdc_idd_ua         mean current of the block's vdd pin from 1 ns before the first window
*                          to the end (6 windows, 19 % of the time running)
*   gro_tdc_margin_mv      least distance of any sampled q or p from vdd/2
*   gro_tdc_count_errors   windows whose count change (q3..q0, mod 16) differs from the rising
*                          crossings of p0 at vdd/2 between the two reads (counted on the
*                          waveform's samples): the counter against its clock, the node that
*                          also gives the index's s0 (s0 itself can drift across vdd/2 while
*                          held mid-swing, where p0's keeper holds it)
*   gro_tdc_fit_lsb_ps, gro_tdc_fit_offset_ps  least-squares line width = lsb*inc + offset
*   gro_tdc_step_dith0_ps, gro_tdc_step_dith1_ps  the ring's step at dith = 0 and 1: in each
*                          window of 1.8 ns or more, the time of np whole periods of s0 (its
*                          rising crossings at vdd/2, from the first 0.3 ns after the window
*                          opens; np as below, the same in both runs), summed over the windows,
*                          over 10 x the sum of np (lines "dith d, window k: ..." give each)
*   gro_tdc_dith_pct       100 x (step at dith = 1 / step at dith = 0 - 1)
*   and from a third run with dith changed in each hold (1, 0, 1, 0, 1, 0 at 3.1 ns after each
*   window closes, before the next read, with 30 ps edges):
*   gro_tdc_toggle_invalid, gro_tdc_toggle_count_errors, gro_tdc_toggle_margin_mv  as above
*                          (reads with an invalid pattern; windows whose count change differs
*                          from p0's rises; least distance of a read from vdd/2)
*   gro_tdc_toggle_s2_mv   the largest change of the held node s2 from 0.1 ns before a change
*                          of dith to 1 ns after it (lines "dith change k: ..." give each)
*   and, per window, a line "window k: ..." with its width, reads and increment.
* Run: python3 benches/ngrun.py benches/blocks/gro_tdc.sp --corner tt|slow|fast
vsup vdd 0 {vdd}
vdde vdde 0 {vdd}
va a 0 pwl(0 {vdd} 2n {vdd} 2.03n 0 2.9n 0 2.93n {vdd}
+ 10.9n {vdd} 10.93n 0 12.775n 0 12.805n {vdd}
+ 20.775n {vdd} 20.805n 0 23.275n 0 23.305n {vdd}
+ 31.275n {vdd} 31.305n 0 32.525n 0 32.555n {vdd}
+ 40.525n {vdd} 40.555n 0 43.625n 0 43.655n {vdd}
+ 51.625n {vdd} 51.655n 0 53.5n 0 53.53n {vdd})
* driver: NOR2 as edge_gen_div's win output, second input tied low
xdp1 dw1 0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xdp2 win a dw1 vdd sg13_lv_pmos w=2u l=0.13u
xdn1 win a 0 0 sg13_lv_nmos w=1u l=0.13u
xdn2 win 0 0 0 sg13_lv_nmos w=0.6u l=0.13u
cw_win win 0 4.5f
* dith: the logic's bit, an ideal level (0 in the first run, vdd in the second) into the block's
* own inverter, through the logic's output bridge (2 fF)
vdith dith 0 dc 0
cdith dith 0 2f
xdut win q0 q1 q2 q3 p0 p1 p2 p3 p4 dith vdde 0 gro_tdc
* the logic's input bridges: about 2 fF each
cq0 q0 0 2f
cq1 q1 0 2f
cq2 q2 0 2f
cq3 q3 0 2f
cp0 p0 0 2f
cp1 p1 0 2f
cp2 p2 0 2f
cp3 p3 0 2f
cp4 p4 0 2f
.ic v(xdut.s0)={vdd} v(xdut.s1)={vdd} v(xdut.s2)=0 v(xdut.s3)={vdd} v(xdut.s4)=0
+ v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0
* the counter's dynamic nodes in the state that goes with count 0 (p0 high, all q low)
.ic v(xdut.c0x)=0 v(xdut.c0y)={vdd} v(xdut.xb1.y)={vdd} v(xdut.xb2.y)={vdd} v(xdut.xb3.y)={vdd}
.options method=trap
.control
tran 1p 61.5n 0 6.25p
let vh = 0.5*v(vdd)[0]
compose tw values 2n 10.9n 20.775n 31.275n 40.525n 51.625n
compose ww values 0.9n 1.875n 2.5n 1.25n 3.1n 1.875n
let nw = length(tw)
* reads: 0.2 ns before each opening, and 0.2 ns before the end
let ts = vector(nw+1)
let k = 0
while k lt nw
  let ts[k] = tw[k] - 0.2n
  let k = k + 1
end
let ts[nw] = 61.3n
let fine = vector(nw+1)
let valid = vector(nw+1)
let cnt = vector(nw+1)
let pat = vector(nw+1)
let margin = 10
let k = 0
while k le nw
  let tk = ts[k]
  meas tran rq0 find v(q0) at=$&tk
  meas tran rq1 find v(q1) at=$&tk
  meas tran rq2 find v(q2) at=$&tk
  meas tran rq3 find v(q3) at=$&tk
  meas tran rp0 find v(p0) at=$&tk
  meas tran rp1 find v(p1) at=$&tk
  meas tran rp2 find v(p2) at=$&tk
  meas tran rp3 find v(p3) at=$&tk
  meas tran rp4 find v(p4) at=$&tk
  let m1 = min(min(min(abs(rq0-vh), abs(rq1-vh)), min(abs(rq2-vh), abs(rq3-vh))), min(min(abs(rp0-vh), abs(rp1-vh)), min(min(abs(rp2-vh), abs(rp3-vh)), abs(rp4-vh))))
  let margin = min(margin, m1)
  let c = 8*(rq3 gt vh) + 4*(rq2 gt vh) + 2*(rq1 gt vh) + (rq0 gt vh)
  let s = 16*(rp0 gt vh) + 8*(rp1 gt vh) + 4*(rp2 gt vh) + 2*(rp3 gt vh) + (rp4 gt vh)
  * the table: 0 11010, 1 10010, 2 10110, 3 10100, 4 10101, 5 00101, 6 01101, 7 01001,
  * 8 01011, 9 01010 (s0 the MSB)
  let ix = 1*(s eq 18) + 2*(s eq 22) + 3*(s eq 20) + 4*(s eq 21) + 5*(s eq 5) + 6*(s eq 13) + 7*(s eq 9) + 8*(s eq 11) + 9*(s eq 10)
  let ok = (s eq 26) + (s eq 18) + (s eq 22) + (s eq 20) + (s eq 21) + (s eq 5) + (s eq 13) + (s eq 9) + (s eq 11) + (s eq 10)
  let fine[k] = 10*c + ix
  let valid[k] = ok
  let cnt[k] = c
  let pat[k] = s
  let k = k + 1
end
* widths at win's half swing and increments
let wm = vector(nw)
let inc = vector(nw)
let k = 0
let good = 1
while k lt nw
  let kk = k + 1
  meas tran wr when v(win)=$&vh rise=$&kk
  meas tran wf when v(win)=$&vh fall=$&kk
  let wm[k] = wf - wr
  let d = fine[k+1] - fine[k]
  let inc[k] = d - 160*floor(d/160)
  let good = good * (inc[k] gt 0)
  let k = k + 1
end
if good
  let ratio = wm/inc
  let lsb = mean(ratio)
  let err = 0
  let k = 0
  while k lt nw
    let expect = floor(wm[k]/lsb + 0.5)
    let err = err + (abs(inc[k] - expect) gt 1)
    let k = k + 1
  end
  let k = 0
  while k le nw
    let err = err + (valid[k] eq 0)
    let k = k + 1
  end
  * least-squares line width = a*inc + b
  let mx = mean(inc)
  let my = mean(wm)
  let sxy = mean((inc - mx)*(wm - my))
  let sxx = mean((inc - mx)*(inc - mx))
  let fa = sxy/sxx*1e12
  let fb = (my - sxy/sxx*mx)*1e12
  let lsbps = lsb*1e12
  echo "gro_tdc_lsb_ps = $&lsbps"
  echo "gro_tdc_decode_errors = $&err"
  echo "gro_tdc_fit_lsb_ps = $&fa"
  echo "gro_tdc_fit_offset_ps = $&fb"
end
let k = 0
while k lt nw
  let kk = k + 1
  let wps = wm[k]*1e12
  let f0 = fine[k]
  let f1 = fine[k+1]
  let pk = pat[k+1]
  let v1 = valid[k+1]
  let ik = inc[k]
  echo "window $&kk: width_ps $&wps, fine $&f0 -> $&f1 (pattern $&pk, valid $&v1), increment $&ik"
  let k = k + 1
end
* the counter against its clock: rising crossings of p0 (s0 buffered, with its keeper's
* hysteresis: the node that clocks bit 0 and gives the index's s0) at vdd/2 between two reads,
* from the waveform's samples, against the read count's change mod 16
let hs = v(p0) gt vh
let ns = length(hs)
let nm1 = ns - 1
let nm2 = ns - 2
let hsa = hs[1,$&nm1]
let hsb = hs[0,$&nm2]
let tt1 = time[1,$&nm1]
let rs = hsa*(1 - hsb)
let cerr = 0
let k = 0
while k lt nw
  let t0 = ts[k]
  let t1 = ts[k+1]
  let nr0 = mean(rs*(tt1 gt t0)*(tt1 le t1))*length(rs)
  let nrr = floor(nr0 + 0.5)
  let dc = cnt[k+1] - cnt[k]
  let dc = dc - 16*floor(dc/16)
  let dr = nrr - 16*floor(nrr/16)
  let cerr = cerr + (dc ne dr)
  let kk = k + 1
  echo "window $&kk: p0 rises $&nrr, count change $&dc"
  let k = k + 1
end
echo "gro_tdc_count_errors = $&cerr"
let mmv = margin*1000
echo "gro_tdc_margin_mv = $&mmv"
meas tran iavg avg i(vdde) from=1n to=61.5n
let idd = -iavg*1e6
echo "gro_tdc_idd_ua = $&idd"
* ---- the ring's step with dith = 0 (this run) and dith = 1 (a second run): the time of np
* whole periods of s0 (rising crossings at vdd/2), from the first rise 0.3 ns after the window
* opens, in each window of 1.8 ns or more; np = floor((width - 0.5 ns)/(10 x fit lsb)) - 1 (the
* last counted rise a period or more before the window closes), the same np in both runs; step = sum of those times / (10 x sum of np)
let lsbg = fa*1e-12
let npw = vector(nw)
let tsum = 0
let nsum = 0
let k = 0
while k lt nw
  let npw[k] = 0
  if wm[k] ge 1.8n
    let npw[k] = floor((wm[k] - 0.5n)/(10*lsbg)) - 1
    let kk = k + 1
    meas tran wr when v(win)=$&vh rise=$&kk
    let ta = wr + 0.3n
    let nr = npw[k] + 1
    meas tran t1 when v(xdut.s0)=$&vh rise=1 td=$&ta
    meas tran t2 when v(xdut.s0)=$&vh rise=$&nr td=$&ta
    let tsum = tsum + (t2 - t1)
    let nsum = nsum + npw[k]
    let npk = npw[k]
    let t1ns = t1*1e9
    let t2ns = t2*1e9
    let wfns = (wr + wm[k])*1e9
    echo "dith 0, window $&kk: s0 rises at $&t1ns ns and $&npk periods later at $&t2ns ns (window closes $&wfns ns)"
  end
  let k = k + 1
end
let step0 = tsum/(10*nsum)*1e12
set step0s = "$&step0"
set nps = ( $&npw )
let vd = v(vdd)[0]
set vds = "$&vd"
alter vdith dc = $&vd
tran 1p 61.5n 0 6.25p
let vh = 0.5*v(vdd)[0]
compose npw values $nps
let nw = length(npw)
let tsum = 0
let nsum = 0
let k = 0
while k lt nw
  if npw[k] gt 0
    let kk = k + 1
    meas tran wr when v(win)=$&vh rise=$&kk
    let ta = wr + 0.3n
    let nr = npw[k] + 1
    meas tran t1 when v(xdut.s0)=$&vh rise=1 td=$&ta
    meas tran t2 when v(xdut.s0)=$&vh rise=$&nr td=$&ta
    meas tran wf when v(win)=$&vh fall=$&kk
    if t2 gt wf
      echo "gro_tdc: window $&kk: the last counted rise of s0 after the window closed"
    end
    let tsum = tsum + (t2 - t1)
    let nsum = nsum + npw[k]
    let npk = npw[k]
    let t1ns = t1*1e9
    let t2ns = t2*1e9
    let wfns = wf*1e9
    echo "dith 1, window $&kk: s0 rises at $&t1ns ns and $&npk periods later at $&t2ns ns (window closes $&wfns ns)"
  end
  let k = k + 1
end
let step1 = tsum/(10*nsum)*1e12
let step0 = $step0s
let pct = 100*(step1/step0 - 1)
echo "gro_tdc_step_dith0_ps = $&step0"
echo "gro_tdc_step_dith1_ps = $&step1"
echo "gro_tdc_dith_pct = $&pct"
* ---- a third run with dith changed in every hold, 3.1 ns after each window closed (as the
* logic changes it between windows; here before the read, the harsher case): 1, 0, 1, 0, 1, 0
alter @vdith[pwl] = [ 0 0 6n 0 6.03n $vds 15.9n $vds 15.93n 0 26.4n 0 26.43n $vds 35.6n $vds 35.63n 0 46.7n 0 46.73n $vds 56.6n $vds 56.63n 0 ]
tran 1p 61.5n 0 6.25p
let vh = 0.5*v(vdd)[0]
compose tw values 2n 10.9n 20.775n 31.275n 40.525n 51.625n
compose tg values 6n 15.9n 26.4n 35.6n 46.7n 56.6n
let nw = length(tw)
let ts = vector(nw+1)
let k = 0
while k lt nw
  let ts[k] = tw[k] - 0.2n
  let k = k + 1
end
let ts[nw] = 61.3n
let cnt = vector(nw+1)
let tinv = 0
let tmarg = 10
let k = 0
while k le nw
  let tk = ts[k]
  meas tran rq0 find v(q0) at=$&tk
  meas tran rq1 find v(q1) at=$&tk
  meas tran rq2 find v(q2) at=$&tk
  meas tran rq3 find v(q3) at=$&tk
  meas tran rp0 find v(p0) at=$&tk
  meas tran rp1 find v(p1) at=$&tk
  meas tran rp2 find v(p2) at=$&tk
  meas tran rp3 find v(p3) at=$&tk
  meas tran rp4 find v(p4) at=$&tk
  let m1 = min(min(min(abs(rq0-vh), abs(rq1-vh)), min(abs(rq2-vh), abs(rq3-vh))), min(min(abs(rp0-vh), abs(rp1-vh)), min(min(abs(rp2-vh), abs(rp3-vh)), abs(rp4-vh))))
  let tmarg = min(tmarg, m1)
  let cnt[k] = 8*(rq3 gt vh) + 4*(rq2 gt vh) + 2*(rq1 gt vh) + (rq0 gt vh)
  let s = 16*(rp0 gt vh) + 8*(rp1 gt vh) + 4*(rp2 gt vh) + 2*(rp3 gt vh) + (rp4 gt vh)
  let ok = (s eq 26) + (s eq 18) + (s eq 22) + (s eq 20) + (s eq 21) + (s eq 5) + (s eq 13) + (s eq 9) + (s eq 11) + (s eq 10)
  let tinv = tinv + (ok eq 0)
  let k = k + 1
end
let hs = v(p0) gt vh
let ns = length(hs)
let nm1 = ns - 1
let nm2 = ns - 2
let hsa = hs[1,$&nm1]
let hsb = hs[0,$&nm2]
let tt1 = time[1,$&nm1]
let rs = hsa*(1 - hsb)
let tcerr = 0
let k = 0
while k lt nw
  let t0 = ts[k]
  let t1 = ts[k+1]
  let nrr = floor(mean(rs*(tt1 gt t0)*(tt1 le t1))*length(rs) + 0.5)
  let dc = cnt[k+1] - cnt[k]
  let dc = dc - 16*floor(dc/16)
  let dr = nrr - 16*floor(nrr/16)
  let tcerr = tcerr + (dc ne dr)
  let k = k + 1
end
* the held ring node s2 0.1 ns before and 1 ns after each change of dith
let ds2 = 0
let k = 0
while k lt nw
  let ta = tg[k] - 0.1n
  let tb = tg[k] + 1n
  meas tran s2a find v(xdut.s2) at=$&ta
  meas tran s2b find v(xdut.s2) at=$&tb
  let ds2 = max(ds2, abs(s2b - s2a))
  let s2amv = s2a*1000
  let s2bmv = s2b*1000
  let kk = k + 1
  echo "dith change $&kk: s2 $&s2amv mV before, $&s2bmv mV after"
  let k = k + 1
end
let tmmv = tmarg*1000
let ds2mv = ds2*1000
echo "gro_tdc_toggle_invalid = $&tinv"
echo "gro_tdc_toggle_count_errors = $&tcerr"
echo "gro_tdc_toggle_margin_mv = $&tmmv"
echo "gro_tdc_toggle_s2_mv = $&ds2mv"
.endc
.end
